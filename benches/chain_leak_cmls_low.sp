* hop chain bench, leakage: hop_lscmls_1 held with A low, loaded by hop_clkinvl_2, as an operating point

* Supplies of the CMLS copy, and of its load
Vvdd vdd 0 {vdd}
Vvddl vddl 0 {vddl}
Vload_vdd load_vdd 0 {vdd}
Vload_vddl load_vddl 0 {vddl}

* CMLS copy, loaded as in the chain; A is tied to VSS
Xshift 0 x vdd vddl 0 hop_lscmls_1
Xload x y load_vdd load_vddl 0 hop_clkinvl_2

* Seed Newton with the held state, which helps the operating point converge on cold silicon
.nodeset v(x)=0 v(y)={vddl}

.control
op
print v(x) v(vdd) i(vvdd) v(vddl) i(vvddl)
quit
.endc
.end
