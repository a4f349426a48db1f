* inverter used by the contact clearing tests
*.PININFO A:I Y:O VDD:B VDDL:B VSS:B
.subckt hop_testclear A Y VDD VDDL VSS
Xmn Y A VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
Xmp Y A VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1 m=1
.ends
