# Run time

The stage times below were printed by `.ci/run` on a clean clone of commit dd3c812, run with an empty HOME on the 8-core development machine. The build drew every cell from its committed routes.

| Stage | Time (s) |
|---|---|
| Environments (`make environments`: `.venv` and `.venv-hdl` from the package registry) | 51 |
| Build (`make -j8 all`: netlists, layouts, LEF) | 4 |
| Unit tests (`make unit`, 108 tests) | 26 |
| Sign-off (`signoff run signoff/hop.toml`) | 14 |
| Whole `.ci/run`, with the apt check | 95 |

Without committed routes, or after a change to a stick, a schematic or the generator, the router runs again. Routing each cell from scratch on one core (`.venv/bin/python -m hoplib.layout cells/NAME/stick.txt build/views/spice/NAME.spice OUT.gds --write-routes OUT.txt`, at commit 96b5bc9) took:

| Cell | Routing (s) |
|---|---|
| hop_lscls_1 | 8.3 |
| hop_lscmls_1 | 252.7 |

Both runs gave back the committed routes line for line.

For commit a03d7b4, `make routes` routed the tap, the CLS and the CMLS again because the template had changed. It took 7.9 minutes of wall time in one process, while other simulations shared the machine, and gave back the committed routes with only their input digests changed.
