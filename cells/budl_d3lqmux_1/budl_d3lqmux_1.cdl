* budl_d3lqmux_1: D3L qmux precharged by the Ci pair (Rafati et al., Fig. 7), drive x1.
* F = Ci1*In1 + Ci2*In2.  Precharge: Ci1 = Ci2 = 0 (q high, F low); no clock, no footer.
* q is pulled up through two series pMOS (Ci1 at VDD, Ci2 at q; inner node s), pulled down
* by (In1 over Ci1) parallel (In2 over Ci2): In next to q because the Ins arrive late and
* an nMOS gated by Ci=1 keeps the inner node discharged (no charge sharing onto q).
* Keeper: minimum pMOS gated by F, weak enough for one 0.74u/0.13u series pair to win.
* Output inverter sized as the kit's inv_1.
.SUBCKT budl_d3lqmux_1 F Ci1 In1 Ci2 In2 VDD VSS
*.PININFO Ci1:I In1:I Ci2:I In2:I F:O VDD:B VSS:B
*.FUNCTION F = (Ci1&In1)|(Ci2&In2)
*.PRECHARGE Ci1=0 Ci2=0
MN0 q In1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 n1 Ci1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 q In2 n2 VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 n2 Ci2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 s Ci1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 q Ci2 s VDD sg13_lv_pmos w=1.12u l=0.13u
MPK q F VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MN4 F q VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP4 F q VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
