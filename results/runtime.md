# Run time

The stage times below were printed by `.ci/run` on a clean clone of commit b5b0973, run with an empty HOME on the 8-core development machine. The build drew every cell from its committed routes.

| Stage | Time (s) |
|---|---|
| Environments (`make environments`: `.venv` and `.venv-hdl` from the package registry) | 48 |
| Build (`make -j8 all`: netlists, layouts, LEF, the abutment array) | 4 |
| Unit tests (`make unit`, 199 tests) | 33 |
| Sign-off (`signoff run signoff/hop.toml`) | 31 |
| Whole `.ci/run`, with the apt check | 116 |

Without committed routes, or after a change to a stick, a schematic or the generator, the router runs again. Routing each cell from scratch on one core (`.venv/bin/python -m hoplib.layout cells/NAME/stick.txt build/views/spice/NAME.spice OUT.gds --write-routes OUT.txt`, at commit 96b5bc9) took:

| Cell | Routing (s) |
|---|---|
| hop_lscls_1 | 8.3 |
| hop_lscmls_1 | 252.7 |

Both runs gave back the committed routes line for line.

For commit a03d7b4, `make routes` routed the tap, the CLS and the CMLS again because the template had changed. It took 7.9 minutes of wall time in one process, while other simulations shared the machine, and gave back the committed routes with only their input digests changed.

For commit d07216e, `make routes` routed every cell again because the generator had changed (an empty stick takes no room, and a one-site cell gets a wider strap). It took 8.7 minutes of wall time, almost all of it the CMLS, while a DRC run shared the machine. The new cells route in seconds: hop_clkbuf_8 took 2.4 s and hop_clkinvl_2 1.0 s on one core.

For commit 7cff55f, `make -j8 routes` routed every cell again because the generator had changed (a strap that runs edge to edge is judged in the row, and contacts beside a stick's own via are dropped). It took 8.1 minutes of wall time, almost all of it the CMLS on one core.
