# Run time

The stage times below were printed by `.ci/run` on a clean clone of commit 81ccd19, run with an empty HOME on the 8-core development machine. The build drew every cell from its committed routes.

| Stage | Time (s) |
|---|---|
| Environments (`make environments`: `.venv` and `.venv-hdl` from the package registry) | 71 |
| Build (`make -j8 all`: netlists, layouts, LEF, the abutment array) | 5 |
| Unit tests (`make unit`, 565 tests, with the bench cross-checks' three `signoff sim` runs and the search bench's runs against its fixture) | 131 |
| Sign-off (`signoff run signoff/hop.toml`) | 290 |
| Whole `.ci/run`, with the apt check | 497 |

In that sign-off run the spec check took 246 s on 8 workers for 88 chain runs (60 of them mismatch samples) and 15 ring runs, and the faults check 43 s. Each chain run's post script also runs four leakage operating points, one for each held copy. The reworked shifters have six and seven devices, against fifteen and seventeen before, and at 784457f the spec check had taken 656 s. The spec check's 246 s on 8 workers bound the benches' use at 33 core-minutes. Whether the whole sign-off stays within the plan's 60 minutes on 2 cores has not been run.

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
