* Deliberately bad: MP0, one finger, in a column after every finger is placed.
.SUBCKT t_nand2 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
*.COLUMNS VDD:MP0:Y/Y:MN0:n1
*.COLUMNS Y:MP1:VDD/n1:MN1:VSS VDD:MP0:Y/-
MN0 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
