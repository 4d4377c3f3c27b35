* An inverter with a *.SPREAD hint (sites the native engine spreads a large cell by).
.SUBCKT t_inv Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
*.SPREAD 8
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
