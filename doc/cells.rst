Cells
=====

zs_lsup_1
---------

zs_lsup_1 shifts a signal up from the 1.2 V core supply (VDD) to 3.3 V (VDDH), with X = A. It is 16 sites wide (7.68 by 7.56 um, 58.1 um2) in the double-height template.

The circuit is the keeper and S-R latch of Fig. 2.1 in Theory of Clocked Storage Elements, section 2.1 (Latch based clocked storage elements), built from hv devices. A cross-coupled hv pmos pair on VDDH (MP1, MP2) is the keeper and holds the state on NA and NB. An lv input inverter (MN0, MP0) makes A_N. Two hv nmos pull-downs act as the set and reset inputs and write the keeper by force, MN1 with gate A pulling NB low and MN2 with gate A_N pulling NA low. An hv output inverter driven by NB gives X. When A rises, NB is pulled low, MP1 raises NA to VDDH, MP2 turns off and X rises to VDDH. When A falls, A_N pulls NA low and the cell flips the other way. A small hv nmos MN4 (drain NA, gate NB) holds NA low while NB is high, so both keeper nodes are driven in that state and X settles low once VDDH is up with VDD off (Power-up, below). Once the keeper has flipped, no path from VDDH to VSS remains on.

A must be driven from a VDD-level signal, because it reaches the gates of the lv input inverter. An output at VDDH, such as the X of another zs_lsup_1 or of zs_lsupen_1, must never drive A. A reaches only gates, so the cell's function does not depend on the strength of its driver, and no path leads from A or VDD into VDDH while VDDH is off.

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
   * - MN0
     - sg13_lv_nmos
     - A_N, A, VSS
     - 0.3
     - 0.13
     - 1
     - input inverter
   * - MP0
     - sg13_lv_pmos
     - A_N, A, VDD
     - 1.0
     - 0.13
     - 1
     - input inverter
   * - MN1
     - sg13_hv_nmos
     - NB, A, VSS
     - 3.9
     - 0.45
     - 2
     - pull-down of NB
   * - MN2
     - sg13_hv_nmos
     - NA, A_N, VSS
     - 3.9
     - 0.45
     - 2
     - pull-down of NA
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
     - 0.45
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

The input inverter sits at the left edge in the lower row, the nmos below the pmos on one vertical gate, in an lv NWell band of its own. The band is cut down to the pmos and a strip up to its ntap1 under the VDD rail, and the VDDH NWell covers only the upper row, so the two wells keep NW.b1 (1.80 um) diagonally rather than side by side. ThickGateOx covers the cell but for a notch round the lv devices. The edge coordinates are in Double-height template, Edges.

The lower row is PWell from the lv band to the right gap and holds MN2 and MN1 in one Activ with four vertical gates (VSS, A_N, NA, A_N, VSS, A, NB, A, VSS), so that NA and NB each have one shared drain and the pull-downs share their sources. The lv gate runs on under the lv nmos and under the Activ as a GatPoly line to the gates of MN1, and the A pin is a contact on that line between the two columns. The gates of MN2 are joined above the Activ and reached from the inverter's drains by one Metal1 line, which keeps M1.e from the VDD rail.

The upper row holds, from left to right, MN4, the keeper, MP3 and the two fingers of MN3. The keeper and MP3 have horizontal gates on the same pitch. The lower gate of MP1 and the lower gate of MP3 are one GatPoly line (NB), which runs on to MN4's gate, and the upper gates of MP3 are joined to it by a GatPoly bar right of MP3. That bar carries NB down under the VDD rail to a contact over MN1's drain and up to a contact above the stacks, from which NB runs in Metal1 to the keeper's upper drain. NA runs in Metal1 from the keeper's lower drain to MN4 and to the keeper's upper gate, and crosses the VDD rail on Metal2, in a 2 um hop between two Via1 over MN2's drain, because the GatPoly bar of NB and the keeper's own gates leave no second GatPoly path. The hv ntap1 lies under the pmos stacks, and it and the joined sources of MP1, MP2 and MP3 reach the VDDH track through Via1. The X pin is the Metal1 bar from MP3's drains to MN3's drain. The A and X pins are 0.29 um wide over at least 0.21 um, so each holds a whole Via1 landing.

The cell is 16 sites, one more than the 15 sites (54.4 um2) it was meant to keep. The upper row must hold the keeper and MP3 side by side in the VDDH NWell (the row is 2.39 um tall for P+ Activ and each stack is 1.86 um), so the P+ Activ spans 1.40 um and the NWell 2.64 um. The lv band must start at the kit's band height of 1.75 um at the left edge, so the 1.0 um lv pmos reaches up to 3.06 um and its band to 3.37 um, and NW.b1 from that corner puts the VDDH NWell's left edge at 2.90 um. NW.b1 plus 0.30 um to the right neighbour's band adds 2.10 um, which gives 7.64 um. A 15-site cell would need the lv pmos to end 0.64 um lower, which leaves room for a pmos of about 0.37 um, and the input sweep already gives an ss fall of 876 ps for 0.42 um against 747 ps for 1.0 um (Sizing). The common-gate stage studied below has no lv device and would fit 15 sites (2.10 + 2.64 + 2.10 = 6.84 um), but was not chosen.

Input stage
~~~~~~~~~~~

Two input stages were compared with the same pull-downs, keeper and output stage: the lv input inverter that drives MN2 with A_N, and a common-gate stage that needs no lv device, in which MN2 has its gate on VDD and its source on A, so that it pulls NA down into the driver of A while A is low and is off while A is high.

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
     - 420
     - 646
     - 3.08x
     - 21.3
     - 38.1
     - 296.4
     - low, 0.0726 nA
     - low, 0.0726 nA
   * - common gate
     - skew
     - 358
     - 450
     - 2.28x
     - 23.8
     - 43.3
     - 464.9
     - low, 1.23e-05 nA
     - low, 1.23e-05 nA
   * - common gate
     - skew_sf
     - 325
     - 397
     - 1.98x
     - 25.1
     - 47.2
     - 502.7
     - low, 0.000502 nA
     - low, 0.000502 nA
   * - inverter
     - ss
     - 438
     - 747
     - 2.89x
     - 12.2
     - 12.2
     - 315.7
     - low, 0.0726 nA
     - low, 0.0726 nA
   * - inverter
     - skew
     - 368
     - 556
     - 2.25x
     - 12.3
     - 12.3
     - 486.8
     - low, 1.23e-05 nA
     - low, 1.23e-05 nA
   * - inverter
     - skew_sf
     - 340
     - 468
     - 1.94x
     - 12.8
     - 12.8
     - 529.3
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

The table was made with ``python -m zarva_lift.char.sizing --study input`` and holds schematic figures. The common-gate and inverter rows use the sizes of Sizing and the half-latch keeper of Power-up, and the common-gate rows leave out MN0 and MP0. The previous cell is the circuit as first drawn, with the inverter stage, pull-downs of 2.4 um in one finger, the pmos-only keeper and single-finger outputs. Stimulus, load, delay and keeper limit are those of Sizing, and A is driven by an ideal voltage source. The A charge is the integral of that source's current from one edge of A to the next, as delivered into A on the rising edge and as taken back from A on the falling edge. The energy is delivered by VDD, VDDH and the A source over one full 20 ns period of A. The power-up columns give the state of X and the current drawn from VDDH 1 ms after VDDH has ramped up from 0 V in 10 us or 10 ms, with VDD and A held at 0 V. X is low below 10 % of VDDH, high above 90 % and mid in between.

With an ideal source on A the common-gate stage is faster, by 101 ps on the fall and 18 ps on the rise at ss, and uses 6 % less energy per cycle. Its write, however, goes through the driver of A, because the driver's pull-down is in series with MN2 against MP1. The next table drives A from kit cells instead of a source, with the three spare inputs of sg13g2_nand4_1 tied high.

.. list-table::
   :header-rows: 1

   * - input stage
     - driver of A
     - corner
     - rise (ps)
     - fall (ps)
     - writes
   * - inverter
     - ideal
     - ss
     - 438
     - 747
     - yes
   * - inverter
     - ideal
     - skew
     - 368
     - 556
     - yes
   * - inverter
     - ideal
     - skew_sf
     - 340
     - 468
     - yes
   * - inverter
     - sg13g2_inv_1
     - ss
     - 472
     - 734
     - yes
   * - inverter
     - sg13g2_inv_1
     - skew
     - 407
     - 533
     - yes
   * - inverter
     - sg13g2_inv_1
     - skew_sf
     - 357
     - 447
     - yes
   * - inverter
     - sg13g2_nand4_1
     - ss
     - 487
     - 797
     - yes
   * - inverter
     - sg13g2_nand4_1
     - skew
     - 422
     - 611
     - yes
   * - inverter
     - sg13g2_nand4_1
     - skew_sf
     - 365
     - 504
     - yes
   * - common gate
     - ideal
     - ss
     - 420
     - 646
     - yes
   * - common gate
     - ideal
     - skew
     - 358
     - 450
     - yes
   * - common gate
     - ideal
     - skew_sf
     - 325
     - 397
     - yes
   * - common gate
     - sg13g2_inv_1
     - ss
     - 540
     - 863
     - yes
   * - common gate
     - sg13g2_inv_1
     - skew
     - 567
     - 953
     - yes
   * - common gate
     - sg13g2_inv_1
     - skew_sf
     - 454
     - 1346
     - yes
   * - common gate
     - sg13g2_nand4_1
     - ss
     - 558
     - 8088
     - yes
   * - common gate
     - sg13g2_nand4_1
     - skew
     - 590
     - fail
     - no
   * - common gate
     - sg13g2_nand4_1
     - skew_sf
     - 469
     - fail
     - no

The table was made with ``python -m zarva_lift.char.sizing --study drivers`` and holds schematic figures, with delays measured from A itself. Driven by sg13g2_nand4_1 the common-gate stage falls in 8.1 ns at ss and does not switch at all at skew and skew_sf, where the driver cannot pull A low enough for MN2 against MP1 and a static current flows from VDDH through MP1 and MN2 into the driver. The inverter stage loses at most 55 ps to the same driver. The common-gate stage also lets VDD into an unpowered VDDH: with VDD on and A high, MN2 conducts from A into NA, whose junction into the VDDH NWell is then forward biased. Its input is a transistor source that takes back 38 fC on a falling edge at ss, three times the inverter stage's gate charge, which a pin capacitance in Liberty does not describe.

The inverter stage was chosen for these reasons (Design review, findings 17 to 19). It costs 101 ps of fall at ss with an ideal driver, and the lv column at the left edge costs one site (Layout). benches/vddh_off.sp checks the extracted cell with VDDH floating while VDD is on.

Power-up
~~~~~~~~

While VDD is off, A and A_N are low, so neither pull-down is on and nothing sets the keeper as VDDH comes up. A cross-coupled pmos pair alone brings NA and NB up together and settles on the ratio of the leakage currents on each node. Where the low node is left floating, the result depends on that ratio. On a slow ramp the first cell settled mid at tt, with NB at 1.46 V and 80 uA through the output inverter, and high at ss.

The cell therefore has a half latch. MN4 (drain NA, gate NB, source VSS, 0.3 um, L 0.45 um) holds NA low once NB is above its threshold. MP2 then stays on and drives NB to VDDH, X settles low, and both keeper nodes are driven. MN4 is off while NB is low, so X can follow VDDH up during the ramp until NB passes MN4's threshold, and only then falls. The settled low state was shown at tt and ss for 10 us and 10 ms ramps. With mismatch at the fast corner and 125 C, X can settle high. Where X must stay low through the ramp, use zs_lsupen_1 with EN low.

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
     - mid (X 2.38 V), 76.8 uA
     - low, NA 1.09 V
     - low, NA 2.82 V
     - high (X 3.00 V), 0.000143 uA
     - low, NA 1.01 V
     - low, NA 1.04 V
     - 421
     - 703
     - 3.26x
   * - MP2 twice as wide as MP1
     - mid (X 2.16 V), 78.6 uA
     - mid (X 1.26 V), 138 uA
     - low, NA 0.01 V
     - low, NA 0.13 V
     - low, NA 1.42 V
     - low, NA 1.54 V
     - 740
     - 557
     - 1.63x
   * - pmos pull-up of NB gated by X
     - low, NA 0.75 V
     - low, NA 1.07 V
     - low, NA 0.01 V
     - low, NA 0.13 V
     - low, NA 1.00 V
     - low, NA 1.02 V
     - 722
     - 715
     - 2.07x
   * - half latch (MN4)
     - low, NA 0.00 V
     - low, NA 0.00 V
     - low, NA 0.00 V
     - low, NA 0.00 V
     - low, NA 0.00 V
     - low, NA 0.00 V
     - 438
     - 747
     - 1.94x

The corner columns give the state of X 1 ms after a 10 ms ramp of VDDH, with VDD and A at 0 V, and the level of NA where X came up low, or the current drawn from VDDH where it did not. On a 10 us ramp X came up low in every case but the keeper with MP2 twice as wide as MP1, which settled mid at tt, ff and skew_sf. The table was made with ``python -m zarva_lift.char.sizing --study power`` and holds schematic figures. Every row except the first uses the inverter stage and the sizes of Sizing. The pull-up of NB gated by X is an hv pmos of 0.3 um, L 0.4 um, from VDDH. ff is process ff at VDD 1.32 V, VDDH 3.6 V and -40 C, fs is process fs at 1.08 V, 3.0 V and 125 C, and the other corners are those of Sizing. The ramps use gear integration, because trapezoidal integration leaves the leakage current after the ramp off by several times.

The pmos pair alone settles mid at tt and high at ss with the sizes of Sizing, as the first cell did. Making MP2 twice as wide as MP1 settles mid at tt and ff. The pull-up of NB gated by X comes up low everywhere, but leaves NA floating at up to 1.07 V, set by leakage alone, and costs 284 ps of rise at ss, because MN1 must overcome it on every rising edge. The half latch holds NA at 0.00 V at every corner and keeps 1.94x at skew_sf, against the 1.5x that the cell must keep there. Where X comes up low, VDDH draws 0.35 nA or less (fs).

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
     - 438
     - 747
     - 179
     - 157
     - 2.89x
   * - tt
     - tt
     - 1.2
     - 3.3
     - 25
     - 236
     - 444
     - 102
     - 102
     - not run
   * - skew
     - ss
     - 1.08
     - 3.6
     - -40
     - 368
     - 556
     - 129
     - 101
     - 2.25x
   * - skew_sf
     - sf
     - 1.08
     - 3.6
     - -40
     - 340
     - 468
     - 103
     - 85
     - 1.94x

The keeper limit is the write margin. It is the largest width of MP1 and MP2, as a multiple of the chosen 0.3 um, at which X still reaches within 10 % of its rail 9.9 ns after each input edge, with MN4 left at its size. It is found by an 8-step geometric bisection between 1x and 16x. The same script gives the kit's sg13g2_LevelUp, from the kit's schematic netlist, 2.13x at ss, 1.68x at skew and 1.51x at skew_sf.

An up-shifter writes worst when its pull-downs are weakest against its keeper. That is the skew case, with slow nmos, the low core supply on the pull-down gates and the high VDDH on the keeper, at -40 C, and worse still with sf devices, where the keeper pmos is fast. The cell is sized to keep more than 1.5x there. The locked rows lsup_swing_high_skew and lsup_swing_low_skew run the swing bench on the extracted cell at ss with VDDH 3.6 V and -40 C.

The sizes and their reasons follow. The alternatives were compared with ``python -m zarva_lift.char.sizing --sweep core``, ``--sweep na``, ``--sweep latch``, ``--sweep output`` and ``--sweep input``, which report ss and skew.

* MN1, 3.9 um in two fingers, L 0.45 um. MN1 sets the write margin against MP2. At 3.0 um the keeper limit at skew is 1.59x, at 3.6 um 2.02x and at 3.9 um 2.25x with a rise of 438 ps at ss. 4.8 um keeps 2.92x and rises in 383 ps, but its drain on NB slows the fall to 772 ps. In one finger, 3.9 um keeps 1.92x and falls in 788 ps, because its drain has twice the junction. 1.95 um a finger is what the lower row holds below the VDDH NWell.
* MN2, 3.9 um in two fingers, in the same Activ as MN1 and so of the same finger width. MN2 sets the fall. From 3.0 to 3.9 um the ss fall drops from 789 to 747 ps, and 4.2 um would gain 5 ps more.
* MP1 and MP2, 0.3 um, L 0.4 um. This is the minimum contacted width. Wider keepers have less margin and a slower rise (0.35 um gives 1.94x at skew and 464 ps at ss, 0.40 um 1.68x and 493 ps), for 17 to 20 ps of fall.
* MN4, 0.3 um, L 0.45 um. MN4 costs write margin, because it holds NA down until NB has fallen. A longer gate makes it weaker but loads NB (L 1.0 um keeps 2.51x at skew but slows the ss rise to 470 ps and the fall to 773 ps). Wider MN4s are slower and keep less margin (0.6 um, 2.04x).
* MN3 0.8 um and MP3 1.12 um, each in two fingers. Single fingers of 0.8 and 1.2 um give 439 and 762 ps at ss with a rise slew of 178 ps, near the kit cell's 204 ps. An MP3 of 0.8 um is 43 ps faster on the fall but slews 230 ps. Two fingers of 0.56 um are what the upper row holds beside the keeper.
* MN0 0.3 um and MP0 1.0 um, the input inverter. MP0 sets the fall through A_N: 0.42 um falls in 876 ps at ss, 0.64 um in 800 ps, 1.0 um in 747 ps and 1.3 um in 725 ps. 1.0 um sets the cell at 16 sites, because the lv band must end 1.80 um diagonally from the VDDH NWell. The nmos hardly matters and is kept at 0.3 um.

The script's netlist has no parasitics, so the extracted figures are the ones that sign-off uses.

zs_lsupen_1
-----------

zs_lsupen_1 shifts A up from VDD to VDDH and gates it with an enable at VDDH, X = A & EN. EN low holds X at VSS whatever A is, also while VDD is at 0 V and while VDDH ramps up, so one VDDH-side signal (ISO_N in cfgreg) can keep the output defined through every power mode. It is 18 sites wide (8.64 by 7.56 um, 65.3 um2).

The cell is the shifter core of zs_lsup_1 (MN0, MP0, MN1, MN2, MP1, MP2 and MN4, with the same sizes) with an output NOR on VDDH, X = NOR(NB, EN_N). An hv inverter of EN on VDDH (MP6, MN6) makes EN_N. MP5, gated by EN_N, is in series with MP3 and cuts the pull-up off while EN is low, and MN5, also gated by EN_N, clamps X to VSS. EN_N follows VDDH up while EN is low, so the clamp turns on as soon as VDDH passes its threshold, independently of VDD and of the state of the core. While VDD is at 0 V, the core can also settle with NA near VDDH and NB near 1 V, where MN4 is on but weaker than MP1. The cell then draws a static current from VDDH through MP1 and MN4 until VDD comes up, and X stays clamped by MN5.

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

MN0, MP0, MN1, MN2, MP1, MP2 and MN4 are those of zs_lsup_1. Every device has m=1.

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

The lower row is that of zs_lsup_1, the input inverter at the left edge and the pull-downs in one Activ, with MN6 placed right of them and the EN pin on a pad below MN6. In the upper row MN4 sits at the left as in zs_lsup_1, and the VDDH NWell holds the keeper, the series pair as one stack (VDDH, EN_N, XP, NB, X from the bottom) and, under them, the ntap1 and MP6. MN5 and MN3 share one stack right of the NWell with X in the middle (VSS, EN_N, X, NB, VSS), and the X pin is on its drain strip. NB runs as one GatPoly line from MN4 through MP1 to MP3 and MN3, and crosses the VDD rail in a GatPoly bar to a contact beside the A_N line, from which Metal1 runs to MN1's drain. EN reaches MP6 on MP6's own gate line, EN_N crosses back to the output stack in a GatPoly jumper, and NA crosses on the same Metal2 hop as in zs_lsup_1. The VDDH track is at x = 3.60 um (k = 7), over the keeper. The cell is two sites wider than zs_lsup_1 because the VDDH NWell holds MP6 and the 1.2 um series stack, and the output nmos right of it then needs NW.d1 plus 0.30 um to the right edge, 8.525 um in all.

zs_isolo_1
----------

zs_isolo_1 is the isolation cell of the 1.2 V side, X = A & ISO_N, with A and X at VDD and ISO_N at VDDH. ISO_N low holds X at VSS whatever A is, also while VDD is at 0 V, so a block whose core is switched off presents defined zeros to the logic it feeds. ISO_N has the sense of zs_lsupen_1's EN, so one VDDH-side signal drives both. It is 16 sites wide (7.68 by 7.56 um, 58.1 um2).

ISO_N never reaches an lv gate. It drives an hv-gate inverter on VDD (MP0, MN0), whose output ISO is a VDD-level copy of the isolation request, and an hv inverter on VDDH (MP4, MN4), whose output ISOH drives the hv clamp MN5 on X. The lv logic is a NOR of A_N and ISO (MP2, MP3, MN2, MN3) after an lv inverter of A (MP1, MN1). While VDD is on, the NOR alone gives X = A & ISO_N and the clamp only adds its pull-down to a low X. While VDD is at 0 V, ISO is at 0 V and the NOR drives nothing, but ISOH follows VDDH and MN5 holds X at VSS. MP4 sits in an hv NWell on VDDH, so the cell has a real VDDH port, and ISO_N's Liberty level is VDDH.

ISO is held only by MP0 and MN0, which are weak at VDD, and each 3 V edge of ISO_N couples into it through their gate overlap and channel charge. Without help ISO dips 0.24 V below VSS when ISO_N falls and rises 0.14 V above VDD when ISO_N rises, for about 0.3 ns, and the lv gates of MP3 and MN3 would carry that. Two hv nmos capacitors hold ISO: MC1, with its gate on VDD and its channel on ISO, is inverted while ISO is low, and MC2, with its gate on ISO and its channel on VSS, is inverted while ISO is high. Both are thick-oxide devices, so the coupling puts no stress on them. MP3 sits next to VDD in the NOR's pull-up, so that XP never floats between an MP3 turned off and MP2, whose channel charge would lift it 0.2 V above VDD when A falls during isolation.

A must be a VDD-level signal and ISO_N a VDDH-level one. A VDD-level signal on ISO_N leaves MP4 partly on and ISOH at the ratio of MP4 against MN4.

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
   * - ISO_N
     - input
     - VDDH
     - Metal1
     - isolation, X at VSS while low
   * - X
     - output
     - VDD
     - Metal1
     - data output, X = A & ISO_N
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

Every device has m=1 and one finger.

.. list-table::
   :header-rows: 1

   * - device
     - model
     - drain, gate, source
     - W (um)
     - L (um)
     - function
   * - MP0
     - sg13_hv_pmos
     - ISO, ISO_N, VDD
     - 0.3
     - 0.4
     - hv-gate inverter on VDD
   * - MN0
     - sg13_hv_nmos
     - ISO, ISO_N, VSS
     - 0.3
     - 0.45
     - hv-gate inverter on VDD
   * - MC1
     - sg13_hv_nmos
     - ISO, VDD, ISO
     - 0.8
     - 1.7
     - capacitor on ISO while it is low
   * - MC2
     - sg13_hv_nmos
     - VSS, ISO, VSS
     - 2.0
     - 1.0
     - capacitor on ISO while it is high
   * - MP1
     - sg13_lv_pmos
     - A_N, A, VDD
     - 1.0
     - 0.13
     - inverter of A
   * - MN1
     - sg13_lv_nmos
     - A_N, A, VSS
     - 0.5
     - 0.13
     - inverter of A
   * - MP3
     - sg13_lv_pmos
     - XP, ISO, VDD
     - 1.0
     - 0.13
     - NOR pull-up, cut off while isolating
   * - MP2
     - sg13_lv_pmos
     - X, A_N, XP
     - 1.0
     - 0.13
     - NOR pull-up
   * - MN2
     - sg13_lv_nmos
     - X, A_N, VSS
     - 0.5
     - 0.13
     - NOR pull-down
   * - MN3
     - sg13_lv_nmos
     - X, ISO, VSS
     - 0.5
     - 0.13
     - NOR pull-down while isolating
   * - MP4
     - sg13_hv_pmos
     - ISOH, ISO_N, VDDH
     - 0.3
     - 0.4
     - inverter of ISO_N on VDDH
   * - MN4
     - sg13_hv_nmos
     - ISOH, ISO_N, VSS
     - 0.3
     - 0.45
     - inverter of ISO_N on VDDH
   * - MN5
     - sg13_hv_nmos
     - X, ISOH, VSS
     - 0.3
     - 0.45
     - clamp of X while VDD is off

The lv devices share one Activ for the pmos and one for the nmos, so MP1 has the 1.0 um of the NOR pmos and MN1 the 0.5 um of the NOR nmos.

Layout
~~~~~~

The lv devices sit at the left edge of the lower row, the pmos in the kit's band and the nmos below it, on three gate columns (A, ISO, A_N) that both stacks share. Between the stacks, the A pin is a pad left of the A gate, X is a Metal1 line from the NOR's drains to the clamp MN5, and the A_N pad sits on the A_N column above that line. The pmos drain of X comes down to the line right of the stack, clear of the A_N pad. A_N joins the two drains at the left edge to its pad on a short Metal2 loop, because the channel leaves no room for it on Metal1. The ISO column rises under the VDD rail, jogs right over the end of the A_N column and ends on a pad below the ISO_N line.

The upper row holds the four devices of ISO_N on one horizontal GatPoly line: MP0 in a part of the VDD band that rises above the kit's band height inside the cell (0.31 um in from the edge, so that a mirrored copy of the cell keeps NW.b), MN0 in the left gap, MP4 in the VDDH NWell above its ntap1 and MN4 in the right gap. ISOH runs in Metal1 from the drains of MP4 and MN4 to a pad on MN5's gate column, which rises from the lower row. The ISO_N pin is a pad on the gate line between MN0 and that column. ISO runs in Metal1 from MP0 and MN0 to the ISO column's pad and, beside the VDD rail, to a second pad right of MN5's column, whose GatPoly column runs down into the empty part of the lower row to the two capacitors. MC2 lies at the bottom with a horizontal gate, MC1 above it with a vertical gate whose top reaches a contact under the VDD rail. ThickGateOx covers the upper row from 0.43 um in from each edge and, below the VDD rail, only the part right of the lv column.

The cell is 16 sites, one more than the narrowest cell with all three columns (15 sites, 54.4 um2). The VDDH NWell covers only the upper row, from y = 4.23 um, and must keep NW.b1 both from the rising part of the VDD band around MP0 (to x = 1.85 um) and, diagonally, from the corner of the lv pmos band at (2.25, 3.61) um. The diagonal sets its left edge at 3.94 um, and NW.c1 round MP4 plus NW.b1 and 0.30 um to the right neighbour's band give 7.62 um. 15 sites would need the lv pmos band to end about 0.45 um further left or lower, or the ntap1 of the VDDH NWell beside MP4 instead of above it. The capacitors use the part of the lower row that the gaps leave empty and cost no width.

Sizing
~~~~~~

``python -m zarva_lift.char.sizing --study isolo`` compares the drawn sizes at ss and tt on the schematic (100 ps input transitions, 10 fF) with the first sizes without capacitors and with single changes.

.. list-table:: Schematic figures at ss (1.08 V, 3.0 V, 125 C)
   :header-rows: 1

   * - set
     - A to X rise (ps)
     - A to X fall (ps)
     - ISO_N fall to X fall (ps)
     - ISO_N rise to X rise (ps)
     - energy per 20 ns, VDD (fJ)
     - mean leakage, VDD (nA)
   * - drawn
     - 222
     - 164
     - 351
     - 348
     - 20.3
     - 0.55
   * - without MC1 and MC2, MP1 0.5 um, MN1 0.3 um, MP3 next to X
     - 235
     - 188
     - 363
     - 240
     - 19.5
     - 0.43
   * - MN5 0.45 um
     - 223
     - 164
     - 247
     - 353
     - 20.4
     - 0.55
   * - NOR 1.12 um and MN2 0.74 um (sg13g2_nor2_1)
     - 219
     - 145
     - 449
     - 338
     - 21.7
     - 0.60
   * - sg13g2_and2_1, schematic
     - 179
     - 158
     - 168
     - 188
     - 21.5
     - 0.58

The NOR keeps 1.0 um pmos and 0.5 um nmos. The kit's nor2_1 proportions would gain 19 ps on the fall but make the ISO_N fall 98 ps slower, because MN5 must then fight wider pull-ups until ISO rises. MP0 stays at 0.3 um: 0.45 um gains 4 ps on the ISO_N fall and couples more charge into ISO. MN5 stays at the narrowest contacted width, because it holds the clamp rows with margin (7.2 mV at ss with 1 uA) and a wider one would need room in the left gap. Against the first sizes the release of isolation is 108 ps slower (348 against 240 ps at ss), mostly because MN0 must now discharge the capacitors, and this only delays the first edge of X after a wake-up. They are sized so that the lv-voltage row holds at both corners (1.047 times VDD at ss, Results), and they fill the free part of the lower row.

While ISO_N falls with A high, MN5 turns on through the VDDH inverter before MP0 has pulled ISO up, so MN5 fights MP3 and MP2 until ISO rises and X falls slowly for about 0.3 ns.

zs_hvisolo_1
------------

zs_hvisolo_1 gates a signal that is already at VDDH with an enable at VDDH, X = A & EN. It is the 3.3 V clamp behind a register whose output is at VDDH, and in cfgreg it gates each BIAS output with BIAS_EN and STATUS with ISO_N. EN low holds X at VSS whatever A is, also while VDD is at 0 V. It is 13 sites wide (6.24 by 7.56 um, 47.17 um2).

The circuit is an hv NAND of A and EN on VDDH, MN1 and MN2 in series and MP1 and MP2 in parallel, followed by an hv inverter (MN3, MP3) that drives X. With EN low, MP2 holds X_N at VDDH and MN3 holds X at VSS. The cell has no lv device, and VDD reaches no device at all. It carries the VDD rail of the template only so that it abuts the kit's cells, so the clamp does not depend on VDD.

A and EN must be driven from VDDH-level signals. A VDD-level high on either input would leave its hv pmos partly on against the series nmos, so that X_N would sit between the rails and a static current would flow from VDDH.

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
     - VDDH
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
     - core supply, middle rail, not connected to any device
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

Every device has m=1.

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
     - X_N, A, N1
     - 0.6
     - 0.45
     - 1
     - NAND, series nmos next to X_N
   * - MN2
     - sg13_hv_nmos
     - N1, EN, VSS
     - 0.6
     - 0.45
     - 1
     - NAND, series nmos next to VSS
   * - MP1
     - sg13_hv_pmos
     - X_N, A, VDDH
     - 0.56
     - 0.4
     - 1
     - NAND pull-up
   * - MP2
     - sg13_hv_pmos
     - X_N, EN, VDDH
     - 0.56
     - 0.4
     - 1
     - NAND pull-up, holds X_N high while EN is low
   * - MN3
     - sg13_hv_nmos
     - X, X_N, VSS
     - 0.8
     - 0.45
     - 2
     - output inverter, clamps X
   * - MP3
     - sg13_hv_pmos
     - X, X_N, VDDH
     - 1.12
     - 0.4
     - 2
     - output inverter

The sizes come from ``python -m zarva_lift.char.sizing --study hvisolo``, which compares sets at ss and tt on the schematic (100 ps input, 10 fF). The output stage is that of zs_lsup_1 (MN3 2 x 0.40 um, MP3 2 x 0.56 um), so that the library has one VDDH drive for its _1 cells and the BIAS outputs that leave cfgreg see the kit's _1 pmos width. The NAND pmos are 0.56 um, the width of MP3's fingers, which balances the edges at ss (261 ps rise and 265 ps fall on the schematic, against 319 and 341 ps for the starting set of 0.30 um NAND pmos and single 0.40 and 0.56 um output fingers). The series nmos keep 0.60 um, because 0.80 um gains 23 ps on the rise and loses 6 ps on the fall. MN3 holds X at 2.9 mV with 1 uA forced into it at ss (Results).

Layout
~~~~~~

The VDDH NWell runs the full height of the cell from x = 2.14 to 3.94 um, between the two gaps. The NAND sits in the upper row with horizontal gates. The series nmos (X_N, A, N1, EN, VSS from the bottom) lie in the left gap and the parallel pmos (X_N, A, VDDH, EN, X_N) in the NWell beside them. Each gate line of the nmos runs on across the gap to the pmos gate of the same input, and the A and EN pins are pads on the left ends of these lines. N1 has no contact. The inverter sits in the lower row with two horizontal gate lines, MP3 in the NWell above the hv ntap1 (VDDH, X, VDDH from the bottom) and MN3 in the right gap (VSS, X, VSS). MN3's longer gates overlap MP3's with the tops of both stacks level. X_N runs in one Metal1 line from the nmos drain to the lower pmos drain and up a strip to the upper one, and crosses the VDD rail on a GatPoly column right of the pmos, which joins both gate lines of the inverter. The X pin is the Metal1 bar over the middle drains of MP3 and MN3, and MN3's upper source reaches VSS on a strip right of it. The VDDH track is at x = 3.12 um (k = 6), with Via1 landings on the joined source of MP1 and MP2, on the ntap1, which is joined in Metal1 to MP3's lower source, and on MP3's upper source. No Metal2 is used besides the track and its vias.

The cell is 13 sites, the narrowest in which these sizes fit without an lv column. The left gap holds the 0.6 um nmos at NW.d1 from the left neighbour's band and from the NWell, which puts the NWell's left edge at 0.30 + 0.62 + 0.60 + 0.62 = 2.14 um. The NWell encloses the 0.56 um fingers of MP3 and the NAND pmos by NW.c1 (0.62 um) on both sides, and the right gap must be at least NW.b1 plus 0.30 um (2.10 um) wide, 6.04 um in all, which rounds up to 13 sites (6.24 um). MN3's 0.40 um fingers and its VSS strip fill the right gap. A 12-site cell (5.76 um) would leave room, beside the neighbours' bands, for P+ Activ only 0.32 um wide in the NWell and for gap nmos only 0.58 um wide, which these sizes exceed. The output stage takes its width in two fingers stacked in y, which is why it fits the 13 sites that single 0.8 and 1.12 um fingers would push to 15.

zs_lsdfrbp_1
------------

zs_lsdfrbp_1 is a rising-edge D flip-flop with an active-low asynchronous reset that takes D, CLK and RESET_B at VDD and drives Q and Q_N at VDDH. It replaces a register bit followed by a level shifter in the path from the 1.2 V core into the 3.3 V domain, and its state survives while VDD is at 0 V.

The cell is split as a pulsed flip-flop is: a pulse generator on VDD and a capturing latch on VDDH (Theory of Clocked Storage Elements, section 2.2, Fig. 2.9, Fig. 2.11a and Fig. 2.17). CLK passes through three long-gate inverters (MP1 to MN3) into a NAND with CLK itself (MP4, MP5, MN4, MN5), so that P_N is low for about three inverter delays after each rising edge of CLK. During that pulse MP9 passes DR, a buffered copy of D, onto the pulse line SET, and MP10 passes DB, the inverse of D, onto the pulse line CLR. Between pulses MN9 and MN11 hold both lines low. SET drives the hv pull-down MN14 on L_N and CLR drives MN15 on L. L and L_N are the nodes of two cross-coupled hv inverters on VDDH (MP17, MN17, MP18, MN18), so both nodes are driven while the pulse lines are idle. Q is an hv inverter of L_N and Q_N one of L (MP19, MN19, MP20, MN20).

RESET_B drives an lv inverter on VDD (MP11, with MN7 and MN13 in parallel) whose output RST drives a third hv pull-down, MN16, on L. DB comes from a NAND of D and RESET_B (MP6, MP7, MN6) and DR from an inverter of DB (MP8, MN8). The NAND's nmos MN6 returns to RST, which is low while RESET_B is high. While RESET_B is low, MP7 holds DB high, RST is at VDD and MN6 carries no current, and DR is low, so no SET pulse can fight the reset. The pull-ups of DB and DR carry the current that charges a pulse line, so they are as wide as the pass pmos. While VDD is at 0 V, RST, SET and CLR are all at 0 V and the latch keeps its state on VDDH alone, with D, CLK and RESET_B at 0 V. The reset is therefore released, not asserted, while the core is off.

No lv device is connected to a VDDH-level net, because SET, CLR and RST reach only hv gates. Each fast CLK edge couples charge into C1 through the long gates of MP1 and MN1, and the gate capacitor MC1 on C1 takes most of it (Sizing). The pulse lines are driven through the pass pmos from DR and DB rather than through a series pmos stack, and MN6 returns to RST rather than to VSS through a series nmos, so that no inner node of the gating floats between two off devices.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - level
     - layer
     - description
   * - CLK
     - input
     - VDD
     - Metal1
     - clock, D is captured at the rising edge
   * - D
     - input
     - VDD
     - Metal1
     - data input
   * - RESET_B
     - input
     - VDD
     - Metal1
     - asynchronous reset, Q at VSS while low
   * - Q
     - output
     - VDDH
     - Metal1
     - data output
   * - Q_N
     - output
     - VDDH
     - Metal1
     - inverted data output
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

Every device has m=1. W is the total width of all fingers, and only MN14, MN15 and MN16 have two.

.. list-table::
   :header-rows: 1

   * - device
     - model
     - drain, gate, source
     - W (um)
     - L (um)
     - function
   * - MP1, MP2, MP3
     - sg13_lv_pmos
     - C1, CLK, VDD; C2, C1, VDD; C3, C2, VDD
     - 0.3
     - 0.5
     - pulse chain
   * - MN1, MN2, MN3
     - sg13_lv_nmos
     - C1, CLK, VSS; C2, C1, VSS; C3, C2, VSS
     - 0.3
     - 0.5
     - pulse chain
   * - MC1
     - sg13_lv_nmos
     - VSS, C1, VSS
     - 2.0
     - 1.0
     - capacitor on C1
   * - MP4, MP5
     - sg13_lv_pmos
     - P_N, CLK, VDD; P_N, C3, VDD
     - 0.5
     - 0.13
     - pulse NAND
   * - MN4, MN5
     - sg13_lv_nmos
     - P_N, CLK, N4; N4, C3, VSS
     - 1.0
     - 0.13
     - pulse NAND
   * - MP6
     - sg13_lv_pmos
     - DB, D, VDD
     - 2.0
     - 0.13
     - data NAND, source of CLR
   * - MP7
     - sg13_lv_pmos
     - DB, RESET_B, VDD
     - 0.5
     - 0.13
     - data NAND
   * - MN6
     - sg13_lv_nmos
     - DB, D, RST
     - 0.5
     - 0.13
     - data NAND
   * - MP8
     - sg13_lv_pmos
     - DR, DB, VDD
     - 2.0
     - 0.13
     - data inverter, source of SET
   * - MN8
     - sg13_lv_nmos
     - DR, DB, VSS
     - 1.0
     - 0.13
     - data inverter
   * - MP9
     - sg13_lv_pmos
     - SET, P_N, DR
     - 2.0
     - 0.13
     - passes DR onto SET during the pulse
   * - MN9, MN10
     - sg13_lv_nmos
     - SET, P_N, VSS; SET, DB, VSS
     - 0.5
     - 0.13
     - hold SET low
   * - MP10
     - sg13_lv_pmos
     - CLR, P_N, DB
     - 2.0
     - 0.13
     - passes DB onto CLR during the pulse
   * - MN11, MN12
     - sg13_lv_nmos
     - CLR, P_N, VSS; CLR, DR, VSS
     - 0.5
     - 0.13
     - hold CLR low
   * - MP11
     - sg13_lv_pmos
     - RST, RESET_B, VDD
     - 0.5
     - 0.13
     - reset inverter
   * - MN7, MN13
     - sg13_lv_nmos
     - RST, RESET_B, VSS
     - 0.5, 0.3
     - 0.13
     - reset inverter
   * - MN14
     - sg13_hv_nmos
     - L_N, SET, VSS
     - 4.0
     - 0.45
     - set pull-down
   * - MN15
     - sg13_hv_nmos
     - L, CLR, VSS
     - 4.0
     - 0.45
     - clear pull-down
   * - MN16
     - sg13_hv_nmos
     - L, RST, VSS
     - 4.0
     - 0.45
     - reset pull-down
   * - MP17, MP18
     - sg13_hv_pmos
     - L, L_N, VDDH; L_N, L, VDDH
     - 0.3
     - 0.4
     - latch
   * - MN17, MN18
     - sg13_hv_nmos
     - L, L_N, VSS; L_N, L, VSS
     - 0.3
     - 0.45
     - latch
   * - MP19, MP20
     - sg13_hv_pmos
     - Q, L_N, VDDH; Q_N, L, VDDH
     - 0.56
     - 0.4
     - output inverters
   * - MN19, MN20
     - sg13_hv_nmos
     - Q, L_N, VSS; Q_N, L, VSS
     - 0.4
     - 0.45
     - output inverters

Layout
~~~~~~

The cell is 29 sites wide (13.92 by 7.56 um, 105.24 um2), against 110.68 um2 for sg13g2_dfrbp_1 and zs_lsup_1 together. Its VDDH track is at x = 13.20 um (k = 27).

The lower row holds the pulse generator at the left: the pulse NAND, the chain inverters with their 0.5 um gates and MC1, whose gate runs along y. The hv latch follows, with MN17 and MN18 in the left gap, MP17 to MP20 in a VDDH NWell that covers only the lower row (with its ntap1 above the pmos) and MN19 and MN20 in the right gap. Its two gate lines run along x through all four stacks, L below L_N, so that the L drains of MN17 and MP17 lie at the top of the row, under the pull-downs. Between the stacks the lines are Gat.a wide and keep to the edges where they face each other, away from the drain strips. The upper row holds the gating at the left. MP8 with MP9 and MP6 with MP10 are two 2.0 um pmos stacks with horizontal gates that start under the VDD rail, so that only their VDD contacts sit under it. MP7 and MP11 sit beside them over the lv ntap1, and the lv nmos run below the top rail. The three pull-downs share one Activ right of the gating and NW.d1 above the VDDH NWell (y = 4.62 to 6.62 um), VSS | RST | L | RST | VSS | CLR | L | CLR | VSS | SET | L_N | SET | VSS, each device in two 2.0 um fingers, so that L and L_N each have shared drain regions. The L and L_N drains have two contacts each, at their lower ends, and the VSS region between the two L drains is contacted only above the Metal1 that joins them. The rest of each drain is bare diffusion, whose resistance is negligible at the pull-down current, so that no Metal1 of L or L_N runs along the fingers. ThickGateOx covers the upper row right of the gating and the lower row right of MC1.

P_N crosses from the NAND to the gating on Metal2 over the VDD rail. L and L_N cross it in one straight Metal2 hop each, 3.1 um apart. L drops 2.3 um from MN16's drain at x = 8.69 um onto the Metal1 that joins the L drains of MN17 and MP17, and L_N drops 2.8 um from MN14's drain at x = 12.01 um onto the L_N gate line between MP19 and MN19. RST reaches its pull-down from a bar under the Activ, CLR and SET from bars above it. The upper lv nmos lie in one Activ (DB, D, RST, RESET_B, VSS, RESET_B, RST from the left), and the RST region that MN6 shares with MN7 joins MN13's drain on Metal1 under the VSS contacts. SET, CLR, DR and RST stay in the upper row, SET and CLR on Metal2 along the top of the cell. The extracted wiring puts 1.8 fF on L and 1.6 fF on L_N, 0.38 fF of it between the two, and 3.8 and 3.6 fF on SET and CLR. The row lsdfrbp_lv_stress keeps only 3 mV of margin at ss, so a change to the wiring of SET, CLR or P_N must be checked against it (Results, Voltage across lv devices). The wiring of L and L_N makes Q fall 171 ps later at ss (``python -m zarva_lift.char.flop --wiring``, Results).

The generator draws the lv NWell, its ntap1 and the lv pmos implant itself (Template with lv_drawn). The NWell keeps the kit's band height, y = 1.75 to 5.81 um, from 0.24 um left of the edge to x = 7.09 um. ThickGateOx starts at x = 7.05 um in the upper row. The abutment check places the cell beside the kit's cells in every flip.

Sizing
~~~~~~

At ss an hv nmos with 1.08 V on its gate is barely on, so the pulse must last until the latch has flipped past its midpoint, and the pull-downs must win against the latch pmos, which see the full VDDH. ``python -m zarva_lift.char.flop`` runs the schematic at tt, ss, the skew case (ss, VDD 1.08 V, VDDH 3.6 V, -40 C) and skew_sf (the same with sf devices, where the latch pmos are fast) with 100 ps edges and 10 fF on Q. It prints CLK to Q on both edges, the width of the SET pulse at half of VDD, and the write time, from SET at half of VDD to L at half of VDDH. The write margin is the pulse width over the write time.

.. list-table:: Schematic figures of the drawn sizes
   :header-rows: 1

   * - corner
     - CLK to Q rise (ps)
     - CLK to Q fall (ps)
     - pulse (ps)
     - write (ps)
     - write margin
   * - tt
     - 391
     - 554
     - 813
     - 324
     - 2.51
   * - ss
     - 685
     - 969
     - 1346
     - 599
     - 2.25
   * - skew
     - 597
     - 783
     - 966
     - 475
     - 2.03
   * - skew_sf
     - 505
     - 675
     - 830
     - 401
     - 2.07

.. list-table:: Single changes, schematic figures at ss and skew_sf
   :header-rows: 1

   * - change
     - CLK to Q at ss, rise and fall (ps)
     - write margin at ss
     - write margin at skew_sf
   * - chain gates 0.13 um, no MC1
     - fails
     - 248 ps pulse, no write
     - 189 ps pulse, no write
   * - no MC1
     - 686, 970
     - 1.26
     - 1.18
   * - chain gates 0.75 um, no MC1
     - 685, 969
     - 2.12
     - 1.91
   * - outputs in two fingers (1.12 and 0.8 um)
     - 637, 1041
     - 1.82
     - 1.66
   * - reset pull-down 3.0 um
     - 684, 955
     - 2.31
     - 2.12
   * - latch pmos 0.45 um
     - 779, 989
     - 2.21
     - 1.57
   * - latch pmos 0.45 um and reset pull-down 3.0 um
     - 777, 973
     - 2.26
     - 1.59, but the reset fails here and at the skew case
   * - set and clear pull-downs 3.0 um
     - 770, 1069
     - 1.98
     - 1.49
   * - pulse line pmos 1.0 um (MP6, MP8, MP9, MP10)
     - 770, 1054
     - 1.90
     - 1.69

A chain of minimum-length inverters gives a pulse of 250 ps at ss whose peak does not turn the pull-downs on enough to flip the latch, the runt that the plan warns of. The three chain inverters therefore have 0.5 um gates, and MC1 (2.0 by 1.0 um) loads C1. MC1 lengthens the pulse to 2.25 times the write time at ss and 2.07 times at skew_sf, so the write keeps more than the 1.5 times margin that the shifters keep at skew_sf. Its main purpose, though, is to hold C1 within the rails. A chain of 0.75 um gates without MC1 gives nearly the same pulse (1269 ps at ss), but each 100 ps CLK edge couples enough of the long channels' charge into C1 to take it 0.29 V past the rail at ss. ``python -m zarva_lift.char.flop --kicks`` prints the largest excursion of any lv net beyond VSS or VDD on 100 ps edges, over VDD:

.. list-table:: Largest excursion of an lv net over VDD, schematic
   :header-rows: 1

   * - design
     - ss
     - tt
   * - drawn
     - 1.092 (DR)
     - 1.074 (C1)
   * - chain gates 0.75 um, no MC1
     - 1.274 (C1)
     - 1.228 (C1)
   * - chain gates 0.5 um, no MC1
     - 1.186 (C1)
     - 1.156 (C2)
   * - two NOR gates with pmos stacks in place of the pass pmos
     - 1.173 (R1)
     - 1.172 (S1)
   * - sg13g2_nor2_1, inner node of its pmos stack
     - 1.167
     - 1.163

The first schematic gated the pulse with two NOR gates, whose pmos stacks leave an inner node floating between two off devices for as long as D keeps the upper pmos off. Each edge of the 2 um wide gates then moves that node 0.19 V past VDD, as it does in the kit's sg13g2_nor2_1 with 100 ps edges. The drawn cell passes DR and DB onto the pulse lines through MP9 and MP10 instead, so every lv net is driven at all times. This costs no device: the upper pmos of each stack became the pull-up of DR and of DB.

The pull-downs are 4.0 um in two fingers against 0.3 um latch pmos. The reset pull-down MN16 has the width of MN15, because the reset is a static fight against MP17 and a 3.0 um MN16 loses it at the skew case once the latch pmos are 1.5 times wider. With 0.45 um latch pmos every write and the reset still hold at skew and skew_sf (the table above), so the latch pmos keep the 1.5 times margin of the shifters. The outputs are one finger. Two fingers make Q rise 47 ps faster at ss, but load L and L_N, so the slower edge (Q falling, which waits for L_N to rise through MP18) gets 72 ps slower.

With the drawn sizes the flip-flop still captures both levels and resets at the skew case down to VDD = 0.997 V, where the pull-downs no longer win against the latch pmos, whatever the pulse width. The hold time, the least delay from CLK at half of VDD to a falling D at which the rising D is still captured, is 902 ps at ss and 598 ps at tt. It is set by the pulse and is long for a flip-flop of this speed. Both figures are from the same command, which finds them by bisection in 8 steps, and ``python -m zarva_lift.char.flop --limits`` gives 0.996 V, 926 ps and 598 ps on the extracted cell. A path into D must be at least that slow, so cfgreg's hold fixing must cover it.

Q falling is the slower edge on every corner. It waits for CLR to pull L down, for MP18 to pull L_N up and then for the output inverter. Wider latch pmos would pull L_N up sooner but also fight MN15 longer, and with 0.45 um the fall is 20 ps slower at ss, not faster.
