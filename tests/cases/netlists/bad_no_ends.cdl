.SUBCKT t_bad Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
