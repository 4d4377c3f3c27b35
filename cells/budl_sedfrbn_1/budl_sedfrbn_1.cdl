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
