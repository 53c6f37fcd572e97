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

The sizes were chosen by simulation of the schematic in ngspice with ``python -m zarva_lift.char.sizing``, at 100 ps input transition (20 to 80 %) into 10 fF. Delay is measured from A at half of VDD to X at half of VDDH, and slew from 20 to 80 % of VDDH. The figures below are schematic-level figures from that script and not extracted ones. The extracted figures are given in Results, section zs_lsup_1 against the kit's level shifter.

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
     - 682
     - 777
     - 194
     - 147
     - 2.62x
   * - tt
     - tt
     - 1.2
     - 3.3
     - 25
     - 315
     - 416
     - 110
     - 96
     - not run
   * - skew
     - ss
     - 1.08
     - 3.6
     - -40
     - 610
     - 647
     - 125
     - 97
     - 2.11x

The keeper limit is the write margin. It is the largest keeper width, as a multiple of the chosen 0.3 um, at which X still reaches within 10 % of its rail 9.9 ns after each input edge. It is found by an 8-step geometric bisection between 1x and 16x.

An up-shifter writes worst when its pull-downs are weakest against its keeper. This is the skew corner, with ss devices, the low core supply on the pull-down gates and the high VDDH on the keeper, at -40 C. The cell is sized to pass there as well as at ss. The worst write case found was sf devices at the same supplies and temperature, with a keeper limit of 1.87x. This corner is not among the script's own corners. It was run by calling the script's keeper_limit with mos_sf added to its corner table.

The sizes and their reasons follow. The alternatives were compared with ``python -m zarva_lift.char.sizing --sweep core``, ``--sweep output`` and ``--sweep input``.

* Pull-downs, 2.4 um. This is the smallest width with clear margin. At 2.0 um in one finger the keeper limit is 1.76x at skew and the ss fall delay about 950 ps. At 1.5 um the limit drops to 1.24x at skew, which is too little, and the ss fall delay rises to 1565 ps. 3.0 um only brings the worst edge from 777 to 724 ps.
* Keepers, 0.3 um. This is the minimum contacted width. Every wider keeper was slower and had less margin.
* Output inverter, nmos 0.8 um and pmos 1.2 um. A larger output pmos slows the fall edge because its gate loads NB. With a 0.8 um pmos the worst edge is 44 ps faster, but the X rise slew at ss grows to about 236 ps. 1.2 um was chosen to balance the rise and fall slews. The sweep does not print slews, and this slew comes from the script's simulate function run at ss with that pmos.
* Input inverter, nmos 0.3 um and pmos 1.0 um. The pmos sets the fall edge, and widening it from 0.42 to 1.0 um cut the ss fall delay from 879 to 777 ps. The nmos hardly matters and is kept at 0.3 um.

The script models each pull-down as one finger of 2.4 um, as the CDL netlist and the layout have it. Its netlist has no parasitics, so the extracted figures are the ones that sign-off uses.
