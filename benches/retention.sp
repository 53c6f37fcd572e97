zs_lsdfrbp_1 keeps Q while VDD is off for 1 ms, stored high and stored low

* the core domain drives CLK, D and RESET_B, so they go down and come back with VDD
* one copy for each stored level, each on a VDDH source of its own
VDD VDD 0 PWL(0 {vdd} 50n {vdd} 1.05u 0 1001.05u 0 1002.05u {vdd})
VDDH_HIGH VDDH_HIGH 0 {vddh}
VDDH_LOW VDDH_LOW 0 {vddh}
VSS VSS 0 0

* reset until 1 ns, CLK rises at 5 ns with D high for one copy and low for the other, D is 0 from 20 ns
VRESET_B RESET_B 0 PWL(0 0 1n 0 1.2n {vdd} 50n {vdd} 1.05u 0 1001.05u 0 1002.05u {vdd})
VCLK CLK 0 PWL(0 0 5n 0 5.2n {vdd} 10n {vdd} 10.2n 0)
VD_HIGH D_HIGH 0 PWL(0 {vdd} 20n {vdd} 20.2n 0)
VD_LOW D_LOW 0 0

Xhigh CLK D_HIGH RESET_B Q_HIGH Q_N_HIGH VDD VDDH_HIGH VSS zs_lsdfrbp_1
Xlow CLK D_LOW RESET_B Q_LOW Q_N_LOW VDD VDDH_LOW VSS zs_lsdfrbp_1
CL_HIGH Q_HIGH 0 10f
CL_LOW Q_LOW 0 10f

.control
set num_threads=1
* trapezoidal integration rings on the long steps of the off period, gear does not
* steps of up to 1 us let the solver flip the latch during the 1 us VDD ramps, so each ramp gets ten points at least
option method=gear
tran 1n 1.1m 0 100n

* stored before VDD goes down, kept 1 ms later, and after VDD has been back for 98 us
meas tran stored_high find v(q_high) at=40n
meas tran stored_low find v(q_low) at=40n
meas tran high_end find v(q_high) at=1.1m
meas tran low_end find v(q_low) at=1.1m
meas tran vddh_end find v(vddh_high) at=1.1m
let stored_high_gap_mv = (vddh_end - stored_high) * 1e3
let stored_low_mv = stored_low * 1e3
echo stored_high_gap_mv = $&stored_high_gap_mv
echo stored_low_mv = $&stored_low_mv
let lsdfrbp_high_gap_mv = (vddh_end - high_end) * 1e3
let lsdfrbp_low_mv = low_end * 1e3
echo lsdfrbp_high_gap_mv = $&lsdfrbp_high_gap_mv
echo lsdfrbp_low_mv = $&lsdfrbp_low_mv

* current from VDDH, mean over the middle 0.8 ms of the off period, the larger state
* avg takes what there is of a window that the run never finished, so off_end, which fails then, is folded in
meas tran iddh_high avg i(vddh_high) from=0.1m to=0.9m
meas tran iddh_low avg i(vddh_low) from=0.1m to=0.9m
meas tran off_end find v(vdd) at=0.9m
let high_na = -iddh_high * 1e9 + 0 * off_end
let low_na = -iddh_low * 1e9 + 0 * off_end
echo lsdfrbp_iddh_high_na = $&high_na
echo lsdfrbp_iddh_low_na = $&low_na
let lsdfrbp_iddh_na = (high_na + low_na + abs(high_na - low_na)) / 2
echo lsdfrbp_iddh_na = $&lsdfrbp_iddh_na
.endc

.end
