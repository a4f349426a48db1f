* hand_nmos with VDD shorted to VSS by a 0 V source, so that ngspice finds no operating point
.subckt hand_nmos A X VDD VDDL VSS
Xmn VDD A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Vhold VDD X 0
Vshort VDD VSS 0
.ends
