* hop chain bench, leakage: each shifter held with A low and with A high, as an operating point

* Supplies of the loads, and each copy's own
Vvdd vdd 0 {vdd}
Vvddi vddi 0 {vddl}
Vcls_low_vdd cls_low_vdd 0 {vdd}
Vcls_low_vddl cls_low_vddl 0 {vddl}
Vcls_high_vdd cls_high_vdd 0 {vdd}
Vcls_high_vddl cls_high_vddl 0 {vddl}
Vcmls_low_vdd cmls_low_vdd 0 {vdd}
Vcmls_low_vddl cmls_low_vddl 0 {vddl}
Vcmls_high_vdd cmls_high_vdd 0 {vdd}
Vcmls_high_vddl cmls_high_vddl 0 {vddl}

* CLS copies, each loaded by hop_clkinvl_2 as in the chain
Xcls_low 0 cls_xlow cls_low_vdd cls_low_vddl 0 hop_lscls_1
Xcls_low_load cls_xlow cls_ylow vdd vddi 0 hop_clkinvl_2
Xcls_high cls_high_vddl cls_xhigh cls_high_vdd cls_high_vddl 0 hop_lscls_1
Xcls_high_load cls_xhigh cls_yhigh vdd vddi 0 hop_clkinvl_2

* CMLS copies, each loaded by hop_clkinvl_2 as in the chain
Xcmls_low 0 cmls_xlow cmls_low_vdd cmls_low_vddl 0 hop_lscmls_1
Xcmls_low_load cmls_xlow cmls_ylow vdd vddi 0 hop_clkinvl_2
Xcmls_high cmls_high_vddl cmls_xhigh cmls_high_vdd cmls_high_vddl 0 hop_lscmls_1
Xcmls_high_load cmls_xhigh cmls_yhigh vdd vddi 0 hop_clkinvl_2

.control
op
print v(cls_low_vdd) i(vcls_low_vdd) v(cls_low_vddl) i(vcls_low_vddl) v(cls_high_vdd) i(vcls_high_vdd) v(cls_high_vddl) i(vcls_high_vddl)
print v(cmls_low_vdd) i(vcmls_low_vdd) v(cmls_low_vddl) i(vcmls_low_vddl) v(cmls_high_vdd) i(vcmls_high_vdd) v(cmls_high_vddl) i(vcmls_high_vddl)
quit
.endc
.end
