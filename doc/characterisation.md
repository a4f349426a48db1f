# Characterisation

The Liberty views of hop are written by the project's own characteriser, `hoplib/characterise.py`. It simulates each cell's extracted netlist from `build/extracted`, the netlist that `signoff extract` writes and signoff's arcs check simulates again, with the kit's models at the typ, slow and cold corners of the locked specification. It writes `hop_typ.lib`, `hop_slow.lib` and `hop_cold.lib` to `build/views/lib`, and `hoplib/verilog.py` then writes the Verilog models with their `specify` delays read from those three files.

```sh
make lib
make views
```

`make lib` extracts the cells, characterises them and writes the Verilog. `make views` copies the result over the committed views in `views/lib` and `views/verilog`, and signoff's rebuilt check holds the two alike within 1 % or 0.5 ps.

## Cell descriptions

Each cell has a file `cells/NAME/liberty.toml` that gives every signal pin its supply and every output its function, in Liberty's syntax. The pin directions come from the `*.PININFO` line of the schematic, and a pin that the file and the schematic do not both have stops the characteriser.

| Key | Meaning |
|---|---|
| `[pins.NAME] supply` | the rail that the pin swings to, `VDD` or `VDDL` |
| `[pins.NAME] function` | an output's function of the input (`A`, `!A`, `1` or `0`) |
| `[pins.NAME] max_capacitance_ff` | an output's largest load, which defaults to the last load point |
| `[pins.NAME] also_held_at` | a second rail at which an input is held high for leakage (see below) |
| `[tables] load_ff` | the seven load points of the cell's tables |
| `[tables] window_ns` | the time after an input edge within which the output must settle |
| `[held]` | inner nodes and their levels as a function of the input, given to the operating points as a nodeset |
| `filler`, `tap` | physical cells, written with `dont_use` and `dont_touch` and no pins |

The input slews are the same for every cell: 0.01, 0.03, 0.06, 0.12, 0.25, 0.5 and 1 ns, from 20 to 80 % of the input's swing. The load points follow the cell's drive.

| Cell | Loads (fF) | Largest load (pF) |
|---|---|---|
| hop_lscls_1, hop_lscmls_1, hop_clkinvl_2 | 0.5, 1, 2, 4, 8, 16, 32 | 0.032 |
| hop_clkbuf_8 | 2, 5, 10, 20, 50, 120, 300 | 0.3 |

hop_clkbuf_8's output current crosses one 0.20 um Metal2 trunk, whose limit in the kit's rules is 0.40 mA. At 1 GHz and VDD 1.32 V, 0.3 pF draws 0.40 mA, so its `max_capacitance` is 0.3 pF.

## What is measured

Every run is one ngspice process on one thread in its own folder under `build/runs/char/CORNER/CELL`, and a pool of one worker for each core runs them.

| Figure | How it is taken |
|---|---|
| Delay | from the input at half its own rail (VDDL/2 for a VDDL input) to the output at half its rail, the output's last crossing in the window |
| Transition | the output's 20 to 80 % time |
| Internal energy | energy drawn from the cell's VDD and VDDL over the window, less leakage times the window, less C V² of the load where the edge charges it |
| Pin capacitance | charge that the input's source moves over the window, over the input's swing, at the smallest load and the 0.12 ns slew, for each input edge |
| Leakage | power of every source of one held copy (VDD, VDDL and the input's source), from an operating point |

Each input slew takes one transient, which carries a copy of the cell for each load point and each input edge, 14 copies in all. Every copy starts from its held state at its own operating point, with a nodeset of its output and the inner nodes of `[held]`, and its input moves once on a straight ramp at 1 ns. A copy that falls shortly after it rose would start with q still settling on cold silicon, which made a CMLS fall 25 ps faster than the settled one. Each held state takes one operating point of one copy, because several copies in one operating point did not converge on cold silicon in the chain bench. An operating point is refused where ngspice fell back to its transient operating point or a stepping failed, where the output is more than 10 % of its rail from the level that its input asks for, or where the copy draws less than nothing.

The input of the shifters carries q's discharge current. When A falls, mn2 pulls q down into A's driver, so A's fall capacitance counts q's charge. At cold, the CMLS's A has a fall capacitance of 15.7 fF against 6.0 fF rising (`views/lib/hop_cold.lib`). A driving cell's delay is therefore taken with the load that each edge really moves, while the shifter's own tables take a straight ramp on A, as signoff's arcs check does.

The maximum time step is 5 ps.

### Leakage with A at VDD

hop_clkinvl_2 takes its input from VDDL or from VDD, and in the chain a shifter's X drives it at VDD. Its tables take A between 0 and VDDL, so driven from VDD its Y falls faster than they say, while its rise is no faster. Liberty gives one leakage figure for each logic state, and signoff drives A to VDDL, so the state `A` is taken with A at VDDL. The file `cells/hop_clkinvl_2/liberty.toml` sets `also_held_at = "VDD"`, so the characteriser also holds A at VDD and writes that figure as the cell attribute `hop_leakage_input_high_at_vdd`, which the Liberty defines in its header.

## Liberty

The Liberty header has a `voltage_map` for VDD, VDDL and VSS with the corner's supplies, and thresholds of 50 % for delays and 20 and 80 % for transitions. Every cell has the pg_pins VDD and VDDL (`primary_power`, with `std_cell_main_rail` on VDD) and VSS (`primary_ground`), and every signal pin names its `related_power_pin` and `related_ground_pin`. A cell whose input and output lie on different rails is marked with `is_level_shifter`, `level_shifter_type : LH`, `level_shifter_data_pin` on A and the two rails' ranges as `input_voltage_range` and `output_voltage_range`. The area is taken from the built LEF.

## Verilog

`hoplib/verilog.py` reads the three Liberty files with liberty-parser and writes `views/verilog/NAME.v`: the cell's function from `cells/NAME/function.v`, with a `specify` path for each arc. Each path's delay is the table entry at the fourth slew (0.12 ns) and the fourth load, written as minimum, typical and maximum over the corners, with the typ corner as typical.

## Accuracy

signoff's arcs check simulates each table again at grid points and at its sharp bends, with its own straight ramp, and holds every delay and transition within 5 % or 2 ps. In the sign-off run of the clean clone at commit 7cee9ce, all 108 items of the check passed at the three corners. The largest difference of a delay or a transition was 3.8 ps, on hop_clkinvl_2's fall at cold (778.8 ps in the table against 782.6 ps), and the largest relative one 0.47 ps on a transition of 14.6 ps. Leakage agreed to four digits in every state, and each arc's rise plus fall energy within 3.8 %.

A timing tool adds the delay of a driving cell, taken at the load that A presents, to the shifter's own, taken at the slope that the driver gives. `study/sta_path.py` times the lane clock path (hop_clkinvl_2 with a VDDL input, a shifter and hop_clkbuf_8 into 50 fF) with OpenSTA and with ngspice on the extracted cells, and writes `results/sta_path.md`. Over the path, OpenSTA lies within 6.2 % of ngspice at typ and slow. Inside it, the inverter's fall into A is overstated about twice, because mn2 starts to pass q's charge only once A has fallen a threshold below VDDL, after its half rail, and the shifter's fall is understated by up to 13 %. At cold and VDDL 0.65 V, where a lane driver leaves both shifters stuck, OpenSTA still gives a delay, because every table was taken with an ideal source on A.

## Run count and time

A full characterisation of the ten release 1 cells runs 33 operating points and 84 transients, 117 ngspice runs in all. In the clean-clone CI run at commit 7cee9ce on eight cores, the stage took 91 s of wall time and 495 s of CPU time.

## Choice of characteriser

The issue that asked for Liberty named two open characterisers from the package registry, to be tried on hop_lscmls_1 for at most an hour before the project wrote its own. Neither could characterise the shifter, so the project has its own.

| Tool | What was tried | What was seen |
|---|---|---|
| lctime 0.0.26 | `pip install lctime` in a fresh Python 3.11 environment | the registry answered that no version satisfies the requirement, so it was not installed and not asked for again. A stored copy of the source of a public fork of lctime was read instead: it feeds one supply, named by the primary power pg_pin, ramps every input from 0 to that supply and takes both thresholds as a share of it, and draws its energy from that supply alone |
| CharLib 1.0.0 | installed, and run as `charlib run` on a configuration for hop_lscmls_1 and, as a control, for hop_clkinvl_2 | both stop on import, because CharLib needs a modified PySpice that is not published on the registry. Its installed source ties every port other than its own vdd, vss and well nets to one floating node, so VDDL would float, and it ramps inputs from vss to vdd with thresholds as a share of vdd. It writes no pg_pin or voltage_map, and it measures no leakage |

A plain ngspice deck, run outside the project during the trial, on the extracted CMLS at typ (50 ps ramp from 0 to 100 %, 5 fF) gave the delays that a correct bench must give: 214.8 ps rising and 264.5 ps falling, with A timed at VDDL/2. The same deck set up as CharLib sets it up, with A ramped to VDD and VDDL floating, gave 122.8 ps rising and an X that never falls. Scaling A down inside a wrapper gives the right delays, but it hides A's charge and the current of VDDL from the tool, so no wrapper could serve.
