* zs_hvisolo_1: 3.3 V isolation gate, X = A & EN, with A, EN and X at VDDH
.SUBCKT zs_hvisolo_1 A EN X VDD VDDH VSS
*.PININFO A:I EN:I X:O VDD:B VDDH:B VSS:B
* hv NAND of A and EN, MN1 next to the output
MN1 X_N A N1 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MN2 N1 EN VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MP1 X_N A VDDH VDDH sg13_hv_pmos w=0.56u l=0.4u ng=1 m=1
MP2 X_N EN VDDH VDDH sg13_hv_pmos w=0.56u l=0.4u ng=1 m=1
* hv output inverter, two fingers each
MN3 X X_N VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=2 m=1
MP3 X X_N VDDH VDDH sg13_hv_pmos w=1.12u l=0.4u ng=2 m=1
.ENDS zs_hvisolo_1
