Cells
=====

zs_lsup_1
---------

zs_lsup_1 shifts a signal up from the 1.2 V core supply (VDD) to 3.3 V (VDDH), with X = A. It is 19 sites wide (9.12 by 7.56 um) in the double-height template.

The circuit is the keeper and S-R latch of Fig. 2.1 in Theory of Clocked Storage Elements, section 2.1 (Latch based clocked storage elements), built from hv devices. A cross-coupled hv pmos pair on VDDH is the keeper and holds the state on NA and NB. An lv input inverter makes A_N. Two hv nmos pull-downs act as the set and reset inputs and write the keeper by force, one with gate A pulling NB low and one with gate A_N pulling NA low. An hv output inverter driven by NB gives X. When A rises, NB is pulled low, MP1 raises NA to VDDH, MP2 turns off and X rises to VDDH. When A falls, A_N pulls NA low and the cell flips the other way. Once the keeper has flipped, no path from VDDH to VSS remains on.

A must be driven from a VDD-level signal. Its lv input inverter would otherwise see VDDH across its gate oxide, which neither the models nor signoff flag. An output at VDDH, such as the X of another zs_lsup_1 or of zs_lsupen_1, must therefore never drive A.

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

The devices are those of the cell's CDL netlist. Every device has m=1.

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
     - 2.4
     - 0.45
     - 1
     - pull-down of NB
   * - MN2
     - sg13_hv_nmos
     - NA, A_N, VSS
     - 2.4
     - 0.45
     - 1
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
   * - MN3
     - sg13_hv_nmos
     - X, NB, VSS
     - 0.8
     - 0.45
     - 1
     - output inverter
   * - MP3
     - sg13_hv_pmos
     - X, NB, VDDH
     - 1.2
     - 0.4
     - 1
     - output inverter

Layout
~~~~~~

The input inverter is placed in the lower row of the lv column with one vertical gate. The two pull-downs share one Activ in the lower row of the PWell gap, with vertical gates and the diffusions NB, VSS and NA from left to right. Each pull-down is a single finger of 2.4 um. The keepers and the hv ntap1 are in the lower row of the VDDH NWell. The keepers share one 0.3 um Activ with horizontal gates and the diffusions NB, VDDH and NA from the bottom up, MP2 below and MP1 above. The output inverter is in the upper row, its nmos in the gap and its pmos in the VDDH NWell, both on one horizontal GatPoly gate. X runs in Metal1 across both output drains.

NB crosses from the pull-down to the keeper and the output gate on a Metal2 spine at the left edge of the VDDH NWell. A_N runs on Metal2 along the bottom of the lower row to a contact below the gate of MN2. A runs in GatPoly from the input inverter's gate under the lv nmos to the A pull-down. The hv ntap1, the keeper source and the output pmos source reach the VDDH track through Via1.

Sizing
~~~~~~

The sizes were chosen by simulation of the schematic in ngspice with ``python -m zarva_lift.char.sizing``, at 100 ps input transition (20 to 80 %) into 10 fF. Delay is measured from A at half of VDD to X at half of VDDH, and slew from 20 to 80 % of VDDH. Each device is one finger, as drawn. The figures below are schematic-level figures from that script and not extracted ones. The extracted figures are given in Results, section zs_lsup_1 against the kit's level shifter.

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
     - 709
     - 836
     - 206
     - 152
     - 2.65x
   * - tt
     - tt
     - 1.2
     - 3.3
     - 25
     - 320
     - 443
     - 113
     - 99
     - not run
   * - skew
     - ss
     - 1.08
     - 3.6
     - -40
     - 619
     - 675
     - 129
     - 99
     - 2.18x
   * - skew_sf
     - sf
     - 1.08
     - 3.6
     - -40
     - 628
     - 653
     - 97
     - 84
     - 1.92x

The keeper limit is the write margin. It is the largest keeper width, as a multiple of the chosen 0.3 um, at which X still reaches within 10 % of its rail 9.9 ns after each input edge. It is found by an 8-step geometric bisection between 1x and 16x. The same script gives the kit's sg13g2_LevelUp, from the kit's schematic netlist, 2.13x at ss, 1.68x at skew and 1.51x at skew_sf.

An up-shifter writes worst when its pull-downs are weakest against its keeper. That is the skew case, with slow nmos, the low core supply on the pull-down gates and the high VDDH on the keeper, at -40 C, and worse still with sf devices, where the keeper pmos is fast. The cell is sized to keep more than 1.5x there. The sign-off configuration carries the skew case as its own rows (lsup_swing_high_skew and lsup_swing_low_skew) on the extracted cell, because the locked corners have no such corner.

The sizes and their reasons follow. The alternatives were compared with ``python -m zarva_lift.char.sizing --sweep core``, ``--sweep output`` and ``--sweep input``, which report ss and skew.

* Pull-downs, 2.4 um in one finger. At 2.0 um the keeper limit at skew is 1.76x and the ss fall delay 948 ps. At 1.5 um the limit drops to 1.24x and the fall delay to 1565 ps, which is too little. At 2.4 um the limit is 2.18x and the fall 836 ps. The lower row holds at most about 2.5 um in one finger between the A_N contact and the VDD rail, and 2.5 um gains only 13 ps. Two fingers of 1.2 um would be 59 ps faster on the fall edge, because each drain has less junction, but the pair would no longer share one Activ with its gates reachable from the lv column.
* Keepers, 0.3 um. This is the minimum contacted width. Each wider keeper was slower and had less margin (0.35 um gives 892 ps and 1.87x at skew, 0.40 um 994 ps and 1.65x).
* Output inverter, nmos 0.8 um and pmos 1.2 um. A larger output pmos slows the fall edge because its gate loads NB. With a 0.8 um pmos the fall edge is 44 ps faster, but the X rise slew at ss grows from 206 to 243 ps. 1.2 um was chosen to keep the rise slew near the kit cell's (204 ps at ss).
* Input inverter, nmos 0.3 um and pmos 1.0 um. The pmos sets the fall edge, and widening it from 0.42 to 1.0 um cuts the ss fall delay from 947 to 836 ps. The nmos hardly matters and is kept at 0.3 um.

The slews of the output choice come from the script's simulate function run at ss with each pmos width, because the sweeps print delays and limits only. The script's netlist has no parasitics, so the extracted figures are the ones that sign-off uses.
