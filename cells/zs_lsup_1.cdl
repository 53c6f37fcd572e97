* zs_lsup_1: 1.2 V to 3.3 V level shifter, X = A
.SUBCKT zs_lsup_1 A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
* lv input inverter
MN0 A_N A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP0 A_N A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
* hv pull-downs
MN1 NB A VSS VSS sg13_hv_nmos w=3.9u l=0.45u ng=2 m=1
MN2 NA A_N VSS VSS sg13_hv_nmos w=3.9u l=0.45u ng=2 m=1
* cross-coupled keeper and its half-latch nmos
MP1 NA NB VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
MP2 NB NA VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
MN4 NA NB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
* output inverter
MN3 X NB VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=2 m=1
MP3 X NB VDDH VDDH sg13_hv_pmos w=1.12u l=0.4u ng=2 m=1
.ENDS zs_lsup_1
