* hop chain bench: CLS and CMLS chains of eight shifter and hop_clkinvl_2 stages at 100 MHz
* Leakage comes from benches/chain_leak_*.sp, which the post script runs as operating points.

* Supplies: each chain's shifters have their own, so that their current is theirs alone.
* They ramp up in 1 ns from 0 V, because the operating point of a chain at full supply does not always
* converge on cold silicon at 1.32 V.
Vvdd vdd 0 PWL(0 0 1n {vdd})
Vvddi vddi 0 PWL(0 0 1n {vddl})

Vcls_vdd cls_vdd 0 PWL(0 0 1n {vdd})
Vcls_vddl cls_vddl 0 PWL(0 0 1n {vddl})
Vcmls_vdd cmls_vdd 0 PWL(0 0 1n {vdd})
Vcmls_vddl cmls_vddl 0 PWL(0 0 1n {vddl})

* Clock at VDD level, shaped by a clock inverter as in the chain
Vclk clk 0 PULSE(0 {vdd} 2n 50p 50p 4.95n 10n)
Xcls_drive clk cls_a1 vdd vddi 0 hop_clkinvl_2
Xcmls_drive clk cmls_a1 vdd vddi 0 hop_clkinvl_2

* CLS chain, with one more shifter as the last inverter's load
Xcls_shift1 cls_a1 cls_x1 cls_vdd cls_vddl 0 hop_lscls_1
Xcls_invert1 cls_x1 cls_a2 vdd vddi 0 hop_clkinvl_2
Xcls_shift2 cls_a2 cls_x2 cls_vdd cls_vddl 0 hop_lscls_1
Xcls_invert2 cls_x2 cls_a3 vdd vddi 0 hop_clkinvl_2
Xcls_shift3 cls_a3 cls_x3 cls_vdd cls_vddl 0 hop_lscls_1
Xcls_invert3 cls_x3 cls_a4 vdd vddi 0 hop_clkinvl_2
Xcls_shift4 cls_a4 cls_x4 cls_vdd cls_vddl 0 hop_lscls_1
Xcls_invert4 cls_x4 cls_a5 vdd vddi 0 hop_clkinvl_2
Xcls_shift5 cls_a5 cls_x5 cls_vdd cls_vddl 0 hop_lscls_1
Xcls_invert5 cls_x5 cls_a6 vdd vddi 0 hop_clkinvl_2
Xcls_shift6 cls_a6 cls_x6 cls_vdd cls_vddl 0 hop_lscls_1
Xcls_invert6 cls_x6 cls_a7 vdd vddi 0 hop_clkinvl_2
Xcls_shift7 cls_a7 cls_x7 cls_vdd cls_vddl 0 hop_lscls_1
Xcls_invert7 cls_x7 cls_a8 vdd vddi 0 hop_clkinvl_2
Xcls_shift8 cls_a8 cls_x8 cls_vdd cls_vddl 0 hop_lscls_1
Xcls_invert8 cls_x8 cls_a9 vdd vddi 0 hop_clkinvl_2
Xcls_end cls_a9 cls_xend vdd vddi 0 hop_lscls_1

* CMLS chain, with one more shifter as the last inverter's load
Xcmls_shift1 cmls_a1 cmls_x1 cmls_vdd cmls_vddl 0 hop_lscmls_1
Xcmls_invert1 cmls_x1 cmls_a2 vdd vddi 0 hop_clkinvl_2
Xcmls_shift2 cmls_a2 cmls_x2 cmls_vdd cmls_vddl 0 hop_lscmls_1
Xcmls_invert2 cmls_x2 cmls_a3 vdd vddi 0 hop_clkinvl_2
Xcmls_shift3 cmls_a3 cmls_x3 cmls_vdd cmls_vddl 0 hop_lscmls_1
Xcmls_invert3 cmls_x3 cmls_a4 vdd vddi 0 hop_clkinvl_2
Xcmls_shift4 cmls_a4 cmls_x4 cmls_vdd cmls_vddl 0 hop_lscmls_1
Xcmls_invert4 cmls_x4 cmls_a5 vdd vddi 0 hop_clkinvl_2
Xcmls_shift5 cmls_a5 cmls_x5 cmls_vdd cmls_vddl 0 hop_lscmls_1
Xcmls_invert5 cmls_x5 cmls_a6 vdd vddi 0 hop_clkinvl_2
Xcmls_shift6 cmls_a6 cmls_x6 cmls_vdd cmls_vddl 0 hop_lscmls_1
Xcmls_invert6 cmls_x6 cmls_a7 vdd vddi 0 hop_clkinvl_2
Xcmls_shift7 cmls_a7 cmls_x7 cmls_vdd cmls_vddl 0 hop_lscmls_1
Xcmls_invert7 cmls_x7 cmls_a8 vdd vddi 0 hop_clkinvl_2
Xcmls_shift8 cmls_a8 cmls_x8 cmls_vdd cmls_vddl 0 hop_lscmls_1
Xcmls_invert8 cmls_x8 cmls_a9 vdd vddi 0 hop_clkinvl_2
Xcmls_end cmls_a9 cmls_xend vdd vddi 0 hop_lscmls_1

.control
set wr_vecnames
set wr_singlescale
option numdgt=9
tran 40p 52n
wrdata chain.txt v(cls_a1) v(cls_a2) v(cls_a3) v(cls_a4) v(cls_a5) v(cls_a6) v(cls_a7) v(cls_a8) v(cls_a9) v(cls_x1) v(cls_x2) v(cls_x3) v(cls_x4) v(cls_x5) v(cls_x6) v(cls_x7) v(cls_x8) v(cls_vdd) i(vcls_vdd) v(cls_vddl) i(vcls_vddl) v(cmls_a1) v(cmls_a2) v(cmls_a3) v(cmls_a4) v(cmls_a5) v(cmls_a6) v(cmls_a7) v(cmls_a8) v(cmls_a9) v(cmls_x1) v(cmls_x2) v(cmls_x3) v(cmls_x4) v(cmls_x5) v(cmls_x6) v(cmls_x7) v(cmls_x8) v(cmls_vdd) i(vcmls_vdd) v(cmls_vddl) i(vcmls_vddl)
quit
.endc
.end
