zs_lsup_1 and zs_lsupen_1 with VDD on and VDDH unpowered, A high and then low

* VDDH of each cell floats on 1 GOhm, so any path from VDD or A into VDDH shows up as a voltage
VDD VDD 0 {vdd}
VSS VSS 0 0
VA A 0 PWL(0 0 10u 0 10.1u {vdd} 60u {vdd} 60.1u 0)
VEN EN 0 0
RH_LSUP VDDH_LSUP 0 1G
RH_LSUPEN VDDH_LSUPEN 0 1G

Xlsup A X_LSUP VDD VDDH_LSUP VSS zs_lsup_1
Xlsupen A EN X_LSUPEN VDD VDDH_LSUPEN VSS zs_lsupen_1
CL_LSUP X_LSUP 0 10f
CL_LSUPEN X_LSUPEN 0 10f

.control
set num_threads=1
option method=gear
tran 100n 100u 0 1u

* 40 us after each edge of A, with A high and then low
meas tran lsup_high find v(vddh_lsup) at=50u
meas tran lsup_low find v(vddh_lsup) at=100u
meas tran lsupen_high find v(vddh_lsupen) at=50u
meas tran lsupen_low find v(vddh_lsupen) at=100u

* a vector each, because a failed let keeps the old value
let lsup_high_mv = lsup_high * 1e3
let lsup_low_mv = lsup_low * 1e3
let lsupen_high_mv = lsupen_high * 1e3
let lsupen_low_mv = lsupen_low * 1e3
echo lsup_vddh_mv = $&lsup_high_mv
echo lsup_vddh_mv = $&lsup_low_mv
echo lsupen_vddh_mv = $&lsupen_high_mv
echo lsupen_vddh_mv = $&lsupen_low_mv
.endc

.end
