Results
=======

zs_lsup_1 against the kit's level shifter
-----------------------------------------

The kit's nearest cell is sg13g2_LevelUp from the IO library, the up-shifter inside the kit's IO pads. It has the same circuit (lv input inverter, hv pull-downs, cross-coupled hv pmos keeper, hv output inverter) and is not a row cell. Both cells were extracted by Magic through signoff and simulated with the same testbench at 100 ps input transition (20 to 80%) into 10 fF. Delay is from 50% of VDD at the input to 50% of VDDH at the output.

.. list-table::
   :header-rows: 1

   * - figure
     - zs_lsup_1
     - sg13g2_LevelUp
   * - area (um2)
     - 68.947
     - 95.19 (65.67 between its rails)
   * - A to X rise at ss (ps)
     - 751.9
     - 1374.6
   * - A to X fall at ss (ps)
     - 877.4
     - 1294.6
   * - A to X rise at tt (ps)
     - 333.9
     - 559.6
   * - A to X fall at tt (ps)
     - 460.5
     - 630.7

ss is process ss, VDD 1.08 V, VDDH 3.0 V, 125 C, and tt is 1.2 V, 3.3 V, 25 C. The figures were made by these runs on the extracted netlists:

* zs_lsup_1: ``signoff sim signoff/zarva.toml lsup_delay --corner ss`` and ``--corner tt`` (benches/lsup_delay.sp). The same figures appear as the stretch rows lsup_rise and lsup_fall of ``signoff run signoff/zarva.toml``.
* sg13g2_LevelUp: ``signoff sim signoff/kit_levelup.toml levelup_delay --corner ss`` and ``--corner tt`` (benches/levelup_delay.sp, the same measurement with the kit cell's port order). signoff/kit_levelup.toml only names the kit's IO GDS and CDL for this comparison and is not a sign-off configuration.

The area of zs_lsup_1 is signoff's figure zs_lsup_1.area_um2, its prBoundary of 19 sites (9.12 by 7.56 um). sg13g2_LevelUp has no prBoundary, so signoff's figure (``signoff run signoff/kit_levelup.toml --only lvs``) is the bounding box of all its layers, NWell included. Its Metal1 spans 3.51 by 18.71 um, which is the second figure. The kit cell also needs its own 18.6 um tall slot, while zs_lsup_1 sits in two core rows and abuts the kit's row cells.

Power is not measured yet. Internal energy and leakage come with characterisation in step 3.

The delay testbench is checked in tests/test_benches.py against a stand-in cell with known digital delays (300 ps and 600 ps, in both orders), so a swapped edge or a factor of 2 in the measurement fails the test.

Sign-off state
--------------

``signoff run signoff/zarva.toml`` ends in SIGNOFF OPEN. lock, drc, abutment, lvs, pex, lef, original, logic, rebuilt and faults pass for zs_lsup_1. routed, liberty, arcs and the spec rows of cells that are not drawn yet stay open on the pending list. The rule_nudged_layout fault (Gat.a3 set to 0.445 um in the rule table, layout redrawn) is caught by signoff's drc check, which runs the kit's extra rules from sg13g2_maximal.drc and reports Gat.a3 at the three hv nmos gates. The fault run stops at that check. In a separate copy with the same patch, ``signoff run signoff/zarva.toml --only lvs`` also failed, because the three hv nmos have L = 0.445 um in the layout against 0.45 um in the CDL. The fault entry names drc, the check that reports the rule itself.

CI time
-------

.. list-table::
   :header-rows: 1

   * - step
     - time (s)
   * - whole ``.ci/run``
     - 47

Measured once on a clean clone with an empty HOME, as ``taskset -c 0,1 bash .ci/run`` on a machine with 8 cores limited to 2 by taskset, at commit 3dee3c5 (96 pytest tests, 5 s of it). The run includes apt and pip installs, pytest, ``zarva-lift rules check``, ``zarva-lift draw all`` and the whole ``signoff run signoff/zarva.toml``.
