* filler used by the stick tests
*.PININFO VDD:B VDDL:B VSS:B
.subckt hop_testfill VDD VDDL VSS
.ends
