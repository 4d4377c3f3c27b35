* A floorplan record tried for budl_sdfbbn_1 on Metal1 alone (row find-ff-metal1-set-and-enable): it
* places within 36 sites (the cell's present width; its ff-sites limit is 35) and does not route,
* budl.pool_route ending with 5 pairs clashing (Q/s2, RESET_B/m2, SET_B/cn, c1s/cn, cn/na).  Its
* circuit is the cell's with one c1 inverter per latch (c1m, c1s, each half the one c1 inverter):
* the same function (budl.ffsim's functional run, 40 cycles of seed 1 at typ: 0 errors).
.SUBCKT budl_sdfbbn_1 Q Q_N CLK D RESET_B SCD SCE SET_B VDD VSS
*.PININFO CLK:I D:I RESET_B:I SCD:I SCE:I SET_B:I Q:O Q_N:O VDD:B VSS:B
*.COLUMNS SCD:MP5:x/SCD:MN5:x x:MP4:D/x:MN4:D sceb:MP3:VDD/sceb:MN3:VSS VDD:MP0:cn/VSS:MN0:cn
*.COLUMNS cn:MP0:VDD/cn:MN0:VSS VDD:MP1M:c1m/VSS:MN1M:c1m x:MP6:m1/x:MN6:m1 m1:MP10:pb/m1:MN10:nb
*.COLUMNS pb:MP11:VDD/nb:MN11:VSS VDD:MP9:m2/VSS:MN9:na m2:MP7:pa/na:MN7:m2 pa:MP8:VDD/m2:MN8:na
*.COLUMNS set:MP2:VDD/set:MN2:VSS VDD:MP1S:c1s/VSS:MN1S:c1s m2:MP12:s1/m2:MN12:s1 s1:MP15:pe/s1:MN15:ne
*.COLUMNS pe:MP16:VDD/ne:MN16:nf VDD:MP17:pe/nf:MN17:VSS VDD:MP14:s2/VSS:MN14:nd s2:MP13:VDD/nd:MN13:s2
*.COLUMNS Q:MP18:VDD/Q:MN18:VSS VDD:MP19:Q_N/VSS:MN19:Q_N
*.METAL1 5 
*.FF IQ IQN clocked_on=!CLK next_state=(SCE&SCD)|(!SCE&D) clear=!RESET_B preset=!SET_B clear_preset_var1=L clear_preset_var2=L
*.FUNCTION Q = IQ
*.FUNCTION Q_N = IQN
MN0 cn CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=2
MP0 cn CLK VDD VDD sg13_lv_pmos w=2.48u l=0.13u ng=2
MN2 set SET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 set SET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN3 sceb SCE VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP3 sceb SCE VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN4 x sceb D VSS sg13_lv_nmos w=0.42u l=0.13u
MP4 x SCE D VDD sg13_lv_pmos w=0.42u l=0.13u
MN5 x SCE SCD VSS sg13_lv_nmos w=0.42u l=0.13u
MP5 x sceb SCD VDD sg13_lv_pmos w=0.42u l=0.13u
MN6 m1 c1m x VSS sg13_lv_nmos w=0.42u l=0.13u
MP6 m1 cn x VDD sg13_lv_pmos w=0.42u l=0.13u
MN7 m2 m1 na VSS sg13_lv_nmos w=0.84u l=0.13u
MN8 m2 set na VSS sg13_lv_nmos w=0.42u l=0.13u
MN9 na RESET_B VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MP7 m2 m1 pa VDD sg13_lv_pmos w=1.2u l=0.13u
MP8 pa set VDD VDD sg13_lv_pmos w=1.2u l=0.13u
MP9 m2 RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN10 m1 cn nb VSS sg13_lv_nmos w=0.42u l=0.13u
MN11 nb m2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP10 m1 c1m pb VDD sg13_lv_pmos w=0.42u l=0.13u
MP11 pb m2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN12 s1 cn m2 VSS sg13_lv_nmos w=0.64u l=0.13u
MP12 s1 c1s m2 VDD sg13_lv_pmos w=1.12u l=0.13u
MN13 s2 s1 nd VSS sg13_lv_nmos w=0.84u l=0.13u
MN14 nd SET_B VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MP13 s2 s1 VDD VDD sg13_lv_pmos w=0.94u l=0.13u
MP14 s2 SET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN15 s1 c1s ne VSS sg13_lv_nmos w=0.42u l=0.13u
MN16 ne s2 nf VSS sg13_lv_nmos w=0.42u l=0.13u
MN17 nf RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP15 s1 cn pe VDD sg13_lv_pmos w=0.42u l=0.13u
MP16 pe s2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP17 pe RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN18 Q s1 VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MP18 Q s1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN19 Q_N s2 VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MP19 Q_N s2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
MN1M c1m cn VSS VSS sg13_lv_nmos w=0.48u l=0.13u
MP1M c1m cn VDD VDD sg13_lv_pmos w=0.47u l=0.13u
MN1S c1s cn VSS VSS sg13_lv_nmos w=0.48u l=0.13u
MP1S c1s cn VDD VDD sg13_lv_pmos w=0.47u l=0.13u
.ENDS
