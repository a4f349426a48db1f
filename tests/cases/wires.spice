* two ports and no device, for the spacing tests
*.PININFO P:I Q:O VDD:B VDDL:B VSS:B
.subckt hop_testwires P Q VDD VDDL VSS
.ends
