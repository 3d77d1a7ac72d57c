* arh_nor4_1: Y = !(A | B | C | D), four finger pairs in each NMOS band and two shared PMOS stacks of four
.SUBCKT arh_nor4_1 Y A B C D VDD VSS
*.PININFO A:I B:I C:I D:I Y:O VDD:B VSS:B
* lower band; each input's two fingers share a drain
MN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2
MN1 Y D VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2
MN2 Y C VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2
MN3 Y B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2
* upper band
MN4 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2
MN5 Y D VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2
MN6 Y C VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2
MN7 Y B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2
* PMOS band, VDD A B C D Y D C B A VDD
MP0 p0 A VDD VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP1 p1 B p0 VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP2 p2 C p1 VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP3 Y D p2 VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP4 p3 A VDD VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP5 p4 B p3 VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP6 p5 C p4 VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
MP7 Y D p5 VDD sg13_lv_pmos w=1.64u l=0.13u ng=1
.ENDS
