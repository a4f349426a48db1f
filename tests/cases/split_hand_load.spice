* hop_clkinvl_2 stand-in for the hand calculation, with no DC path from its input
.subckt hop_clkinvl_2 A Y VDD VDDL VSS
Cinput A VSS 1f
Routput Y VSS 1k
.ends
