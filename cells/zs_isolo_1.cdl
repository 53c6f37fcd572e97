* zs_isolo_1: isolation cell on the 1.2 V side, X = A & ISO_N, ISO_N at VDDH
.SUBCKT zs_isolo_1 A ISO_N X VDD VDDH VSS
*.PININFO A:I ISO_N:I X:O VDD:B VDDH:B VSS:B
* hv-gate inverter of ISO_N on VDD
MP0 ISO ISO_N VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
MN0 ISO ISO_N VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
* lv inverter of A
MP1 A_N A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN1 A_N A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* lv NOR of A_N and ISO
MP3 XP ISO VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MP2 X A_N XP VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN2 X A_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MN3 X ISO VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* hv inverter of ISO_N on VDDH and the clamp it drives
MP4 ISOH ISO_N VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
MN4 ISOH ISO_N VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MN5 X ISOH VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
* hv nmos capacitors that hold ISO against the coupling of ISO_N's edges
MC1 ISO VDD ISO VSS sg13_hv_nmos w=0.8u l=1.7u ng=1 m=1
MC2 VSS ISO VSS VSS sg13_hv_nmos w=2.0u l=1.0u ng=1 m=1
.ENDS zs_isolo_1
