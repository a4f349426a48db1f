* hop chain bench, leakage: hop_lscls_1 held with A high, loaded by hop_clkinvl_2, as an operating point

* Supplies of the CLS copy, and of its load
Vvdd vdd 0 {vdd}
Vvddl vddl 0 {vddl}
Vload_vdd load_vdd 0 {vdd}
Vload_vddl load_vddl 0 {vddl}

* CLS copy, loaded as in the chain; A is tied to the copy's own VDDL, so that its current counts with the copy's
Xshift vddl x vdd vddl 0 hop_lscls_1
Xload x y load_vdd load_vddl 0 hop_clkinvl_2

* Seed Newton with the held state, which helps the operating point converge on cold silicon
.nodeset v(x)={vdd} v(y)=0

.control
op
print v(x) v(vdd) i(vvdd) v(vddl) i(vvddl)
quit
.endc
.end
