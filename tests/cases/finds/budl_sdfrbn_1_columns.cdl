* A floorplan record tried for budl_sdfrbn_1 on Metal1 alone (row find-ff-metal1-clock-crossing): it
* places within 38 sites but does not route; the device cards are those of the circuit budl_sdfrbn_1
* had before each latch got its own c1 inverter (tests/cases/flipflops/sdfrbn_one_c1.cdl).
.SUBCKT budl_sdfrbn_1 Q Q_N CLK D RESET_B SCD SCE VDD VSS
*.PININFO CLK:I D:I RESET_B:I SCD:I SCE:I Q:O Q_N:O VDD:B VSS:B
*.COLUMNS VDD:MP2:sceb/VSS:MN2:sceb SCD:MP4:x/SCD:MN4:x D:MP3:x/D:MN3:x x:MP5:m1/x:MN5:m1
*.COLUMNS m1:MP8:pb/m1:MN8:nb pb:MP9:VDD/nb:MN9:VSS VDD:MP6:m2/m2:MN6:na m2:MP7:VDD/na:MN7:VSS
*.COLUMNS VDD:MP0:cn/VSS:MN0:cn cn:MP0:VDD/cn:MN0:VSS VDD:MP1:c1/VSS:MN1:c1 m2:MP10:s1/m2:MN10:s1
*.COLUMNS s1:MP12:pc/s1:MN12:nc pc:MP13:VDD/nc:MN13:nd VDD:MP14:pc/nd:MN14:VSS s2:MP11:VDD/s2:MN11:VSS
*.COLUMNS VDD:MP16:Q_N/VSS:MN16:Q_N VDD:MP15:Q/VSS:MN15:Q -/Q:MN15:VSS
*.METAL1 6 8 9 11 12
*.FF IQ IQN clocked_on=!CLK next_state=(SCE&SCD)|(!SCE&D) clear=!RESET_B
*.FUNCTION Q = IQ
*.FUNCTION Q_N = IQN
MN0 cn CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=2
MP0 cn CLK VDD VDD sg13_lv_pmos w=2.48u l=0.13u ng=2
MN1 c1 cn VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP1 c1 cn VDD VDD sg13_lv_pmos w=0.94u l=0.13u
MN2 sceb SCE VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 sceb SCE VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN3 x sceb D VSS sg13_lv_nmos w=0.42u l=0.13u
MP3 x SCE D VDD sg13_lv_pmos w=0.42u l=0.13u
MN4 x SCE SCD VSS sg13_lv_nmos w=0.42u l=0.13u
MP4 x sceb SCD VDD sg13_lv_pmos w=0.42u l=0.13u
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
MN15 Q s1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
MP15 Q s1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN16 Q_N s2 VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MP16 Q_N s2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
.ENDS
