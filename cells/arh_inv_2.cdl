* arh_inv_2: Y = !A, three fingers in each NMOS band and three shared PMOS fingers
.SUBCKT arh_inv_2 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=3
MN1 Y A VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=3
MP0 Y A VDD VDD sg13_lv_pmos w=4.92u l=0.13u ng=3
.ENDS
