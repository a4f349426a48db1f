* Subcircuit defined twice, which the kit comparison bench refuses
.subckt hop_twice A X VDD VSS
Rx X A 1k
.ends
.subckt hop_twice A X VDD VSS
Rx X A 2k
.ends
