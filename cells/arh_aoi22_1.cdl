* arh_aoi22_1: Y = !(A1 & A2 | B1 & B2), two A1-A2 and two B1-B2 stacks in each NMOS band, four PMOS stacks, one for each pair of an A and a B input
.SUBCKT arh_aoi22_1 Y A1 A2 B1 B2 VDD VSS
*.PININFO A1:I A2:I B1:I B2:I Y:O VDD:B VSS:B
* lower band, A strip then B strip
MN0 n0 A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN1 Y A2 n0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN2 Y A2 n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN3 n1 A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN4 Y B2 n2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN5 n2 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN6 n3 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN7 Y B2 n3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* upper band
MN8 n4 A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN9 Y A2 n4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN10 Y A2 n5 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN11 n5 A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN12 Y B2 n6 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN13 n6 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN14 n7 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN15 Y B2 n7 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* PMOS band, VDD A2 p0 B1 Y B1 p1 A1 VDD A1 p2 B2 Y B2 p3 A2 VDD
MP0 p0 A2 VDD VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP1 Y B1 p0 VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP2 Y B1 p1 VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP3 p1 A1 VDD VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP4 p2 A1 VDD VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP5 Y B2 p2 VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP6 Y B2 p3 VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP7 p3 A2 VDD VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
.ENDS
