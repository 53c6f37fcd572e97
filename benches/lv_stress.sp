Every cell through the four power modes, for the voltage across its lv devices

* VDDH comes up first and VDD after it, VDD drops for 1 ms and returns, then VDDH drops and returns twice
VDD VDD 0 PWL(0 0 1.01m 0 1.011m {vdd} 1.12m {vdd} 1.121m 0 2.12m 0 2.121m {vdd})
VDDH VDDH 0 PWL(0 0 10u 0 20u {vddh} 2.21m {vddh} 2.22m 0 2.3m 0 2.31m {vddh}
+ 2.42m {vddh} 2.43m 0 2.5m 0 2.51m {vddh})
VSS VSS 0 0

* logic states with 100 ps edges, scaled below by the supply of each input's level
* A is low through the first VDDH drop and high through the second
VA_STATE a_state 0 PWL(0 0 1.03m 0 1.0300001m 1 1.05m 1 1.0500001m 0 1.06m 0 1.0600001m 1
+ 1.08m 1 1.0800001m 0 1.094m 0 1.0940001m 1 1.097m 1 1.0970001m 0
+ 1.11m 0 1.1100001m 1 2.15m 1 2.1500001m 0 2.41m 0 2.4100001m 1)
VEN_STATE en_state 0 PWL(0 0 1.04m 0 1.0400001m 1 1.07m 1 1.0700001m 0)
* the flip-flop is reset until 1.02 ms, then CLK captures A at 1.035, 1.055, 1.065, 1.09 and 1.115 ms,
* so that Q is 1, 0, 1, 0 and 1, and it keeps 1 through the core-off mode
* between the last two captures RESET_B is asserted and released with D low, then with D high,
* and D rises and falls while it is low
VRB_STATE rb_state 0 PWL(0 0 1.02m 0 1.0200001m 1 1.093m 1 1.0930001m 0 1.095m 0 1.0950001m 1
+ 1.096m 1 1.0960001m 0 1.098m 0 1.0980001m 1)
VCLK_STATE clk_state 0 PWL(0 0 1.035m 0 1.0350001m 1 1.0375m 1 1.0375001m 0 1.055m 0 1.0550001m 1
+ 1.0575m 1 1.0575001m 0 1.065m 0 1.0650001m 1 1.0675m 1 1.0675001m 0 1.09m 0 1.0900001m 1
+ 1.0925m 1 1.0925001m 0 1.115m 0 1.1150001m 1 1.1175m 1 1.1175001m 0)
BA A 0 V = v(VDD) * v(a_state)
BCLK CLK 0 V = v(VDD) * v(clk_state)
BRB RESET_B 0 V = v(VDD) * v(rb_state)
BEN EN 0 V = v(VDDH) * v(en_state)
BA_H A_H 0 V = v(VDDH) * v(a_state)

* windows of the modes, read by the post script
.param mode_vddh_first_from=0 mode_vddh_first_to=1m
.param mode_normal_from=1m mode_normal_to=1.1m
.param mode_core_off_from=1.1m mode_core_off_to=2.2m
.param mode_vddh_ramp_from=2.2m mode_vddh_ramp_to=2.6m

Xlsup A X_LSUP VDD VDDH VSS zs_lsup_1
Xlsupen A EN X_LSUPEN VDD VDDH VSS zs_lsupen_1
* EN stands for ISO_N
Xisolo A EN X_ISOLO VDD VDDH VSS zs_isolo_1
* A_H is A at VDDH level
Xhvisolo A_H EN X_HVISOLO VDD VDDH VSS zs_hvisolo_1
Xlsdfrbp CLK A RESET_B Q_LSDFRBP Q_N_LSDFRBP VDD VDDH VSS zs_lsdfrbp_1

CL_LSUP X_LSUP 0 10f
CL_LSUPEN X_LSUPEN 0 10f
CL_ISOLO X_ISOLO 0 10f
CL_HVISOLO X_HVISOLO 0 10f
CL_LSDFRBP Q_LSDFRBP 0 10f

.control
set num_threads=1
tran 100p 2.6m 0 1u
write lv_stress.raw
.endc

.end
