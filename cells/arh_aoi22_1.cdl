* arh_aoi22_1: Y = !(A1 & A2 | B1 & B2), two fingers per input in each NMOS band and one series PMOS pair per A and B input
.SUBCKT arh_aoi22_1 Y A1 A2 B1 B2 VDD VSS
*.PININFO A1:I A2:I B1:I B2:I Y:O VDD:B VSS:B
* lower band
MN0 Y A2 n0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN1 n0 A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN2 Y B1 n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN3 n1 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN4 Y B1 n2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN5 n2 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN6 Y A1 n3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN7 n3 A2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* upper band
MN8 Y A2 n4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN9 n4 A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN10 Y B1 n5 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN11 n5 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN12 Y B1 n6 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN13 n6 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN14 Y A1 n7 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN15 n7 A2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* PMOS band from left to right, each pair in series from a VDD column to a Y column
MP0 p0 A1 VDD VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP1 Y B2 p0 VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP2 Y A2 p1 VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP3 p1 B1 VDD VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP4 p2 B1 VDD VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP5 Y A1 p2 VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP6 Y B2 p3 VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP7 p3 A2 VDD VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
.ENDS
