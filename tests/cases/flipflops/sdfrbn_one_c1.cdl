* t_sdfrbn_one_c1: a test case, not a library cell.  budl_sdfrbn_1's circuit as it was before each
* latch got its own c1 (one c1 = !cn inverter for both latches, 34 devices; the cards of
* tests/cases/finds/budl_sdfrbn_1_columns.cdl) with no *.COLUMNS or *.METAL1 record, so that the
* native engine places it by its search: the engine's tests of that search read it.
.SUBCKT t_sdfrbn_one_c1 Q Q_N CLK D RESET_B SCD SCE VDD VSS
*.PININFO CLK:I D:I RESET_B:I SCD:I SCE:I Q:O Q_N:O VDD:B VSS:B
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
