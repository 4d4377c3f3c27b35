* Budl standard cells: the hand-written CDL of every cell (LVS reference).
* Gathered by budl.views.cdl from cells/<cell>/<cell>.cdl; edit those, not this file.

* from cells/budl_d3lif_1/budl_d3lif_1.cdl
* budl_d3lif_1: D3L control interface (Rafati et al., Fig. 5b) for one qmux, drive x1.
* Ci1o = Ci1*CLK, Ci2o = Ci2*CLK: both selects held low (the precharge condition) while
* CLK = 0.  Two NAND2 sharing one CLK-gated nMOS at the foot (it carries both branches, so
* it is twice as wide), each followed by an inverter sized as the kit's inv_1.
.SUBCKT budl_d3lif_1 Ci1o Ci2o Ci1 Ci2 CLK VDD VSS
*.PININFO Ci1:I Ci2:I CLK:I Ci1o:O Ci2o:O VDD:B VSS:B
*.FUNCTION Ci1o = Ci1&CLK
*.FUNCTION Ci2o = Ci2&CLK
MN0 a1 Ci1 x VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 a2 Ci2 x VSS sg13_lv_nmos w=0.74u l=0.13u
MNC x CLK VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
MP0 a1 Ci1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 a1 CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 a2 CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 a2 Ci2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN4 Ci1o a1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP4 Ci1o a1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN5 Ci2o a2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP5 Ci2o a2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS

* from cells/budl_d3lqmux_1/budl_d3lqmux_1.cdl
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

* from cells/budl_d3lqmux_2/budl_d3lqmux_2.cdl
* budl_d3lqmux_2: D3L qmux precharged by the Ci pair (Rafati et al., Fig. 7), drive x2.
* Same dynamic stage as budl_d3lqmux_1; only the output inverter doubles (two fingers,
* as the kit's inv_2), so q's load grows by one inverter input and nothing else changes.
.SUBCKT budl_d3lqmux_2 F Ci1 In1 Ci2 In2 VDD VSS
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
MN4 F q VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
MP4 F q VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ENDS

* from cells/budl_d3lqmuxin_1/budl_d3lqmuxin_1.cdl
* budl_d3lqmuxin_1: D3L qmux precharged by the In pair (Rafati et al., Fig. 8), drive x1.
* F = Ci1*In1 + Ci2*In2.  Precharge: In1 = In2 = 0; the Ci may take any value then.
* q is pulled up through two series pMOS (In1 at VDD, In2 at q; inner node s), pulled down
* by (Ci1 over In1) parallel (Ci2 over In2): here Ci sits next to q because the In are the
* evaluating (late) inputs; with Ci on top a Ci=0 branch isolates its inner node from q,
* while an In-on-top branch would share q's charge with an inner node left low.
.SUBCKT budl_d3lqmuxin_1 F Ci1 In1 Ci2 In2 VDD VSS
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
MN4 F q VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP4 F q VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS

* from cells/budl_d3lqmuxin_2/budl_d3lqmuxin_2.cdl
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

* from cells/budl_dominoqmux_1/budl_dominoqmux_1.cdl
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

* from cells/budl_dominoqmux_2/budl_dominoqmux_2.cdl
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

* from cells/budl_qmux_1/budl_qmux_1.cdl
* budl_qmux_1: static qmux, F = Ci1*In1 + Ci2*In2 (non-inverting AO22), drive x1.
* AOI22 stage into an output inverter. Device sizes as the kit's a22oi_1/inv_1.
.SUBCKT budl_qmux_1 F Ci1 In1 Ci2 In2 VDD VSS
*.PININFO Ci1:I In1:I Ci2:I In2:I F:O VDD:B VSS:B
*.FUNCTION F = (Ci1&In1)|(Ci2&In2)
MN0 fb In1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 n1 Ci1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 fb In2 n2 VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 n2 Ci2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 p1 Ci1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 p1 In1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 fb Ci2 p1 VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 fb In2 p1 VDD sg13_lv_pmos w=1.12u l=0.13u
MN4 F fb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP4 F fb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS

* from cells/budl_qmux_2/budl_qmux_2.cdl
* budl_qmux_2: static qmux, F = Ci1*In1 + Ci2*In2 (non-inverting AO22), drive x2.
* AOI22 stage as x1; the output inverter is doubled (folded into two fingers).
.SUBCKT budl_qmux_2 F Ci1 In1 Ci2 In2 VDD VSS
*.PININFO Ci1:I In1:I Ci2:I In2:I F:O VDD:B VSS:B
*.FUNCTION F = (Ci1&In1)|(Ci2&In2)
MN0 fb In1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 n1 Ci1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 fb In2 n2 VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 n2 Ci2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 p1 Ci1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 p1 In1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 fb Ci2 p1 VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 fb In2 p1 VDD sg13_lv_pmos w=1.12u l=0.13u
MN4 F fb VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
MP4 F fb VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ENDS

* from cells/budl_qmux_4/budl_qmux_4.cdl
* budl_qmux_4: static qmux, F = Ci1*In1 + Ci2*In2 (non-inverting AO22), drive x4.
* AOI22 stage at x1.5 drives the x4 output inverter (four fingers) at fanout ~3.
.SUBCKT budl_qmux_4 F Ci1 In1 Ci2 In2 VDD VSS
*.PININFO Ci1:I In1:I Ci2:I In2:I F:O VDD:B VSS:B
*.FUNCTION F = (Ci1&In1)|(Ci2&In2)
MN0 fb In1 n1 VSS sg13_lv_nmos w=0.96u l=0.13u
MN1 n1 Ci1 VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MN2 fb In2 n2 VSS sg13_lv_nmos w=0.96u l=0.13u
MN3 n2 Ci2 VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP0 p1 Ci1 VDD VDD sg13_lv_pmos w=1.24u l=0.13u
MP1 p1 In1 VDD VDD sg13_lv_pmos w=1.24u l=0.13u
MP2 fb Ci2 p1 VDD sg13_lv_pmos w=1.24u l=0.13u
MP3 fb In2 p1 VDD sg13_lv_pmos w=1.24u l=0.13u
MN4 F fb VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4
MP4 F fb VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4
.ENDS
