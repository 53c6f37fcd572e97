zs_lsupen_1 A to X delay with EN high, 100 ps input slew, 10 fF load

Xdut A VDDH X VDD VDDH VSS zs_lsupen_1
VDD VDD 0 {vdd}
VDDH VDDH 0 {vddh}
VSS VSS 0 0
CL X 0 10f

* 100 ps from 20 to 80 %, as a straight ramp
.param tramp = {100e-12 / 0.6}
VA A 0 PWL(0 0 1n 0 {1n + tramp} {vdd} 11n {vdd} {11n + tramp} 0)

.control
set num_threads=1
tran 1p 21n 0 10p

let half = v(vdd)[0] / 2
let halfh = v(vddh)[0] / 2
meas tran rise_s trig v(a) val=$&half rise=1 targ v(x) val=$&halfh rise=1
meas tran fall_s trig v(a) val=$&half fall=1 targ v(x) val=$&halfh fall=1

let rise_ps = rise_s * 1e12
let fall_ps = fall_s * 1e12
echo lsupen_rise_ps = $&rise_ps
echo lsupen_fall_ps = $&fall_ps
.endc

.end
