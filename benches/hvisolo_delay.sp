zs_hvisolo_1 A to X delay, energy per cycle and leakage, 100 ps input slew, 10 fF load

* EN held high, and VDD tied although the cell does not use it
Xdut A EN X VDD VDDH VSS zs_hvisolo_1
VDD VDD 0 {vdd}
VDDH VDDH 0 {vddh}
VSS VSS 0 0
VEN EN 0 {vddh}
CL X 0 10f

* A at VDDH, 100 ps from 20 to 80 %, as a straight ramp, once in the 20 ns period from 1 ns
.param tramp = {100e-12 / 0.6}
VA A 0 PWL(0 0 1n 0 {1n + tramp} {vddh} 11n {vddh} {11n + tramp} 0)

* one copy for each static state of A and EN, each on a VDDH of its own
VHIGHH HIGHH 0 {vddh}
VDDH_A0_EN0 VDDH_A0_EN0 0 {vddh}
XA0_EN0 VSS VSS X_A0_EN0 VDD VDDH_A0_EN0 VSS zs_hvisolo_1
VDDH_A0_EN1 VDDH_A0_EN1 0 {vddh}
XA0_EN1 VSS HIGHH X_A0_EN1 VDD VDDH_A0_EN1 VSS zs_hvisolo_1
VDDH_A1_EN0 VDDH_A1_EN0 0 {vddh}
XA1_EN0 HIGHH VSS X_A1_EN0 VDD VDDH_A1_EN0 VSS zs_hvisolo_1
VDDH_A1_EN1 VDDH_A1_EN1 0 {vddh}
XA1_EN1 HIGHH HIGHH X_A1_EN1 VDD VDDH_A1_EN1 VSS zs_hvisolo_1

.control
set num_threads=1

* leakage
op
let vddh_00 = -i(vddh_a0_en0) * 1e9
let vddh_01 = -i(vddh_a0_en1) * 1e9
let vddh_10 = -i(vddh_a1_en0) * 1e9
let vddh_11 = -i(vddh_a1_en1) * 1e9
let vddh_mean = (vddh_00 + vddh_01 + vddh_10 + vddh_11) / 4
echo hvisolo_leak_vddh_a0_en0_na = $&vddh_00
echo hvisolo_leak_vddh_a0_en1_na = $&vddh_01
echo hvisolo_leak_vddh_a1_en0_na = $&vddh_10
echo hvisolo_leak_vddh_a1_en1_na = $&vddh_11
echo hvisolo_leak_vddh_mean_na = $&vddh_mean

* delay and energy
tran 1p 21n 0 10p
let halfh = v(vddh)[0] / 2
meas tran rise_s trig v(a) val=$&halfh rise=1 targ v(x) val=$&halfh rise=1
meas tran fall_s trig v(a) val=$&halfh fall=1 targ v(x) val=$&halfh fall=1
let from_vddh = -v(vddh) * i(vddh)
meas tran energy_vddh_j integ from_vddh from=1n to=21n

let rise_ps = rise_s * 1e12
let fall_ps = fall_s * 1e12
let energy_vddh_fj = energy_vddh_j * 1e15
echo hvisolo_rise_ps = $&rise_ps
echo hvisolo_fall_ps = $&fall_ps

* an aborted run integrates only part of the period, so the energy is printed only for a whole one
let stop = time[length(time) - 1]
if stop > 20.99e-9
  echo hvisolo_energy_vddh_fj = $&energy_vddh_fj
end
.endc

.end
