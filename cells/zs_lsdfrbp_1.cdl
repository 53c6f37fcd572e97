* zs_lsdfrbp_1: pulsed level-shifting flip-flop, Q <= D at the rising edge of CLK, Q = 0 while RESET_B is low
.SUBCKT zs_lsdfrbp_1 CLK D RESET_B Q Q_N VDD VDDH VSS
*.PININFO CLK:I D:I RESET_B:I Q:O Q_N:O VDD:B VDDH:B VSS:B
* pulse chain: three long-gate lv inverters delay and invert CLK into C3
MP1 C1 CLK VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
MN1 C1 CLK VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
MP2 C2 C1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
MN2 C2 C1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
MP3 C3 C2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
MN3 C3 C2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
* gate capacitor on C1, which takes up the charge that each CLK edge couples through MP1 and MN1
MC1 VSS C1 VSS VSS sg13_lv_nmos w=2.0u l=1.0u ng=1 m=1
* pulse NAND: P_N is low from the rising edge of CLK until C3 falls
MP4 P_N CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MP5 P_N C3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MN4 P_N CLK N4 VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
MN5 N4 C3 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
* data NAND and inverter: DB is D inverted and DR is D, except that DB is high and DR low while RESET_B is low
* MN6 returns to RST rather than through a series nmos, so the NAND has no stack node to float
MP6 DB D VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
MP7 DB RESET_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MN6 DB D RST VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP8 DR DB VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
MN8 DR DB VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
* pulse lines: during the pulse MP9 passes DR onto SET and MP10 passes DB onto CLR, and between pulses both are held low
MP9 SET P_N DR VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
MN9 SET P_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MN10 SET DB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP10 CLR P_N DB VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
MN11 CLR P_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MN12 CLR DR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* reset inverter on VDD: RST is low while VDD is off, so the reset is released then
MP11 RST RESET_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MN7 RST RESET_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MN13 RST RESET_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* hv pull-downs of the capturing latch
MN14 L_N SET VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=2 m=1
MN15 L CLR VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=2 m=1
MN16 L RST VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=2 m=1
* capturing latch: cross-coupled hv inverters on VDDH, L follows Q
MP17 L L_N VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
MN17 L L_N VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MP18 L_N L VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
MN18 L_N L VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
* output buffers on VDDH
MP19 Q L_N VDDH VDDH sg13_hv_pmos w=0.56u l=0.4u ng=1 m=1
MN19 Q L_N VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
MP20 Q_N L VDDH VDDH sg13_hv_pmos w=0.56u l=0.4u ng=1 m=1
MN20 Q_N L VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
.ENDS zs_lsdfrbp_1
