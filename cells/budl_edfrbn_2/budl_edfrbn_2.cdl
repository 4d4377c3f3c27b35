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
