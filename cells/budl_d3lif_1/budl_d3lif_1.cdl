* budl_d3lif_1: D3L control interface (Rafati et al., Fig. 5b) for one qmux, drive x1.
* Ci1o = Ci1*CLK, Ci2o = Ci2*CLK: both selects held low (the precharge condition) while
* CLK = 0.  Two NAND2 sharing one CLK-gated nMOS at the foot (it carries both branches, so
* it is twice as wide), each followed by an inverter sized as the kit's inv_1.
.SUBCKT budl_d3lif_1 Ci1o Ci2o Ci1 Ci2 CLK VDD VSS
*.PININFO Ci1:I Ci2:I CLK:I Ci1o:O Ci2o:O VDD:B VSS:B
*.FUNCTION Ci1o = Ci1&CLK
*.FUNCTION Ci2o = Ci2&CLK
MN0 a1 Ci1 x VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 a2 Ci2 x VSS sg13_lv_nmos w=0.74u l=0.13u
MNC x CLK VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
MP0 a1 Ci1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 a1 CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 a2 CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 a2 Ci2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN4 Ci1o a1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP4 Ci1o a1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN5 Ci2o a2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP5 Ci2o a2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
