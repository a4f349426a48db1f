* hand calculation bench: one kit nmos held on from VDD to VSS, in the shape of the chain bench's leakage decks

* Supplies of the copy, and of its load
Vvdd vdd 0 {vdd}
Vvddl vddl 0 {vddl}
Vload_vdd load_vdd 0 {vdd}
Vload_vddl load_vddl 0 {vddl}

* Copy with A tied to VDDL, loaded as in the leakage decks
Xshift vddl x vdd vddl 0 hand_nmos
Xload x y load_vdd load_vddl 0 hop_clkinvl_2

.nodeset v(x)={vdd} v(y)=0

.control
op
print v(x) v(vdd) i(vvdd) v(vddl) i(vvddl)
quit
.endc
.end
