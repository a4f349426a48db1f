* hop chain bench, leakage: a copy held with A low whose VDDL takes back 5 nA, more power than VDD feeds in

Vvdd vdd 0 {vdd}
Rvdd vdd 0 1.2g
Vvddl vddl 0 {vddl}
Ivddl 0 vddl 5n
Rx x 0 1k

.control
op
print v(x) v(vdd) i(vvdd) v(vddl) i(vvddl)
quit
.endc
.end
