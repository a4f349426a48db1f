* extracted netlist with two wire resistors and a floating-well tie, for the resistor count
.subckt hop_wired A X VDD VDDL VSS
Rw0 A a1 12.5
Rw1 X x1 1.2k
Rfloat0 well_0 0 1e15
.ends
