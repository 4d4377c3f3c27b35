* Inverter with one nMOS finger wider than the frame's nMOS band: lclayout cannot fold it.
.SUBCKT lclayout_wide Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=2.0u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
