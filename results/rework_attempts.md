# Attempts at the leakage row

The row `cmls_leak` holds the CMLS's leakage to at most the CLS's, in each held state, at VDDL 0.70 and 1.2 V on every corner. Three designs of the reworked CMLS were run against it. None met it, and the pull-up that came nearest broke the skew row at five of its six points.

| Attempt | Commit | CMLS core | Leakage ratio, worst | Where | Other rows |
|---|---|---|---|---|---|
| 1 | 17c50ef | series pmos on both sides, the one on q's side gated by A's complement from a VDDL inverter | 2.26 | slow, VDDL 1.2 V, A high | energy ratio 1.04 to 1.17 at every point |
| 2 | 6ffeedb | one series pmos, qb's pull-up at the least width (mp1 and mp3 0.15 um) | 1.057 | slow, VDDL 0.65 V, A high | skew -303 ps at slow and VDDL 0.70 V, and over 50 ps at four more points; typical delay 377 ps |
| 3 | 5039028 | one series pmos, mp1 0.40 and mp3 0.43 um (the committed cell) | 1.73 | slow, VDDL 0.70 V, A high | skew -75.7 ps at slow and VDDL 0.70 V; every delay, ratio and energy row met |

With A low, the second attempt stays at 0.75 to 1.00 times the CLS at VDDL 0.65 and 0.70 V. The third, whose nmos are as wide as the CLS's, comes to 1.005 to 1.08 on typical and slow silicon and 1.22 on cold silicon, where the gate current of its conducting pmos adds. With A high, qb is low and the CMLS's qb pull-up leaks through mp1 and the series pmos mp3. The CLS's pull-up there is a 0.15/0.6 um pmos. On hot silicon a short pmos leaks about 390 pA per um of width against about 206 pA for one 0.6 um long, with gate at source and 1.08 V across it, and the series pmos hardly stacks, because its gate sits at VDDL, only 0.38 V below VDD. So even two pmos of the least width leak more than the CLS's single long one.

## How each figure was made

- Attempt 1: the sizing study at 17c50ef's sizes, on the stage bench with the leakage decks of the chain (`.venv-hdl/bin/python study/size_shifters.py --committed`, its `results/committed_points.md` at commit be63539).
- Attempt 2: the cell drawn and extracted at 6ffeedb (branch attempt-narrow-pullup), then `signoff sim signoff/hop.toml chain --corner C --samples 0 --at vddl=0.65,0.7 -j 2` for C in typ, slow and cold. That run gives the leakage ratio at VDDL 0.65 and 0.70 V and the VDD 1.32 V points, not at 1.2 V.
- Attempt 3: `signoff run signoff/hop.toml` at 5039028.
- The off currents per um: one kit pmos, 1 um wide, at ss and 125 C, with gate and source at 1.08 V and drain at 0 V, as an ngspice operating point. This deck was run once and is not kept.
