* Inverter whose nMOS has two fingers (ng=2): lclayout gets one card per finger.
.SUBCKT lclayout_fingers Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=2
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
