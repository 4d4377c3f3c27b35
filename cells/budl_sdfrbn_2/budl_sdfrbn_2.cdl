* budl_sdfrbn_2: scan flip-flop, falling-edge clock, asynchronous active-low reset, Q and Q_N, drive x2.
* Captures D (SCE=0) or SCD (SCE=1) when CLK falls; RESET_B=0 clears Q at once.
* The circuit of budl_sdfrbn_1 (34 devices) with output inverters of twice the width (two
* fingers each) and a stronger slave gate and s2 inverter to drive them: clock inverters
* cn=!CLK, c1=!cn; scan mux of two transmission gates; master latch open while CLK is high
* (TG into m1, m2=NAND(m1,RESET_B), clocked-inverter feedback); slave latch open while CLK is
* low (TG m2->s1, s2=!s1, clocked NAND(s2,RESET_B) feedback); Q=!s1, Q_N=!s2.
.SUBCKT budl_sdfrbn_2 Q Q_N CLK D RESET_B SCD SCE VDD VSS
*.PININFO CLK:I D:I RESET_B:I SCD:I SCE:I Q:O Q_N:O VDD:B VSS:B
*.SPREAD 8
*.CHOICE 7 2995657d3e095aee Q_N=3 Q=25 s2=57 nc=13 s1=54 m2=50 m1=50 x=15 c1=65 cn=62 D=186 SCD=179 sceb=49 pc=13 RESET_B=79 CLK=97 SCE=49
*.CHOICE 15 6646da25f74bc7ca Q_N=2 Q=25 s2=57 nc=13 s1=54 m2=51 m1=50 x=27 c1=65 cn=67 D=186 SCD=179 sceb=0 pc=13 RESET_B=78 CLK=97 SCE=49
*.FF IQ IQN clocked_on=!CLK next_state=(SCE&SCD)|(!SCE&D) clear=!RESET_B
*.FUNCTION Q = IQ
*.FUNCTION Q_N = IQN
* clock phases
MN0 cn CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=2
MP0 cn CLK VDD VDD sg13_lv_pmos w=2.48u l=0.13u ng=2
MN1 c1 cn VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP1 c1 cn VDD VDD sg13_lv_pmos w=0.94u l=0.13u
* scan mux: x = SCE ? SCD : D
MN2 sceb SCE VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 sceb SCE VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN3 x sceb D VSS sg13_lv_nmos w=0.42u l=0.13u
MP3 x SCE D VDD sg13_lv_pmos w=0.42u l=0.13u
MN4 x SCE SCD VSS sg13_lv_nmos w=0.42u l=0.13u
MP4 x sceb SCD VDD sg13_lv_pmos w=0.42u l=0.13u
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
