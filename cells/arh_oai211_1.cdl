* arh_oai211_1: Y = !((A1 | A2) & B1 & C1), two stacks in each NMOS band and eight shared PMOS fingers
.SUBCKT arh_oai211_1 Y A1 A2 B1 C1 VDD VSS
*.PININFO A1:I A2:I B1:I C1:I Y:O VDD:B VSS:B
* lower band, left stack then right stack
MN0 m0 A2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN1 m0 A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN2 m0 B1 n0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN3 n0 C1 Y VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN4 Y C1 n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN5 n1 B1 m1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN6 m1 A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN7 m1 A2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* upper band
MN8 m2 A2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN9 m2 A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN10 m2 B1 n2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN11 n2 C1 Y VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN12 Y C1 n3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN13 n3 B1 m3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN14 m3 A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN15 m3 A2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* PMOS band; A2 sits on the VDD side of each A1-A2 stack and the two C1 fingers share a drain
MP0 p0 A2 VDD VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP1 Y A1 p0 VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP2 Y B1 VDD VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP3 Y C1 VDD VDD sg13_lv_pmos w=3.28u l=0.13u ng=2
MP4 Y B1 VDD VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP5 Y A1 p1 VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP6 p1 A2 VDD VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
.ENDS
