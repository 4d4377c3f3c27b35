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
