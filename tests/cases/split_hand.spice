* hand_nmos: one kit nmos with its drain on VDD and its gate on A, and X held at VDD
.subckt hand_nmos A X VDD VDDL VSS
Xmn VDD A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Vhold VDD X 0
.ends
