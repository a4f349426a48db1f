# Rework attempts

## The leakage row

The row `cmls_leak` holds the CMLS's leakage to at most the CLS's, in each held state, at VDDL 0.70 and 1.2 V on every corner. Three designs of the reworked CMLS were run against it. None met it, and the pull-up that came nearest broke the skew row at five of its six points.

| Attempt | Commit | CMLS core | Leakage ratio, worst | Where | Other rows |
|---|---|---|---|---|---|
| 1 | 17c50ef | series pmos on both sides, the one on q's side gated by A's complement from a VDDL inverter | 2.26 | slow, VDDL 1.2 V, A high | energy ratio 1.04 to 1.17 at every point |
| 2 | 6ffeedb | one series pmos, qb's pull-up at the least width (mp1 and mp3 0.15 um) | 1.057 | slow, VDDL 0.65 V, A high | skew -303 ps at slow and VDDL 0.70 V, and over 50 ps at four more points; typical delay 377 ps |
| 3 | 5039028 | one series pmos, mp1 0.40 and mp3 0.43 um (the committed cell) | 1.73 | slow, VDDL 0.70 V, A high | skew -75.7 ps at slow and VDDL 0.70 V; every delay, ratio and energy row met |

With A low, the second attempt stays at 0.75 to 1.00 times the CLS at VDDL 0.65 and 0.70 V. The third, whose nmos are as wide as the CLS's, comes to 1.005 to 1.08 on typical and slow silicon and 1.22 on cold silicon, where the gate current of its conducting pmos adds. With A high, qb is low and the CMLS's qb pull-up leaks through mp1 and the series pmos mp3. The CLS's pull-up there is a 0.15/0.6 um pmos. On hot silicon a short pmos leaks about 390 pA per um of width against about 206 pA for one 0.6 um long, with gate at source and 1.08 V across it, and the series pmos hardly stacks, because its gate sits at VDDL, only 0.38 V below VDD. So even two pmos of the least width leak more than the CLS's single long one.

### How each figure was made

- Attempt 1: the sizing study at 17c50ef's sizes, on the stage bench with the leakage decks of the chain (`.venv-hdl/bin/python study/size_shifters.py --committed`, its `results/committed_points.md` at commit be63539).
- Attempt 2: the cell drawn and extracted at 6ffeedb (branch attempt-narrow-pullup), then `signoff sim signoff/hop.toml chain --corner C --samples 0 --at vddl=0.65,0.7 -j 2` for C in typ, slow and cold. That run gives the leakage ratio at VDDL 0.65 and 0.70 V and the VDD 1.32 V points, not at 1.2 V.
- Attempt 3: `signoff run signoff/hop.toml` at 5039028.
- The off currents per um: one kit pmos, 1 um wide, at ss and 125 C, with gate and source at 1.08 V and drain at 0 V, as an ngspice operating point. This deck was run once and is not kept.

## The mismatch rows on cold silicon at VDD 1.32 V

The rows `cls_mismatch_high_vdd` and `cmls_mismatch_high_vdd` hold each shifter's swing over 20 mismatch samples on cold silicon at VDD 1.32 V and VDDL 0.65 V. In the committed cells (2339877) sample 16 of the CMLS and samples 8 and 7 of the CLS stop. Once X is high, q's pull-down, mn2 in series with A's driver, loses to mp2 for good, and X stays high in every later cycle. Four changes that strengthen the pull-down against mp2 were drawn on branches of their own, and two more widen the shared output pmos on top of the second. Their schematics and sticks are kept as patches against 2339877 in `results/mismatch_attempts`, and `make` routes both shifters again after `git apply`. Each passes DRC, LVS and abutment, and each lets all 20 samples of both shifters switch. Each also breaks another gated row, so the committed cells stay.

| Attempt | Branch, commit | Change | Sites, CLS and CMLS | Worst swing in mismatch, CLS and CMLS (%) | Slowest sample, CLS and CMLS (ps) | CMLS delay, typ, VDDL 0.65 V (ps) | CMLS skew at VDDL 0.65 and 0.70 V: typ, slow, cold (ps) | Row broken |
|---|---|---|---|---|---|---|---|---|
| committed | main, 2339877 | none | 10, 10 | -15.1, -0.2 | 3049, 2147 | 348.6 | +43, -7; -14, -76; +33, -4 | |
| 1 | attempt-mismatch-mp2-long, 17cea62 | mp2 0.15/1.7 um in both | 11, 11 | 99.5, 99.97 | 1901, 1145 | 365.4 | +44, -21; -24, -94; +170, +9 | cmls_delay_typ, cmls_skew |
| 2 | attempt-mismatch-mn2-double, abe79a6 | mn2 in two fingers in both, q between them | 11, 11 | 99.96, 99.88 | 1461, 863 | 326.6 | +98, +19; +40, -38; +331, +92 | cmls_skew |
| 3 | attempt-mismatch-mn2-double-q-shared, f294e59 | as 2, with A between the fingers | 11, 11 | 99.96, 99.97 | 1493, 868 | 327.0 | +87, +8; +21, -51; +280, +64 | cmls_skew |
| 4 | attempt-mismatch-input-pair-double, add47ea | mn1 and mn2 in two fingers each, in both | 12, 11 | 99.95, 99.99 | 1247, 827 | 332.5 | +35, -35; -43, -115; +233, +7 | cmls_skew |
| 5 | attempt-mismatch-mn2-double-mo-p-025, 0394756 | as 2, with mo_p 0.25 um | 11, 11 | 99.96, 99.91 | 1539, 857 | 326.7 | +97, +14; +24, -55; +329, +87 | cmls_skew |
| 6 | attempt-mismatch-mn2-double-mo-p-035, fb29ee6 | as 2, with mo_p 0.35 um | 11, 11 | 99.90, 99.96 | 1511, 980 | 315.4 | +73, -4; -2, -78; +287, +62 | cmls_skew |

The edges of the CMLS balance on cold silicon at VDDL 0.65 V only while q's fall waits on that fight. The rise there is set by A's slow rise from its VDDL driver and by mn1's 0.10 V of overdrive, and it stays between 846 and 903 ps in every attempt. A wider mn1 (attempt 4) loads A as much as it helps. Each change that lets the weakest sample win the fight speeds the fall there by 105 to 280 ps, while the skew row leaves 17 ps of room (+33 against 50 ps). A longer mp2 (attempt 1) also loads qb with its gate, which slows both edges on typical silicon. A wider mo_p (attempts 5 and 6) lets X rise earlier in qb's fall, but takes the rise on cold silicon at VDDL 0.65 V only from 889 to 846 ps, because qb's fall itself is slow there. At VDDL 1.2 V on cold silicon it lowers the CMLS's overshoot from 10.2 to 8.9 and 9.6 % of VDD, read at the chain's 40 ps step, on which that figure depends, while the CLS stays at 12.6 and 11.5 %.

Attempt 2 with its CLS alone, beside the committed CMLS, was not drawn as a pair. The chain bench runs each shifter's chain on its own supplies, so its ratios follow from the two runs. The CMLS's sample 16 still stops, and on cold silicon at VDDL 0.65 V the delay ratio goes from 0.698 to 0.791 against its bound of 0.8 and the energy ratio from 0.803 to 0.865.

Both cells are also held back by their driver. On the extracted cells of attempt 1, `study/lane_drive.py` finds both shifters following a lane driver at VDD 1.08 V on cold silicon (falls of 3989 ps for the CLS and 3211 ps for the CMLS), but both stay stuck at VDD 1.32 V. Attempt 2 frees neither.

### How each figure was made

- The chain figures: `signoff sim signoff/hop.toml chain --corner C --samples 0 --at vddl=0.65,0.7` for C in typ, slow and cold, and `signoff sim signoff/hop.toml chain --corner cold --samples 20 --at vdd=1.32 --at vddl=0.65`, each with `-j` between 2 and 4, in a worktree of each attempt, with VDDL 1.2 V added for attempts 5 and 6. The runs were made before the commit, which added only the routes that the run's layout was drawn from and a comment line, and the netlists written again from the commit are the same, byte for byte. The committed cells were run the same way in a worktree at 2339877, and their figures at VDDL 1.2 V are from `signoff run signoff/hop.toml --only spec` at 2339877. The worst swing and the slowest switching sample are taken over the 20 samples' `post.log`, and the rest from the run without mismatch.
- The checks: `signoff run signoff/hop.toml --only drc,lvs,abutment` on each branch, with its own LEF.
- The lane driver: `signoff extract signoff/hop.toml hop_lscls_1 hop_lscmls_1 hop_clkinvl_2` and `.venv/bin/python study/lane_drive.py --jobs 4` in the worktrees of attempts 1 and 2.
