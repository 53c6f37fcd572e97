zs_lsup_1, zs_lsupen_1 and zs_lsdfrbp_1 settled output levels, 10 fF loads

Xdut A X VDD VDDH VSS zs_lsup_1
VDD VDD 0 {vdd}
VDDH VDDH 0 {vddh}
VSS VSS 0 0
CL X 0 10f
VA A 0 PWL(0 0 1n 0 1.2n {vdd} 11n {vdd} 11.2n 0)

* EN held high
Xlsupen A_LSUPEN VDDH X_LSUPEN VDD VDDH VSS zs_lsupen_1
CL_LSUPEN X_LSUPEN 0 10f
VA_LSUPEN A_LSUPEN 0 PWL(0 0 1n 0 1.2n {vdd} 11n {vdd} 11.2n 0)

* reset until 0.5 ns, D captured high at 2 ns, low at 12 ns and high at 22 ns, then reset again from 30 ns
* while CLK rises at 32 ns with D high
Xlsdfrbp CLK_FF D_FF RESET_B_FF Q_FF Q_N_FF VDD VDDH VSS zs_lsdfrbp_1
CL_FF Q_FF 0 10f
CL_FF_N Q_N_FF 0 10f
VRESET_B_FF RESET_B_FF 0 PWL(0 0 0.5n 0 0.7n {vdd} 30n {vdd} 30.2n 0)
VCLK_FF CLK_FF 0 PULSE(0 {vdd} 2n 0.2n 0.2n 4.8n 10n)
VD_FF D_FF 0 PWL(0 {vdd} 9n {vdd} 9.2n 0 19n 0 19.2n {vdd})

.control
set num_threads=1
tran 1p 36n 0 10p

meas tran x_high_v find v(x) at=10.9n
meas tran x_low_v find v(x) at=20.9n
meas tran vddh_v find v(vddh) at=10.9n
meas tran lsupen_high_v find v(x_lsupen) at=10.9n
meas tran lsupen_low_v find v(x_lsupen) at=20.9n

let high_gap_mv = (vddh_v - x_high_v) * 1e3
let low_mv = x_low_v * 1e3
echo lsup_high_gap_mv = $&high_gap_mv
echo lsup_low_mv = $&low_mv

let lsupen_high_gap = (vddh_v - lsupen_high_v) * 1e3
let lsupen_low = lsupen_low_v * 1e3
echo lsupen_high_gap_mv = $&lsupen_high_gap
echo lsupen_low_mv = $&lsupen_low

meas tran lsdfrbp_high_v find v(q_ff) at=10.9n
meas tran lsdfrbp_low_v find v(q_ff) at=20.9n
let lsdfrbp_high_gap = (vddh_v - lsdfrbp_high_v) * 1e3
let lsdfrbp_low = lsdfrbp_low_v * 1e3
echo lsdfrbp_high_gap_mv = $&lsdfrbp_high_gap
echo lsdfrbp_low_mv = $&lsdfrbp_low
meas tran lsdfrbp_reset_v find v(q_ff) at=35.9n
let lsdfrbp_reset = lsdfrbp_reset_v * 1e3
echo lsdfrbp_reset_mv = $&lsdfrbp_reset
.endc

.end
