# Run time

The plan's budget is counted in core-minutes on a machine with 2 cores, that is, a stage's wall time times 2. Every figure below names the commit and the command that made it.

## On two cores

Both commits were built and tested at the same time, each in its own clean clone with an empty HOME and pinned to two cores of the 8-core development machine, so that they shared the machine alike: 88e9c39 (before the changes of the issue "Repairs: sign-off run time on two cores") on cores 0 and 1, and 69eba27 on cores 2 and 3. Each stage ran as `taskset -c CORES /usr/bin/time make --no-print-directory environments`, then `make -j2 all`, `make unit` and `signoff run signoff/hop.toml` in the same way. The CPU time is user plus system time of every process that the stage waited for, ngspice runs included.

| Stage | Budget (core-minutes) | 88e9c39 wall (s) | CPU (s) | Core-minutes | 69eba27 wall (s) | CPU (s) | Core-minutes |
|---|---|---|---|---|---|---|---|
| Environments | 4 | 78.0 | 76.5 | 2.6 | 75.6 | 74.2 | 2.5 |
| Build | 4 | 17.0 | 33.3 | 0.6 | 16.7 | 32.6 | 0.6 |
| Unit tests | 4 | 120.5 | 143.6 | 4.0 | 92.2 | 113.2 | 3.1 |
| Sign-off | 60 | 883.4 | 1629.3 | 29.4 | 861.9 | 1613.4 | 28.7 |
| Whole run | 120 | 1099 | | 36.6 | 1047 | | 34.9 |

The two runs printed the same spec values at all 282 points (`spec/values.csv` of each run compared line for line), because no deck of the spec check was changed. Run alone on cores 0 and 1, while lighter work shared the other cores, 88e9c39 took 54 s for the environments, 12 s for the build, 100 s for the unit tests and 793 s for sign-off (26.4 core-minutes). `.ci/run` at 69eba27, run alone under `taskset -c 0,1` in a clean clone while an OpenROAD run used three other cores, printed 56 s, 13 s, 88 s and 902 s. The machine's own load moves these figures by about 15 %.

### Sign-off

The checks of a sign-off run overlap, so their times add up to more than its wall time. In the run of 69eba27 above:

| Check | Wall (s) |
|---|---|
| spec | 756 |
| faults | 105 |
| logic | 65 |
| abutment | 38 |
| drc | 25 |
| lvs, pex, lef and the rest | 11 |

The spec check runs 88 chain runs (60 of them mismatch samples) and 15 ring runs. On one core, copies of single run folders took 7.3 to 8.6 s for a chain transient (slow at VDDL 0.5 V, cold at 0.65 V with and without a mismatch sample, typ at 0.65 V), 1.3 s for the chain's post script with its four leakage operating points (0.2 s each), and 24.8 s for the ring at cold and VDDL 0.65 V (`ngspice -b run.sp` and `python -m hoplib.bench chain` with the run folder's start-up file, timed with `/usr/bin/time` under `taskset -c 7`). That puts about 14 core-minutes in the chain runs and 6 in the rings. The faults check runs the CMLS chain again at its six points of `cmls_faster_low` with the series pmos removed, and LVS with the three layout faults.

### Unit tests

The bench cross-checks (`tests/test_bench_cross.py`) compare chain and ring figures with second calculations, so they simulate. Their runs took 51 s of the unit tests at 88e9c39, measured with `pytest --durations` on two cores. They now run both chain points in one `signoff sim` with two workers, and the ring, which only needs three laps after it closes, from the bench deck cut short at 80 ns with the header and extracted cells of the chain run at the same point. That setup takes 23 s. At typ and VDDL 0.8 V the ring cut short gives stage delays of 536.70 ps (CLS) and 279.44 ps (CMLS), against 537.11 ps and 279.64 ps from the bench's own 250 ns.

## On eight cores

The stage times below were printed by `.ci/run` on a clean clone of commit 5f089f9, run with an empty HOME and CI=true on the 8-core development machine. The build drew every cell from its committed routes.

| Stage | Wall (s) | CPU (s) |
|---|---|---|
| Environments (`make environments`: `.venv` and `.venv-hdl` from the package registry) | 71.5 | 70.0 |
| Build (`make -j8 all`: netlists, layouts, LEF, the abutment array) | 5.2 | 34.9 |
| Unit tests (`make unit`, 591 tests) | 97.8 | 141.8 |
| Sign-off (`signoff run signoff/hop.toml`, spec 306 s and faults 44 s of it) | 351.2 | 2383.1 |
| Whole `.ci/run`, with the apt check | 526 | |

Note that sign-off took 40 minutes of CPU on eight cores against 27 on two. The eight cores of the development machine are virtual, and a run that fills them all gets less work from each.

## Characterisation

`make test` runs the characterisation as a stage of its own, between the build and the unit tests: `make lib` extracts the ten release 1 cells, runs 117 ngspice runs (33 operating points and 84 transients, one for each input slew, cell and corner) on a pool of one worker for each core, and writes the Liberty and the Verilog. The clean-clone CI run at commit 7cee9ce, with an empty HOME and CI=true on the 8-core development machine, printed these stage times. The whole `.ci/run` took 769 s.

| Stage | Wall (s) | CPU (s) |
|---|---|---|
| Environments | 84.4 | 82.8 |
| Build (`make -j8 layout`) | 5.6 | 37.5 |
| Characterisation (`make lib`) | 91.4 | 495.4 |
| Unit tests (666 tests) | 121.7 | 166.3 |
| Sign-off (spec 399 s of it) | 465.7 | 2516.4 |

On two cores, `.ci/run` in a clean clone of commit 13bf7ec under `taskset -c 0,1`, with an empty HOME and CI=true, printed 113.7 s for the environments, 19.1 s for the build and 284.0 s of wall time and 519.6 s of CPU time for the characterisation, which is 9.5 core-minutes against its budget of 20. A `make lib` of 90 s on all eight cores ran during part of that stage, so the figure is an upper bound. The run stopped in its unit tests, because the search fixture was stale, so it printed no sign-off time.

## Studies and routing

The search bench of the sizing study (`hoplib/stage.py`, one chain stage) takes about 3 s a run on one core. `make search-fixture` took about 2 minutes on 4 workers, and `make search-table` 1.7 minutes on 5 workers, as `results/search_vs_chain.md` records.

The shifter sizing searches of the Figure 10 study (`study/size_shifters.py`) took 65.3 minutes (both cells, 13200 simulations on 6 workers, bare schematic), 20.1 minutes (both cells, 30 random candidates and 40 generations each, with the drawn wiring, on 7 workers) and 10.7 minutes (the CLS alone, the same budget), as `results/sizing.md` records for the last.

Without committed routes, or after a change to a stick, a schematic or the generator, the router runs again. At commit 81ccd19 the reworked shifters routed from scratch in 1.3 s (CLS) and 1.2 s (CMLS) on one core (`.venv/bin/python -m hoplib.layout cells/NAME/stick.txt build/views/spice/NAME.spice OUT.gds --write-routes OUT.txt`, timed with `/usr/bin/time`), and gave back the committed routes line for line. Before the rework, at commit 96b5bc9, routing each shifter took:

| Cell | Routing (s) |
|---|---|
| hop_lscls_1 | 8.3 |
| hop_lscmls_1 | 252.7 |

Both runs gave back the committed routes line for line.

For commit a03d7b4, `make routes` routed the tap, the CLS and the CMLS again because the template had changed. It took 7.9 minutes of wall time in one process, while other simulations shared the machine, and gave back the committed routes with only their input digests changed.

For commit d07216e, `make routes` routed every cell again because the generator had changed (an empty stick takes no room, and a one-site cell gets a wider strap). It took 8.7 minutes of wall time, almost all of it the CMLS, while a DRC run shared the machine. The new cells route in seconds: hop_clkbuf_8 took 2.4 s and hop_clkinvl_2 1.0 s on one core.

For commit 7cff55f, `make -j8 routes` routed every cell again because the generator had changed (a strap that runs edge to edge is judged in the row, and contacts beside a stick's own via are dropped). It took 8.1 minutes of wall time, almost all of it the CMLS on one core.

For commits 1416bf5, 08794ee and c4c7dcd, the shifters were routed again at the sizes of each search, several site counts at once on separate cores. The CLS routed at 19 sites in under a minute each time, and 18 sites were refused as too narrow for its columns. The CMLS of the first search routed at 24 sites, and the router gave up after its 60 rounds at 22 and 23. The CMLS of the second search routed at 23 sites in about 14 minutes, and the router gave up at 22 and 24.
