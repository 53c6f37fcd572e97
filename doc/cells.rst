Cells
=====

zs_lsup_1
---------

zs_lsup_1 shifts a signal up from the 1.2 V core supply (VDD) to 3.3 V (VDDH), with X = A. It is 14 sites wide (6.72 by 7.56 um, 50.8 um2) in the double-height template and contains hv devices only.

The circuit is the keeper and S-R latch of Fig. 2.1 in Theory of Clocked Storage Elements, section 2.1 (Latch based clocked storage elements), built from hv devices. A cross-coupled hv pmos pair on VDDH (MP1, MP2) is the keeper and holds the state on NA and NB. Two hv nmos act as the set and reset inputs and write the keeper by force. MN1 has its gate on A and pulls NB low while A is high. MN2 is a common-gate stage with its gate on VDD and its source on A, so it pulls NA down into the driver of A while A is low and is off while A is high. An hv output inverter driven by NB gives X. When A rises, NB is pulled low, MP1 raises NA to VDDH, MP2 turns off and X rises to VDDH. When A falls, NA is pulled low through MN2 and the cell flips the other way. A small hv nmos MN4 (drain NA, gate NB) holds NA low while NB is high, so both keeper nodes are driven in that state and the cell powers up with X low (Power-up, below). Once the keeper has flipped, no path from VDDH to VSS remains on.

A is a VDD-level input, and its driver sinks the discharge of NA on every falling edge (Input stage, below). Every device on A is an hv device, so a VDDH-level signal on A would not overstress the cell, but the cell is sized and characterised for A at VDD. Shifters are not chained, and an output at VDDH, such as the X of another zs_lsup_1 or of zs_lsupen_1, must not drive A.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - level
     - layer
     - description
   * - A
     - input
     - VDD
     - Metal1
     - data input
   * - X
     - output
     - VDDH
     - Metal1
     - data output, X = A
   * - VDD
     - inout
     - 1.2 V
     - Metal1
     - core supply, middle rail
   * - VDDH
     - inout
     - 3.3 V
     - Metal2
     - high supply, on the template's VDDH track
   * - VSS
     - inout
     - 0 V
     - Metal1
     - bottom and top rails

Devices
~~~~~~~

The devices are those of the cell's CDL netlist. Every device has m=1, and W is the total over its fingers.

.. list-table::
   :header-rows: 1

   * - device
     - model
     - drain, gate, source
     - W (um)
     - L (um)
     - fingers
     - function
   * - MN1
     - sg13_hv_nmos
     - NB, A, VSS
     - 3.6
     - 0.45
     - 2
     - pull-down of NB
   * - MN2
     - sg13_hv_nmos
     - NA, VDD, A
     - 4.0
     - 0.45
     - 2
     - common-gate pull-down of NA
   * - MP1
     - sg13_hv_pmos
     - NA, NB, VDDH
     - 0.3
     - 0.4
     - 1
     - keeper
   * - MP2
     - sg13_hv_pmos
     - NB, NA, VDDH
     - 0.3
     - 0.4
     - 1
     - keeper
   * - MN4
     - sg13_hv_nmos
     - NA, NB, VSS
     - 0.3
     - 1.0
     - 1
     - half latch
   * - MN3
     - sg13_hv_nmos
     - X, NB, VSS
     - 0.8
     - 0.45
     - 2
     - output inverter
   * - MP3
     - sg13_hv_pmos
     - X, NB, VDDH
     - 1.12
     - 0.4
     - 2
     - output inverter

Layout
~~~~~~

The VDDH NWell covers only the upper row, between two PWell gaps of 0.62 um. The lower row is PWell across the whole cell and holds MN2 and MN1 side by side, each with two vertical gates (A, VDD gate, NA, VDD gate, A for MN2 and VSS, A, NB, A, VSS for MN1), so that NA and NB each have one shared drain. The gates of MN2 run up to a contact under the VDD rail. The gates of MN1 are joined below its Activ and reached from A through a contact between the two pull-downs.

The upper row holds, from left to right, MN4 with its 1.0 um gate, the keeper, MP3 and the two fingers of MN3. The keeper and MP3 have horizontal gates on the same pitch. The lower gate of MP1 and the lower gate of MP3 are one GatPoly line (NB), and the upper gates of MP3 are joined to it by a GatPoly bar right of MP3. That bar carries NB down under the VDD rail to a contact over MN1's drain and up to a contact above the stacks, from which NB runs in Metal1 to the keeper's upper drain and to MN4's gate. NA runs in Metal1 from the keeper's lower drain to MN4, to the keeper's upper gate, and down to a Via1. NA is the one net that crosses the VDD rail on Metal2, in a 2 um hop between two Via1, because the GatPoly bar of NB and the keeper's own gates leave no second GatPoly path. The hv ntap1 runs under both pmos stacks, and it and the joined sources of MP1, MP2 and MP3 reach the VDDH track through Via1. The A pin is MN2's left source strap and the X pin is the Metal1 bar from MP3's drains to MN3's drain. Both are 0.21 um wide over at least 0.29 um, so each holds a whole Via1 landing.

The cell is 14 sites because the upper row must hold the keeper and MP3 side by side in the VDDH NWell (the row is 2.39 um tall for P+ Activ and each stack is 1.86 um), so the P+ Activ spans 1.40 um and the NWell 2.64 um, and NW.b1 from the neighbours' bands on both sides adds 2.04 um each. That gives 6.72 um. A 13-site cell would need the pmos within 0.92 um of x, which holds neither the keeper pair beside MP3 nor the two stacks above each other.

Input stage
~~~~~~~~~~~

The first layout of the cell fed MN2 from an lv input inverter (A_N). The redrawn cell uses a common-gate stage instead, with MN2's gate on VDD and its source on A, and so contains no lv device. Both stages were compared with the same pull-downs, keeper and output stage.

.. list-table::
   :header-rows: 1

   * - input stage
     - corner
     - rise (ps)
     - fall (ps)
     - keeper limit
     - A charge, rise (fC)
     - A charge, fall (fC)
     - energy (fJ)
     - power-up, 10 us
     - power-up, 10 ms
   * - common gate
     - ss
     - 466
     - 660
     - 3.15x
     - 18.9
     - 38.7
     - 304.9
     - low, 0.0702 nA
     - low, 0.0702 nA
   * - common gate
     - skew
     - 406
     - 456
     - 2.28x
     - 20.5
     - 44.2
     - 484.0
     - low, 1.23e-05 nA
     - low, 1.23e-05 nA
   * - common gate
     - skew_sf
     - 369
     - 401
     - 1.98x
     - 21.4
     - 48.0
     - 521.7
     - low, 0.000502 nA
     - low, 0.000502 nA
   * - inverter
     - ss
     - 503
     - 762
     - 2.99x
     - 11.4
     - 11.4
     - 334.4
     - low, 0.0702 nA
     - low, 0.0702 nA
   * - inverter
     - skew
     - 425
     - 564
     - 2.25x
     - 11.6
     - 11.6
     - 515.4
     - low, 1.22e-05 nA
     - low, 1.23e-05 nA
   * - inverter
     - skew_sf
     - 397
     - 473
     - 1.96x
     - 12.0
     - 12.0
     - 561.3
     - low, 0.000502 nA
     - low, 0.000502 nA
   * - previous cell
     - ss
     - 709
     - 836
     - 2.65x
     - 9.2
     - 9.2
     - 346.0
     - low, 0.0546 nA
     - high (2.95 V), 6.81e+03 nA
   * - previous cell
     - skew
     - 619
     - 675
     - 2.18x
     - 9.4
     - 9.4
     - 552.1
     - low, 1.91e-05 nA
     - low, 1.57e-05 nA
   * - previous cell
     - skew_sf
     - 628
     - 653
     - 1.92x
     - 9.7
     - 9.7
     - 640.0
     - low, 0.000427 nA
     - low, 0.000427 nA

The table was made with ``python -m zarva_lift.char.sizing --study input`` and holds schematic figures. The common-gate and inverter rows use the sizes of Sizing and the half-latch keeper of Power-up, and the inverter rows add the lv inverter of the first layout (nmos 0.3 um, pmos 1.0 um, L 0.13 um). The previous cell is the circuit as first drawn, with the inverter stage, pull-downs of 2.4 um in one finger, the pmos-only keeper and single-finger outputs. Stimulus, load, delay and keeper limit are those of Sizing, and A is driven by an ideal voltage source. The A charge is the integral of that source's current from one edge of A to the next, as delivered into A on the rising edge and as taken back from A on the falling edge. The energy is delivered by VDD, VDDH and the A source over one full 20 ns period of A. The power-up columns give the state of X and the current drawn from VDDH 1 ms after VDDH has ramped up from 0 V in 10 us or 10 ms, with VDD and A held at 0 V. X is low below 10 % of VDDH, high above 90 % and mid in between.

The common-gate stage was chosen. It has no lv pmos, so the cell needs no lv NWell band and can start its lower-row pull-downs 0.86 um from the left edge. Its edges are faster at ss than the inverter stage's with the same pull-downs, by 102 ps on the fall and 37 ps on the rise. The fall is faster because A drives MN2 directly, without waiting for A_N. The rise is faster because A lifts NA through MN2 towards VDD less a threshold, which weakens MP2 while MN1 pulls NB down. It also uses about 9 % less energy per cycle, because it has no lv inverter to conduct across. The write margin is within 0.03x of the inverter stage's at skew and skew_sf, and 0.16x higher at ss.

The cost falls on the driver of A, which carries NA's current as well as gate charge. At ss it delivers 18.9 fC on a rising edge and takes back 38.7 fC on a falling edge, up to 48.0 fC at skew_sf, against 11.4 to 12.0 fC with the inverter stage. On the falling edge it sinks the charge of NA from VDDH and the current of MP1 until the keeper has flipped. A weak driver gives a slower fall and a lower keeper limit than the ideal source of the table, because its nmos is in series with MN2 on that edge.

Power-up
~~~~~~~~

While VDD is off, A is low (and A_N with the inverter stage), so neither pull-down is on and nothing sets the keeper as VDDH comes up. A cross-coupled pmos pair alone brings NA and NB up together and settles on the ratio of the leakage currents on each node. Where the low node is left floating, the result depends on that ratio. On a slow ramp the first cell settled mid at tt, with NB at 1.46 V and 80 uA through the output inverter, and high at ss.

The cell therefore has a half latch. MN4 (drain NA, gate NB, source VSS, 0.3 um, L 1.0 um) holds NA low once NB is above its threshold. MP2 then stays on and drives NB to VDDH, X comes up low, and both keeper nodes are driven. MN4 is off while NB is low. This does not depend on the ramp, unlike a fix that couples NB to VDDH, whose charge leaks away on a slow ramp.

.. list-table::
   :header-rows: 1

   * - keeper
     - tt
     - ff
     - fs
     - ss
     - skew
     - skew_sf
     - ss rise (ps)
     - ss fall (ps)
     - keeper limit at skew_sf
   * - pmos pair, previous cell
     - mid (X 1.54 V), 80.3 uA
     - low, NA 1.20 V
     - low, NA 2.85 V
     - high (X 2.95 V), 6.81 uA
     - low, NA 1.09 V
     - low, NA 1.14 V
     - 709
     - 836
     - 1.92x
   * - pmos pair
     - low, NA 0.79 V
     - low, NA 1.06 V
     - low, NA 0.01 V
     - low, NA 0.12 V
     - low, NA 0.96 V
     - low, NA 1.01 V
     - 401
     - 591
     - 3.36x
   * - MP2 twice as wide as MP1
     - low, NA 1.14 V
     - mid (X 0.88 V), 136 uA
     - low, NA 0.01 V
     - low, NA 0.12 V
     - low, NA 1.36 V
     - low, NA 1.45 V
     - 546
     - 451
     - 1.87x
   * - pmos pull-up of NB gated by X
     - low, NA 0.73 V
     - low, NA 1.05 V
     - low, NA 0.01 V
     - low, NA 0.12 V
     - low, NA 0.95 V
     - low, NA 1.00 V
     - 634
     - 603
     - 2.35x
   * - half latch (MN4)
     - low, NA 0.00 V
     - low, NA 0.00 V
     - low, NA 0.00 V
     - low, NA 0.00 V
     - low, NA 0.00 V
     - low, NA 0.00 V
     - 466
     - 660
     - 1.98x

The corner columns give the state of X 1 ms after a 10 ms ramp of VDDH, with VDD and A at 0 V, and the level of NA where X came up low, or the current drawn from VDDH where it did not. On a 10 us ramp X came up low in every case. The table was made with ``python -m zarva_lift.char.sizing --study power`` and holds schematic figures. Every row except the first uses the common-gate stage and the sizes of Sizing. The pull-up of NB gated by X is an hv pmos of 0.3 um, L 0.4 um, from VDDH. ff is process ff at VDD 1.32 V, VDDH 3.6 V and -40 C, fs is process fs at 1.08 V, 3.0 V and 125 C, and the other corners are those of Sizing. The ramps use gear integration, because trapezoidal integration leaves the leakage current after the ramp off by several times.

With the sizes of Sizing, the pmos pair alone and the pull-up gated by X come up low at every corner, but in both NA is left floating at up to 1.06 V, set by leakage alone. The same pair settled mid at tt and high at ss in the previous cell, and in an earlier run of this study with MN2 at 3.6 um and single-finger outputs, so its result follows the sizes rather than the circuit. Making MP2 twice as wide as MP1 settles mid at ff. The half latch holds NA at 0.00 V at every corner. It costs 65 ps of rise and 69 ps of fall at ss against the pmos pair, and its keeper limit at skew_sf is 1.98x against 3.36x, because MN4 holds NA down while A lifts NA through MN2 on a rising edge. 1.98x is still above the 1.5x that the cell must keep there. Where X comes up low, VDDH draws 0.33 nA or less (fs).

The extracted cell is checked in the same way by benches/powerup.sp (Results).

Sizing
~~~~~~

The sizes were chosen by simulation of the schematic in ngspice with ``python -m zarva_lift.char.sizing``, at 100 ps input transition (20 to 80 %) into 10 fF. Delay is measured from A at half of VDD to X at half of VDDH, and slew from 20 to 80 % of VDDH. The figures below are schematic figures from that script with the fingers as drawn. The extracted figures are given in Results.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD (V)
     - VDDH (V)
     - temperature (C)
     - rise (ps)
     - fall (ps)
     - rise slew (ps)
     - fall slew (ps)
     - keeper limit
   * - ss
     - ss
     - 1.08
     - 3.0
     - 125
     - 466
     - 660
     - 181
     - 163
     - 3.15x
   * - tt
     - tt
     - 1.2
     - 3.3
     - 25
     - 248
     - 405
     - 102
     - 106
     - not run
   * - skew
     - ss
     - 1.08
     - 3.6
     - -40
     - 406
     - 456
     - 132
     - 105
     - 2.28x
   * - skew_sf
     - sf
     - 1.08
     - 3.6
     - -40
     - 369
     - 401
     - 105
     - 88
     - 1.98x

The keeper limit is the write margin. It is the largest width of MP1 and MP2, as a multiple of the chosen 0.3 um, at which X still reaches within 10 % of its rail 9.9 ns after each input edge, with MN4 left at its size. It is found by an 8-step geometric bisection between 1x and 16x. The same script gives the kit's sg13g2_LevelUp, from the kit's schematic netlist, 2.13x at ss, 1.68x at skew and 1.51x at skew_sf.

An up-shifter writes worst when its pull-downs are weakest against its keeper. That is the skew case, with slow nmos, the low core supply on the pull-down gates and the high VDDH on the keeper, at -40 C, and worse still with sf devices, where the keeper pmos is fast. The cell is sized to keep more than 1.5x there. The locked rows lsup_swing_high_skew and lsup_swing_low_skew run the swing bench on the extracted cell at ss with VDDH 3.6 V and -40 C.

The sizes and their reasons follow. The alternatives were compared with ``python -m zarva_lift.char.sizing --sweep core``, ``--sweep na``, ``--sweep latch`` and ``--sweep output``, which report ss and skew for the common-gate stage with the half latch. The sweep figures quoted here for MN1, MP1, MP2, MN4 and the output stage were taken with MN2 at 3.6 um and single-finger outputs, so they are a few ps off the table above.

* MN1, 3.6 um in two fingers, L 0.45 um. The common-gate stage needs wider pull-downs than the inverter stage did, and at the previous 2.4 um in one finger it keeps only 1.40x at skew. At 3.0 um the limit at skew is 1.79x and the ss rise 546 ps, and at 3.6 um it is 2.28x with a rise of 468 ps. Wider still raises the limit and speeds up the rise (4.8 um gives 3.29x and 387 ps), but the gate of MN1 on A keeps growing. In one finger, 3.6 um keeps 2.04x and is slower, because its drain has twice the junction.
* MN2, 4.0 um in two fingers. MN2 sets the fall edge. From 3.0 to 4.0 um the ss fall drops from 719 to 660 ps and the skew fall from 522 to 456 ps, with no change in the rise or the limit. 4.2 um gains only 6 ps more. Each finger is 2.0 um, which the lower row holds below the VDDH NWell.
* MP1 and MP2, 0.3 um, L 0.4 um. This is the minimum contacted width. Wider keepers have less margin and a slower rise (0.35 um gives 1.96x at skew and 492 ps at ss, 0.40 um 1.70x and 520 ps).
* MN4, 0.3 um, L 1.0 um. At the minimum width a longer gate makes MN4 weaker. L 0.45 um leaves 2.07x at skew, and L 2.0 um keeps 2.51x but slows the ss rise to 513 ps and the fall to 737 ps. Wider MN4s (0.6 and 1.0 um at L 1.0 um) are slower and keep less margin.
* MN3 0.8 um and MP3 1.12 um, each in two fingers. An MP3 of 0.8 um gives a fall 43 ps faster at ss, but the X rise slew there grows from 180 to 231 ps, against the kit cell's 204 ps. A wider MN3 trades the rise for the fall (1.0 um gains 12 ps on the fall and loses 21 ps on the rise), and 0.5 um slows the fall to 730 ps. MP3 is 1.12 um rather than 1.2 um because its two fingers of 0.56 um are what the upper row holds beside the keeper at 14 sites.

The script's netlist has no parasitics, so the extracted figures are the ones that sign-off uses.

zs_lsupen_1
-----------

zs_lsupen_1 shifts A up from VDD to VDDH and gates it with an enable at VDDH, X = A & EN. EN low holds X at VSS whatever A is, also while VDD is at 0 V and while VDDH ramps up, so one VDDH-side signal (ISO_N in cfgreg) can keep the output defined through every power mode. It is 16 sites wide (7.68 by 7.56 um, 58.1 um2) and contains hv devices only.

The cell is the shifter core of zs_lsup_1 (MN1, MN2, MP1, MP2 and MN4, with the same sizes) with an output NOR on VDDH, X = NOR(NB, EN_N). An hv inverter of EN on VDDH (MP6, MN6) makes EN_N. MP5, gated by EN_N, is in series with MP3 and cuts the pull-up off while EN is low, and MN5, also gated by EN_N, clamps X to VSS. EN_N follows VDDH up while EN is low, so the clamp turns on as soon as VDDH passes its threshold, independently of VDD and of the state of the core.

EN must be driven from a VDDH-level signal. A VDD-level signal on EN would leave MP6 partly on and the output at the mercy of MP6 against MN6. A is driven as for zs_lsup_1.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - level
     - layer
     - description
   * - A
     - input
     - VDD
     - Metal1
     - data input
   * - EN
     - input
     - VDDH
     - Metal1
     - enable, X at VSS while low
   * - X
     - output
     - VDDH
     - Metal1
     - data output, X = A & EN
   * - VDD
     - inout
     - 1.2 V
     - Metal1
     - core supply, middle rail
   * - VDDH
     - inout
     - 3.3 V
     - Metal2
     - high supply, on the template's VDDH track
   * - VSS
     - inout
     - 0 V
     - Metal1
     - bottom and top rails

Devices
~~~~~~~

MN1, MN2, MP1, MP2 and MN4 are those of zs_lsup_1. Every device has m=1.

.. list-table::
   :header-rows: 1

   * - device
     - model
     - drain, gate, source
     - W (um)
     - L (um)
     - fingers
     - function
   * - MP6
     - sg13_hv_pmos
     - EN_N, EN, VDDH
     - 0.3
     - 0.4
     - 1
     - enable inverter
   * - MN6
     - sg13_hv_nmos
     - EN_N, EN, VSS
     - 0.3
     - 0.45
     - 1
     - enable inverter
   * - MP5
     - sg13_hv_pmos
     - XP, EN_N, VDDH
     - 1.2
     - 0.4
     - 1
     - cut-off of the pull-up
   * - MP3
     - sg13_hv_pmos
     - X, NB, XP
     - 1.2
     - 0.4
     - 1
     - output pull-up
   * - MN3
     - sg13_hv_nmos
     - X, NB, VSS
     - 0.8
     - 0.45
     - 1
     - output pull-down
   * - MN5
     - sg13_hv_nmos
     - X, EN_N, VSS
     - 0.8
     - 0.45
     - 1
     - clamp

The series pair MP5 and MP3 is 1.2 um each, so that the rise is not much slower than zs_lsup_1's. MN3 keeps the 0.8 um of zs_lsup_1 in one finger. MN5 only has to hold X against leakage and forced current, and 0.8 um holds 1 uA within 3 mV at ss (Results).

Layout
~~~~~~

The lower row is that of zs_lsup_1 with MN6 placed between MN2 and MN1. In the upper row the series pair is one stack (VDDH, EN_N, XP, NB, X from the bottom) beside the keeper, MP6 sits beside the ntap1 under the stacks, and MN5 and MN3 share one stack with X in the middle (VSS, EN_N, X, NB, VSS). EN enters on a pad in the lower row and crosses the VDD rail in GatPoly to MP6, and EN_N crosses back in GatPoly to the output stack. NB reaches the lower row through a GatPoly strip between the keeper and the series stack. NA crosses on the same Metal2 hop as in zs_lsup_1, and the VDDH track is at x = 3.12 um (k = 6). The cell is two sites wider than zs_lsup_1 because the VDDH NWell holds MP6 and the 1.2 um series stack.
