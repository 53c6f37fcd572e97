Design review
=============

The plan was reviewed before design work began, and a second set of cases was raised later by reading the plan and the specification. This page keeps one row for each finding with its failing case, its severity, the fix and what covers it here. A finding whose part is not built yet names the step of the plan that will cover it. The plan's own review is cited as the review of the architecture.

Findings of the review of the architecture
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 28 10 22 18

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Planted faults never reach the GDS
     - A fault patched into the generator in a copy left build/gds as drawn before the patch, so lvs passed and the faults check failed. One fault entry cannot hold both ``fails`` and ``command``.
     - blocks the mission
     - Every layout fault has ``build = "zarva-lift draw CELL"``, and rule_nudged is split into a command entry and a layout entry. The command line also re-runs itself from the sources of the folder it is started in (see finding 15).
     - The faults check of ``signoff run signoff/zarva.toml``: hv_pulldown_contact is caught by lvs, rule_nudged_table by ``zarva-lift rules check``, rule_nudged_layout by drc (Gat.a3).
   * - 2
     - ``rules check`` read the wrong keys and the wrong file
     - The kit's JSON has no ``M2_a`` (Metal2 to Metal5 share ``Mn_*``), several rules are typed only into sg13g2_maximal.drc, and Gat.f has no value.
     - blocks the mission
     - The reader maps ``Mn_*`` and ``Vn_*``, reads the maximal deck's typed values, and passes a flag rule that the kit names.
     - tests/test_rules.py: test_json_rule, test_metal2_rule_reads_mn_key, test_maximal_deck_rule, test_flag_rule, test_one_nm_tolerance, test_missing_kit_file, test_garbled_table.
   * - 3
     - The lifted register cannot be gated by BIAS_EN
     - zs_lsupen_1's A feeds an lv inverter, so a VDDH-level BIAS bit would put 3.0 to 3.6 V on an lv gate.
     - breaks a requirement
     - zs_hvisolo_1 (all hv, on VDDH) gates BIAS in both variants.
     - Step 2 (zs_hvisolo_1 and its clamp bench) and step 4 (both wrappers).
   * - 4
     - The routed block misses cells and links to unbuilt ones
     - The lifted wrapper lacked some row cells, so ``routed`` could never pass.
     - blocks the mission
     - A cell joins signoff's list and the lifted wrapper in the same change.
     - Step 4, ``routed`` in ``signoff run``.
   * - 5
     - Cells with a VDDH-level input had no VDDH pin
     - ISO of zs_isolo_1 could relate only to VDD, so characterisation and signoff's levels disagreed several-fold.
     - breaks a requirement
     - Every cell with a VDDH-level pin has a real VDDH port tied to an hv NWell.
     - Step 2 (zs_isolo_1) and step 3 (liberty and arcs). zs_lsup_1 already has its VDDH pin on the Metal2 track.
   * - 6
     - zs_isohi_1 cannot clamp high with VDD at 0 V
     - Its output is at most VDD.
     - breaks a requirement
     - zs_isohi_1 is driven from the VDD side and holds the read-back high while VDDH is off.
     - Step 7, the isohi clamp bench.
   * - 7
     - The pulsed flip-flop's failing clock slew lies inside its own Liberty grid
     - Grid points above the failing slew have no Q edge.
     - breaks a requirement
     - The slow-clock bench runs at ss before characterisation, and the CLK axis ends below the failing slew.
     - Step 5, row lsdfrbp_clock_slew_margin.
   * - 8
     - The pulse is too short to write the 3.3 V latch at ss
     - A minimum pulse generator gives a runt far shorter than the latch needs.
     - breaks a requirement
     - Wide pull-downs against weak keepers, a long-L or loaded chain, the hold time stated and timed.
     - Step 5, swing and slow-clock benches at ss.
   * - 9
     - ``[[rebuilt]]`` compared a file with itself
     - ``draw`` wrote lef/ in place, so a stale committed LEF was overwritten and passed.
     - breaks a requirement
     - Builds write only build/, and ``zarva-lift views`` copies build/lef/ over lef/.
     - The rebuilt check of ``signoff run`` (lef/*.lef against build/lef/*.lef) and tests/test_cli.py, which checks that ``zarva-lift draw`` leaves lef/ untouched.
   * - 10
     - VDDH cannot be joined by a macro grid
     - pdngen makes no shapes over a fixed CORE instance, and the router refuses a power net.
     - blocks the mission
     - The zs cells stack in fixed columns whose full-height VDDH tracks abut into one trunk.
     - Step 4, ``routed`` lvs. zs_lsup_1 already carries its VDDH pin from y = 0 to 7.56 um on a (k + 1/2) x 0.48 um track.
   * - 11
     - Characterisation overran CI
     - Several CPU hours at the planned grid.
     - blocks the mission
     - One deck a cell and slew, 5 by 5 clock grids, scalar constraints in 8 steps, a measured budget.
     - Step 3, the budget table in the results page.
   * - 12
     - The slow-clock sweep was costly and coarse
     - 32 equal steps cost about 30 minutes and report a 0.3 ns failure as 0.74 ns.
     - costs time and quality
     - Bisection on a log scale in 8 runs.
     - Step 5, the slow-clock bench.
   * - 13
     - The merged flop did not fit one issue
     - Drawing, LVS, sizing and characterisation of zs_lsdfrbp_1 exceed three hours.
     - costs time
     - Drawing and ss benches in one issue, characterisation in the next.
     - Steps 5 and 6.
   * - 14
     - The plan named the wrong rule for hv P+ Activ in NWell
     - NW.e1 is the thick-oxide NWell-tie rule. The enclosure of hv P+ Activ is NW.c1.
     - costs quality
     - The template uses NW.c1 for the hv pmos and NW.e1 for the hv ntap1.
     - ``zarva-lift rules check`` (rows NW.c1 and NW.e1) and the drc check of ``signoff run``.

Findings of the second round of the review of the architecture
-----------------------------------------------------------------

The rows are numbered as in the second round of the review of the architecture, with an A before the number. The step is that of the plan's order of work.

.. list-table::
   :header-rows: 1
   :widths: 4 18 28 10 22 18

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - A15
     - An up-shifter powered up mid-rail when VDDH came first
     - zs_lsup_1 as first drawn, VDD at 0 V, VDDH ramped in 10 us at tt: X at 1.09 V and 80 uA from VDDH, while the kit's sg13g2_LevelUp comes up low.
     - breaks a requirement
     - The redrawn core has a half-latch nmos that makes the keeper ratioed and asymmetric.
     - Locked rows lsup_powerup_low, lsup_powerup_iddh and lsupen_powerup_low (benches/powerup.sp), met at tt and ss.
   * - A16
     - A pmos-only keeper does not retain cleanly with VDD off
     - The low keeper node drifts to 0.85 V and the output inverter draws microamperes from VDDH.
     - breaks a requirement for the retaining flip-flop
     - Every latch that retains through core off is a pair of cross-coupled hv inverters.
     - Step 3, zs_lsdfrbp_1 with the locked rows lsdfrbp_keeps_high, _low and lsdfrbp_core_off_iddh, pending.
   * - A17
     - The VDDH pin is on no routing grid
     - The pin is centred at (k + 1/2) x 0.48 um, on neither the 0.42 um tracks of the ORFS platform nor the 0.48 um tracks at offset 0 of the tech LEF.
     - costs quality
     - The template and its page no longer call the pin a track. The floorplan places each column where its trunk lies on a Metal2 track.
     - tests/test_template.py for the pin's place. Step 5, the cfgreg floorplan script, pending as block:cfgreg.
   * - A18
     - pdngen shorts VSS to a VDDH trunk without a word
     - A column under a TopMetal1 stripe gets VSS via stacks on its trunk.
     - blocks the mission
     - Columns stand between the stripes, and the floorplan script fails when a trunk meets a stripe's via stack.
     - Step 5, routed lvs and the floorplan script's own test, pending as block:cfgreg and zarva:routed.
   * - A19
     - The skew case could not be locked by the project
     - Low VDD, high VDDH and cold had no corner, and the lock refused new rows.
     - breaks a requirement
     - Swing rows at ss with VDDH 3.6 V and -40 C are locked for every up-shifting cell, and the sizing study adds sf devices.
     - Locked rows lsup_swing_*_skew and lsupen_swing_*_skew, met. lsdfrbp_swing_*_skew wait for step 3.
   * - A20
     - At cold start nothing resets the register
     - VDDH first with ISO high, then VDD with RESET_B pulsed, then ISO low: the latches keep their power-up pattern.
     - breaks a requirement
     - At cold start the isolation control releases while RESET_B is still low, and READY is a seventeenth register bit on the VDDH side.
     - Step 5, power_cycle.sp in cfgreg, pending as block:cfgreg.
   * - A21
     - The routed block would not use every row cell
     - Some row cells had no user in the lifted wrapper, so routed could never pass.
     - blocks the mission
     - A table gives every row cell its job in the lifted cfgreg.
     - Step 5, routed in signoff run, pending as zarva:routed.
   * - A22
     - The planned zs_isolo_1 put VDDH on lv gates
     - Its lv NOR took ISO buffered on VDDH, so in core off an lv nmos had 3.3 V from gate to source.
     - breaks a requirement
     - ISO_N enters an hv-gate inverter on VDD, and the lv-voltage bench covers every cell and mode.
     - benches/lv_stress.sp with the rows lsup_lv_stress, lsupen_lv_stress and isolo_lv_stress, met, and the planted fault isolo_iso_n_on_lv_gate, which that row catches at 2.79 times VDD. The first layout of zs_isolo_1 kept ISO_N off lv gates but coupled ISO 0.24 V past a rail, and the capacitors on ISO were added for it (Cells, zs_isolo_1). The level check of both directions is step 5.
   * - A23
     - A power-up fix by coupling depends on the ramp
     - Coupled charge holds NB through a 10 us ramp and leaks away in a 1 ms ramp.
     - breaks a requirement
     - The powerup rows print a 10 us and a 10 ms ramp under one figure, and the keeper is ratioed.
     - Locked powerup rows, met at both ramps.
   * - A24
     - A 0.21 um pin takes no via without a patch
     - Via1 with V1.c1 on two sides needs 0.29 by 0.21 um of Metal1.
     - costs quality
     - Every Metal1 signal pin holds a 0.29 by 0.21 um landing, the VDDH trunk excepted.
     - tests/test_lef.py, test_signal_pins_take_a_landing, for zs_lsup_1, zs_lsupen_1, zs_isolo_1 and zs_hvisolo_1.

Findings made while building step 1
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 28 10 22 18

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 15
     - Faults were built with the installed sources
     - ``pip install -e .`` points the ``zarva-lift`` command at one checkout. signoff patches a copy of the project and runs the fault's build there, so the copy drew the unpatched cell and hv_pulldown_contact was not caught.
     - blocks the mission
     - ``zarva-lift`` re-runs itself with the sources under its working folder whenever they are not the ones it imported.
     - tests/test_cli.py (the copy's changed sources are used) and the faults check of ``signoff run``.
   * - 16
     - rule_nudged_table matched without the fault
     - ``rules check`` prints a row for every rule, so the text ``Gat.a3`` appears on a clean run too, and signoff refused the entry.
     - costs quality
     - The summary line names the rules that differ (``rules differ: Gat.a3``), and the fault entry expects that text.
     - The faults check of ``signoff run``.

Cases of the second review
--------------------------

These cases were raised by reading the plan and the specification. Each is recorded here as it applies to the plan. Parts that are not built yet stay on the pending list under their cell or block row (cell:zs_isolo_1, cell:zs_lsdfrbp_1, block:cfgreg), because signoff's lock check accepts no new pending row other than a 'tool:' row.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 10 20 14

   * - case
     - finding
     - failing case
     - severity
     - rule for the part
     - state
   * - 1
     - Releasing ISO clocks the lifted register
     - CS_N idles high and zs_isolo_1 can only clamp low. When ISO falls after core off, the clamped load clock rises and every flip-flop takes the shift register's contents, so BIAS changes with no SPI frame.
     - breaks a requirement
     - The load clock that passes zs_isolo_1 must be low in the idle state, so that releasing ISO makes no rising edge. One way is to AND CS_N with a core flag that reset clears and the first SCK edge of a frame sets. cfgreg must carry a bench row that keeps BIAS through ISO, core off and release.
     - not built yet (step 4)
   * - 2
     - Core off loses the register's state through RESET_B
     - If RESET_B passes zs_isolo_1 it is clamped active low and clears the register before VDD falls. If it is not clamped, the core's power-on reset clears it when VDD returns.
     - breaks a requirement
     - The register's reset must be held inactive by ISO (invert, clamp with zs_isolo_1, invert again on VDDH) and kept apart from the core's own reset. A retention bench must hold Q at 0 and at 1 through VDD off and on.
     - not built yet (steps 4 and 5)
   * - 3
     - READY's two shifters cannot be chained
     - zs_lsup_1's A input drives an lv inverter. Either order of zs_lsupen_1 and zs_lsup_1 puts a VDDH-level X on that lv gate, which the models do not flag.
     - breaks a requirement
     - A of zs_lsup_1 and of zs_lsupen_1 must be driven only from VDD-level signals. Join the two outputs on the VDDH side (zs_hvisolo_1) and take EN from a VDDH-side signal that is low while VDD is off.
     - zs_lsupen_1 is built and the rule is stated in the cells page for both cells. The chaining rule in cfgreg is not built yet (step 4).
   * - 4
     - No corner pairs low VDD with high VDDH and cold
     - An up-shifter flips only when an hv nmos driven from VDD beats a keeper on VDDH. At ss, 1.08 V, 3.6 V and -40 C the keeper is strongest against the weakest pull-down.
     - breaks a requirement
     - Every up-shifter is sized to write with margin there, and the sizing study also runs that case with sf devices (Cells, zs_lsup_1, Sizing). The locked limits now hold swing rows at ss with temp -40 and vddh 3.6 for every up-shifting cell (lsup_, lsupen_ and lsdfrbp_swing_high_skew and _low).
     - fixed for zs_lsup_1 and zs_lsupen_1, open for zs_lsdfrbp_1
   * - 5
     - The slow-clock bench misses false capture on a slow falling edge
     - A first inverter that switches above the NAND's threshold widens the pulse at a slow rising edge, and a slow falling edge then gives a second pulse that writes the latch.
     - breaks a requirement
     - Each slow-clock run must change D while CLK is high and then apply a falling edge of the same transition, for both data values, and count any change of Q as a failure.
     - not built yet (step 5)

Review of the redrawn shifter core
----------------------------------

The first redraw of the shifter core used a common-gate input stage (MN2 with its gate on VDD and its source on A), a half-latch nmos for power-up, a template in which a cell without lv devices has no band of its own and the VDDH NWell covers only the upper row, and zs_lsupen_1 built on that core. The plan, that amendment and the requirements were given to one reviewer who had no part in them and who worked the cases below with schematic ngspice runs of their own. The findings led to the inverter input stage and the neighbour overhang of 0.30 um in the cells as committed.

.. list-table::
   :header-rows: 1
   :widths: 4 18 28 10 22 18

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 17
     - The write depended on the cell that drives A
     - MN2's source is A, so the driver's pull-down is in series with MN2 against MP1. Driven by sg13g2_nand4_1 at the skew case the cell never switches, and a static current flows from VDDH into the driver. With sg13g2_inv_1 at skew_sf the fall takes 1.35 ns.
     - breaks a requirement
     - The lv input inverter is kept, so A reaches gates only.
     - ``python -m zarva_lift.char.sizing --study drivers`` (Cells, zs_lsup_1, Input stage), which repeats the case for both stages with sg13g2_inv_1 and sg13g2_nand4_1.
   * - 18
     - A source-connected input cannot be described by a pin capacitance
     - The falling edge takes back 38 fC through A at ss, so charge over swing gives tens of fF, and timing from that capacitance and a ramp disagrees with a real driver by about 100 ps on a path through an inv_1.
     - costs quality
     - The same as finding 17.
     - The input stage study's A charge columns.
   * - 19
     - VDD fed an unpowered VDDH through A
     - With VDDH off, VDD on and A high, MN2 conducts from A into NA and NA's junction into the VDDH NWell is forward biased. The reviewer's runs gave 0.7 uA per cell into VDDH held at 0 V, and a floating VDDH rising to 0.70 V at tt.
     - breaks a requirement
     - The same as finding 17.
     - benches/vddh_off.sp with the rows lsup_vddh_off and lsupen_vddh_off (VDDH floating on 1 GOhm, VDD on, A high and then low, within 50 mV).
   * - 20
     - Some kit cells' NWell reaches further than 0.24 um into the neighbour
     - sg13g2_o21ai_1, sg13g2_nor2b_1, sg13g2_dlhq_1 and sg13g2_slgcp_1 draw their band up to 0.30 um past their edges. Beside a zs cell whose VDDH NWell was 2.04 um from its edge, the gap is 1.74 um against NW.b1 1.80 um, and a gap nmos 0.86 um in is 0.56 um from that band against NW.d1 0.62 um. The abutment check named only cells that reach 0.24 um.
     - breaks a requirement (routed DRC)
     - Every spacing to a neighbour's band is taken from 0.30 um inside the outline (NEIGHBOUR_OVERHANG), and signoff's abutment check also places sg13g2_slgcp_1 and sg13g2_dlhq_1.
     - tests/test_template.py, test_neighbour_overhang_covers_the_kit, which reads every cell of the kit's library, and the abutment check of ``signoff run``.

The reviewer also worked these cases, which did not fail: the VDDH-first power-up with A driven by an unpowered inv_1 (X low, at most 2.6 nA for two cells at ff 125 C), core off after X high (kept at tt and ss, flips low at ff 125 C), A high while VDD falls, VDD off with A's driver powered, the rising-edge write at the skew case with MN4, the voltage on MN2, zs_lsupen_1's logic and its clamp in core off and VDDH first, ThickGateOx spacing between abutting and stacked zs cells, the spacing between VDDH NWells of neighbouring cells, the NWell and ThickGateOx margins to the ptap1 strips, and the pSD pattern at the edges. These runs were the reviewer's own and are not part of the project.

Findings made while building step 2
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 28 10 22 18

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 21
     - An hv-gate inverter on VDD couples its input's 3 V edges onto the lv gates it drives
     - The first zs_isolo_1, extracted, in the lv-voltage bench: ISO dipped 0.24 V below VSS when ISO_N fell and rose 0.14 V above VDD when it rose, and XP floated 0.2 V above VDD while A fell during isolation, 1.202 times VDD at ss and 1.189 at tt. ISO_N itself reached no lv gate.
     - breaks a requirement
     - Two hv nmos capacitors on ISO, one inverted while ISO is low and one while it is high, and MP3 next to VDD in the NOR's pull-up.
     - The row isolo_lv_stress (1.047 times VDD at ss, 1.038 at tt) and the fault isolo_iso_n_on_lv_gate.

Findings made while building step 3
-----------------------------------

Findings 22 to 25 come from the schematic of zs_lsdfrbp_1 as first written, run with ``python -m zarva_lift.char.flop`` and ``--kicks``, and finding 26 from the extracted cell in the lv-voltage bench. Each is a device-level change inside the plan's circuit for that cell, so no separate design review was run.

.. list-table::
   :header-rows: 1
   :widths: 4 18 28 10 22 18

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 22
     - Long chain gates couple each CLK edge into the first chain node
     - Chain inverters with 0.75 um gates: a 100 ps CLK edge moves C1 0.29 V past the rail at ss, 1.274 times VDD across MP1, and 1.228 at tt.
     - breaks a requirement
     - 0.5 um chain gates and the gate capacitor MC1 on C1, which keep the pulse and take the charge (1.074 times VDD at tt, and C1 no longer the largest at ss).
     - The row lsdfrbp_lv_stress and the excursion study of Cells, zs_lsdfrbp_1, Sizing.
   * - 23
     - A NOR gate's pmos stack floats its inner node on the pulse lines
     - Two NOR gates of P_N and DB or D drive SET and CLR. While D holds the upper pmos off, the inner node floats and each edge of the 2 um gates moves it 0.19 V past VDD, 1.173 times VDD at ss. The kit's sg13g2_nor2_1 does the same (1.167).
     - costs quality
     - MP9 and MP10 pass DR and DB onto the pulse lines, so every lv net is driven. The upper pmos became the pull-ups of DR and DB, and no device is added.
     - The row lsdfrbp_lv_stress.
   * - 24
     - A reset pull-down narrower than the clear pull-down loses the static fight at the skew case
     - MN16 of 3.0 um (two fingers) against latch pmos 1.5 times the drawn width: the reset fails at the skew case and at skew_sf, while every data write still holds.
     - breaks a requirement
     - MN16 as wide as MN15, 4.0 um in two fingers.
     - The rows lsdfrbp_reset_low and lsdfrbp_reset_low_skew (swing bench, Q at the end of a reset from Q high).
   * - 25
     - A minimum chain gives a runt pulse at ss
     - Chain inverters with 0.13 um gates: a 248 ps pulse at ss, and the latch does not flip at any studied corner.
     - breaks a requirement
     - Longer chain gates and MC1 (finding 22), a pulse of 1346 ps at ss against a write of 599 ps.
     - The rows lsdfrbp_swing_high, lsdfrbp_swing_low and their _skew rows.
   * - 26
     - The data NAND's stack node floats below VSS
     - RESET_B falling with D low: 1.165 times VDD at ss.
     - breaks a requirement
     - MN6 returns to RST, with no series nmos.
     - Row lsdfrbp_lv_stress, fault data_nand_stack.
