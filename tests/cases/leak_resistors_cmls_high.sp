* hop chain bench, leakage: resistors in place of the CMLS copy held with A high, for the hand calculation

Vvdd vdd 0 {vdd}
Rvdd vdd 0 0.6g
Vvddl vddl 0 {vddl}
Rvddl vddl 0 0.7g

* X at VDD, drawing nothing from the supplies
Ex x 0 vdd 0 1

.control
op
print v(x) v(vdd) i(vvdd) v(vddl) i(vvddl)
quit
.endc
.end
