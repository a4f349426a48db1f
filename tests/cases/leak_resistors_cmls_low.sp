* hop chain bench, leakage: resistors in place of the CMLS copy held with A low, for the hand calculation

Vvdd vdd 0 {vdd}
Rvdd vdd 0 0.8g
Vvddl vddl 0 {vddl}
Rvddl vddl 0 1.4g

* X at VSS, drawing nothing from the supplies
Rx x 0 1k

.control
op
print v(x) v(vdd) i(vvdd) v(vddl) i(vvddl)
quit
.endc
.end
