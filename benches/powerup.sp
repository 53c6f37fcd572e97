zs_lsup_1 and zs_lsupen_1 with VDD off while VDDH ramps up in 10 us and in 10 ms, 10 fF loads

* VDD comes up at 11.2 ms, after both readings with VDD off
VDD VDD 0 PWL(0 0 11.2m 0 11.21m {vdd})
VSS VSS 0 0
VA A 0 0
VEN EN 0 0

* a VDDH source per instance, to measure each current alone
VDDH_LSUP_FAST VDDH_LSUP_FAST 0 PWL(0 0 10u {vddh})
VDDH_LSUP_SLOW VDDH_LSUP_SLOW 0 PWL(0 0 10m {vddh})
VDDH_LSUPEN_FAST VDDH_LSUPEN_FAST 0 PWL(0 0 10u {vddh})
VDDH_LSUPEN_SLOW VDDH_LSUPEN_SLOW 0 PWL(0 0 10m {vddh})

Xlsup_fast A X_LSUP_FAST VDD VDDH_LSUP_FAST VSS zs_lsup_1
Xlsup_slow A X_LSUP_SLOW VDD VDDH_LSUP_SLOW VSS zs_lsup_1
Xlsupen_fast A EN X_LSUPEN_FAST VDD VDDH_LSUPEN_FAST VSS zs_lsupen_1
Xlsupen_slow A EN X_LSUPEN_SLOW VDD VDDH_LSUPEN_SLOW VSS zs_lsupen_1

CL_LSUP_FAST X_LSUP_FAST 0 10f
CL_LSUP_SLOW X_LSUP_SLOW 0 10f
CL_LSUPEN_FAST X_LSUPEN_FAST 0 10f
CL_LSUPEN_SLOW X_LSUPEN_SLOW 0 10f

.control
set num_threads=1

* gear integration, because trapezoidal integration leaves the supply current ringing by tens of pA
* after a ramp, enough to turn the leakage negative
option method=gear
tran 1u 12.2m 0 10u

* 1 ms after the end of each ramp
meas tran lsup_fast_x find v(x_lsup_fast) at=1.01m
meas tran lsup_slow_x find v(x_lsup_slow) at=11m
meas tran lsup_fast_i find i(vddh_lsup_fast) at=1.01m
meas tran lsup_slow_i find i(vddh_lsup_slow) at=11m
meas tran lsupen_fast_x find v(x_lsupen_fast) at=1.01m
meas tran lsupen_slow_x find v(x_lsupen_slow) at=11m

* 1 ms after VDD has come up, A and EN still low
meas tran lsup_fast_on find v(x_lsup_fast) at=12.2m
meas tran lsup_slow_on find v(x_lsup_slow) at=12.2m
meas tran lsupen_fast_on find v(x_lsupen_fast) at=12.2m
meas tran lsupen_slow_on find v(x_lsupen_slow) at=12.2m

* separate vectors per ramp, because a failed let keeps the old value and would print it again
* a source current is negative while it delivers
let lsup_fast_x_mv = lsup_fast_x * 1e3
let lsup_slow_x_mv = lsup_slow_x * 1e3
let lsup_fast_iddh = -lsup_fast_i * 1e9
let lsup_slow_iddh = -lsup_slow_i * 1e9
let lsupen_fast_x_mv = lsupen_fast_x * 1e3
let lsupen_slow_x_mv = lsupen_slow_x * 1e3
let lsup_fast_on_mv = lsup_fast_on * 1e3
let lsup_slow_on_mv = lsup_slow_on * 1e3
let lsupen_fast_on_mv = lsupen_fast_on * 1e3
let lsupen_slow_on_mv = lsupen_slow_on * 1e3

echo lsup_x_mv = $&lsup_fast_x_mv
echo lsup_x_mv = $&lsup_slow_x_mv
echo lsup_iddh_na = $&lsup_fast_iddh
echo lsup_iddh_na = $&lsup_slow_iddh
echo lsupen_x_mv = $&lsupen_fast_x_mv
echo lsupen_x_mv = $&lsupen_slow_x_mv
echo lsup_x_vdd_on_mv = $&lsup_fast_on_mv
echo lsup_x_vdd_on_mv = $&lsup_slow_on_mv
echo lsupen_x_vdd_on_mv = $&lsupen_fast_on_mv
echo lsupen_x_vdd_on_mv = $&lsupen_slow_on_mv
.endc

.end
