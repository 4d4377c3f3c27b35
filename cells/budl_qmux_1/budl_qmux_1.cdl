* budl_qmux_1: static qmux, F = Ci1*In1 + Ci2*In2 (non-inverting AO22), drive x1.
* AOI22 stage into an output inverter. Device sizes as the kit's a22oi_1/inv_1.
.SUBCKT budl_qmux_1 F Ci1 In1 Ci2 In2 VDD VSS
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
MN4 F fb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP4 F fb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
