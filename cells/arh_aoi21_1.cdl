* arh_aoi21_1: Y = !(A1 & A2 | B1), two A1-A2 stacks and two B1 fingers in each NMOS band, two PMOS copies of (A1 | A2) in series with B1
.SUBCKT arh_aoi21_1 Y A1 A2 B1 VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
* lower band; the B1 fingers share a source
MN0 n0 A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN1 Y A2 n0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN2 Y B1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=2
MN3 Y A2 n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN4 n1 A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* upper band
MN5 n2 A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN6 Y A2 n2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN7 Y B1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=2
MN8 Y A2 n3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN9 n3 A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* PMOS band, left and right copy
MP0 m0 A1 VDD VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP1 m0 A2 VDD VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP2 Y B1 m0 VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP3 Y B1 m1 VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP4 m1 A2 VDD VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP5 m1 A1 VDD VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
.ENDS
