* budl_dominoqmux_1: Domino qmux with clocked precharge and footer (Rafati et al., Fig. 6),
* drive x1; the rival reference for the D3L cells.  F = Ci1*In1 + Ci2*In2 while CLK = 1;
* CLK = 0 precharges q high (F low).  Devices sized as the D3L cells (the paper's fair
* comparison uses one nMOS width): a single 1.12u precharge pMOS, 0.74u nMOS with a 0.74u
* footer shared by both branches, minimum keeper, inv_1 output.
.SUBCKT budl_dominoqmux_1 F Ci1 In1 Ci2 In2 CLK VDD VSS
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
MN4 F q VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP4 F q VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
