* budl_dominoqmux_2: Domino qmux with clocked precharge and footer (Rafati et al., Fig. 6),
* drive x2: the rival of budl_d3lqmux_2.  Same dynamic stage as budl_dominoqmux_1; only the
* output inverter doubles (two fingers, as the kit's inv_2).
.SUBCKT budl_dominoqmux_2 F Ci1 In1 Ci2 In2 CLK VDD VSS
*.PININFO Ci1:I In1:I Ci2:I In2:I CLK:I F:O VDD:B VSS:B
*.FUNCTION F = (Ci1&In1)|(Ci2&In2)
*.PRECHARGE CLK=0
MN0 q In1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 n1 Ci1 x VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 q In2 n2 VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 n2 Ci2 x VSS sg13_lv_nmos w=0.74u l=0.13u
MNF x CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 q CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPK q F VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MN4 F q VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
MP4 F q VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ENDS
