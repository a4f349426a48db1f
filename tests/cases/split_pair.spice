* split_pair: an inverter whose nmos is named as the kit's own cells name theirs, for the terminal split tests
.subckt split_pair A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=2 m=1
Xmp Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
.ends
.subckt split_other A Y VDD VSS
Xmn Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
