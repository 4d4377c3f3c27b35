* dup_sdfrbp: a test case for budl.ffcheck, not a library cell.  A rising-edge scan flip-flop
* with active-low reset and both outputs: the function of the kit's sg13g2_sdfrbp_1 under other
* pin names (CK, DI, TI, TE, RN, QO, QB).  It is budl_sdfrbn_1 with its two clock phases
* exchanged (c1 = !CK, cn = !c1), so the master is open while CK is low and the state loads
* when CK rises.  budl.ffcheck must refuse it, naming sg13g2_sdfrbp_1.
.SUBCKT dup_sdfrbp QO QB CK DI RN TI TE VDD VSS
*.PININFO CK:I DI:I RN:I TI:I TE:I QO:O QB:O VDD:B VSS:B
*.FF IQ IQN clocked_on=CK next_state=(TE&TI)|(!TE&DI) clear=!RN
*.FUNCTION QO = IQ
*.FUNCTION QB = IQN
* clock phases, exchanged
MN0 c1 CK VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP0 c1 CK VDD VDD sg13_lv_pmos w=0.94u l=0.13u
MN1 cn c1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP1 cn c1 VDD VDD sg13_lv_pmos w=0.94u l=0.13u
* scan mux: x = TE ? TI : DI
MN2 sceb TE VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 sceb TE VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN3 x sceb DI VSS sg13_lv_nmos w=0.42u l=0.13u
MP3 x TE DI VDD sg13_lv_pmos w=0.42u l=0.13u
MN4 x TE TI VSS sg13_lv_nmos w=0.42u l=0.13u
MP4 x sceb TI VDD sg13_lv_pmos w=0.42u l=0.13u
* master: open while CK is low
MN5 m1 c1 x VSS sg13_lv_nmos w=0.42u l=0.13u
MP5 m1 cn x VDD sg13_lv_pmos w=0.42u l=0.13u
MN6 m2 m1 na VSS sg13_lv_nmos w=0.84u l=0.13u
MN7 na RN VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MP6 m2 m1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP7 m2 RN VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN8 m1 cn nb VSS sg13_lv_nmos w=0.42u l=0.13u
MN9 nb m2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP8 m1 c1 pb VDD sg13_lv_pmos w=0.42u l=0.13u
MP9 pb m2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* slave: open while CK is high
MN10 s1 cn m2 VSS sg13_lv_nmos w=0.64u l=0.13u
MP10 s1 c1 m2 VDD sg13_lv_pmos w=1.12u l=0.13u
MN11 s2 s1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP11 s2 s1 VDD VDD sg13_lv_pmos w=0.94u l=0.13u
MN12 s1 c1 nc VSS sg13_lv_nmos w=0.42u l=0.13u
MN13 nc s2 nd VSS sg13_lv_nmos w=0.42u l=0.13u
MN14 nd RN VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP12 s1 cn pc VDD sg13_lv_pmos w=0.42u l=0.13u
MP13 pc s2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP14 pc RN VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* outputs
MN15 QO s1 VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MP15 QO s1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN16 QB s2 VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MP16 QB s2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
.ENDS
