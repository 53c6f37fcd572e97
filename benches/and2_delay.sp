sg13g2_and2_1 A to X delay, energy per cycle and leakage at VDD, 100 ps input slew, 10 fF load

* B held high
Xdut X A B VDD VSS sg13g2_and2_1
VDD VDD 0 {vdd}
VSS VSS 0 0
VB B 0 {vdd}
CL X 0 10f

* 100 ps from 20 to 80 %, as a straight ramp, once in the 20 ns period from 1 ns
.param tramp = {100e-12 / 0.6}
VA A 0 PWL(0 0 1n 0 {1n + tramp} {vdd} 11n {vdd} {11n + tramp} 0)

* one copy for each static state of A and B, each on a VDD of its own
VHIGH HIGH 0 {vdd}
VDD_A0_B0 VDD_A0_B0 0 {vdd}
XA0_B0 X_A0_B0 VSS VSS VDD_A0_B0 VSS sg13g2_and2_1
VDD_A0_B1 VDD_A0_B1 0 {vdd}
XA0_B1 X_A0_B1 VSS HIGH VDD_A0_B1 VSS sg13g2_and2_1
VDD_A1_B0 VDD_A1_B0 0 {vdd}
XA1_B0 X_A1_B0 HIGH VSS VDD_A1_B0 VSS sg13g2_and2_1
VDD_A1_B1 VDD_A1_B1 0 {vdd}
XA1_B1 X_A1_B1 HIGH HIGH VDD_A1_B1 VSS sg13g2_and2_1

.control
set num_threads=1

* leakage
op
let vdd_00 = -i(vdd_a0_b0) * 1e9
let vdd_01 = -i(vdd_a0_b1) * 1e9
let vdd_10 = -i(vdd_a1_b0) * 1e9
let vdd_11 = -i(vdd_a1_b1) * 1e9
let vdd_mean = (vdd_00 + vdd_01 + vdd_10 + vdd_11) / 4
echo and2_leak_vdd_a0_b0_na = $&vdd_00
echo and2_leak_vdd_a0_b1_na = $&vdd_01
echo and2_leak_vdd_a1_b0_na = $&vdd_10
echo and2_leak_vdd_a1_b1_na = $&vdd_11
echo and2_leak_vdd_mean_na = $&vdd_mean

* delay and energy
tran 1p 21n 0 10p
let half = v(vdd)[0] / 2
meas tran rise_s trig v(a) val=$&half rise=1 targ v(x) val=$&half rise=1
meas tran fall_s trig v(a) val=$&half fall=1 targ v(x) val=$&half fall=1
let from_vdd = -v(vdd) * i(vdd)
meas tran energy_vdd_j integ from_vdd from=1n to=21n

let rise_ps = rise_s * 1e12
let fall_ps = fall_s * 1e12
let energy_vdd_fj = energy_vdd_j * 1e15
echo and2_rise_ps = $&rise_ps
echo and2_fall_ps = $&fall_ps

* an aborted run integrates only part of the period, so the energy is printed only for a whole one
let stop = time[length(time) - 1]
if stop > 20.99e-9
  echo and2_energy_vdd_fj = $&energy_vdd_fj
end
.endc

.end
