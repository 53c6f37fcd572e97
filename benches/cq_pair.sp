zs_lsdfrbp_1 against sg13g2_dfrbp_1 followed by zs_lsup_1, CLK to Q, 100 ps slews, 10 fF

* each design on supplies of its own, so that its energy can be read
VDD_PAIR VDD_PAIR 0 {vdd}
VDDH_PAIR VDDH_PAIR 0 {vddh}
VDD_FF VDD_FF 0 {vdd}
VDDH_FF VDDH_FF 0 {vddh}
VSS VSS 0 0

Xkit QK QK_N CLK D RESET_B VDD_PAIR VSS sg13g2_dfrbp_1
Xshift QK X VDD_PAIR VDDH_PAIR VSS zs_lsup_1
CL_PAIR X 0 10f

Xdut CLK D RESET_B Q Q_N VDD_FF VDDH_FF VSS zs_lsdfrbp_1
CL_FF Q 0 10f

* 100 ps from 20 to 80 %, as straight ramps; CLK rises every 10 ns from 2 ns
.param tramp = {100e-12 / 0.6}
VCLK CLK 0 PULSE(0 {vdd} 2n {tramp} {tramp} {5n - tramp} 10n)
VRESET_B RESET_B 0 PWL(0 0 0.5n 0 {0.5n + tramp} {vdd})

* D is 1, 0, 1, 0 at the edges of 2 to 32 ns, then held at 0 for the edges of 42 and 52 ns
VD D 0 PWL(0 {vdd} 7n {vdd} {7n + tramp} 0 17n 0 {17n + tramp} {vdd} 27n {vdd} {27n + tramp} 0)

.control
set num_threads=1
tran 1p 61n 0 10p

let half = v(vdd_ff)[0] / 2
let halfh = v(vddh_ff)[0] / 2
meas tran pair_rise_s trig v(clk) val=$&half rise=1 targ v(x) val=$&halfh rise=1
meas tran pair_fall_s trig v(clk) val=$&half rise=2 targ v(x) val=$&halfh fall=1
meas tran kit_rise_s trig v(clk) val=$&half rise=1 targ v(qk) val=$&half rise=1
meas tran kit_fall_s trig v(clk) val=$&half rise=2 targ v(qk) val=$&half fall=1
meas tran lsdfrbp_rise_s trig v(clk) val=$&half rise=1 targ v(q) val=$&halfh rise=1
meas tran lsdfrbp_fall_s trig v(clk) val=$&half rise=2 targ v(q) val=$&halfh fall=1

let pair_rise_ps = pair_rise_s * 1e12
let pair_fall_ps = pair_fall_s * 1e12
let kit_rise_ps = kit_rise_s * 1e12
let kit_fall_ps = kit_fall_s * 1e12
let lsdfrbp_rise_ps = lsdfrbp_rise_s * 1e12
let lsdfrbp_fall_ps = lsdfrbp_fall_s * 1e12
echo pair_rise_ps = $&pair_rise_ps
echo pair_fall_ps = $&pair_fall_ps
echo kit_rise_ps = $&kit_rise_ps
echo kit_fall_ps = $&kit_fall_ps
echo lsdfrbp_rise_ps = $&lsdfrbp_rise_ps
echo lsdfrbp_fall_ps = $&lsdfrbp_fall_ps

* the margin and the ratio of the worse edge, as min and max in one expression, so that a missing edge leaves both unset
let rise_margin = pair_rise_ps - lsdfrbp_rise_ps
let fall_margin = pair_fall_ps - lsdfrbp_fall_ps
let margin_ps = (rise_margin + fall_margin - abs(rise_margin - fall_margin)) / 2
echo margin_ps = $&margin_ps
let rise_ratio = lsdfrbp_rise_ps / pair_rise_ps
let fall_ratio = lsdfrbp_fall_ps / pair_fall_ps
let ratio = (rise_ratio + fall_ratio + abs(rise_ratio - fall_ratio)) / 2
echo ratio = $&ratio

* energy per clock cycle from both supplies of each design, Q's load included
let pair_power = -(v(vdd_pair) * i(vdd_pair) + v(vddh_pair) * i(vddh_pair))
let ff_power = -(v(vdd_ff) * i(vdd_ff) + v(vddh_ff) * i(vddh_ff))
meas tran pair_toggling integ pair_power from=1n to=41n
meas tran pair_held integ pair_power from=41n to=61n
meas tran ff_toggling integ ff_power from=1n to=41n
meas tran ff_held integ ff_power from=41n to=61n
let pair_toggling_fj = pair_toggling * 1e15 / 4
let pair_held_fj = pair_held * 1e15 / 2
let lsdfrbp_toggling_fj = ff_toggling * 1e15 / 4
let lsdfrbp_held_fj = ff_held * 1e15 / 2
echo pair_toggling_fj = $&pair_toggling_fj
echo pair_held_fj = $&pair_held_fj
echo lsdfrbp_toggling_fj = $&lsdfrbp_toggling_fj
echo lsdfrbp_held_fj = $&lsdfrbp_held_fj
.endc

.end
