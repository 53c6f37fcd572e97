zs_isolo_1 A to X delay, energy per cycle and leakage, 100 ps input slew, 10 fF load

* ISO_N held high
Xdut A ISO_N X VDD VDDH VSS zs_isolo_1
VDD VDD 0 {vdd}
VDDH VDDH 0 {vddh}
VSS VSS 0 0
VISO ISO_N 0 {vddh}
CL X 0 10f

* 100 ps from 20 to 80 %, as a straight ramp, once in the 20 ns period from 1 ns
.param tramp = {100e-12 / 0.6}
VA A 0 PWL(0 0 1n 0 {1n + tramp} {vdd} 11n {vdd} {11n + tramp} 0)

* one copy for each static state of A and ISO_N, each on supplies of its own
VHIGH HIGH 0 {vdd}
VHIGHH HIGHH 0 {vddh}
VDD_A0_ISON0 VDD_A0_ISON0 0 {vdd}
VDDH_A0_ISON0 VDDH_A0_ISON0 0 {vddh}
XA0_ISON0 VSS VSS X_A0_ISON0 VDD_A0_ISON0 VDDH_A0_ISON0 VSS zs_isolo_1
VDD_A0_ISON1 VDD_A0_ISON1 0 {vdd}
VDDH_A0_ISON1 VDDH_A0_ISON1 0 {vddh}
XA0_ISON1 VSS HIGHH X_A0_ISON1 VDD_A0_ISON1 VDDH_A0_ISON1 VSS zs_isolo_1
VDD_A1_ISON0 VDD_A1_ISON0 0 {vdd}
VDDH_A1_ISON0 VDDH_A1_ISON0 0 {vddh}
XA1_ISON0 HIGH VSS X_A1_ISON0 VDD_A1_ISON0 VDDH_A1_ISON0 VSS zs_isolo_1
VDD_A1_ISON1 VDD_A1_ISON1 0 {vdd}
VDDH_A1_ISON1 VDDH_A1_ISON1 0 {vddh}
XA1_ISON1 HIGH HIGHH X_A1_ISON1 VDD_A1_ISON1 VDDH_A1_ISON1 VSS zs_isolo_1

.control
set num_threads=1

* leakage
op
let vdd_00 = -i(vdd_a0_ison0) * 1e9
let vdd_01 = -i(vdd_a0_ison1) * 1e9
let vdd_10 = -i(vdd_a1_ison0) * 1e9
let vdd_11 = -i(vdd_a1_ison1) * 1e9
let vddh_00 = -i(vddh_a0_ison0) * 1e9
let vddh_01 = -i(vddh_a0_ison1) * 1e9
let vddh_10 = -i(vddh_a1_ison0) * 1e9
let vddh_11 = -i(vddh_a1_ison1) * 1e9
let vdd_mean = (vdd_00 + vdd_01 + vdd_10 + vdd_11) / 4
let vddh_mean = (vddh_00 + vddh_01 + vddh_10 + vddh_11) / 4
echo isolo_leak_vdd_a0_ison0_na = $&vdd_00
echo isolo_leak_vdd_a0_ison1_na = $&vdd_01
echo isolo_leak_vdd_a1_ison0_na = $&vdd_10
echo isolo_leak_vdd_a1_ison1_na = $&vdd_11
echo isolo_leak_vdd_mean_na = $&vdd_mean
echo isolo_leak_vddh_a0_ison0_na = $&vddh_00
echo isolo_leak_vddh_a0_ison1_na = $&vddh_01
echo isolo_leak_vddh_a1_ison0_na = $&vddh_10
echo isolo_leak_vddh_a1_ison1_na = $&vddh_11
echo isolo_leak_vddh_mean_na = $&vddh_mean

* delay and energy
tran 1p 21n 0 10p
let half = v(vdd)[0] / 2
meas tran rise_s trig v(a) val=$&half rise=1 targ v(x) val=$&half rise=1
meas tran fall_s trig v(a) val=$&half fall=1 targ v(x) val=$&half fall=1
let from_vdd = -v(vdd) * i(vdd)
let from_vddh = -v(vddh) * i(vddh)
meas tran energy_vdd_j integ from_vdd from=1n to=21n
meas tran energy_vddh_j integ from_vddh from=1n to=21n

let rise_ps = rise_s * 1e12
let fall_ps = fall_s * 1e12
let energy_vdd_fj = energy_vdd_j * 1e15
let energy_vddh_fj = energy_vddh_j * 1e15
echo isolo_rise_ps = $&rise_ps
echo isolo_fall_ps = $&fall_ps

* an aborted run integrates only part of the period, so the energy is printed only for a whole one
let stop = time[length(time) - 1]
if stop > 20.99e-9
  echo isolo_energy_vdd_fj = $&energy_vdd_fj
  echo isolo_energy_vddh_fj = $&energy_vddh_fj
end
.endc

.end
