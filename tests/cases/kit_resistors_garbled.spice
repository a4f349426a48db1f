* extracted netlist with a resistor value that cannot be read
.subckt hop_wired A X VDD VDDL VSS
Rw0 A a1 twelve
.ends
