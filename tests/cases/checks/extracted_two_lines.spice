* Project-written: a .subckt line continued with '+', as extractors write long port lists.
.subckt other_cell A Y VDD VSS
.ends
.subckt budl_test_1 Y A
+ B VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
