* split_pair: an inverter whose nmos is named as the kit's own cells name theirs, for the terminal split tests
.subckt split_pair A Y VDD VSS
Vsplit_n0_d Y split_n0_d 0
Vsplit_n0_g A split_n0_g 0
Vsplit_n0_s VSS split_n0_s 0
Vsplit_n0_b VSS split_n0_b 0
XN0 split_n0_d split_n0_g split_n0_s split_n0_b sg13_lv_nmos w=1.0u l=0.13u ng=2 m=1
Vsplit_mp_d Y split_mp_d 0
Vsplit_mp_g A split_mp_g 0
Vsplit_mp_s VDD split_mp_s 0
Vsplit_mp_b VDD split_mp_b 0
Xmp split_mp_d split_mp_g split_mp_s split_mp_b sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
.ends
.subckt split_other A Y VDD VSS
Xmn Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
