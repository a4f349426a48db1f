* hop chain bench, leakage: resistors in place of the copies, for the hand calculation

Vvdd vdd 0 {vdd}
Vvddi vddi 0 {vddl}
Vcls_low_vdd cls_low_vdd 0 {vdd}
Rcls_low_vdd cls_low_vdd 0 1.2g
Vcls_low_vddl cls_low_vddl 0 {vddl}
Rcls_low_vddl cls_low_vddl 0 0.7g
Vcls_high_vdd cls_high_vdd 0 {vdd}
Rcls_high_vdd cls_high_vdd 0 1.2g
Vcls_high_vddl cls_high_vddl 0 {vddl}
Rcls_high_vddl cls_high_vddl 0 0.7g
Vcmls_low_vdd cmls_low_vdd 0 {vdd}
Rcmls_low_vdd cmls_low_vdd 0 1.2g
Vcmls_low_vddl cmls_low_vddl 0 {vddl}
Rcmls_low_vddl cmls_low_vddl 0 0.7g
Vcmls_high_vdd cmls_high_vdd 0 {vdd}
Rcmls_high_vdd cmls_high_vdd 0 0.6g
Vcmls_high_vddl cmls_high_vddl 0 {vddl}
Rcmls_high_vddl cmls_high_vddl 0 0.7g

.control
op
print v(cls_low_vdd) i(vcls_low_vdd) v(cls_low_vddl) i(vcls_low_vddl) v(cls_high_vdd) i(vcls_high_vdd) v(cls_high_vddl) i(vcls_high_vddl)
print v(cmls_low_vdd) i(vcmls_low_vdd) v(cmls_low_vddl) i(vcmls_low_vddl) v(cmls_high_vdd) i(vcmls_high_vdd) v(cmls_high_vddl) i(vcmls_high_vddl)
quit
.endc
.end
