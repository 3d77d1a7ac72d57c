* arh_nand4_1: Y = !(A & B & C & D), two series stacks in each NMOS band and eight shared PMOS fingers
.SUBCKT arh_nand4_1 Y A B C D VDD VSS
*.PININFO A:I B:I C:I D:I Y:O VDD:B VSS:B
* lower band
MN0 Y A n0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN1 n0 B n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN2 n1 C n2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN3 n2 D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN4 Y A n3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN5 n3 B n4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN6 n4 C n5 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN7 n5 D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* upper band
MN8 Y A n6 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN9 n6 B n7 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN10 n7 C n8 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN11 n8 D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN12 Y A n9 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN13 n9 B n10 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN14 n10 C n11 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN15 n11 D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* PMOS band; the two A fingers share a source
MP0 Y A VDD VDD sg13_lv_pmos w=3.28u l=0.13u ng=2
MP1 Y B VDD VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP2 Y B VDD VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP3 Y C VDD VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP4 Y C VDD VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP5 Y D VDD VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP6 Y D VDD VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
.ENDS
