* A floorplan record tried for budl_sedfrbn_1 on Metal1 alone (row find-ff-metal1-set-and-enable): it
* places within 43 sites, one more than the cell's present 42, and does not route, budl.pool_route
* ending with RESET_B/m2 clashing (44 to 48 sites in other spreads still end with 1 to 6 pairs).  Its
* circuit is the cell's with one c1 inverter per latch (c1m, c1s, each half the one c1 inverter),
* the master NAND's nMOS narrowed from 0.84 to 0.72 um so that s2 can run back to the enable mux on
* the VSS-side lane under them, the Q inverter's nMOS in two fingers: the same function (budl.ffsim's
* functional run, 40 cycles of seed 1 at typ: 0 errors).
.SUBCKT budl_sedfrbn_1 Q Q_N CLK D DE RESET_B SCD SCE VDD VSS
*.PININFO CLK:I D:I DE:I RESET_B:I SCD:I SCE:I Q:O Q_N:O VDD:B VSS:B
*.COLUMNS VDD:MP2:deb/VSS:MN2:deb D:MP3:y/D:MN3:y y:MP4:s2/y:MN4:s2 SCD:MP7:x/SCD:MN7:x
*.COLUMNS x:MP6:y/x:MN6:y sceb:MP5:VDD/sceb:MN5:VSS VDD:MP0:cn/VSS:MN0:cn cn:MP0:VDD/cn:MN0:VSS
*.COLUMNS VDD:MP1M:c1m/VSS:MN1M:c1m x:MP8:m1/x:MN8:m1 m1:MP11:pb/m1:MN11:nb pb:MP12:VDD/nb:MN12:VSS
*.COLUMNS VDD:MP10:m2/VSS:MN10:na m2:MP9:VDD/na:MN9:m2 VDD:MP1S:c1s/VSS:MN1S:c1s m2:MP13:s1/m2:MN13:s1
*.COLUMNS s1:MP15:pc/s1:MN15:nc pc:MP16:VDD/nc:MN16:nd VDD:MP17:pc/nd:MN17:VSS s2:MP14:VDD/s2:MN14:VSS
*.COLUMNS VDD:MP18:Q/VSS:MN18:Q Q:MP18:VDD/Q:MN18:VSS VDD:MP19:Q_N/VSS:MN19:Q_N
*.METAL1 7 13 14 15
*.FF IQ IQN clocked_on=!CLK next_state=(SCE&SCD)|(!SCE&((DE&D)|(!DE&IQ))) clear=!RESET_B
*.FUNCTION Q = IQ
*.FUNCTION Q_N = IQN
MN0 cn CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=2
MP0 cn CLK VDD VDD sg13_lv_pmos w=2.48u l=0.13u ng=2
MN1M c1m cn VSS VSS sg13_lv_nmos w=0.48u l=0.13u
MN1S c1s cn VSS VSS sg13_lv_nmos w=0.48u l=0.13u
MP1M c1m cn VDD VDD sg13_lv_pmos w=0.47u l=0.13u
MP1S c1s cn VDD VDD sg13_lv_pmos w=0.47u l=0.13u
MN2 deb DE VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 deb DE VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN3 y DE D VSS sg13_lv_nmos w=0.42u l=0.13u
MP3 y deb D VDD sg13_lv_pmos w=0.42u l=0.13u
MN4 y deb s2 VSS sg13_lv_nmos w=0.42u l=0.13u
MP4 y DE s2 VDD sg13_lv_pmos w=0.42u l=0.13u
MN5 sceb SCE VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP5 sceb SCE VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN6 x sceb y VSS sg13_lv_nmos w=0.42u l=0.13u
MP6 x SCE y VDD sg13_lv_pmos w=0.42u l=0.13u
MN7 x SCE SCD VSS sg13_lv_nmos w=0.42u l=0.13u
MP7 x sceb SCD VDD sg13_lv_pmos w=0.42u l=0.13u
MN8 m1 c1m x VSS sg13_lv_nmos w=0.42u l=0.13u
MP8 m1 cn x VDD sg13_lv_pmos w=0.42u l=0.13u
MN9 m2 m1 na VSS sg13_lv_nmos w=0.72u l=0.13u
MN10 na RESET_B VSS VSS sg13_lv_nmos w=0.72u l=0.13u
MP9 m2 m1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP10 m2 RESET_B VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN11 m1 cn nb VSS sg13_lv_nmos w=0.42u l=0.13u
MN12 nb m2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP11 m1 c1m pb VDD sg13_lv_pmos w=0.42u l=0.13u
MP12 pb m2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN13 s1 cn m2 VSS sg13_lv_nmos w=0.64u l=0.13u
MP13 s1 c1s m2 VDD sg13_lv_pmos w=1.12u l=0.13u
MN14 s2 s1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP14 s2 s1 VDD VDD sg13_lv_pmos w=0.94u l=0.13u
MN15 s1 c1s nc VSS sg13_lv_nmos w=0.42u l=0.13u
MN16 nc s2 nd VSS sg13_lv_nmos w=0.42u l=0.13u
MN17 nd RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP15 s1 cn pc VDD sg13_lv_pmos w=0.84u l=0.13u
MP16 pc s2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP17 pc RESET_B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN18 Q s1 VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=2
MP18 Q s1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
MN19 Q_N s2 VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MP19 Q_N s2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
.ENDS
