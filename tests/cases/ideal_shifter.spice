* hop_ideal: switch-and-capacitor stand-in for a shifter, for the sizing bench's hand-calculation test
* X charges 0.5 pF through 600 ohm while A is above VDDL/2 and discharges it through 1200 ohm below.
.model hop_ideal_up sw vt=0 vh=0 ron=600 roff=1e12
.model hop_ideal_down sw vt=0 vh=0 ron=1200 roff=1e12
.subckt hop_ideal A X VDD VDDL VSS
Ethreshold c VSS vol='V(A)-V(VDDL)/2'
Sup X VDD c VSS hop_ideal_up
Sdown X VSS VSS c hop_ideal_down
Cx X VSS 0.5p
.ends
