# Run time

The stage times below were printed by `.ci/run` on a clean clone of commit 2c4049d, run with an empty HOME on the 8-core development machine. The build drew both shifters from their committed routes.

| Stage | Time (s) |
|---|---|
| Environments (apt check, `.venv` and `.venv-hdl` from the package registry) | 26 |
| Build (`make -j8 all`: netlists, layouts, LEF) | 2 |
| Unit tests (`make unit`, 65 tests) | 10 |
| Sign-off (`signoff run signoff/hop.toml`) | 8 |
| Whole `.ci/run` | 46 |

Without committed routes, or after a change to a stick, a schematic or the generator, the router runs again. Routing each cell from scratch on one core (`.venv/bin/python -m hoplib.layout cells/NAME/stick.txt build/views/spice/NAME.spice OUT.gds --write-routes OUT.txt`, at commit 96b5bc9) took:

| Cell | Routing (s) |
|---|---|
| hop_lscls_1 | 8.3 |
| hop_lscmls_1 | 252.7 |

Both runs gave back the committed routes line for line.
