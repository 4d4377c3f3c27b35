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
