Results
=======

zs_lsup_1 against the kit's level shifter
-----------------------------------------

The kit's nearest cell is sg13g2_LevelUp from the IO library, the up-shifter inside the kit's IO pads. It has the circuit of zs_lsup_1 without the half latch (lv input inverter, hv pull-downs, cross-coupled hv pmos keeper, hv output inverter) and is not a row cell. Both cells were extracted by Magic through signoff and simulated with the same testbench at 100 ps input transition (20 to 80%) into 10 fF. Delay is from 50% of VDD at the input to 50% of VDDH at the output.

.. list-table::
   :header-rows: 1

   * - figure
     - zs_lsup_1
     - first zs_lsup_1
     - sg13g2_LevelUp
   * - sites
     - 16
     - 19
     - not a row cell
   * - area (um2)
     - 58.06
     - 68.95
     - 95.19 (65.67 between its rails)
   * - A to X rise at ss (ps)
     - 472.7
     - 751.9
     - 1374.6
   * - A to X fall at ss (ps)
     - 796.7
     - 877.4
     - 1294.6
   * - A to X rise at tt (ps)
     - 249.7
     - 333.9
     - 559.6
   * - A to X fall at tt (ps)
     - 469.4
     - 460.5
     - 630.7

ss is process ss, VDD 1.08 V, VDDH 3.0 V, 125 C, and tt is 1.2 V, 3.3 V, 25 C. The figures of zs_lsup_1 and sg13g2_LevelUp were made by these runs on the extracted netlists, at the commit that redrew the shifter core:

* zs_lsup_1: ``signoff sim signoff/zarva.toml lsup_delay --corner ss`` and ``--corner tt`` (benches/lsup_delay.sp). The same figures appear in the rows lsup_rise and lsup_fall of ``signoff run signoff/zarva.toml``, which hold the redrawn cell to the first layout's figures at ss (752 and 877 ps), and in the stretch rows lsup_rise_aim and lsup_fall_aim, which report the aim of 670 ps on both edges. The rise meets the aim. The fall misses it by 127 ps.
* sg13g2_LevelUp: ``signoff sim signoff/kit_levelup.toml levelup_delay --corner ss`` and ``--corner tt`` (benches/levelup_delay.sp, the same measurement with the kit cell's port order). signoff/kit_levelup.toml only names the kit's IO GDS and CDL for this comparison and is not a sign-off configuration.
* The first zs_lsup_1's column is copied from the results of the commit before the redraw, made by the same commands on that layout.

The fall is set mostly by MP2 charging NB once NA has fallen, and NB carries the gates of the output stage, of MP1 and of MN4. A wider keeper would charge it sooner but costs write margin at skew_sf, and the common-gate input, 101 ps faster on the fall in the schematic study, was given up for the reasons in Cells, zs_lsup_1, Input stage. The tt fall is 9 ps slower than the first layout's, while every ss figure is faster.

The area of zs_lsup_1 is signoff's figure zs_lsup_1.area_um2, its prBoundary of 16 sites (7.68 by 7.56 um), one site more than the 15 it was meant to keep (Cells, zs_lsup_1, Layout). sg13g2_LevelUp has no prBoundary, so signoff's figure (``signoff run signoff/kit_levelup.toml --only lvs``) is the bounding box of all its layers, NWell included. Its Metal1 spans 3.51 by 18.71 um, which is the second figure. The kit cell also needs its own 18.6 um tall slot, while zs_lsup_1 sits in two core rows and abuts the kit's row cells.

Energy and leakage are not measured on the extracted cells yet. They come with characterisation. The schematic figures of the input stage study are in Cells, zs_lsup_1, Input stage.

zs_lsupen_1
-----------

.. list-table::
   :header-rows: 1

   * - figure
     - ss
     - tt
   * - A to X rise, EN high (ps)
     - 562.8
     - 307.2
   * - A to X fall, EN high (ps)
     - 827.0
     - 482.3
   * - X with VDD at 0 V, EN low, 1 uA into X (mV)
     - 2.80
     - 1.82
   * - X with VDD and A high, EN low, 1 uA into X (mV)
     - 2.92
     - 1.86

The area is 65.32 um2 (18 sites). The delays come from ``signoff sim signoff/zarva.toml lsupen_delay --corner ss`` and ``--corner tt`` (benches/lsupen_delay.sp), and appear at ss in the stretch rows lsupen_rise and lsupen_fall, and the clamp figures from ``signoff sim signoff/zarva.toml clamp`` at the same corners (benches/clamp.sp, rows lsupen_clamp_vdd_off and lsupen_clamp_vdd_on). The kit has no level shifter with an enable. Its nearest pair, an sg13g2_LevelUp and an sg13g2_and2_1 on VDDH, is not a row arrangement and was not measured.

Isolation cells against sg13g2_and2_1
-------------------------------------

The kit has no isolation cell, so both cells are set beside sg13g2_and2_1, the AND of the same function, measured the same way on its layout extracted by signoff. sg13g2_and2_1 has thin-oxide devices only and runs at VDD, while zs_hvisolo_1 switches its output at VDDH, so the energy of zs_hvisolo_1 is that of a 3.3 V swing. Delays are A to X with the enable (B of sg13g2_and2_1) high, 100 ps input transition (20 to 80%), 10 fF, from 50% of the input's supply to 50% of the output's. Energy is per cycle of A (one rise and one fall in 20 ns) from each supply, and leakage is the mean over the four input states.

.. list-table::
   :header-rows: 1

   * - figure
     - zs_isolo_1
     - zs_hvisolo_1
     - sg13g2_and2_1
   * - sites
     - 16 (double height)
     - 13 (double height)
     - 5 (single height)
   * - area (um2)
     - 58.06
     - 47.17
     - 9.07
   * - A to X rise at ss (ps)
     - 223.6
     - 271.0
     - 171.7
   * - A to X fall at ss (ps)
     - 164.3
     - 275.9
     - 151.5
   * - A to X rise at tt (ps)
     - 152.6
     - 181.5
     - 119.8
   * - A to X fall at tt (ps)
     - 112.3
     - 189.2
     - 107.6
   * - energy per cycle at tt (fJ)
     - 25.42 from VDD
     - 203.3 from VDDH
     - 25.80 from VDD
   * - energy per cycle at ss (fJ)
     - 20.57 from VDD
     - 164.9 from VDDH
     - 20.99 from VDD
   * - mean leakage at tt (nA)
     - 0.081 from VDD, 0.00008 from VDDH
     - 0.0003 from VDDH
     - 0.093 from VDD
   * - mean leakage at ss (nA)
     - 0.549 from VDD, 0.008 from VDDH
     - 0.034 from VDDH
     - 0.579 from VDD
   * - X with VDD at 0 V, enable low, 1 uA into X, ss and tt (mV)
     - 7.20, 4.69
     - 2.85, 1.84
     - not applicable

The figures of the zs cells come from ``signoff sim signoff/zarva.toml isolo_delay --corner ss`` and ``--corner tt`` (benches/isolo_delay.sp), the same for hvisolo_delay (benches/hvisolo_delay.sp) and, for the clamp, ``signoff sim signoff/zarva.toml clamp`` (benches/clamp.sp, rows isolo_clamp_vdd_off, isolo_clamp_vdd_on and hvisolo_clamp_vdd_off). The figures of sg13g2_and2_1 come from ``signoff sim signoff/kit_and2.toml and2_delay --corner ss`` and ``--corner tt`` (benches/and2_delay.sp), and its area from ``signoff run signoff/kit_and2.toml --only lvs``. signoff/kit_and2.toml only names the kit's standard-cell GDS and CDL for this comparison and is not a sign-off configuration. The areas of the zs cells are signoff's figures CELL.area_um2. With VDD on, ISO_N low and A high, zs_isolo_1 holds X at 1.75 mV at ss with 1 uA forced in.

The 10 fF load alone takes 10 fF x V x V per cycle from the supply of the output, 11.7 fJ at ss and 14.4 fJ at tt from VDD and 90 fJ at ss and 109 fJ at tt from VDDH. The energy figure of the delay benches is checked against that calculation on stand-in cells in tests/test_benches.py. zs_isolo_1 draws as much per cycle as sg13g2_and2_1 and leaks as much, but is 52 ps slower on the rise at ss because A passes an inverter and a NOR with two pmos in series. zs_hvisolo_1 switches its output over the whole of VDDH through thick-oxide devices and is 100 to 125 ps slower than sg13g2_and2_1 at ss. More than half of its energy is the 10 fF load at VDDH.

zs_lsdfrbp_1 against sg13g2_dfrbp_1 and zs_lsup_1
-------------------------------------------------

benches/cq_pair.sp clocks zs_lsdfrbp_1 and, beside it, the kit's sg13g2_dfrbp_1 whose Q drives zs_lsup_1, with the same CLK, D and RESET_B, 100 ps transitions (20 to 80%) on CLK and D and 10 fF on Q of zs_lsdfrbp_1 and on X of zs_lsup_1. Each design has supplies of its own. CLK to Q is taken from CLK at half of VDD to the output at half of its own supply. The energy is that delivered by VDD and VDDH of each design, the 10 fF load included, over four clock cycles in which D toggles (so that Q changes at every edge) and over two in which D is held low.

.. list-table::
   :header-rows: 1

   * - figure
     - zs_lsdfrbp_1
     - sg13g2_dfrbp_1 and zs_lsup_1
     - sg13g2_dfrbp_1 alone
   * - area (um2)
     - 105.24
     - 110.68 (52.62 and 58.06)
     - 52.62
   * - CLK to Q rise at ss (ps)
     - 710.2
     - 818.7
     - 315.6
   * - CLK to Q fall at ss (ps)
     - 999.6
     - 1113.2
     - 326.3
   * - CLK to Q rise at tt (ps)
     - 403.6
     - 459.7
     - 212.1
   * - CLK to Q fall at tt (ps)
     - 571.0
     - 668.3
     - 217.1
   * - energy per cycle, D toggling, ss (fJ)
     - 253.1
     - 219.2
     -
   * - energy per cycle, D held, ss (fJ)
     - 64.5
     - 17.3
     -
   * - energy per cycle, D toggling, tt (fJ)
     - 302.6
     - 259.5
     -
   * - energy per cycle, D held, tt (fJ)
     - 83.3
     - 21.4
     -
   * - failing CLK transition, rising edge, ss and tt (ns)
     - 119.1, 57.1
     - not measured
     - not measured
   * - failing CLK transition, falling edge, ss and tt (ns)
     - none up to 1000
     - not measured
     - not measured

The delays and energies come from ``signoff sim signoff/zarva.toml cq_pair --corner ss`` and ``--corner tt`` on the extracted cells, and the row lsdfrbp_clk_to_q_margin of ``signoff run signoff/zarva.toml`` holds the ss margin of the worse edge, 108.5 ps (56.1 ps at tt). The failing transitions are from ``signoff sim signoff/zarva.toml slow_clock --corner ss`` and ``--corner tt``. The bench runs the same transition (20 to 80 %) at both edges and bisects on a log scale in 8 steps between 0.05 and 1000 ns, which brackets the failure within 4 %, and reports the failing end. At both corners the rising edge fails first, because the slow ramp leaves no pulse and Q misses D, and this is the figure of the stretch row lsdfrbp_fail_slew. The falling edge is then searched alone after a fast rising edge. The area of zs_lsdfrbp_1 is signoff's figure zs_lsdfrbp_1.area_um2, and that of the kit cell its LEF size, 13.92 by 3.78 um.

The merged cell is 5 % smaller than the pair and faster on both edges, by 108 ps at ss on the rise and 114 ps on the fall. The aim of a CLK to Q of at most 0.6 times the pair's is missed: the worse edge is 0.90 times the pair's at ss (the figure ratio of the bench) and 0.88 at tt. The pair spends 316 to 326 ps in the kit's flip-flop and the rest in zs_lsup_1's latch. zs_lsdfrbp_1 replaces the first part by its pulse generator, two gates from CLK to a pulse line, but keeps a latch of the same kind, whose slower node is pulled up by a 0.3 um hv pmos. Q falling waits for that node, L_N. ``python -m zarva_lift.char.flop --wiring`` runs the extracted cell at ss once as it is and once without the wiring capacitance of L and L_N (1.8 and 1.6 fF): the edges become 642 and 829 ps, so that this wiring costs 68 ps on the rise and 171 ps on the fall. Before the latch was drawn under the pull-downs, L and L_N carried 2.5 and 2.2 fF and the cell took 738 and 1057 ps at ss. Most of what remains is the latch's own gate lines, which cross the edge of the VDDH NWell twice, and its drain strips (Cells, zs_lsdfrbp_1, Layout).

The pulse generator fires at every clock edge, so zs_lsdfrbp_1 draws 47 fJ per cycle more than the pair at ss with D held, and about 15 % more with D toggling.

.. figure:: slow_clock_zs_lsdfrbp_1_ss.svg

   Q over VDDH of the two copies in benches of the slow-clock experiment at ss, after the rising edge of the runs with the transition at both edges, and after the falling edge of those runs whose rising edge captured and of the run with a fast rising edge, for the transitions that the bench ran. The file is written by ``python3 -m zarva_lift.slow_clock``, the command of the slow_clock bench, into build/slow_clock/, and this copy was taken from the run of ``signoff sim signoff/zarva.toml slow_clock --corner ss`` at the commit that widened the search to 1000 ns.

Voltage across lv devices
-------------------------

benches/lv_stress.sp takes every cell of the library through the four power modes of the plan in one transient: VDDH first (VDD at 0 V, VDDH ramped in 10 us), normal (every input combination, 100 ps edges, 10 fF on each output, and the reset of zs_lsdfrbp_1 asserted and released with D low and with D high and D toggled while it is asserted), core off (VDD at 0 V for 1 ms with every enable and ISO_N low) and VDDH ramp (VDD on, VDDH taken to 0 V and ramped back in 10 us, once with A low and once with A high). Its post script, ``python -m zarva_lift.stress``, reads the extracted subcircuits that signoff simulated, finds every sg13_lv_nmos and sg13_lv_pmos, and takes for each the largest voltage between any two of its four terminals in each mode. The rows CELL_lv_stress bound the largest over all modes at 1.10 times the corner's VDD, because signoff does not check voltages across devices.

.. list-table:: Largest voltage across an lv device (mV), and the ratio to VDD
   :header-rows: 1

   * - cell and corner
     - VDDH first
     - normal
     - core off
     - VDDH ramp
     - ratio
     - row
   * - zs_lsup_1, ss
     - 10.5
     - 1104
     - 1104
     - 1097
     - 1.022
     - lsup_lv_stress, met
   * - zs_lsup_1, tt
     - 59.8
     - 1222
     - 1222
     - 1216
     - 1.018
     - lsup_lv_stress, met
   * - zs_lsupen_1, ss
     - 11.1
     - 1105
     - 1105
     - 1098
     - 1.023
     - lsupen_lv_stress, met
   * - zs_lsupen_1, tt
     - 245
     - 1223
     - 1223
     - 1216
     - 1.019
     - lsupen_lv_stress, met
   * - zs_isolo_1, ss
     - 91.5
     - 1130
     - 1110
     - 1110
     - 1.047
     - isolo_lv_stress, met
   * - zs_isolo_1, tt
     - 127
     - 1245
     - 1226
     - 1226
     - 1.038
     - isolo_lv_stress, met
   * - zs_lsdfrbp_1, ss
     - 34.5
     - 1185
     - 1185
     - 1107
     - 1.097
     - lsdfrbp_lv_stress, met
   * - zs_lsdfrbp_1, tt
     - 108
     - 1316
     - 1316
     - 1224
     - 1.097
     - lsdfrbp_lv_stress, met

The figures are from ``signoff sim signoff/zarva.toml lv_stress --corner ss`` and ``--corner tt`` at the commit that returned MN6 of zs_lsdfrbp_1 to RST. zs_hvisolo_1 has no lv device and prints no figure. In zs_lsdfrbp_1 the largest voltage at ss is across MN3, between its gate C2 and C3 after a falling CLK edge, as the long-gate chain inverters drive those nodes a little past the rails. At tt it is across MN5, between C3 and N4, the inner node of the pulse NAND's nmos stack, which dips below VSS after the same edge. The data NAND has no such node (Cells, zs_lsdfrbp_1), and the fault data_nand_stack, which restores a series nmos on RESET_B below MN6, is caught by lsdfrbp_lv_stress at 1.165 times VDD at ss. zs_lsdfrbp_1 keeps only 3 mV under the bound at ss, and its margin against the kit's own gates is discussed in Cells, zs_lsdfrbp_1, Sizing. A trial layout with about 0.3 fF less wiring on each of SET and CLR exceeded the bound at ss. That trial is not part of the project, but it shows that this row must be run again after any change to the wiring of the pulse lines. The excess over 1.00 is the overshoot of lv-driven nodes on 100 ps edges, A_N in the shifters and the NOR's nodes in zs_isolo_1. The first layout of zs_isolo_1, without the capacitors on ISO and with MP3 next to X, gave 1.202 at ss and 1.189 at tt from the same bench (Cells, zs_isolo_1). The faults check plants the wiring of the plan's first zs_isolo_1, ISO_N straight on the lv gates of the NOR (tests/faults/isolo_iso_n_on_lv_gate.patch), and the row isolo_lv_stress catches it at 2.79 times VDD. tests/test_stress.py also runs the deck with a stand-in isolation cell wired that way and reads VDDH over VDD, 2.78 at ss.

Power modes
-----------

Every figure below is from ``signoff sim signoff/zarva.toml BENCH --corner ss`` and ``--corner tt`` on the extracted cells, and each is also a row of ``signoff run signoff/zarva.toml``.

.. list-table::
   :header-rows: 1

   * - bench and figure
     - row
     - bound
     - ss
     - tt
   * - powerup, X of zs_lsup_1 1 ms after a 10 us and a 10 ms VDDH ramp, VDD at 0 V (mV)
     - lsup_powerup_low
     - -50 to 50
     - 0.00008, 0.00008
     - 0.0000004, 0.0000004
   * - powerup, VDDH current of zs_lsup_1 at the same times (nA)
     - lsup_powerup_iddh
     - at most 10
     - 0.073, 0.073
     - 0.0008, 0.0008
   * - powerup, X of zs_lsupen_1, EN low (mV)
     - lsupen_powerup_low
     - -50 to 50
     - 0.00002, 0.00002
     - 0.00000007, 0.00000007
   * - powerup, X of zs_lsup_1 1 ms after VDD has come up, A low (mV)
     - lsup_vdd_after_vddh_low
     - -50 to 50
     - 0.00008
     - 0.0000004
   * - powerup, X of zs_lsupen_1 1 ms after VDD has come up, A and EN low (mV)
     - lsupen_vdd_after_vddh_low
     - -50 to 50
     - 0.00002
     - 0.0000001
   * - vddh_off, VDDH of zs_lsup_1 floating on 1 GOhm with VDD on, A high and then low (mV)
     - lsup_vddh_off
     - -50 to 50
     - -0.0006, -0.075
     - 0.35, 0.045
   * - vddh_off, the same for zs_lsupen_1 with EN low (mV)
     - lsupen_vddh_off
     - -50 to 50
     - 0.009, -0.059
     - 0.68, 0.047
   * - swing, VDDH minus X high and X low, zs_lsup_1 (mV)
     - lsup_swing_high, lsup_swing_low
     - -10 to 10
     - 0, 0.00008
     - 0, 0.0000004
   * - swing, the same for zs_lsupen_1 with EN high (mV)
     - lsupen_swing_high, lsupen_swing_low
     - -10 to 10
     - 0, 0.00007
     - 0, 0.0000003
   * - swing, VDDH minus Q high and Q low, zs_lsdfrbp_1 (mV)
     - lsdfrbp_swing_high, lsdfrbp_swing_low
     - -10 to 10
     - 0, 0.00007
     - 0, -0.0000009
   * - swing, Q at the end of a 6 ns reset from Q high, with a CLK edge and D high during it (mV)
     - lsdfrbp_reset_low
     - -10 to 10
     - 0.00008
     - 0.0000004
   * - retention, VDDH minus Q after VDD has been at 0 V for 1 ms and returned, Q stored high (mV)
     - lsdfrbp_keeps_high
     - -50 to 50
     - 0
     - 0
   * - retention, Q after the same, Q stored low (mV)
     - lsdfrbp_keeps_low
     - -50 to 50
     - 0.00008
     - 0.0000004
   * - retention, current from VDDH while VDD is off, the larger stored state (nA)
     - lsdfrbp_core_off_iddh
     - at most 10
     - 0.102
     - 0.0013

The swing rows with the suffix _skew run at ss with VDDH 3.6 V and -40 C (``signoff sim signoff/zarva.toml swing --corner ss --at temp=-40,vddh=3.6``), where all three cells give 0 mV high gap and under 0.00001 mV low level, and the reset row lsdfrbp_reset_low_skew reads 0.000000003 mV. The zs_lsdfrbp_1 rows were made by ``signoff run signoff/zarva.toml`` at the commit that drew its latch under the pull-downs.

benches/retention.sp first stores a 1 in one copy of zs_lsdfrbp_1 and a 0 in another, then takes VDD, CLK, D and RESET_B to 0 V together in 1 us, holds them there for 1 ms and brings VDD and RESET_B back in 1 us. Each copy has a VDDH source of its own, whose current is averaged over the middle 0.8 ms of the off period. The transient steps are at most 100 ns, so that each VDD ramp has ten points: with steps of up to 1 us the solver flipped the stored 1 during the ramp back up in a layout of the cell drawn before the present one, while 10 ns, 30 ns and 100 ns steps kept it.

The first zs_lsup_1, with its pmos-only keeper, settled with X near 1.1 V and drew about 80 uA from VDDH in the power-up case at tt. 1 ms after either ramp the redrawn cell is low at both corners and draws leakage only.

Sign-off state
--------------

``signoff run signoff/zarva.toml`` ends in SIGNOFF OPEN. lock, drc, abutment, lvs, pex, lef, original, logic, rebuilt and faults pass for zs_lsup_1, zs_lsupen_1, zs_isolo_1, zs_hvisolo_1 and zs_lsdfrbp_1. The abutment check places the five cells beside sg13g2_inv_1, sg13g2_dfrbp_1, sg13g2_fill_1, sg13g2_slgcp_1 and sg13g2_dlhq_1. routed, liberty, arcs, the spec rows of cells that are not drawn yet and lsdfrbp_clock_slew_margin, which divides by the CLK max_transition of a Liberty that does not exist yet, stay open on the pending list. The faults check plants seven faults: hv_pulldown_contact (the contacts of the source shared by MN2 and MN1 removed), lsupen_pins_swapped (the A and EN pin labels swapped) and pulse_chain_cut (the wire from C1 to the gates of the second chain inverter of zs_lsdfrbp_1 removed) are caught by lvs, rule_nudged_table by ``zarva-lift rules check``, rule_nudged_layout (Gat.a3 set to 0.445 um) by drc, isolo_iso_n_on_lv_gate by the row isolo_lv_stress, and data_nand_stack (the data NAND of zs_lsdfrbp_1 on a series nmos stack) by the row lsdfrbp_lv_stress.

CI time
-------

.. list-table::
   :header-rows: 1

   * - step
     - time (s)
   * - whole ``.ci/run``
     - 594

Measured once on a clean clone with an empty HOME, as ``taskset -c 0,1 bash .ci/run`` on a machine with 8 cores limited to 2 by taskset, at the commit that reported the failing CLK transition of each edge of zs_lsdfrbp_1 (330 pytest tests). The run includes apt and pip installs, pytest, ``zarva-lift rules check``, ``zarva-lift draw all`` and the whole ``signoff run signoff/zarva.toml``, whose abutment check places five kit cells, whose faults check builds seven copies and whose spec check runs the slow-clock and retention benches of zs_lsdfrbp_1 at both corners and its cq_pair bench at ss. The slow-clock search up to 1000 ns takes about 6 minutes at each corner, and the same run before it was widened from 20 ns took 254 s.
