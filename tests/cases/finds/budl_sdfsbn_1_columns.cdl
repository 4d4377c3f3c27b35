* A floorplan record tried for budl_sdfsbn_1 on Metal1 alone (row find-ff-metal1-set-and-enable): it
* places within 41 sites (the cell's present width) but does not route, budl.pool_route ending with
* SET_B/s1 clashing.  Its circuit is the cell's with one c1 inverter per latch (c1m 0.54/0.47 um,
* c1s 0.42/0.47 um, the c1s one turned so that c1s stands at its left), the NOR's two folded pMOS as
* two series pairs of 1.0 um, the slave's clocked NAND stack reordered, the Q inverter's pMOS in two
* fingers: the same function (budl.ffsim's functional run, 40 cycles of seed 1 at typ: 0 errors).
.SUBCKT budl_sdfsbn_1 Q Q_N CLK D SCD SCE SET_B VDD VSS
*.PININFO CLK:I D:I SCD:I SCE:I SET_B:I Q:O Q_N:O VDD:B VSS:B
*.COLUMNS SCD:MP5:x/SCD:MN5:x x:MP4:D/x:MN4:D sceb:MP3:VDD/sceb:MN3:VSS VDD:MP0:cn/VSS:MN0:cn
*.COLUMNS cn:MP0:VDD/cn:MN0:VSS VDD:MP1M:c1m/VSS:MN1M:c1m x:MP6:m1/x:MN6:m1 m1:MP9:pb/m1:MN9:nb
*.COLUMNS pb:MP10:VDD/nb:MN10:VSS VDD:MP2:set/VSS:MN2:set m2:MP7A:pa1/- pa1:MP8A:VDD/-
*.COLUMNS VDD:MP8B:pa2/m2:MN8:VSS pa2:MP7B:m2/VSS:MN7:m2 m2:MP11:s1/m2:MN11:s1 s1:MP14:pd/s1:MN14:nd
*.COLUMNS pd:MP15:VDD/nd:MN15:VSS c1s:MP1S:VDD/c1s:MN1S:VSS VDD:MP13:s2/s2:MN13:nc s2:MP12:VDD/nc:MN12:VSS
*.COLUMNS VDD:MP16:Q/VSS:MN16:Q Q:MP16:VDD/Q:MN16:VSS VDD:MP17:Q_N/VSS:MN17:Q_N
*.METAL1 5 2 12 14 17 18
*.FF IQ IQN clocked_on=!CLK next_state=(SCE&SCD)|(!SCE&D) preset=!SET_B
*.FUNCTION Q = IQ
*.FUNCTION Q_N = IQN
MN0 cn CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=2
MP0 cn CLK VDD VDD sg13_lv_pmos w=2.48u l=0.13u ng=2
MN1M c1m cn VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MN1S c1s cn VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1M c1m cn VDD VDD sg13_lv_pmos w=0.47u l=0.13u
MP1S c1s cn VDD VDD sg13_lv_pmos w=0.47u l=0.13u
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
MN7 m2 m1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN8 m2 set VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP7A m2 m1 pa1 VDD sg13_lv_pmos w=1.0u l=0.13u
MP7B m2 m1 pa2 VDD sg13_lv_pmos w=1.0u l=0.13u
MP8A pa1 set VDD VDD sg13_lv_pmos w=1.0u l=0.13u
MP8B pa2 set VDD VDD sg13_lv_pmos w=1.0u l=0.13u
MN9 m1 cn nb VSS sg13_lv_nmos w=0.42u l=0.13u
MN10 nb m2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP9 m1 c1m pb VDD sg13_lv_pmos w=0.42u l=0.13u
MP10 pb m2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN11 s1 cn m2 VSS sg13_lv_nmos w=0.64u l=0.13u
MP11 s1 c1s m2 VDD sg13_lv_pmos w=1.12u l=0.13u
MN12 nc s1 VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MN13 s2 SET_B nc VSS sg13_lv_nmos w=0.84u l=0.13u
MP12 s2 s1 VDD VDD sg13_lv_pmos w=0.94u l=0.13u
MP13 s2 SET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN14 s1 c1s nd VSS sg13_lv_nmos w=0.42u l=0.13u
MN15 nd s2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP14 s1 cn pd VDD sg13_lv_pmos w=0.42u l=0.13u
MP15 pd s2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN16 Q s1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
MP16 Q s1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
MN17 Q_N s2 VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MP17 Q_N s2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
.ENDS
