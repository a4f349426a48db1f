# hop

hop is a standard-cell library for the IHP SG13G2 PDK that carries a clock and its enable across a supply boundary. On one side is a DSP lane whose supply hops between a low VDDL and 1.2 V, on the other the always-on 1.2 V domain. A level shifter takes its input from the VDDL domain and drives the VDD domain. Every cell is built from the kit's sg13_lv_nmos and sg13_lv_pmos devices only.

Every row carries both supplies. VDD, the row's own supply, runs on the Metal1 rails, and VDDL runs on a Metal3 strap over the row. The row is 12 tracks (5.04 um) tall and holds two NWells, one at VDD under the VDD rail and one at VDDL above the VSS rail, with the PWell band for every nmos between them. The row template is described in [doc/template.md](doc/template.md).

| Supply | Net | Layer | Range |
|---|---|---|---|
| Row supply | VDD | Metal1 rails | 1.08 to 1.32 V |
| Lane supply | VDDL | Metal3 strap | 0.65 to 1.2 V |
| Ground | VSS | Metal1 rails | |

The two supplies come from separate regulators, so VDDL can be above VDD. At the slow and cold corners VDD is 1.08 V while VDDL still runs up to 1.2 V, and no cell may rely on VDDL being at most VDD.

The cells built so far are listed below. Every row cell also has the pins VDD, VSS and VDDL, because every cell carries the rails and the strap.

| Cell | Function | Signal pins (domain) | Width (sites) |
|---|---|---|---|
| hop_tap | ties the PWell band to VSS, the VDD NWell to VDD and the VDDL NWell to VDDL | none | 3 |
| hop_fill_1, hop_fill_2, hop_fill_4 | filler, carrying the rails, wells and strap | none | 1, 2, 4 |
| hop_tiehi | H = 1 | H (VDD) | 4 |
| hop_tielo | L = 0 | L (VDD) | 4 |
| hop_lscls_1 | X = A, conventional cross-coupled level shifter (CLS) | A (VDDL), X (VDD) | 10 |
| hop_lscmls_1 | X = A, contention-mitigated level shifter (CMLS) | A (VDDL), X (VDD) | 10 |
| hop_clkinvl_2 | Y = !A, two-finger clock inverter on VDDL | A (VDD or VDDL), Y (VDDL) | 4 |
| hop_clkbuf_8 | X = A, X8 clock buffer with balanced edges | A, X (VDD) | 13 |

The CLS and the CMLS share their output stage (`hoplib/shifter.py`), a static inverter from the internal node qb to X, so X is driven at every instant. Both take A straight into their core: mn1 pulls qb down with A at its gate, and mn2 pulls q down with its gate on VDDL and A at its source, so that A's own driver sinks q's current and no VDDL pmos sits in the path of either edge. X rises when mn1 pulls qb down, and falls when mn2 pulls q down and mp1 then pulls qb up. The CMLS adds one series pmos, mp3, between mp1 and qb, gated by A like mn1 below it, so that qb's pull-up is cut while mn1 pulls qb down and is strong while qb rises. q's pull-up sets no edge of X, so it is a weak long pmos in both cells and has no series pmos. Drive A from a cell at least as strong as hop_clkinvl_2, because A carries q's discharge current. On cold silicon at VDDL 0.65 V this is not enough: a lane cell whose input swings only to VDDL, hop_clkinvl_2 or the kit's stronger sg13g2_inv_2, leaves both shifters stuck (see "Shifters driven from the lane"). The tie cells drive their output from a transistor whose gate is held by a diode-connected device, so that no gate in the cell is tied straight to a rail. The clock buffer's nmos are sized for equal rising and falling delays into 50 fF at the typ, slow and cold corners on the schematic.

hop_clkinvl_2 takes its nmos source down to the VSS rail on Metal2, past the VDDL pmos below it. The Via1 that lands on the rail keeps half a spacing from the cell edge, so its Metal1 pad reaches 0.395 um, and the generator leaves out the lowest contact of the two outer pmos columns to keep M1.b from it. The pmos keep the band's 0.73 um fingers.

The second release adds a bypass-enabled shifter, a level-shifting latch, a level-shifting clock gate, a glitch-free clock mux, a level-shifting synchroniser and a plain clock gate, and the third a clock-crossing block built from them.

## Setup

On a fresh clone, these two commands set up, build and test everything:

```sh
make
make test
```

You need Python 3.11 as `python3.11` and the PDK at `$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT` defaults to `/opt/pdk`). The following tools must be on your PATH: ngspice, magic, netgen, klayout and `signoff`.

The project uses two virtual environments in the repository root, and `make` builds both of them the first time it needs them. It installs them again whenever their requirements file changes, and records what it installed in `installed.txt` inside each environment.

| Environment | Packages | Used by |
|---|---|---|
| `.venv` | klayout, numpy, psutil, pytest, matplotlib and liberty-parser, from `requirements.txt` | layout generator, LEF writer, characteriser, Verilog writer, bench figures, datasheet, unit tests |
| `.venv-hdl` | hdl21 and ihp-hdl21, from `requirements-hdl.txt` | cell schematics, shifter sizing study |

`.ci/run` installs the apt packages it calls (make, patch, rsync and time) where they are missing, checks that the tools are on the PATH, runs `make test` and then prints the pending list.

Hdl21 7.0 and ihp-hdl21 7.0 install from the package registry and are used for every schematic. The jinja2 templates that were planned in case Hdl21 could not be installed are therefore not part of the project.

## Building and testing

You build the library with `make` and test it with `make test`, both from the repository root.

| Command | What it does |
|---|---|
| `make` | runs `make layout` and then `make lib` |
| `make layout` | writes the schematic netlists to `build/views/spice`, the layouts to `build/gds` and the LEF abstracts to `build/views/lef`, for the cells and the abutment array |
| `make lib` | extracts the cells to `build/extracted`, characterises them into `build/views/lib/hop_CORNER.lib` and writes the Verilog models to `build/views/verilog` |
| `make test` | builds the environments and the library, runs the unit tests (pytest) and then `signoff run signoff/hop.toml`, printing the wall and CPU time of each stage |
| `make unit` | runs the unit tests only, naming each test as it runs |
| `make environments` | builds `.venv` and `.venv-hdl` only |
| `make signoff` | builds the library and runs `signoff run signoff/hop.toml` |
| `make views` | builds the library and copies the built SPICE, LEF, Liberty and Verilog views over the committed ones in `views/` |
| `make routes` | builds the library and copies the routes just used over the committed ones in `cells/NAME/routes.txt` |
| `make search-table` | sets the sizing study's bench beside the extracted chain at the gated points (`results/search_vs_chain.md`) |
| `make search-fixture` | writes the extracted chain figures that `tests/test_stage.py` holds the sizing study's bench to |
| `make clean` | removes `build/` |

The views in `views/` are committed, and signoff's rebuilt check compares them with the ones just built, Liberty figures within 1 % or 0.5 ps. Run `make views` after a change to a schematic, a stick diagram, the generator or the characteriser, and commit the result.

## Sign-off

The project needs the machine's sign-off command, `signoff`, which is not part of this repository. `make test` runs `signoff run signoff/hop.toml`, and the report lands in `build/signoff/hop/report.json`. The last line of the run is the verdict, and only SIGNOFF PASS means that the library is signed off. SIGNOFF OPEN means that every failure stands on the pending list, `signoff/pending`, with its reason. Both exit with 0, and SIGNOFF FAIL or SIGNOFF ERROR fails `make test`. CI prints that list at the end of every run, and no release is cut while it holds a row.

`signoff/hop.toml` lists the cells, paths, benches and faults, and it includes the locked specification `signoff/hop.limits.toml`. Each `[[corner]]` of `signoff/hop.toml` names that corner's Liberty, which the liberty check reads with OpenSTA and Yosys and the arcs check simulates again. The logic check simulates every cell that has an output at the typ, slow and cold corners and holds it to its Verilog model in `views/verilog`. The shifters' input A and the input A of hop_clkinvl_2 are driven between 0 and VDDL there, and the output Y of hop_clkinvl_2 is judged against VDDL, not VDD (the `levels` of each `[[cell]]`). hop_clkbuf_8 is extracted with wire resistance (`parasitics = "rc"`), so that its balanced edges are judged with its wiring. The locked file is copied from the shared lock with the command below, run from the repository root, and it is never edited. signoff's lock check compares the copy with the lock on every run.

```sh
rsync -rl --exclude pending ../shared/lock/ .
```

## How a cell is made

A cell is made from the files in `cells/NAME/`.

| File | Contents |
|---|---|
| `schematic.py` | Hdl21 schematic that writes the cell's SPICE netlist |
| `stick.txt` | stick diagram that the layout generator draws the cell from |
| `function.v` | Verilog function, with no power pins and no delays, from which the Verilog model is written |
| `liberty.toml` | the supply of each signal pin, the function of each output and the load points of the tables, for the characteriser |
| `routes.txt` | the in-cell router's result, generated (see below) |

To add a cell to the build, you add its name to `CELLS` in the Makefile (a tap or fill cell also gets its LEF class in `KIND_NAME`), list it in `signoff/hop.toml`, give it a `liberty.toml` and add it to the abutment array's cell list.

### Schematic

`schematic.py` builds an Hdl21 module from the kit's devices through ihp-hdl21 and writes it with `hoplib/netlist.py`. Most cells give a table of devices, each as type, drain, gate, source and body, and a table of sizes, and `hoplib/schematic.py` builds the module from them, adding the supply ports VDD, VDDL and VSS after the signal ports. The netlist holds one subcircuit, a title line that names its generator, and a `*.PININFO` line that gives each port's direction (for example `A:I X:O VDD:B VDDL:B VSS:B`). The LEF writer takes the pin directions from that line. Device sizes are written in the schematic only, as total width, length and number of fingers, so a sizing change touches one file. The shifters take theirs from the sizing study `study/size_shifters.py`, which writes `results/sizing.md`. The study reads its corners, points and bounds from the locked specification, gates the ends of each swing row's VDDL range and prints the points between them. Run with `--committed`, it simulates the committed shifter netlists at the same points without a search, holds them at the points of the leakage row and writes `results/committed_points.md`. Its bench and its search are described under "Sizing the shifters" below.

The two shifters are built from the kit's devices by their model names, `sg13_lv_nmos` and `sg13_lv_pmos`, so the order in which ihp-hdl21 lists its devices does not matter. `tests/test_netlists.py` checks the written netlists for that, and checks that the CLS and the CMLS hold the same output stage devices with the same connections, and that their cores differ by the series pmos alone.

### Stick diagram

A stick diagram is a text grid with one row for each band of the row template and one column for each contact or gate. A `#` starts a comment. The file holds these lines, in any order:

| Line | Meaning |
|---|---|
| `cell NAME` | the cell, which must be a subcircuit of the netlist |
| `sites N` | the cell width in sites |
| band or gap row | the row's name followed by one entry for each column |
| wire statement | a wire, via or pin that the stick draws itself |

The band rows hold devices and contacts, and the gap rows hold the poly between bands. Each row may be given once, and at least one band row is needed. Writing the rows top to bottom as they lie in the cell, as below, makes the file read like the layout.

| Row | Holds | Poly level (y, um) |
|---|---|---|
| `ph` | VDD pmos band | |
| `gh` | gap between the nmos and VDD pmos bands | 3.24 |
| `n` | nmos band | |
| `gl` | gap between the VDDL pmos and nmos bands | 1.44 |
| `pl` | VDDL pmos band | |
| `g0` | gap below the VDDL pmos band | 0.45 |

Columns are numbered from 0. Even columns are contact columns and odd columns are gate columns, so every row has the same odd number of entries and the grid starts and ends on a contact column. A `.` leaves a place empty.

A gate column in a band row holds the name of a schematic device, once for each finger. The fingers of a device lie in consecutive gate columns of one band, and every device in a gate column must have the same length. An nmos belongs in `n`, a pmos whose body is VDDL in `pl`, and every other pmos in `ph`. A finger sits at the top of the `pl` band and at the bottom of the `n` and `ph` bands unless the first finger's name ends in `^` (top), `_` (bottom) or `=` (centre).

A contact column in a band row holds a net name, and the two contacts beside a finger must be its device's drain and source. Supply contacts are joined automatically. A VDD contact in `ph` gets Metal1 up to the VDD rail, and a VDDL contact in `pl` gets Metal1 and a Via1 and Via2 stack up to the Metal3 strap. A `*` after the net name leaves that to the router. An nmos VSS contact is joined by the router, unless it ends in `!`, which drops it straight to the VSS rail on Metal1. The word `tap` places a well or substrate tap instead of a contact: an n+ tap to VDD in `ph`, an n+ tap to VDDL in `pl`, and a p+ tie to VSS in `n`. A tap cannot stand beside a gate.

A gap row holds `.` in its contact columns. A gate column holds `.` or one of these tokens:

| Token | Poly | Poly contact at the gap level |
|---|---|---|
| `\|` | joins the gates below and above | no |
| `o` | joins the gates below and above | yes |
| `v` | runs from the gate below up to the gap level | yes |
| `^` | runs from the gate above down to the gap level | yes |
| `,` | runs from the gate below up to the gap level | no |
| `'` | runs from the gate above down to the gap level | no |

Gates joined in one column must be on one net. `g0` has a band above it only, so it takes `^` and `'`. A `^` in `g0` on a gate tied to VSS also gets Metal1 down to the VSS rail.

A wire statement fixes a wire, via or pin that you do not want to leave to the router. Lines are straight and drawn at their layer's least width. Each point is written `COLUMN:LEVEL`. A column is a column index (`7`), a Metal2 track (`m3`) or a position in um (`1.20u`). A level is a Metal1 track (`t4`), a named level, or a position in um (`2.10u`). The named levels are `vss` (0.00), `g0` (0.45), `pl` (0.72), `vddl` (0.84), `gl` (1.44), `n` (2.34), `gh` (3.24), `ph` (4.14) and `vdd` (5.04).

| Statement | Draws |
|---|---|
| `m1 NET P1 P2` | a Metal1 line |
| `m2 NET P1 P2` | a Metal2 line |
| `m3 NET P1 P2` | a Metal3 line |
| `poly NET P1 P2` | a poly line |
| `via1 NET P`, `via2 NET P` | a via with its metal pads |
| `stack NET P` | Via1 and Via2 on one spot |
| `pin NET` | the pin of a signal port, placed automatically |
| `pin NET COLUMN:LEVEL` | the pin at that point, which must be the crossing of a Metal1 signal track and a Metal2 track (`m2:t5`) |

Every signal port needs a `pin` statement, and the supply pins are labelled by the generator. Where a wire or via of one net comes within M1.b of a contact strip of another net, the generator leaves out the contacts of that strip nearest to it until the strip keeps M1.b, and refuses the stick if no contact can stay. The diffusion is drawn in full and contacted over the rest of its height. An automatic pin is placed where the net's Metal1 covers a crossing of a Metal1 signal track and a Metal2 track, or reaches one with a short stub. Where it cannot, the cell is routed again with the pin as a terminal.

This inverter is a test case of the generator (`tests/cases/inv.txt`, with its netlist `tests/cases/inv.spice`). The `o` joins the two gates and places their poly contact, the router joins the two Y contacts, and both pins are placed automatically.

```
cell hop_testinv
sites 4

ph   VDD  mp  Y
gh   .    o   .
n    VSS  mn  Y

pin A
pin Y
```

The tap cell's stick has no device at all:

```
cell hop_tap
sites 3

ph  .    .  tap
n   .    .  tap
pl  tap  .  .
```

### Layout generator

`hoplib/layout.py` draws a cell from its stick diagram and netlist (`make` runs `.venv/bin/python -m hoplib.layout STICK NETLIST GDS`). Device sizes come from the schematic, never from the stick. The generator checks the stick against the schematic, places the columns at the least spacing that their gate lengths allow and centres them in the cell. It places the kit's SG13_dev `nmos` and `pmos` PCells and draws the gaps, supply contacts, taps and the stick's own wires. It then draws the template: the VSS and VDD rails, both NWells, both pSD bands, the Metal3 VDDL strap and the prBoundary.

What the stick leaves open is routed on Metal1 and Metal2 by the project's own negotiated-congestion router (`hoplib/route.py`). It routes on a grid of the stick's columns and the Metal2 tracks, and adds poly contacts to gates where it needs them. Pieces under the least metal area are grown until they meet it, and notches within one net are filled. A rail or strap piece that runs from one cell edge to the other continues into the next cell, so its area is left to the row. The generator then checks spacing, notches, least areas, shorts and opens on what it drew.

The router's result is committed with the cell as `cells/NAME/routes.txt`, a generated file that carries a digest of the stick, the netlist and the generator. `make` draws the cell from it where the digest matches and routes again only where it does not, which takes minutes for the CMLS. After a change to a stick, a schematic or the generator, run `make routes` and commit the new files.

A stick is refused, with the file, line and column, when it names a device that the schematic lacks, leaves one out, puts one in the wrong band or breaks a rule value that the generator knows:

```
error: tests/cases/wrongnet.txt:5:6: contact VDD is neither drain (Y) nor source (VSS) of mn
```

`hoplib/lef.py` writes the LEF abstract from the GDS and the netlist. Labelled metal becomes the pins, and all other metal becomes obstructions. It also writes the site LEF from the row template.

A block's router reaches a Metal1 pin through a Via1 on a Metal2 track. When the pin lies under the cell's own Metal2, the router spends its detailed-routing iterations around it. `hoplib/access.py` reads a committed LEF and lists the Metal2 tracks (x = 0.24 + 0.48 k) on which a Via1 lands on a pin, with its Metal1 pad (0.29 by 0.21 um, either way round) M1.b from the cell's other Metal1 and half of M1.b inside the cell's sides, and with a Metal2 wire free to leave along the track to the top or the bottom of the cell, Mn.b from the cell's other Metal2. The input A of hop_clkbuf_8 is drawn for it, and `tests/test_access.py` requires two such tracks on its committed LEF. Run it on any pin as follows:

```
.venv/bin/python -m hoplib.access views/lef/hop_clkbuf_8.lef hop_clkbuf_8 A
```

## Characterisation

The Liberty views are written by the project's own characteriser, `hoplib/characterise.py`, because neither open characteriser that was tried can feed a cell from two supplies or time an input on VDDL. It simulates the netlists that `signoff extract` writes, which are the netlists that signoff's arcs check simulates again, at the typ, slow and cold corners of the locked specification. The document *Characterisation* in `doc/` gives its definitions and the record of the tools that were tried.

```sh
make lib
make views
```

Each cell's `cells/NAME/liberty.toml` gives the supply of every signal pin, the function of every output and the seven load points of the cell's tables. The seven input slews, 0.01 to 1 ns from 20 to 80 % of the input's swing, are the same for every cell. Delays run from the input at half its own rail, VDDL/2 on a shifter's A, to the output at half its rail. One transient for each input slew carries a copy of the cell for each load point and each input edge, each copy starting from its held state, so a 7 by 7 table takes seven runs. Leakage comes from one operating point of one copy for each input state, with every source counted, the input's included. The runs go to `build/runs/char`, one folder for each, on a pool of one ngspice process for each core, and the characteriser prints its count of runs and its time.

| Output | Contents |
|---|---|
| `views/lib/hop_typ.lib`, `hop_slow.lib`, `hop_cold.lib` | pg_pins VDD, VDDL and VSS with a `voltage_map`, `related_power_pin` and `related_ground_pin` on every pin, the level-shifter attributes on hop_lscls_1 and hop_lscmls_1, 7 by 7 delay, transition and internal energy tables, leakage for each input state, and rise and fall pin capacitance |
| `views/verilog/NAME.v` | the cell's function with a `specify` path for each arc, whose delay is the table entry at the fourth slew and the fourth load, as minimum, typical and maximum over the three corners |

The input A of a shifter carries q's discharge current. Its fall capacitance is therefore the charge that A's driver sinks when A falls, about twice its rise capacitance, so a driving cell's delay is taken with the load that each edge moves. hop_clkinvl_2's tables take A between 0 and VDDL, as a lane cell drives it. Driven from VDD, as a shifter drives it in the chain, its nmos has more overdrive, so Y falls faster than its tables say. Y's rise is no faster, and a timing run of such a path can be fast on the edge that raises X. It is also held with A high at VDD, and that leakage is given as the cell attribute `hop_leakage_input_high_at_vdd`, because a Liberty leakage state has no input level. hop_clkbuf_8's `max_capacitance` is 0.3 pF, the load that draws the 0.40 mA limit of its 0.20 um Metal2 output trunk at 1 GHz and VDD 1.32 V.

`study/sta_path.py` checks the Liberty as a timing tool uses it. A lane clock with a VDDL swing drives hop_clkinvl_2, a shifter and hop_clkbuf_8 into 50 fF. OpenSTA times that path with the committed Liberty of each corner, ngspice simulates the extracted cells, and the two are set side by side in `results/sta_path.md`.

```sh
.venv/bin/python study/sta_path.py --jobs 3
```

Over the whole path OpenSTA lies within 6.2 % of ngspice at typ and slow, and within 8.6 % on the clock's fall at cold. Inside the path, though, the inverter's fall into a shifter's A takes about twice the simulated time, because A's fall capacitance holds q's discharge, which mn2 only starts to pass once A has fallen a threshold below VDDL, past its half rail. Where the path is stuck on cold silicon (see "Shifters driven from the lane"), OpenSTA still gives a delay, because the tables were taken with an ideal source on A.

`tests/test_characterise.py` holds the characteriser's measurements to hand-drawn waveforms and to a second simulation at one point each: a delay against one copy timed by ngspice's own `.measure`, the pin capacitance of hop_clkinvl_2 and hop_clkbuf_8 against the gate capacitance of their extracted netlists, and a leakage state against an operating point. A missing netlist, a netlist without one of the schematic's ports and a failed ngspice run each stop the characteriser before it writes a table. `tests/test_views_timing.py` reads the committed Liberty with liberty-parser and holds each `specify` delay to its table entry.

## Kit comparison

`study/kit_compare.py` simulates each clock cell beside the kit's nearest cell: hop_clkbuf_8 beside sg13g2_buf_8, and hop_clkinvl_2 beside sg13g2_inv_2 (the same footprint and two fingers) and sg13g2_inv_1 (nearer in device width). Both cells of a pair are driven by the kit's sg13g2_buf_2 and loaded by the same capacitors, at the typical corner, 25 C, with VDD and VDDL at 1.2 V. For each cell and load the bench gives the delay of each output edge, their mean and difference, the output transitions, the energy per cycle with and without the load's C V², the input capacitance and the area, and the ratios of hop to kit.

Every cell is simulated from its pre-layout netlist (hop's schematic, the kit's SPICE) and from the netlist that signoff extracts from its layout, so you extract the hop and the kit cells first:

```sh
make
signoff extract signoff/hop.toml hop_clkbuf_8 hop_clkinvl_2 sg13g2_buf_8 sg13g2_inv_2 sg13g2_inv_1
.venv/bin/python study/kit_compare.py
```

The decks and ngspice logs are written to `build/runs/kit_compare`, one folder per run, unless you give `--out`. `--jobs` (3 by default) sets how many ngspice runs go at a time, each on one thread. The tables go to `results/kit_comparison.md` and `results/kit_comparison.csv`, with the command and the commit that made them. A missing or stale netlist, a cell that the kit's SPICE lacks, a failed ngspice run or a measurement that ngspice does not print stops the bench with exit status 1, and then no table is written. `tests/test_kit_compare.py` holds the bench to a hand calculation on ideal switch-and-resistor cells.

## Shifter study

The CLS and the CMLS are compared as in Figure 10 of *Low-power High-speed Level Shifter Design for Block-level Dynamic Voltage Scaling Environment*, over the VDDL range and at every corner, by two benches that signoff runs on the extracted netlists.

| Bench | Circuit | Figures (per shifter, `cls_` or `cmls_`) |
|---|---|---|
| `benches/chain.sp` | two chains of eight stages, each a shifter followed by hop_clkinvl_2, driven at 100 MHz | `rise_ps`, `fall_ps`, `delay_ps` (their mean), `skew_ps` and `skew_signed_ps` (rise minus fall), `stage_ps`, `swing_pct`, `overshoot_pct`, `energy_vdd_fj`, `energy_vddl_fj`, `energy_fj`, `leak_low_nw`, `leak_high_nw`, and the ratios `delay_ratio`, `energy_ratio` and `leak_ratio` |
| `benches/chain_leak_cls_low.sp` and three more, one for each shifter and level of A | one copy of a shifter held with A low or high and loaded by hop_clkinvl_2, as an operating point | the leakage figures of the chain |
| `benches/ring.sp` | nine such stages closed into a ring, one ring for each shifter | `mhz`, `stage_ps` |

The chain deck writes its waveforms, and `hoplib/bench.py`, the bench's post script, computes the figures from them. It then runs four leakage decks in the same run folder, one for each shifter held with A low and with A high, with the models, corner, seed and parameters of the chain's own deck, because on cold silicon the held nodes are still settling after tens of nanoseconds and a transient cannot give their leakage. Each deck holds one copy and sets a `.nodeset` of its held state, because four copies in one deck did not converge on cold silicon. A copy's leakage is left out with a note where ngspice fell back to its transient operating point or ended on a failed gmin or source stepping, where the copy draws less than nothing from its two supplies together, or where X is more than 10 % of VDD from the rail that A sets, because such an operating point is not a settled held state. One supply alone may take power back: at cold, the CMLS held low returns 0.02 to 0.24 pW of gate current to VDDL at VDDL 0.5 to 0.6 V while it draws more from VDD (`signoff sim signoff/hop.toml chain --samples 0` over VDDL 0.5 to 1.2 V). Delays run from A at VDDL/2 to X at VDD/2 and are the worst over stages 2 to 8 and the edges after 30 ns. The swing is the worst high level of X minus its worst low level, over all stages, each taken 100 ps before an edge of A. The overshoot is the largest step of X beyond either rail. Energy is drawn per shifter and cycle from the shifters' own VDD and VDDL sources, over whole cycles. `leak_ratio` is the CMLS to CLS ratio of the worse state, because a stopped clock can rest in either.

A figure that cannot be measured is left out with a note, so its row fails. Where a shifter stops switching, the stages after it stop too: its own swing shows the fault, the delays and energy of that chain are left out, and the other chain's figures stand. The supplies ramp up from 0 V in 1 ns, because the operating point of a chain at full supply did not always converge on cold silicon at 1.32 V. The chain runs for 52 ns with a 40 ps maximum step, which stays within 1.1 ps of a 20 ps step in delay and within 2 ps in skew at typ and cold with VDDL at 0.65 V. At VDDL 1.0 V and above the step is too coarse for the rising edge, whose delay there reads slow and whose skew reads small. The ring holds its first node low while the open chain settles and closes through a switch at 30 ns, so that a single edge runs round it. Its frequency comes from the last two laps of the 250 ns run after the first, which must agree within 1 %, so a ring slower than about 13.6 MHz is left unmeasured.

You can run a bench at one point while you work:

```sh
signoff sim signoff/hop.toml chain --corner cold --samples 0 --at vddl=0.65
```

After a full `signoff run`, two scripts turn its figures into the datasheet. `study/misses.py` reads `build/signoff/hop/spec/values.csv` and lists every corner and VDDL point at which the CMLS does not beat the CLS in delay, energy or leakage, or where the ratio was not measured. `study/datasheet.py` reads every chain and ring run and writes `doc/datasheet.md` and its plot, with the misses list:

```sh
signoff run signoff/hop.toml
.venv/bin/python study/datasheet.py
```

### Shifters driven from the lane

The chain bench drives every hop_clkinvl_2 from a shifter's X, at VDD. A lane clock reaches a shifter from a lane cell, whose input swings to VDDL only, so the driver's nmos that sinks q's discharge has far less overdrive. `study/lane_drive.py` drives each shifter from hop_clkinvl_2 with its input at VDDL and at VDD, at the bottom of the VDDL range on every corner and at VDD 1.32 V, and writes `results/lane_drive.md`.

```sh
.venv/bin/python study/lane_drive.py --jobs 4
```

With a lane driver, both shifters stick on cold silicon at VDDL 0.65 V, and the CMLS's fall is slower at every corner, so its skew there is far from the chain's. The kit's sg13g2_inv_2 fed at VDDL also leaves both shifters stuck at VDD 1.32 V, and leaves some mismatch samples stuck at VDD 1.08 V. This case stands on the pending list, and `tests/test_lane_drive.py` holds it as a listed miss.

### Leakage by device

The chain bench gives each held shifter's leakage as one total. `study/leak_split.py` solves the same operating points, at the corners of the specification and the VDDL values of row cmls_leak, and splits the total by schematic device, so that you can see which device leaks. Every terminal of every device is run through its own 0 V source, a device's power is the sum of its terminal voltages times the currents into it, and the fingers of one device are added up. With A high, X also feeds the gate current of the load, which the total includes and the table lists as the load input. The device powers and the load input must add up to the total within 1 % or 1 fW, whichever is larger, or the study stops with exit status 1 and writes no table.

```sh
signoff extract signoff/hop.toml hop_lscls_1 hop_lscmls_1 hop_clkinvl_2
.venv/bin/python study/leak_split.py
```

The shifters are the extracted ones from `build/extracted`, or the schematic ones from `views/spice` with `--schematic`. The load is always the extracted hop_clkinvl_2. The runs go to `build/runs/leak_split`, one folder per operating point, unless you give `--out`, and `--jobs` (3 by default) sets how many ngspice runs go at a time. The tables go to `results/leak_split.md` and `results/leak_split.csv`. `tests/test_leak_split.py` holds the split to a hand calculation on one kit nmos.

### Rework comparison

`study/rework_table.py` sets the chain bench's figures of both shifters before and after a change to them side by side, at the typ, slow and cold corners with VDDL at 0.65 and 0.7 V, and at cold with VDD at 1.32 V and VDDL at 0.65 V. You make one set of runs in a tree at each commit, the earlier one in a detached worktree under `build/runs` with its own netlists and layouts of hop_lscls_1, hop_lscmls_1 and hop_clkinvl_2, and then write the tables from your own tree:

```sh
signoff sim signoff/hop.toml chain --corner typ --samples 0 --at vddl=0.65,0.7 --out build/runs/after/typ -j 3
.venv/bin/python study/rework_table.py --before-commit bb7978a --after-commit 5039028
```

The first command is run for each corner in each tree, with `--out` under `build/runs/before` or `build/runs/after` of your own tree (`--before` and `--after` name other folders). The delays, skew, energy and leakage are read from each run's `post.log`. The output's peak and dip are taken from its `chain.txt` over the stages and the window of the post script's swing and overshoot, and must give back the printed overshoot. The script refuses a missing run folder, figure or waveform column, a run whose supplies do not match its folder's name, and a tree that differs from the named commit in the files that shape the run. The tables go to `results/rework.md` and `results/rework.csv`. `tests/test_rework_table.py` holds the peak and dip to a hand calculation on a small case chain.

### Sizing the shifters

The sizing study `study/size_shifters.py` searches the device widths of the CMLS on a bench that is one stage of the chain (`hoplib/stage.py`). The clock drives hop_clkinvl_2, a first shifter, a second hop_clkinvl_2, the measured shifter, a third hop_clkinvl_2 and a last shifter, so the measured shifter has the chain's driver, load and input slope, and its figures are taken as the chain bench takes them. The candidate is its schematic netlist, annotated from the last extraction of the drawn cell by `hoplib/extracted.py`: every wiring capacitor between the same nets, and each device's drain and source diffusion per um of its width, so that the diffusion follows a candidate's widths. The annotated devices run with `pre_layout=0`, as the extracted ones do. With the kit's default of 1, the models add their own overlap and fringe capacitance on top of the extracted wiring, which made the earlier bench's CMLS about 20 % slower than the extracted chain.

Each shifter's leakage is solved as an operating point with the chain bench's own leakage decks (`benches/chain_leak_*.sp`), written and read by `hoplib/bench.py`: one copy held with A tied to its own VSS or VDDL, X loaded by the extracted hop_clkinvl_2, and a nodeset of the held state. A copy that the chain bench would refuse counts as unmeasured.

The search sizes the CMLS only. The CLS is the paper's reference and keeps its committed core, but it shares the CMLS's output stage (mo_p and mo_n), so it is simulated again, once, for every output stage that a candidate brings. A candidate is scored at the gated points, at the printed points of the skew and ratio rows, and at the VDDL points of the leakage row at every corner in both held states. Its cost is a weighted sum of violations of these rows, each moved inward by a margin:

| Rows | Figure held |
|---|---|
| swing and overshoot rows | the CMLS's swing and overshoot |
| cmls_delay_slow, cmls_delay_cold, cmls_delay_cold_high_vdd | the CMLS's mean delay |
| cmls_skew | the CMLS's skew magnitude |
| cmls_faster_low, cmls_energy_low | the CMLS's delay and energy over the CLS's at the same point |

The margins and weights are constants at the head of the cost in `study/size_shifters.py`, each with its reason. A figure that is not measured, for the CMLS or for the CLS that it is compared with, adds to the cost as a violation. The leakage ratios (cmls_leak, the CMLS over the CLS in each held state on its own), the typical delay (cmls_delay_typ) and the skew at VDDL 1.2 V (the points of cmls_skew_range) form a soft part, which decides only between candidates whose violations are equal. Leakage is soft because on hot silicon it trades against the skew: any qb pull-up strong enough to hold the skew at slow and VDDL 0.70 V leaks more with A high than the CLS's 0.15/0.6 um pmos.

The search is a coordinate descent from the committed CMLS. Each iteration scales every device's width by 1 - s and 1 + s, and takes the best candidate if it lowers the cost. Otherwise s is halved. Widths stay on the 10 nm grid, between 0.15 um and the band's finger limit (`FINGER_LIMIT` in `tech/template.py`), and lengths and finger counts stay as drawn, so the committed sticks still hold the result. s starts at `--step` (0.25), and the search stops once it falls below `--least-step` (0.05) or after `--iterations` (20). `--workers` (3 by default) sets how many ngspice runs go at a time, each on one thread, in `build/runs/sizing`, and `--out` moves the tables away from `results/`. `tests/test_sizing.py` holds the cost to cases just past and just inside each bound and with missing figures, the descent to a fake evaluator, and the held-copy deck to a hand calculation on resistors.

The study reads the extraction from `build/extracted`, so you extract the cells first. It refuses an extraction whose device widths do not match the committed schematic, which is the case after a resize until the cell is drawn and extracted again.

```sh
make
signoff extract signoff/hop.toml hop_lscls_1 hop_lscmls_1 hop_clkinvl_2
.venv-hdl/bin/python study/size_shifters.py --committed
.venv-hdl/bin/python study/size_shifters.py --iterations 20
```

`make search-table` sets the search bench beside the extracted chain at the ten gated points and writes `results/search_vs_chain.md`. `tests/test_stage.py` holds the rising and the falling delay of the search bench each within 10 % of the extracted chain at typ and VDDL 0.65 V, on the committed sizes and on those of commit e01930d with its own extraction, and requires both to rank the two sizings alike. Their extracted figures are the fixture `tests/fixtures/search_bench.json`, stamped with digests of the extracted netlists, the schematics and the bench files. A changed one fails the test as stale, and `make search-fixture` writes the fixture again, building e01930d in a git worktree under `build/runs`. That commit holds the reworked cells with the same sticks and other sizes.

A resize is judged on the extracted chain, before and after. It is kept only if it is better on the rows it aims at and no worse on every other gated row at every corner, mismatch samples included, and the comparison is recorded with it.

Six resizes against the mismatch rows on cold silicon at VDD 1.32 V were judged this way, and the results document *Rework attempts* records them. Each lets every sample switch and breaks the skew row on cold silicon at VDDL 0.65 V, so the committed cells keep their sizes.

## Abutment array

hop_array shows that the row cells abut as they would in a block row. It is made of two rows that share a VSS rail, the lower one placed in MX and the upper one in R0, so that the two rows also share one VDDL NWell. The lower row holds the cells of `cells/hop_array/cells.txt` in the order listed, and the upper row holds them in reverse order, so every pair of neighbours meets in both orders. Each row starts and ends with hop_tap. Further taps are inserted wherever the next cell would put the following tap more than 36 um from the last one, counted between tap centres, which keeps every device within 18 um of a tie and inside the 20 um of the kit's latch-up rules (LU.a and LU.b). Both rows come out the same length, because the generator places the fewest taps that a row needs, and reversing the order of the cells does not change that number.

`hoplib/array.py` writes the layout and the schematic from the one list. The layout places each cell's GDS as a subcell on the site grid, draws a prBoundary around both rows and labels VDD, VSS and VDDL over the first tap on each rail and strap. The two VDD rails and the two VDDL straps are separate pieces, joined by the level above. The schematic is one subcircuit with the ports VDD, VDDL and VSS and an instance for every placed cell, taps included, and each signal pin gets a net of its own. signoff takes the cells' subcircuits from their own netlists. The LEF abstract is written with class BLOCK and no site, and `cells/hop_array/function.v` is an empty module, because the array has no function.

With the current list, `make` prints the following:

| Item | Value |
|---|---|
| Row width | 58 sites (27.84 um) |
| Array size | 27.84 by 10.08 um |
| Taps in each row | 2 |
| Largest tap spacing | 26.40 um in both rows |

The listed cells take 52 sites. Two taps 36 um apart hold 72 sites between them, so the taps at the two ends of each row are enough. A list of more than 72 sites gets a third tap in each row, which falls at a different place in each row, because the two rows hold their cells in opposite orders.

signoff checks hop_array as a `[[cell]]` with `row = false`. DRC runs the kit's rules, latch-up rules included, over the whole array. LVS compares the body of every transistor, so a VDDL NWell that floats or is tied to the wrong supply fails, although the tap's own LVS has no device to see it. Two faults in `tests/faults/` damage the hop_tap subcell of the built array to prove this:

| Fault | Damage | Caught by |
|---|---|---|
| `vddl_nwell_tied_to_vdd` | removes the Via1 and Via2 from the VDDL tie to the strap and joins the tie to the VDD rail on Metal1 | `lvs:hop_array` |
| `tap_vddl_via1_removed` | removes the Via1 from the VDDL tie to the strap | `lvs:hop_array` |

To add a new row cell to the array, you add its name to `cells/hop_array/cells.txt` and run `make views`. The list is refused, with its file and line, when it names a cell that is not in `CELLS` or has no built layout or netlist, names a cell twice, names hop_tap, or names a cell that is not a whole number of sites wide or not one row high:

```
error: cells/hop_array/cells.txt:4: hop_tap is placed by the generator and must not be listed
```

You can check the array alone while you work on it:

```sh
make
signoff run signoff/hop.toml --only drc,lvs,pex,lef,abutment
signoff run signoff/hop.toml --only faults
```

## Folders

| Folder | Contents |
|---|---|
| `tech/` | row template, rule values by the kit's rule names, layer numbers |
| `cells/NAME/` | schematic, stick diagram, Verilog function and characterisation file of one cell, and the cell list of hop_array |
| `hoplib/` | stick reader, layout generator, router, LEF writer and pin-access reader, characteriser, Liberty and Verilog writers, netlist reader and writer, cell and shifter schematics, abutment array, bench post script, the sizing search's chain stage and its annotation from an extracted netlist, the kit paths and run set-up that the studies share |
| `study/` | shifter sizing search, search bench against the extracted chain, kit comparison bench, leakage split by device, rework comparison, CMLS misses list, datasheet writer |
| `views/` | committed SPICE, LEF, Liberty and Verilog views, each marked as generated with its generator's name |
| `signoff/` | `hop.toml`, the locked `hop.limits.toml`, and `pending` |
| `results/` | study results with the commit that made them, and the sources of rejected rework attempts as patches |
| `doc/` | row template document, characterisation document, design review table, shifter datasheet |
| `benches/` | chain, leakage and ring decks that signoff runs |
| `tests/` | unit tests, with `tests/cases/` for inputs written here, `tests/fixtures/` for files taken from elsewhere (recorded ngspice logs, and extracted chain figures written by `make search-fixture`) and `tests/faults/` for planted faults |

## Run time

`make test` prints the wall and CPU time of each of its stages (environments, build, characterisation, unit tests and signoff) as it finishes, and `.ci/run` adds the total. The CPU time counts every process that the stage waited for, ngspice runs included. The plan's budget is counted in core-minutes on a machine with 2 cores, so run `taskset -c 0,1 make test` to see where a change stands against it. The stage times of the last measured runs, on 2 cores and on 8, are listed in results/runtime.md.
