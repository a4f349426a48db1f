* Ideal test cells for the kit comparison bench
* A loads the driver with exactly 5 fF. The output switches when A crosses VDD/2 and charges or
* discharges the load through a fixed resistance, so delays, transitions and energy follow from R and C.
.model kit_ideal_switch sw vt=0 vh=0 ron=1 roff=1e12

* Buffer, rise through 2 kohm from VDD, fall through 1 kohm
.subckt hop_ideal_slow_rise A X VDD VDDL VSS
Cin A VSS 5f
Econtrol c VSS vol='V(A)-V(VDD)/2'
Sup X up c VSS kit_ideal_switch
Rup up VDD 2k
Sdown X down VSS c kit_ideal_switch
Rdown down VSS 1k
.ends

* Buffer, rise through 1 kohm from VDDL, fall through 2 kohm
.subckt hop_ideal_slow_fall A X VDD VDDL VSS
Cin A VSS 5f
Econtrol c VSS vol='V(A)-V(VDD)/2'
Sup X up c VSS kit_ideal_switch
Rup up VDDL 1k
Sdown X down VSS c kit_ideal_switch
Rdown down VSS 2k
.ends

* Inverter in the kit's port order, rise through 2 kohm, fall through 1 kohm
.subckt hop_ideal_inv_slow_rise Y A VDD VSS
Cin A VSS 5f
Econtrol c VSS vol='V(A)-V(VDD)/2'
Sup Y up VSS c kit_ideal_switch
Rup up VDD 2k
Sdown Y down c VSS kit_ideal_switch
Rdown down VSS 1k
.ends

* Inverter in the kit's port order, rise through 1 kohm, fall through 2 kohm
.subckt hop_ideal_inv_slow_fall Y A VDD VSS
Cin A VSS 5f
Econtrol c VSS vol='V(A)-V(VDD)/2'
Sup Y up VSS c kit_ideal_switch
Rup up VDD 1k
Sdown Y down c VSS kit_ideal_switch
Rdown down VSS 2k
.ends

* Inverter under a kit cell's name, to show that the bench simulates this file and not the kit's cell
.subckt sg13g2_inv_1 Y A VDD VSS
Cin A VSS 5f
Econtrol c VSS vol='V(A)-V(VDD)/2'
Sup Y up VSS c kit_ideal_switch
Rup up VDD 2k
Sdown Y down c VSS kit_ideal_switch
Rdown down VSS 1k
.ends

* Output held low, so no output edge is ever measured
.subckt hop_ideal_stuck A X VDD VDDL VSS
Cin A VSS 5f
Rhold X VSS 1k
.ends

* Output pulled down by a device with no model
.subckt hop_ideal_broken A X VDD VDDL VSS
Xmn X A VSS VSS no_such_device w=1u l=0.13u
.ends

* Port B, which the bench cannot connect
.subckt hop_ideal_extra_port A B X VDD VSS
Cin A VSS 5f
.ends
