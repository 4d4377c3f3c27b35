* budl_qmux_2: static qmux, F = Ci1*In1 + Ci2*In2 (non-inverting AO22), drive x2.
* AOI22 stage as x1; the output inverter is doubled (folded into two fingers).
.SUBCKT budl_qmux_2 F Ci1 In1 Ci2 In2 VDD VSS
*.PININFO Ci1:I In1:I Ci2:I In2:I F:O VDD:B VSS:B
*.FUNCTION F = (Ci1&In1)|(Ci2&In2)
MN0 fb In1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 n1 Ci1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 fb In2 n2 VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 n2 Ci2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 p1 Ci1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 p1 In1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 fb Ci2 p1 VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 fb In2 p1 VDD sg13_lv_pmos w=1.12u l=0.13u
MN4 F fb VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
MP4 F fb VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ENDS
