* A floorplan record tried for budl_edfrbn_1 on Metal1 alone (row find-ff-metal1-clock-crossing): it
* places within 38 sites and does not route, budl.pool_route ending with cn/m2 clashing.  Its circuit
* is the cell's with one c1 inverter per latch (MP1/MN1 at half width drive c1m, the master's; MP1S/
* MN1S, the other half, drive c1, the slave's); two sites opened between each transmission gate and
* its clocked feedback let the phases cross there, and cn (from the clock inverter right of the NAND
* to the master's c1m inverter) and m2 (from the NAND to the slave) interleave.  The same function
* (budl.ffsim's functional run, 40 cycles of seed 1 at typ: 0 errors).
.SUBCKT budl_edfrbn_1 Q Q_N CLK D DE RESET_B VDD VSS
*.PININFO CLK:I D:I DE:I RESET_B:I Q:O Q_N:O VDD:B VSS:B
*.COLUMNS VDD:MP2:deb/VSS:MN2:deb s2:MP4:x/s2:MN4:x x:MP3:D/x:MN3:D x:MP5:m1/x:MN5:m1 m1:MP8:pb/m1:MN8:nb pb:MP9:VDD/nb:MN9:VSS
*.COLUMNS VDD:MP1:c1m/VSS:MN1:c1m VDD:MP6:m2/m2:MN6:na m2:MP7:VDD/na:MN7:VSS VDD:MP0:cn/VSS:MN0:cn cn:MP0:VDD/cn:MN0:VSS VDD:MP1S:c1/VSS:MN1S:c1
*.COLUMNS m2:MP10:s1/m2:MN10:s1 s1:MP12:pc/s1:MN12:nc pc:MP13:VDD/nc:MN13:nd VDD:MP14:pc/nd:MN14:VSS Q:MP15:VDD/Q:MN15:VSS VDD:MP11:s2/VSS:MN11:s2
*.COLUMNS Q_N:MP16:VDD/Q_N:MN16:VSS
*.METAL1 5 4 4 12 13 13
*.FF IQ IQN clocked_on=!CLK next_state=(DE&D)|(!DE&IQ) clear=!RESET_B
*.FUNCTION Q = IQ
*.FUNCTION Q_N = IQN
MN0 cn CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=2
MP0 cn CLK VDD VDD sg13_lv_pmos w=2.48u l=0.13u ng=2
MN1 c1m cn VSS VSS sg13_lv_nmos w=0.48u l=0.13u
MP1 c1m cn VDD VDD sg13_lv_pmos w=0.47u l=0.13u
MN2 deb DE VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 deb DE VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN3 x DE D VSS sg13_lv_nmos w=0.42u l=0.13u
MP3 x deb D VDD sg13_lv_pmos w=0.42u l=0.13u
MN4 x deb s2 VSS sg13_lv_nmos w=0.42u l=0.13u
MP4 x DE s2 VDD sg13_lv_pmos w=0.42u l=0.13u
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
MN15 Q s1 VSS VSS sg13_lv_nmos w=0.92u l=0.13u
MP15 Q s1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN16 Q_N s2 VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MP16 Q_N s2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
MP1S c1 cn VDD VDD sg13_lv_pmos w=0.47u l=0.13u
MN1S c1 cn VSS VSS sg13_lv_nmos w=0.48u l=0.13u
.ENDS
