* split_pair, extracted by Magic: the nmos in two fingers that face opposite ways
.subckt split_pair A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.10p pd=1.4u as=0.20p ps=2.0u w=0.5u l=0.13u pre_layout=0
X1 VSS A Y VSS sg13_lv_nmos ad=0.30p pd=1.6u as=50f ps=1.2u w=0.5u l=0.13u pre_layout=0
X2 Y A VDD VDD sg13_lv_pmos ad=0.12p pd=1.8u as=0.12p ps=1.8u w=0.6u l=0.13u pre_layout=0
Cw0 A Y 1f
.ends
