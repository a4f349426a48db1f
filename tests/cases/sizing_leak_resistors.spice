* Resistors in place of the CLS, and a bare load, for the sizing study's leakage hand calculation
* X follows A through a behavioural source, which draws no current from the nodes it reads.
.subckt hop_lscls_1 A X VDD VDDL VSS
Rvdd VDD VSS 1.2g
Rvddl VDDL VSS 0.7g
Ra A VSS 0.35g
Bx X VSS V=V(A)*V(VDD)/V(VDDL)
.ends

.subckt hop_clkinvl_2 A Y VDD VDDL VSS
Ry Y VSS 1k
.ends
