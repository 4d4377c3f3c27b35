.SUBCKT t_inv Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
*.CHOICE 7 0123456789abcdef A=0 Y=2
*.CHOICE 7 fedcba9876543210 A=1 Y=0
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
