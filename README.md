# zarva-lift

## Set-up

On a fresh machine, from the project's root, this installs the package and runs the main job (every cell drawn, then sign-off at tt and ss):

    make install && zarva-lift draw all && zarva-lift verify all --corners tt,ss

This installs the package and passes the tests, as CI does:

    make install && make test

`make test` runs pytest, `zarva-lift rules check`, `zarva-lift draw all` and `signoff run signoff/zarva.toml`. `.ci/run` also installs the system packages it needs and prints signoff/pending at the end.

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2), KLayout, Magic, Netgen and ngspice, and the sign-off command `signoff`. Sign-off is `signoff`'s verdict alone: only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, and no release is cut while that list holds a row.

## The library

zarva-lift is a cell library for IHP SG13G2 and the Python generator that draws it. The cells move signals from the 1.2 V core supply (VDD) to 3.3 V (VDDH) and isolate them while a domain is off. Every cell sits on a double-height template (7.56 um, two kit rows) and is drawn as gdstk polygons from a table of the kit's rule values, so a changed rule value reaches the layout.

| cell | function | state |
|---|---|---|
| zs_lsup_1 | X = A, A at VDD, X at VDDH | drawn, DRC and LVS clean in signoff |
| zs_lsupen_1 | X = A & EN, A at VDD, EN and X at VDDH | drawn, DRC and LVS clean in signoff |
| zs_isolo_1 | X = A & ISO_N, A and X at VDD, ISO_N at VDDH | drawn, DRC and LVS clean in signoff |
| zs_hvisolo_1 | X = A & EN, A, EN and X at VDDH | drawn, DRC and LVS clean in signoff |
| zs_lsdfrbp_1 | Q <= D at the rising edge of CLK, Q = 0 while RESET_B is low; D, CLK and RESET_B at VDD, Q and Q_N at VDDH | drawn, DRC and LVS clean in signoff |

The plan lists the cells still to come, and signoff/pending lists every one of them until it is built.

## Commands

| command | result |
|---|---|
| `zarva-lift rules check` | compares the rule table with the kit's DRC deck values, one row a rule; exit 1 on any difference over 1 nm, a rule the kit lacks or an unreadable kit file |
| `zarva-lift draw CELL` or `draw all` | build/gds/CELL.gds and build/lef/CELL.lef, and build/lef/zs_dh_site.lef |
| `zarva-lift views` | copies build/lef/ over lef/ after a deliberate layout change |
| `zarva-lift verify all --corners tt,ss` | checks that the corners exist in the configuration, then runs `signoff run signoff/zarva.toml` and passes its output and exit status through |

Builds write only under build/. The committed views in lef/ are compared with the rebuilt ones by signoff's rebuilt check.

## Layout of the repository

| path | contents |
|---|---|
| src/zarva_lift/ | rule table, template, devices, cell generators, LEF writer, command line, the scripts of the lv-voltage and slow-clock benches, and the sizing studies in char/ |
| cells/ | hand-written CDL schematics and Verilog functions |
| lef/ | generated LEF, committed |
| benches/ | ngspice testbenches that signoff runs |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, planted faults in tests/faults/ |
| doc/ | reference manual |
