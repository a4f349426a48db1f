* hop ring bench: CLS and CMLS rings of nine shifter and hop_clkinvl_2 stages

* Supplies
Vvdd vdd 0 PWL(0 0 1n {vdd})
Vvddl vddl 0 PWL(0 0 1n {vddl})
Vcls_vddl cls_vddl 0 PWL(0 0 1n {vddl})
Vcmls_vddl cmls_vddl 0 PWL(0 0 1n {vddl})

* CLS ring
Xcls_shift1 cls_a1 cls_x1 vdd cls_vddl 0 hop_lscls_1
Xcls_invert1 cls_x1 cls_a2 vdd vddl 0 hop_clkinvl_2
Xcls_shift2 cls_a2 cls_x2 vdd cls_vddl 0 hop_lscls_1
Xcls_invert2 cls_x2 cls_a3 vdd vddl 0 hop_clkinvl_2
Xcls_shift3 cls_a3 cls_x3 vdd cls_vddl 0 hop_lscls_1
Xcls_invert3 cls_x3 cls_a4 vdd vddl 0 hop_clkinvl_2
Xcls_shift4 cls_a4 cls_x4 vdd cls_vddl 0 hop_lscls_1
Xcls_invert4 cls_x4 cls_a5 vdd vddl 0 hop_clkinvl_2
Xcls_shift5 cls_a5 cls_x5 vdd cls_vddl 0 hop_lscls_1
Xcls_invert5 cls_x5 cls_a6 vdd vddl 0 hop_clkinvl_2
Xcls_shift6 cls_a6 cls_x6 vdd cls_vddl 0 hop_lscls_1
Xcls_invert6 cls_x6 cls_a7 vdd vddl 0 hop_clkinvl_2
Xcls_shift7 cls_a7 cls_x7 vdd cls_vddl 0 hop_lscls_1
Xcls_invert7 cls_x7 cls_a8 vdd vddl 0 hop_clkinvl_2
Xcls_shift8 cls_a8 cls_x8 vdd cls_vddl 0 hop_lscls_1
Xcls_invert8 cls_x8 cls_a9 vdd vddl 0 hop_clkinvl_2
Xcls_shift9 cls_a9 cls_x9 vdd cls_vddl 0 hop_lscls_1
Xcls_invert9 cls_x9 cls_a10 vdd vddl 0 hop_clkinvl_2
Scls_close cls_a10 cls_a1 start 0 close
Scls_hold cls_a1 0 start 0 hold

* CMLS ring
Xcmls_shift1 cmls_a1 cmls_x1 vdd cmls_vddl 0 hop_lscmls_1
Xcmls_invert1 cmls_x1 cmls_a2 vdd vddl 0 hop_clkinvl_2
Xcmls_shift2 cmls_a2 cmls_x2 vdd cmls_vddl 0 hop_lscmls_1
Xcmls_invert2 cmls_x2 cmls_a3 vdd vddl 0 hop_clkinvl_2
Xcmls_shift3 cmls_a3 cmls_x3 vdd cmls_vddl 0 hop_lscmls_1
Xcmls_invert3 cmls_x3 cmls_a4 vdd vddl 0 hop_clkinvl_2
Xcmls_shift4 cmls_a4 cmls_x4 vdd cmls_vddl 0 hop_lscmls_1
Xcmls_invert4 cmls_x4 cmls_a5 vdd vddl 0 hop_clkinvl_2
Xcmls_shift5 cmls_a5 cmls_x5 vdd cmls_vddl 0 hop_lscmls_1
Xcmls_invert5 cmls_x5 cmls_a6 vdd vddl 0 hop_clkinvl_2
Xcmls_shift6 cmls_a6 cmls_x6 vdd cmls_vddl 0 hop_lscmls_1
Xcmls_invert6 cmls_x6 cmls_a7 vdd vddl 0 hop_clkinvl_2
Xcmls_shift7 cmls_a7 cmls_x7 vdd cmls_vddl 0 hop_lscmls_1
Xcmls_invert7 cmls_x7 cmls_a8 vdd vddl 0 hop_clkinvl_2
Xcmls_shift8 cmls_a8 cmls_x8 vdd cmls_vddl 0 hop_lscmls_1
Xcmls_invert8 cmls_x8 cmls_a9 vdd vddl 0 hop_clkinvl_2
Xcmls_shift9 cmls_a9 cmls_x9 vdd cmls_vddl 0 hop_lscmls_1
Xcmls_invert9 cmls_x9 cmls_a10 vdd vddl 0 hop_clkinvl_2
Scmls_close cmls_a10 cmls_a1 start 0 close
Scmls_hold cmls_a1 0 start 0 hold

* Ramp the supplies up in 1 ns, hold the first node low while the open chain settles, and close both
* rings at 30 ns, so that a single edge runs round each.
* A ring's own operating point does not converge on cold silicon, and starting it from all nodes at 0 V
* sets several edges running round it at once.
Vstart start 0 PWL(0 0 30n 0 30.01n 1)
.model close sw vt=0.5 vh=0.1 ron=1 roff=1e12
.model hold sw vt=0.5 vh=0.1 ron=1e12 roff=1

.control
set wr_vecnames
set wr_singlescale
option numdgt=9
tran 50p 250n
wrdata ring.txt v(cls_a1) v(cmls_a1) v(cls_vddl) v(cmls_vddl)
quit
.endc
.end
