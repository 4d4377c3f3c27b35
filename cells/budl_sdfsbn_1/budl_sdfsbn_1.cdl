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
