# Row template

Every hop cell is drawn on one row template that holds two supplies. VDD and VSS run on Metal1 rails at the top and bottom of the cell, and VDDL runs on a Metal3 strap near the bottom. The VDD pmos sit in an NWell under the VDD rail, the VDDL pmos in a second NWell above the VSS rail, and every nmos in the PWell band between them. The values are written once in `tech/template.py`, which the layout generator, the LEF writer and the site LEF read. All values below are in um from the lower left corner of a cell placed in R0, with VSS at the bottom.

The kit's own row is 9 tracks tall. The hop row needs 12, because two NWells on different nets must have 1.80 um of PWell between them (NW.b1), and that band has to fit between the two NWells.

![hop_lscls_1 drawn on the row template](template.png)

The picture shows hop_lscls_1 as committed. It was made by `.venv/bin/python doc/plot_cell.py`, run from the repository root after `make`.

## Row and site

| Item | Value |
|---|---|
| Height | 5.04 (12 Metal1 tracks) |
| Site | `HopSite`, 0.48 wide and one row tall, class CORE, symmetry Y |
| Cell width | a whole number of sites |
| Drawing grid | 0.005 |

## Supplies

| Item | Layer | Extent |
|---|---|---|
| VSS rail | Metal1 | y from -0.22 to 0.22, full cell width |
| VDD rail | Metal1 | y from 4.82 to 5.26, full cell width |
| VDDL strap | Metal3 | 0.20 wide, centred on y = 0.84, full cell width |

## Wells and implants

| Item | y from | y to | Net |
|---|---|---|---|
| VDDL NWell | 0.00 | 1.44 | VDDL |
| PWell band | 1.44 | 3.24 | VSS |
| VDD NWell | 3.24 | 5.04 | VDD |
| pSD over the VDDL NWell | 0.00 | 1.44 | |
| pSD over the VDD NWell | 3.24 | 5.04 | |

Rows alternate R0 and MX. Two rows that share a VSS rail also share one VDDL NWell, and two rows that share a VDD rail share one VDD NWell. Every row cell draws both NWells, both pSD bands and the VDDL strap across its full width, even where it holds no device, so that any two cells abut and the wells and the strap run unbroken to the tap cells.

A rail or strap piece runs from one cell edge to the other and continues into the next cell, so its area is judged in the row. The strap of hop_fill_1 (0.48 by 0.20 um) is under the least Metal3 area of 0.144 um2 (M3.d) on its own, and its two NWells are under the least NWell width (NW.a), so hop_fill_1 is DRC clean only beside other row cells, which is how every filler is placed. The strap keeps its 0.20 um width there too, because a wider strap would come closer than M3.b to a Metal3 wire that a block router laid on the next track before the fill went in.

## Active bands

| Band (stick row) | Devices | Activ y from | Activ y to | Widest finger |
|---|---|---|---|---|
| VDDL pmos (`pl`) | sg13_lv_pmos, body VDDL | 0.31 | 1.13 | 0.82 |
| nmos (`n`) | sg13_lv_nmos, body VSS | 1.75 | 2.93 | 1.18 |
| VDD pmos (`ph`) | sg13_lv_pmos, body VDD | 3.55 | 4.73 | 1.18 |

The SG13_dev PCells draw their own poly end cap 0.18 past Activ, and a pmos also gets its own NWell 0.31 and pSD 0.30 past Activ. The bands stop where they do so that all three stay inside the cell. For the widest finger, the NWell that the PCell draws covers exactly the template's NWell of its band. Gates of two mirrored rows never meet across a shared rail, and a lone cell has no well or implant notch. The nmos band keeps 0.31 from both NWells (NW.d).

The Metal1 over the contacts of a pmos must also keep 0.18 from the rail beside its band (M1.b), so a pmos finger is narrower than its band. The widest finger that the generator draws on the 10 nm grid is 0.73 in the VDDL pmos band, 1.18 in the nmos band and 1.11 in the VDD pmos band. These limits are `FINGER_LIMIT` in `tech/template.py`, and the sizing search (`study/size_shifters.py`) takes them from there. `tests/test_template.py` builds a single-device cell at each limit and one 0.01 wider, which the generator refuses with the file, line and column of its gate. The cells at the limits were also run through the kit's maximal KLayout deck, which reported only LU.a, because a lone cell has no tap.

## Routing tracks

| Item | Position |
|---|---|
| Metal1 tracks | y = 0.42 k, for k from 0 to 12 |
| Metal1 signal tracks | 2 to 10 (tracks 1 and 11 are blocked by the rails) |
| Metal2 tracks | x = 0.24 + 0.48 k, one in the middle of each site |
| Signal pins | Metal1, each covering a crossing of a Metal1 signal track and a Metal2 track |

No active, poly or Metal1 other than the rails lies within half a spacing rule of a vertical cell edge.

## Taps

The rails carry no well taps. The tap cell `hop_tap` ties the PWell band to VSS with a p+ tie, the VDD NWell to VDD and the VDDL NWell to VDDL with n+ taps. It leaves out the pSD bands over both NWells, where its n+ taps sit, and keeps the pSD of its p+ tie 0.31 from both NWells (pSD.b), where the pSD bands of the neighbouring cells begin. The kit's latch-up rules (LU.a and LU.b, 20 um) set the tap spacing, so every row cell must lie within 18 um of a tap, and a block places a tap at least every 36 um of row.
