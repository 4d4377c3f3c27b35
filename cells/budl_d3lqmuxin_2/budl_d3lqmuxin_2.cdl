* budl_d3lqmuxin_2: D3L qmux precharged by the In pair (Rafati et al., Fig. 8), drive x2.
* Same dynamic stage as budl_d3lqmuxin_1; only the output inverter doubles (two fingers,
* as the kit's inv_2).
.SUBCKT budl_d3lqmuxin_2 F Ci1 In1 Ci2 In2 VDD VSS
*.PININFO Ci1:I In1:I Ci2:I In2:I F:O VDD:B VSS:B
*.FUNCTION F = (Ci1&In1)|(Ci2&In2)
*.PRECHARGE In1=0 In2=0
MN0 q Ci1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 n1 In1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 q Ci2 n2 VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 n2 In2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 s In1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 q In2 s VDD sg13_lv_pmos w=1.12u l=0.13u
MPK q F VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MN4 F q VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
MP4 F q VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ENDS
