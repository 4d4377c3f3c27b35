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

* from cells/budl_edfrbn_1/budl_edfrbn_1.cdl
* budl_edfrbn_1: enable flip-flop, falling-edge clock, asynchronous active-low reset, Q and Q_N,
* drive x1.  When CLK falls it loads D if DE=1 and keeps its state if DE=0; RESET_B=0 clears
* Q at once.  Structure (34 devices): clock inverters cn=!CLK, c1=!cn; enable mux of two
* transmission gates choosing D or the slave's s2 (the stored value); master latch open while
* CLK is high (TG into m1, m2=NAND(m1,RESET_B), clocked-inverter feedback); slave latch open
* while CLK is low (TG m2->s1, s2=!s1, clocked NAND(s2,RESET_B) feedback); Q=!s1, Q_N=!s2.
.SUBCKT budl_edfrbn_1 Q Q_N CLK D DE RESET_B VDD VSS
*.PININFO CLK:I D:I DE:I RESET_B:I Q:O Q_N:O VDD:B VSS:B
*.SPREAD 10
*.FF IQ IQN clocked_on=!CLK next_state=(DE&D)|(!DE&IQ) clear=!RESET_B
*.FUNCTION Q = IQ
*.FUNCTION Q_N = IQN
* clock phases
MN0 cn CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=2
MP0 cn CLK VDD VDD sg13_lv_pmos w=2.48u l=0.13u ng=2
MN1 c1 cn VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP1 c1 cn VDD VDD sg13_lv_pmos w=0.94u l=0.13u
* enable mux: x = DE ? D : s2 (s2 carries the stored value IQ)
MN2 deb DE VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 deb DE VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN3 x DE D VSS sg13_lv_nmos w=0.42u l=0.13u
MP3 x deb D VDD sg13_lv_pmos w=0.42u l=0.13u
MN4 x deb s2 VSS sg13_lv_nmos w=0.42u l=0.13u
MP4 x DE s2 VDD sg13_lv_pmos w=0.42u l=0.13u
* master: open while CLK is high
MN5 m1 c1 x VSS sg13_lv_nmos w=0.42u l=0.13u
MP5 m1 cn x VDD sg13_lv_pmos w=0.42u l=0.13u
MN6 m2 m1 na VSS sg13_lv_nmos w=0.84u l=0.13u
MN7 na RESET_B VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MP6 m2 m1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP7 m2 RESET_B VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN8 m1 cn nb VSS sg13_lv_nmos w=0.42u l=0.13u
MN9 nb m2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP8 m1 c1 pb VDD sg13_lv_pmos w=0.42u l=0.13u
MP9 pb m2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* slave: open while CLK is low
MN10 s1 cn m2 VSS sg13_lv_nmos w=0.64u l=0.13u
MP10 s1 c1 m2 VDD sg13_lv_pmos w=1.12u l=0.13u
MN11 s2 s1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP11 s2 s1 VDD VDD sg13_lv_pmos w=0.94u l=0.13u
MN12 s1 c1 nc VSS sg13_lv_nmos w=0.42u l=0.13u
MN13 nc s2 nd VSS sg13_lv_nmos w=0.42u l=0.13u
MN14 nd RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP12 s1 cn pc VDD sg13_lv_pmos w=0.84u l=0.13u
MP13 pc s2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP14 pc RESET_B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
* outputs
MN15 Q s1 VSS VSS sg13_lv_nmos w=0.92u l=0.13u
MP15 Q s1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN16 Q_N s2 VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MP16 Q_N s2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
.ENDS

* from cells/budl_edfrbn_2/budl_edfrbn_2.cdl
* budl_edfrbn_2: enable flip-flop, falling-edge clock, asynchronous active-low reset, Q and Q_N,
* drive x2.  When CLK falls it loads D if DE=1 and keeps its state if DE=0; RESET_B=0 clears
* Q at once.  The circuit of budl_edfrbn_1 (34 devices) with output inverters of twice the
* width (two fingers each) and a stronger slave gate and s2 inverter to drive them.
.SUBCKT budl_edfrbn_2 Q Q_N CLK D DE RESET_B VDD VSS
*.PININFO CLK:I D:I DE:I RESET_B:I Q:O Q_N:O VDD:B VSS:B
*.SPREAD 16
*.CHOICE 7 448cea8c65b07f8e Q_N=184 s2=58 Q=45 s1=59 m2=52 m1=55 x=30 c1=64 D=120 deb=101 cn=43 pc=14 RESET_B=61 DE=103 CLK=96
*.FF IQ IQN clocked_on=!CLK next_state=(DE&D)|(!DE&IQ) clear=!RESET_B
*.FUNCTION Q = IQ
*.FUNCTION Q_N = IQN
* clock phases
MN0 cn CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=2
MP0 cn CLK VDD VDD sg13_lv_pmos w=2.48u l=0.13u ng=2
MN1 c1 cn VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP1 c1 cn VDD VDD sg13_lv_pmos w=0.94u l=0.13u
* enable mux: x = DE ? D : s2 (s2 carries the stored value IQ)
MN2 deb DE VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 deb DE VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN3 x DE D VSS sg13_lv_nmos w=0.42u l=0.13u
MP3 x deb D VDD sg13_lv_pmos w=0.42u l=0.13u
MN4 x deb s2 VSS sg13_lv_nmos w=0.42u l=0.13u
MP4 x DE s2 VDD sg13_lv_pmos w=0.42u l=0.13u
* master: open while CLK is high
MN5 m1 c1 x VSS sg13_lv_nmos w=0.42u l=0.13u
MP5 m1 cn x VDD sg13_lv_pmos w=0.42u l=0.13u
MN6 m2 m1 na VSS sg13_lv_nmos w=0.84u l=0.13u
MN7 na RESET_B VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MP6 m2 m1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP7 m2 RESET_B VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN8 m1 cn nb VSS sg13_lv_nmos w=0.42u l=0.13u
MN9 nb m2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP8 m1 c1 pb VDD sg13_lv_pmos w=0.42u l=0.13u
MP9 pb m2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* slave: open while CLK is low
MN10 s1 cn m2 VSS sg13_lv_nmos w=0.84u l=0.13u
MP10 s1 c1 m2 VDD sg13_lv_pmos w=1.2u l=0.13u
MN11 s2 s1 VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MP11 s2 s1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
MN12 s1 c1 nc VSS sg13_lv_nmos w=0.42u l=0.13u
MN13 nc s2 nd VSS sg13_lv_nmos w=0.42u l=0.13u
MN14 nd RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP12 s1 cn pc VDD sg13_lv_pmos w=0.84u l=0.13u
MP13 pc s2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP14 pc RESET_B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
* outputs
MN15 Q s1 VSS VSS sg13_lv_nmos w=1.68u l=0.13u ng=2
MP15 Q s1 VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
MN16 Q_N s2 VSS VSS sg13_lv_nmos w=1.68u l=0.13u ng=2
MP16 Q_N s2 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2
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

* from cells/budl_sdfbbn_1/budl_sdfbbn_1.cdl
* budl_sdfbbn_1: scan flip-flop, falling-edge clock, asynchronous active-low set and reset,
* Q and Q_N, drive x1.  Captures D (SCE=0) or SCD (SCE=1) when CLK falls; RESET_B=0 clears
* and SET_B=0 sets at once; with both low, Q=0 and Q_N=0 (clear_preset_var1/2 = L, L).
* Structure (40 devices): clock inverters cn=!CLK, c1=!cn; set=!SET_B; scan mux of two
* transmission gates; master latch open while CLK is high (TG into m1,
* m2=OAI21(m1|set, RESET_B) = !(RESET_B & (m1|set)), clocked-inverter feedback); slave latch
* open while CLK is low (TG m2->s1, s2=NAND(s1,SET_B), clocked NAND(s2,RESET_B) feedback);
* Q=!s1 (one stage from the slave), Q_N=!s2.
* Set and reset both act on m2 in both clock phases, so that the slave never copies an
* unforced master at a clock edge.
.SUBCKT budl_sdfbbn_1 Q Q_N CLK D RESET_B SCD SCE SET_B VDD VSS
*.PININFO CLK:I D:I RESET_B:I SCD:I SCE:I SET_B:I Q:O Q_N:O VDD:B VSS:B
*.SPREAD 3
*.CHOICE 7 2048f5ba5d095d82 Q_N=171 Q=49 nd=20 s2=60 set=35 ne=12 s1=66 m2=68 na=20 m1=53 x=20 c1=67 cn=89 D=96 SCD=182 sceb=49 pe=12 SET_B=55 RESET_B=82 CLK=155 SCE=49
*.CHOICE 15 d52d06e452fb8a28 Q_N=171 Q=49 nd=20 s2=60 set=40 ne=16 s1=50 m2=68 na=20 m1=54 x=22 c1=82 cn=89 D=108 SCD=182 sceb=49 pe=12 SET_B=55 RESET_B=95 CLK=155 SCE=49
*.CHOICE 23 f9215a8392bb4db8 Q_N=171 Q=49 nd=20 s2=68 set=44 ne=16 s1=50 m2=86 na=20 m1=57 x=22 c1=82 cn=89 D=108 SCD=182 sceb=49 pe=12 SET_B=55 RESET_B=95 CLK=155 SCE=49
*.FF IQ IQN clocked_on=!CLK next_state=(SCE&SCD)|(!SCE&D) clear=!RESET_B preset=!SET_B clear_preset_var1=L clear_preset_var2=L
*.FUNCTION Q = IQ
*.FUNCTION Q_N = IQN
* clock phases and set
MN0 cn CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=2
MP0 cn CLK VDD VDD sg13_lv_pmos w=2.48u l=0.13u ng=2
MN1 c1 cn VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP1 c1 cn VDD VDD sg13_lv_pmos w=0.94u l=0.13u
MN2 set SET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 set SET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* scan mux: x = SCE ? SCD : D
MN3 sceb SCE VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP3 sceb SCE VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN4 x sceb D VSS sg13_lv_nmos w=0.42u l=0.13u
MP4 x SCE D VDD sg13_lv_pmos w=0.42u l=0.13u
MN5 x SCE SCD VSS sg13_lv_nmos w=0.42u l=0.13u
MP5 x sceb SCD VDD sg13_lv_pmos w=0.42u l=0.13u
* master: open while CLK is high
MN6 m1 c1 x VSS sg13_lv_nmos w=0.42u l=0.13u
MP6 m1 cn x VDD sg13_lv_pmos w=0.42u l=0.13u
MN7 m2 m1 na VSS sg13_lv_nmos w=0.84u l=0.13u
MN8 m2 set na VSS sg13_lv_nmos w=0.42u l=0.13u
MN9 na RESET_B VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MP7 m2 m1 pa VDD sg13_lv_pmos w=1.2u l=0.13u
MP8 pa set VDD VDD sg13_lv_pmos w=1.2u l=0.13u
MP9 m2 RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN10 m1 cn nb VSS sg13_lv_nmos w=0.42u l=0.13u
MN11 nb m2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP10 m1 c1 pb VDD sg13_lv_pmos w=0.42u l=0.13u
MP11 pb m2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* slave: open while CLK is low
MN12 s1 cn m2 VSS sg13_lv_nmos w=0.64u l=0.13u
MP12 s1 c1 m2 VDD sg13_lv_pmos w=1.12u l=0.13u
MN13 s2 s1 nd VSS sg13_lv_nmos w=0.84u l=0.13u
MN14 nd SET_B VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MP13 s2 s1 VDD VDD sg13_lv_pmos w=0.94u l=0.13u
MP14 s2 SET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN15 s1 c1 ne VSS sg13_lv_nmos w=0.42u l=0.13u
MN16 ne s2 nf VSS sg13_lv_nmos w=0.42u l=0.13u
MN17 nf RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP15 s1 cn pe VDD sg13_lv_pmos w=0.42u l=0.13u
MP16 pe s2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP17 pe RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* outputs
MN18 Q s1 VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MP18 Q s1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN19 Q_N s2 VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MP19 Q_N s2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
.ENDS

* from cells/budl_sdfrbn_1/budl_sdfrbn_1.cdl
* budl_sdfrbn_1: scan flip-flop, falling-edge clock, asynchronous active-low reset, Q and Q_N, drive x1.
* Captures D (SCE=0) or SCD (SCE=1) when CLK falls; RESET_B=0 clears Q at once.
* Structure (36 devices): clock inverter cn=!CLK and one cn inverter per latch, c1m (master)
* and c1s (slave), so that neither phase crosses the cell; scan mux of two transmission gates;
* master latch open while CLK is high (TG into m1, m2=NAND(m1,RESET_B), clocked-inverter
* feedback); slave latch open while CLK is low (TG m2->s1, s2=!s1, clocked NAND(s2,RESET_B)
* feedback); Q=!s1 (one stage from the slave), Q_N=!s2.
.SUBCKT budl_sdfrbn_1 Q Q_N CLK D RESET_B SCD SCE VDD VSS
*.PININFO CLK:I D:I RESET_B:I SCD:I SCE:I Q:O Q_N:O VDD:B VSS:B
*.COLUMNS SCD:MP4:x/SCD:MN4:x x:MP3:D/x:MN3:D sceb:MP2:VDD/sceb:MN2:VSS VDD:MP0:cn/VSS:MN0:cn
*.COLUMNS cn:MP0:VDD/cn:MN0:VSS VDD:MP1M:c1m/VSS:MN1M:c1m x:MP5:m1/x:MN5:m1 m1:MP8:pb/m1:MN8:nb
*.COLUMNS pb:MP9:VDD/nb:MN9:VSS VDD:MP7:m2/VSS:MN7:na m2:MP6:VDD/na:MN6:m2 VDD:MP1S:c1s/VSS:MN1S:c1s
*.COLUMNS m2:MP10:s1/m2:MN10:s1 s1:MP12:pc/s1:MN12:nc pc:MP13:VDD/nc:MN13:nd VDD:MP14:pc/nd:MN14:VSS
*.COLUMNS s2:MP11:VDD/s2:MN11:VSS VDD:MP15:Q/VSS:MN15:Q Q:MP15:VDD/Q:MN15:VSS VDD:MP16:Q_N/VSS:MN16:Q_N
*.METAL1 7 10 11 12
*.FF IQ IQN clocked_on=!CLK next_state=(SCE&SCD)|(!SCE&D) clear=!RESET_B
*.FUNCTION Q = IQ
*.FUNCTION Q_N = IQN
*.CHOICE 7 5fd2323884aa6ed6 SCD=19 x=26 D=43 sceb=92 cn=13 c1m=97 m1=25 m2=21 c1s=14 s1=25 s2=26 Q=0 Q_N=3 pc=0 SCE=93 CLK=93 RESET_B=25
* clock phases
MN0 cn CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=2
MP0 cn CLK VDD VDD sg13_lv_pmos w=2.48u l=0.13u ng=2
* c1m = !cn for the master, c1s = !cn for the slave: each half of one c1 inverter's 0.96/0.94 um
MN1M c1m cn VSS VSS sg13_lv_nmos w=0.48u l=0.13u
MP1M c1m cn VDD VDD sg13_lv_pmos w=0.47u l=0.13u
MN1S c1s cn VSS VSS sg13_lv_nmos w=0.48u l=0.13u
MP1S c1s cn VDD VDD sg13_lv_pmos w=0.47u l=0.13u
* scan mux: x = SCE ? SCD : D
MN2 sceb SCE VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 sceb SCE VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN3 x sceb D VSS sg13_lv_nmos w=0.42u l=0.13u
MP3 x SCE D VDD sg13_lv_pmos w=0.42u l=0.13u
MN4 x SCE SCD VSS sg13_lv_nmos w=0.42u l=0.13u
MP4 x sceb SCD VDD sg13_lv_pmos w=0.42u l=0.13u
* master: open while CLK is high
MN5 m1 c1m x VSS sg13_lv_nmos w=0.42u l=0.13u
MP5 m1 cn x VDD sg13_lv_pmos w=0.42u l=0.13u
MN6 m2 m1 na VSS sg13_lv_nmos w=0.84u l=0.13u
MN7 na RESET_B VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MP6 m2 m1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP7 m2 RESET_B VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN8 m1 cn nb VSS sg13_lv_nmos w=0.42u l=0.13u
MN9 nb m2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP8 m1 c1m pb VDD sg13_lv_pmos w=0.42u l=0.13u
MP9 pb m2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* slave: open while CLK is low
MN10 s1 cn m2 VSS sg13_lv_nmos w=0.64u l=0.13u
MP10 s1 c1s m2 VDD sg13_lv_pmos w=1.12u l=0.13u
MN11 s2 s1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP11 s2 s1 VDD VDD sg13_lv_pmos w=0.94u l=0.13u
MN12 s1 c1s nc VSS sg13_lv_nmos w=0.42u l=0.13u
MN13 nc s2 nd VSS sg13_lv_nmos w=0.42u l=0.13u
MN14 nd RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP12 s1 cn pc VDD sg13_lv_pmos w=0.84u l=0.13u
MP13 pc s2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP14 pc RESET_B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
* outputs
MN15 Q s1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
MP15 Q s1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
MN16 Q_N s2 VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MP16 Q_N s2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
.ENDS

* from cells/budl_sdfrbn_2/budl_sdfrbn_2.cdl
* budl_sdfrbn_2: scan flip-flop, falling-edge clock, asynchronous active-low reset, Q and Q_N, drive x2.
* Captures D (SCE=0) or SCD (SCE=1) when CLK falls; RESET_B=0 clears Q at once.
* Structure (36 devices), as budl_sdfrbn_1: clock inverter cn=!CLK and one cn inverter per latch,
* c1m (master) and c1s (slave), so that neither phase crosses the cell; scan mux of two transmission
* gates; master latch open while CLK is high (TG into m1, m2=NAND(m1,RESET_B), clocked-inverter
* feedback); slave latch open while CLK is low (TG m2->s1, s2=!s1, clocked NAND(s2,RESET_B)
* feedback, its nMOS stack ordered s1-c1s-nc-RESET_B-nd-s2-VSS); Q=!s1, Q_N=!s2.  Output inverters
* of twice the x1 width (two fingers each), a stronger slave gate and s2 inverter (two fingers).
.SUBCKT budl_sdfrbn_2 Q Q_N CLK D RESET_B SCD SCE VDD VSS
*.PININFO CLK:I D:I RESET_B:I SCD:I SCE:I Q:O Q_N:O VDD:B VSS:B
*.COLUMNS SCD:MP4:x/SCD:MN4:x x:MP3:D/x:MN3:D sceb:MP2:VDD/sceb:MN2:VSS VDD:MP0:cn/VSS:MN0:cn cn:MP0:VDD/cn:MN0:VSS
*.COLUMNS VDD:MP1M:c1m/VSS:MN1M:c1m x:MP5:m1/x:MN5:m1 m1:MP8:pb/m1:MN8:nb pb:MP9:VDD/nb:MN9:VSS VDD:MP7:m2/VSS:MN7:na
*.COLUMNS m2:MP6:VDD/na:MN6:m2 VDD:MP1S:c1s/VSS:MN1S:c1s m2:MP10:s1/m2:MN10:s1 s1:MP12:pc/s1:MN12:nc pc:MP14:VDD/nc:MN14:nd
*.COLUMNS VDD:MP13:pc/nd:MN13:VSS VDD:MP11:s2/VSS:MN11:s2 s2:MP11:VDD/s2:MN11:VSS VDD:MP15:Q/VSS:MN15:Q Q:MP15:VDD/Q:MN15:VSS
*.COLUMNS VDD:MP16:Q_N/VSS:MN16:Q_N Q_N:MP16:VDD/Q_N:MN16:VSS
*.METAL1 7 10 11 12
*.FF IQ IQN clocked_on=!CLK next_state=(SCE&SCD)|(!SCE&D) clear=!RESET_B
*.FUNCTION Q = IQ
*.FUNCTION Q_N = IQN
*.CHOICE 7 67b4be9aa0dbe35f SCD=3 x=17 D=35 sceb=88 cn=18 c1m=95 m1=34 m2=0 c1s=31 s1=6 s2=9 Q=173 Q_N=52 pc=7 SCE=91 CLK=82 RESET_B=29
*.CHOICE 15 09ccb4a0f7d25a13 SCD=3 x=17 D=35 sceb=88 cn=39 c1m=95 m1=32 m2=34 c1s=33 s1=6 s2=9 Q=173 Q_N=52 pc=7 SCE=91 CLK=82 RESET_B=29
* clock phases
MN0 cn CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=2
MP0 cn CLK VDD VDD sg13_lv_pmos w=2.48u l=0.13u ng=2
* c1m = !cn for the master, c1s = !cn for the slave: each half of one c1 inverter's 0.96/0.94 um
MN1M c1m cn VSS VSS sg13_lv_nmos w=0.48u l=0.13u
MP1M c1m cn VDD VDD sg13_lv_pmos w=0.47u l=0.13u
MN1S c1s cn VSS VSS sg13_lv_nmos w=0.48u l=0.13u
MP1S c1s cn VDD VDD sg13_lv_pmos w=0.47u l=0.13u
* scan mux: x = SCE ? SCD : D
MN2 sceb SCE VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 sceb SCE VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN3 x sceb D VSS sg13_lv_nmos w=0.42u l=0.13u
MP3 x SCE D VDD sg13_lv_pmos w=0.42u l=0.13u
MN4 x SCE SCD VSS sg13_lv_nmos w=0.42u l=0.13u
MP4 x sceb SCD VDD sg13_lv_pmos w=0.42u l=0.13u
* master: open while CLK is high
MN5 m1 c1m x VSS sg13_lv_nmos w=0.42u l=0.13u
MP5 m1 cn x VDD sg13_lv_pmos w=0.42u l=0.13u
MN6 m2 m1 na VSS sg13_lv_nmos w=0.84u l=0.13u
MN7 na RESET_B VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MP6 m2 m1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP7 m2 RESET_B VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN8 m1 cn nb VSS sg13_lv_nmos w=0.42u l=0.13u
MN9 nb m2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP8 m1 c1m pb VDD sg13_lv_pmos w=0.42u l=0.13u
MP9 pb m2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* slave: open while CLK is low
MN10 s1 cn m2 VSS sg13_lv_nmos w=0.84u l=0.13u
MP10 s1 c1s m2 VDD sg13_lv_pmos w=1.2u l=0.13u
MN11 s2 s1 VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=2
MP11 s2 s1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=2
MN12 s1 c1s nc VSS sg13_lv_nmos w=0.42u l=0.13u
MN13 nd s2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN14 nc RESET_B nd VSS sg13_lv_nmos w=0.42u l=0.13u
MP12 s1 cn pc VDD sg13_lv_pmos w=0.84u l=0.13u
MP13 pc s2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP14 pc RESET_B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
* outputs
MN15 Q s1 VSS VSS sg13_lv_nmos w=1.68u l=0.13u ng=2
MP15 Q s1 VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
MN16 Q_N s2 VSS VSS sg13_lv_nmos w=1.68u l=0.13u ng=2
MP16 Q_N s2 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2
.ENDS

* from cells/budl_sdfsbn_1/budl_sdfsbn_1.cdl
* budl_sdfsbn_1: scan flip-flop, falling-edge clock, asynchronous active-low set, Q and Q_N, drive x1.
* Captures D (SCE=0) or SCD (SCE=1) when CLK falls; SET_B=0 sets Q at once.
* Structure (36 devices): clock inverters cn=!CLK, c1=!cn; set=!SET_B; scan mux of two
* transmission gates; master latch open while CLK is high (TG into m1, m2=NOR(m1,set), clocked-
* inverter feedback); slave latch open while CLK is low (TG m2->s1, s2=NAND(s1,SET_B),
* clocked-inverter feedback); Q=!s1 (one stage from the slave), Q_N=!s2.
* The set acts on m2 in both clock phases: forcing the master only through its feedback would
* let the slave copy the unforced m2 for a moment at each falling edge (a glitch on Q).
.SUBCKT budl_sdfsbn_1 Q Q_N CLK D SCD SCE SET_B VDD VSS
*.PININFO CLK:I D:I SCD:I SCE:I SET_B:I Q:O Q_N:O VDD:B VSS:B
*.SPREAD 9
*.FF IQ IQN clocked_on=!CLK next_state=(SCE&SCD)|(!SCE&D) preset=!SET_B
*.FUNCTION Q = IQ
*.FUNCTION Q_N = IQN
* clock phases and set
MN0 cn CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=2
MP0 cn CLK VDD VDD sg13_lv_pmos w=2.48u l=0.13u ng=2
MN1 c1 cn VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP1 c1 cn VDD VDD sg13_lv_pmos w=0.94u l=0.13u
MN2 set SET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 set SET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* scan mux: x = SCE ? SCD : D
MN3 sceb SCE VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP3 sceb SCE VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN4 x sceb D VSS sg13_lv_nmos w=0.42u l=0.13u
MP4 x SCE D VDD sg13_lv_pmos w=0.42u l=0.13u
MN5 x SCE SCD VSS sg13_lv_nmos w=0.42u l=0.13u
MP5 x sceb SCD VDD sg13_lv_pmos w=0.42u l=0.13u
* master: open while CLK is high
MN6 m1 c1 x VSS sg13_lv_nmos w=0.42u l=0.13u
MP6 m1 cn x VDD sg13_lv_pmos w=0.42u l=0.13u
MN7 m2 m1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN8 m2 set VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP7 m2 m1 pa VDD sg13_lv_pmos w=2.0u l=0.13u ng=2
MP8 pa set VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2
MN9 m1 cn nb VSS sg13_lv_nmos w=0.42u l=0.13u
MN10 nb m2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP9 m1 c1 pb VDD sg13_lv_pmos w=0.42u l=0.13u
MP10 pb m2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* slave: open while CLK is low
MN11 s1 cn m2 VSS sg13_lv_nmos w=0.64u l=0.13u
MP11 s1 c1 m2 VDD sg13_lv_pmos w=1.12u l=0.13u
MN12 s2 s1 nc VSS sg13_lv_nmos w=0.84u l=0.13u
MN13 nc SET_B VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MP12 s2 s1 VDD VDD sg13_lv_pmos w=0.94u l=0.13u
MP13 s2 SET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN14 s1 c1 nd VSS sg13_lv_nmos w=0.42u l=0.13u
MN15 nd s2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP14 s1 cn pd VDD sg13_lv_pmos w=0.42u l=0.13u
MP15 pd s2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* outputs
MN16 Q s1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
MP16 Q s1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN17 Q_N s2 VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MP17 Q_N s2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
.ENDS

* from cells/budl_sedfrbn_1/budl_sedfrbn_1.cdl
* budl_sedfrbn_1: scan and enable flip-flop, falling-edge clock, asynchronous active-low reset,
* Q and Q_N, drive x1.  When CLK falls it loads SCD if SCE=1, else D if DE=1, else keeps its
* state; RESET_B=0 clears Q at once.  Structure (40 devices): clock inverters cn=!CLK,
* c1=!cn; enable mux (two transmission gates: D or the stored value s2) into y, scan mux (two
* transmission gates: y or SCD) into x; master latch open while CLK is high (TG into m1,
* m2=NAND(m1,RESET_B), clocked-inverter feedback); slave latch open while CLK is low
* (TG m2->s1, s2=!s1, clocked NAND(s2,RESET_B) feedback); Q=!s1, Q_N=!s2.
.SUBCKT budl_sedfrbn_1 Q Q_N CLK D DE RESET_B SCD SCE VDD VSS
*.PININFO CLK:I D:I DE:I RESET_B:I SCD:I SCE:I Q:O Q_N:O VDD:B VSS:B
*.SPREAD 9
*.CHOICE 7 6a4b4eef4188035a cn=56 Q_N=182 Q=36 s2=66 s1=64 m2=55 m1=56 x=29 c1=58 SCD=15 y=19 sceb=50 D=200 deb=52 pc=13 CLK=96 RESET_B=64 SCE=53 DE=51
*.CHOICE 15 ff78dae3f3ecf1fc cn=117 Q_N=182 Q=37 s2=76 s1=76 m2=62 m1=72 x=42 c1=97 SCD=203 y=19 sceb=50 D=200 deb=52 pc=16 CLK=96 RESET_B=62 SCE=53 DE=51
*.FF IQ IQN clocked_on=!CLK next_state=(SCE&SCD)|(!SCE&((DE&D)|(!DE&IQ))) clear=!RESET_B
*.FUNCTION Q = IQ
*.FUNCTION Q_N = IQN
* clock phases
MN0 cn CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=2
MP0 cn CLK VDD VDD sg13_lv_pmos w=2.48u l=0.13u ng=2
MN1 c1 cn VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP1 c1 cn VDD VDD sg13_lv_pmos w=0.94u l=0.13u
* enable mux: y = DE ? D : s2 (s2 carries the stored value IQ)
MN2 deb DE VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 deb DE VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN3 y DE D VSS sg13_lv_nmos w=0.42u l=0.13u
MP3 y deb D VDD sg13_lv_pmos w=0.42u l=0.13u
MN4 y deb s2 VSS sg13_lv_nmos w=0.42u l=0.13u
MP4 y DE s2 VDD sg13_lv_pmos w=0.42u l=0.13u
* scan mux: x = SCE ? SCD : y
MN5 sceb SCE VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP5 sceb SCE VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN6 x sceb y VSS sg13_lv_nmos w=0.42u l=0.13u
MP6 x SCE y VDD sg13_lv_pmos w=0.42u l=0.13u
MN7 x SCE SCD VSS sg13_lv_nmos w=0.42u l=0.13u
MP7 x sceb SCD VDD sg13_lv_pmos w=0.42u l=0.13u
* master: open while CLK is high
MN8 m1 c1 x VSS sg13_lv_nmos w=0.42u l=0.13u
MP8 m1 cn x VDD sg13_lv_pmos w=0.42u l=0.13u
MN9 m2 m1 na VSS sg13_lv_nmos w=0.84u l=0.13u
MN10 na RESET_B VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MP9 m2 m1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP10 m2 RESET_B VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN11 m1 cn nb VSS sg13_lv_nmos w=0.42u l=0.13u
MN12 nb m2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP11 m1 c1 pb VDD sg13_lv_pmos w=0.42u l=0.13u
MP12 pb m2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* slave: open while CLK is low
MN13 s1 cn m2 VSS sg13_lv_nmos w=0.64u l=0.13u
MP13 s1 c1 m2 VDD sg13_lv_pmos w=1.12u l=0.13u
MN14 s2 s1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP14 s2 s1 VDD VDD sg13_lv_pmos w=0.94u l=0.13u
MN15 s1 c1 nc VSS sg13_lv_nmos w=0.42u l=0.13u
MN16 nc s2 nd VSS sg13_lv_nmos w=0.42u l=0.13u
MN17 nd RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP15 s1 cn pc VDD sg13_lv_pmos w=0.84u l=0.13u
MP16 pc s2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP17 pc RESET_B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
* outputs
MN18 Q s1 VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MP18 Q s1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN19 Q_N s2 VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MP19 Q_N s2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
.ENDS
