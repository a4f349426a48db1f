Design review
=============

The plan was reviewed by reviewers who had no part in it and got only the requirements and the plan. The table lists each finding of *Design review of the architecture*, the fix, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With VDD pmos Activ up to y = 4.935 um, the PCell's poly end cap reached 5.115 um and its NWell and pSD 5.245 um. Mirrored rows then shorted gates across the VDD rail, and a lone cell had well and implant notches.
     - high
     - VDD pmos Activ from 3.55 to 4.73 um, so that the PCell's poly, NWell and pSD stay inside the cell.
     - ``tests/test_template.py`` (``test_widest_pcells_stay_inside``), and the drc and abutment checks of signoff on every cell.
   * - R2
     - With a one-finger VDDL inverter in each stage, the best stage delay found was 713 ps typical and 1282 ps slow, against bounds of 400 and 800 ps.
     - high
     - The delay rows bound the shifter's own delay from A to X inside the chain, the clock inverter is the two-finger ``hop_clkinvl_2``, and the bounds were set again at the new VDDL floor (350, 700 and 1200 ps).
     - The rows ``cmls_delay_typ``, ``cmls_delay_slow`` and ``cmls_delay_cold`` of the chain bench, which comes with the later issue "Figure 10 study: CLS against CMLS over VDDL, with balanced edges". Until then the rows stand on the pending list.
   * - R3
     - The block bench had no netlist to simulate, the one routed slot could not take a block that uses only some cells, and two mirrored rows with one tap left an NWell untied.
     - high
     - The clock-crossing block is a cell with ``row = false``, simulated on signoff's extracted netlist. A test block with every row cell keeps the routed slot, and ``hop_array`` has a tap in each row.
     - ``lvs:hop_array``, which passes with a tap at both ends of each row (``signoff run signoff/hop.toml``), and the faults ``vddl_nwell_tied_to_vdd`` and ``tap_vddl_via1_removed``, which it catches. The routed block comes with the later issue "Routed test block with every release 1 cell", and the block bench with release 3. They stand on the pending list until then.
   * - R4
     - A balanced CMLS reads a negative skew at some corners, and a figure with only a maximum passes by being negative.
     - medium
     - The skew figure is the magnitude, the signed value is printed beside it, and the duty-cycle budget adds magnitudes.
     - The chain bench prints the skew as a magnitude and signed. It comes with the later Figure 10 study issue and is pending until then.
   * - R5
     - At the bottom of the VDDL range, cold slow silicon is slower than hot (temperature inversion). VDD = 1.32 V was never simulated, and the mismatch rows ran on the typical corner only.
     - high
     - A cold corner (ss, -40 C, VDD 1.08 V, VDDL 0.65 V) in the lock and in Liberty, the VDDL floor raised from 0.54 to 0.65 V, swing rows at VDD 1.32 V on the typical corner, and mismatch rows at typ and cold.
     - The cold corner is in the locked specification. The sizing in ``results/sizing.md`` runs typ at VDD 1.32 V, and slow and cold at VDDL 0.65 V, on the schematic (``study/size_shifters.py``). The same points on extracted netlists come with the chain bench later.
   * - R6
     - A plain shifter balanced at one VDDL point drifted by 123 to 338 ps of skew at the next, and the block's duty cycle at 500 MHz fell to 43.9 %.
     - high
     - CLS and CMLS share an input stage with matched VDDL paths and an output stage that sets each edge of X from one internal node's pull-down through the same VDD gate. Sizing is done at all gated points at once.
     - The shared input and output stages in ``hoplib/shifter.py``, sized at all gated points at once by ``study/size_shifters.py``. ``results/sizing.md`` records the skew found. Balancing the edges is the later Figure 10 study issue.
   * - R7
     - The bypass limit was measured on X, which the output stage restores to full VDDL while the pass node falls to 67 %.
     - medium
     - The pass node is labelled and the limit is taken there, at 90 % of VDDL within 5 ns, against a hand estimate for the same criterion. Bypass mode is specified from 25 C up.
     - The bypass bench, which comes with the BELS in release 2. Pending until then.
   * - R8
     - An enable that powers up high behind a stopped clock can never fall, so the glitch-free mux can lock up or pass both clocks.
     - medium
     - An active-low RN clears both enable pairs and is tied to an always-on power-on reset in the block. The datasheet states when S may leave a clock.
     - The clock mux bench, which comes in release 2. Pending until then.
   * - R9
     - The planned stages took about 184 minutes on 2 cores, and eight ngspice runs with default threading took 39.4 s against 4.2 s with one thread each.
     - high
     - The budget is counted in core-minutes against 120, every deck sets one thread, one transient per input slew carries a copy of the cell for each load, and setup and hold searches start from the neighbouring grid point.
     - Every deck and signoff's ``[spice] init`` in ``signoff/hop.toml`` set ``num_threads=1``. ``make test`` prints each stage's time, and ``results/runtime.md`` records them. The characteriser runs one transient for each input slew with a copy for each load and input edge, 84 transients and 33 operating points for the release 1 cells at three corners, and prints their count and time.
   * - R10
     - Sweeping the block's rate upward in 5 % steps took 34 to 48 simulations a point, about 2 core-hours in all.
     - high on 2 cores
     - Bisection between 100 MHz and 2 GHz on the 5 % grid, about six simulations of five cycles each.
     - The block bench, which comes in release 3. Pending until then.
   * - R11
     - The release 2 area goals were below what the cells need, for example 15 sites for a mux of four latches when the kit's single latch takes 17.
     - high
     - The latch and the clock gate may take 28 sites each, and the mux 40.
     - The area goals of the locked specification, judged by the goals check of signoff.
   * - R12
     - A minimum pull-up pmos carries twice the current on typical silicon at 1.2 V as on slow silicon at 1.08 V, so a shifter sized on the slow corner failed to switch at typ.
     - high
     - Sizing is done at all gated points at once, typ at VDD 1.32 V is gated, and the slow corner is no longer taken as the worst.
     - Sizing at all gated points at once, typ at VDD 1.32 V included (``results/sizing.md``). The swing rows at every corner come with the chain bench later.
   * - R13
     - The layout-only CMLS fault was a patch to the stick diagram, which the generator refuses, so the build crashed and a crash counts as no catch.
     - medium
     - The fault is a build step that deletes the two series pmos from the built GDS and bridges source to drain on Metal1.
     - ``tests/faults/cmls_no_series_pmos.py``, which the faults check of signoff expects to fail ``lvs:hop_lscmls_1``.
   * - R14
     - ``hop_tap`` has no devices, so joining its VDDL tap to the VDD rail changes no net that its own LVS compares.
     - medium
     - The fault is caught by ``lvs:hop_array``, where the VDDL pmos bodies move to VDD, and is added with the array.
     - The fault ``vddl_nwell_tied_to_vdd`` (``tests/faults/vddl_nwell_tied_to_vdd.py``), which the faults check of signoff expects to fail ``lvs:hop_array``, and does.

Second review
-------------

A second reviewer read the requirements and the plan after the first cells were drawn and worked four cases through them without simulating. Each case was checked against the plan and the kit's threshold table, and the plan and the locked specification were changed. The first case was then simulated on the committed shifters.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - At VDDL 0.65 V on cold slow silicon at VDD 1.32 V, the input nmos keeps 0.10 V of overdrive against 0.75 V on the cross-coupled pmos, so it must be about 53 times as strong. That point was never simulated or gated. On the schematic the committed CLS does not switch there (X stays low), while the CMLS reaches full swing with 1304 ps on its worse edge, against a bound of 1200 ps.
     - high
     - Swing and mismatch rows for both shifters and a CMLS delay row at cold and VDD 1.32 V are in the locked specification. The sizing search reads its points from the specification, so it now gates cold at VDD 1.32 V with VDDL 0.65 and 1.2 V.
     - ``results/sizing.md`` for the schematic, and the chain bench rows after extraction. ``cls_swing_cold_high_vdd`` and ``cmls_swing_cold_high_vdd`` pass (99.97 and 99.8 %). ``cls_mismatch_high_vdd`` (18 of 20 samples below 90 %), ``cmls_mismatch_high_vdd`` (6 of 20) and ``cmls_delay_cold_high_vdd`` (2168 ps) stand on the pending list for the shifter rework. After the rework (signoff run at 5039028), ``cmls_delay_cold_high_vdd`` is met at 925 ps, 1 of the CMLS's 20 samples and 2 of the CLS's stop there, and the worst switching samples take 2147 and 3049 ps (S10). Six drawn resizes that let every sample switch each break ``cmls_skew`` on cold silicon at VDDL 0.65 V (*Rework attempts*), so the two mismatch rows stay on the pending list.
   * - R16
     - With CLK_H selected, EN from the lane has no fixed phase to the clock it gates. A shifted EN that reaches the gate's latch as CLK rises leaves the latch output moving while the AND gate opens, and some of the 16 latches can take a runt pulse.
     - high
     - EN reaches the clock gate only through the level-shifting synchroniser ``hop_lssync2_1``, clocked by the mux output. The block bench sweeps EN over 16 phases of CLK_H and over SEL handovers.
     - The row ``block_min_pulse`` of the block bench, with the synchroniser in release 2 and the block in release 3. Pending until then.
   * - R17
     - If S reverses within a latch delay of a handover, CLK0's open latch still sees CLK1's enable low and takes a 1, so both enables rise and X merges the two clocks. No row switched the mux.
     - high
     - Each pair's first latch takes S only while both latches of the other pair are low (as changed by R19). The muxswitch bench runs two unrelated clocks with S toggled at swept times, reversals included.
     - The row ``mux_min_pulse`` of the muxswitch bench, with the mux in release 2. Pending until then.
   * - R18
     - On slow silicon the pass device of the bypass-enabled shifter is weakest at 25 C, where the hand estimate of the bypass limit is 0.56 V against 0.62 V at 125 C. Only 125 C was checked.
     - medium
     - Bypass limit, swing and delay rows on slow silicon at 25 C, and the pass device is sized there.
     - The rows ``bels_bypass_limit_slow25``, ``bels_bypass_swing_slow25`` and ``bels_bypass_faster_slow25`` of the bypass bench, with the BELS in release 2. Pending until then.

Review of the changes
---------------------

The changes made after the second review, with the three shifter rules and the overshoot rows that a post-layout measurement led to, were reviewed by reviewers who had no part in them and got the requirements and the changed plan. They ran short ngspice decks of their own.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - A mux that accepts a new S only after a handover has finished locks up when S selects a stopped CLK_L, because CLK_L's enable never rises, and every latch clock stops until RST_N.
     - high
     - A reversal cancels a handover whose new pair is still all low. The muxswitch bench selects a stopped clock and returns.
     - The row ``mux_stopped_recover`` (at most 4 cycles) of the muxswitch bench in release 2, and the SEL handovers to a stopped CLK_L in the block bench in release 3. Pending until then.
   * - R20
     - The synchronised EN, already at VDD, went back through a VDDL input stage into the level-shifting clock gate. With VDDL off the gate kept its power-up state, and on cold silicon the stage took most of a 2 ns cycle.
     - medium
     - The block gates with the plain clock gate ``hop_icg_1`` behind the synchroniser, which RST_N clears.
     - The block bench's EN sweep and ``block_min_pulse`` in release 3, and the area goal of ``hop_icg_1``. Pending until then.
   * - R21
     - The synchroniser's area goal could not be met at any whole number of sites, and the latch and clock gate goals rested on a 14-site shifting stage that did not add up.
     - medium
     - The synchroniser may take 66 sites on the basis of an 11-site shifting stage, and the latch and clock gate keep 28 sites on the same basis.
     - The area goals of ``hop_lssync2_1``, ``hop_lsdlhq_1`` and ``hop_lsicg_1`` in the goals check of signoff, with the cells in release 2. Pending until then.
   * - R22
     - An array row with one tap left nmos up to 27.8 um (release 1) and 61 um (release 2) from a p-tap, which the kit's latch-up deck flags.
     - high
     - Every row of ``hop_array`` and of a block holds ``hop_tap`` at both ends and at most 36 um apart.
     - ``drc:hop_array`` and ``lvs:hop_array``, which pass with two taps 36.0 um apart in each row, and ``tests/test_array.py``, which holds the generator to 36 um between taps. The routed test block comes later and is pending until then.
   * - R23
     - The third shifter rule blamed the CMLS's cold leakage on a series pmos that is not fully off. Equal-width cores showed the stack working, and the excess on cold silicon is the gate current of the conducting series pmos, which grows with its area.
     - medium
     - The rule names the gate current, asks for the least series pmos area and no wider nmos than the CLS's, and leakage is reported per corner and per device.
     - The row ``cmls_leak`` at every corner in the chain bench (Figure 10 study), with the circuits changed in the shifter rework. Pending until then.

Review of the sizing and leakage rules
--------------------------------------

After the shifter study, a post-layout chain kept outside the project showed that the study's resize had made the extracted CMLS slower, and that one leakage point came from a failed operating point. The plan's sizing and leakage rules were changed, and the change was reviewed by a reviewer who had no part in it and got the plan, the locked specification and the repair's description.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - A test that held only the search bench's mean delay to the extracted chain passes a swapped edge (rise 700 and fall 764 ps read as 764 and 700 ps) and a wrong skew, although the search tunes skew with the same bench.
     - high
     - The rising and the falling delay are each held within 10 % of the extracted chain's.
     - ``tests/test_stage.py`` (``test_search_bench_delays_within_ten_percent``, ``test_edge_comparison`` with a swap, a factor of 2 and each edge just past 10 %, and ``test_planted_error_in_the_search_figures_fails``, which swaps or doubles the real search figures).
   * - R25
     - Wiring and diffusion read per device from the last extraction are exact at the drawn sizes only, and a wider candidate kept the narrow device's diffusion, so the bench rewarded widening.
     - high
     - The search bench is one stage of the chain (``hoplib/stage.py``). The wiring of the last extraction is added as its own capacitors, and each device's diffusion is taken from it per um of width (``hoplib/extracted.py``). The devices run with ``pre_layout=0``, as the extracted ones do, because the kit's models otherwise add their own overlap and fringe capacitance on top of the extracted wiring, which alone made the old bench's CMLS about 20 % slow. The unit test also runs the sizing of 89f4d77 with its own extraction and requires the same order as the extracted chain.
     - ``tests/test_stage.py`` (``test_search_bench_ranks_the_sizings_as_the_chain``), ``tests/test_extracted.py``, and ``results/search_vs_chain.md`` at the ten gated points.
   * - R26
     - The extracted figures that the test compares with could go stale, because a resize that moves the chain by less than the test's slack leaves the old figures passing.
     - high
     - The fixture ``tests/fixtures/search_bench.json`` is stamped with digests of the extracted netlists, the schematics and the bench files, a changed one fails the test as stale, and ``make search-fixture`` writes it again.
     - ``tests/test_stage.py`` (``test_changed_bench_or_cell_is_stale`` and the stale check in front of every comparison).
   * - R27
     - A pin-access test over every LEF would fail pins that route clean, such as the tie cells' single Metal1 strips.
     - medium
     - Only ``hop_clkbuf_8``'s A, the one pin that cost the router extra iterations, is redrawn and tested, and the routed block reports its iterations and any violation beside a pin. A now lies across the Metal2 tracks at 0.24 and 0.72 um, and the first stage's output joins its drains on Metal1 above and below it, so the cell has no Metal2 left of x = 2.25 um.
     - ``tests/test_access.py`` on the committed LEF, which gives Via1 landings on both tracks and none on the LEF before the redraw. In an OpenROAD probe block run outside the repository (96 instances of every row cell, ``tapcell -distance 18`` with ``hop_tap`` as endcap), detailed routing took 32 s at 60 % and 41 s at 70 % utilisation against 358 s and 349 s with the old LEF, with no violation beside an A pin after the second iteration. The routed test block's own report comes with the issue "Routed test block with every release 1 cell".
   * - R28
     - "No worse on the rows it was meant to improve" kept a resize aimed at cold delay that stopped cold mismatch samples. At cold 0.50 to 0.60 V a held copy may rest in the wrong state, and its leakage is then no figure of the cell.
     - high
     - A resize is kept only if it is better on the rows it aims at and no worse on every other gated row at every corner, mismatch samples included, compared on the extracted chain before and after. A leakage figure is refused where a held copy's X is not within 10 % of the rail that its A asks for.
     - The resize records of the shifter rework, and ``tests/test_leak.py`` (X just inside and just past 10 % of VDD from its rail, with A low and with A high).

Release 1 cells and the abutment array
--------------------------------------

The fill, tie and clock cells, the abutment array and the changes they brought to the generator were reviewed by a reviewer who had no part in them and got the requirements and the plan of the changes. The reviewer ran short ngspice decks on the extracted cells and the kit's DRC deck on small rows. The tie cells held their outputs within 5 % of the rail at every corner with 10 uA drawn, and the worst pmos diffusion of ``hop_array`` lies 17.7 um from an n+ tie, against the 20 um of LU.a.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - C1
     - ``hop_fill_1`` drew its strap 0.30 um wide to meet the least Metal3 area on its own. A block flow that inserts fill after routing can then leave a Metal3 wire on the next track 0.17 um from the strap, under M3.b, where the 0.20 um strap leaves 0.22 um.
     - high
     - Every cell draws the 0.20 um strap. A rail or strap piece that runs from one cell edge to the other is judged for area in the row, as the kit's deck judges it, so the generator no longer refuses it.
     - ``drc:hop_fill_1`` (placed between taps by signoff), ``abutment`` and ``drc:hop_array``, and ``tests/test_stick.py`` (``test_an_empty_stick_fits_one_site``, ``test_a_small_piece_that_stops_short_of_the_edges_is_refused``).
   * - C2
     - The VSS via on the rail of ``hop_clkinvl_2`` first cost its pmos fingers 0.16 um each (0.57 instead of 0.73 um). In a chain of extracted cells that took the CMLS's skew at typ from 33 to 67 ps and its rising delay on cold silicon from 1943 to 2133 ps.
     - high
     - The pmos keep the band's 0.73 um fingers. Where a stick's own Metal1 of another net comes within M1.b of a contact strip, the generator drops the contacts of that strip nearest to it and refuses the stick if none can stay.
     - ``tests/test_stick.py`` (a via pad 0.180 um from a strip keeps both contacts, 0.175 um drops one, and one inside the strip is refused), and ``drc:hop_clkinvl_2`` and ``lvs:hop_clkinvl_2``.
   * - C3
     - All output current of ``hop_clkbuf_8`` crosses one 0.20 um Metal2 trunk with single Via1 cuts. At 1 GHz it carries 168 uA into 120 fF at 1.2 V, about 40 % of the kit's Metal2 limit for that width (0.40 mA), and 661 uA into 500 fF at 1.32 V, over it. The C-only extraction left the wire and via resistance out of the buffer's balance.
     - low
     - None in the layout. The buffer is extracted with resistance (``parasitics = "rc"``), and its Liberty max_capacitance is to be set from the trunk's current limit.
     - ``pex:hop_clkbuf_8`` and ``results/kit_comparison.md``, and ``brief:view:liberty`` on the pending list.
   * - C4
     - The logic check drove A of ``hop_clkinvl_2`` only at VDD, while the cell takes A from VDD or VDDL. With VDDL at 1.2 V above VDD at 1.08 V and A high, its pmos leaks 4.4 nA on slow silicon, 30 times its leakage with A low.
     - low
     - The logic check drives A between 0 and VDDL, where the nmos is weakest, and the chain bench drives A from a shifter's X at VDD. The leakage state comes with Liberty.
     - ``logic:hop_clkinvl_2`` at typ, slow and cold, and ``brief:view:liberty`` on the pending list.
   * - C5
     - The two well-tie faults damage the built array rather than its sources, and they damage every tap at once. A single tap without its VDDL Via1 passes ``lvs:hop_array``, because the shared VDDL NWell stays tied through the other taps, and it passes LU.a, which counts any n+ diffusion in the NWell as a tie.
     - low
     - None. signoff's faults check allows a build step that damages a built file (as for R13), and one missing tie among several is a latch-up margin that LVS cannot see.
     - The faults check of signoff, for the two faults as they stand.

Layout method
-------------

Building the cells changed how they are laid out: the stick's columns are compacted to the kit's contacted pitch instead of a 0.48 um grid, every finger is its own PCell, and an in-cell router draws the wiring. That change was reviewed in the same way, by a reviewer who had no part in it and read only the plan, its earlier review, the house rules, the description of the change (now ``doc/layout_method.md``), the kit's rule tables and the help text of ``signoff``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - L1
     - Routing the CMLS takes minutes of one core, against 4 core-minutes for the whole build stage, and the larger release 2 cells would take several times as long.
     - high
     - The router's result is committed with each cell as a generated file, ``cells/NAME/routes.txt``, with a digest of the stick, the netlist and the generator. The build draws from it where the digest matches and routes again only where it does not. ``make routes`` renews the files.
     - ``tests/test_routes.py``, and the build stage time printed by ``make test`` (``results/runtime.md``).
   * - L2
     - A re-route loop without a count limit could run into a time-out, and a result that differs between runs would break the rebuilt check.
     - medium
     - The router stops after 60 rounds and the generator after 6 routing attempts, each with a named error. The committed routes fix the result.
     - ``tests/test_routes.py`` routes the CLS again in a fresh process with another hash seed and compares it with its committed routes line for line.
   * - L3
     - Every series node costs a contacted column, so the shifters come out at 18 and 22 sites against area goals of 12 and 14, and the release 2 goals of 28 sites are at risk.
     - high
     - None in this issue. The goals stay on the pending list with the widths reached. Uncontacted columns between series gates are the next change to the generator, before the release 2 cells are drawn.
     - ``signoff/pending`` (the goals rows of both shifters).
   * - L4
     - In-cell Metal2 off the Metal2 tracks, and the via stacks to the VDDL strap, can block a block router's access to the pins.
     - medium
     - None yet. Pin access is proved by the routed test block, which comes with the issue "Routed test block with every release 1 cell".
     - ``signoff/pending`` (``hop:routed:run``).
   * - L5
     - A gate length that is an odd number of 5 nm steps puts columns off the grid, and a finger under 0.30 um that is no multiple of 10 nm is drawn by the PCell without contacts.
     - medium
     - Every column is snapped to the 5 nm grid, and the generator refuses a finger whose PCell drew no contact. No such length or finger is used yet. The sizing search keeps total widths on 10 nm, not each finger's, so this stays a known weakness.
     - The generator's own error, and signoff drc.

Shifter study
-------------

The chain, leakage and ring benches, the figures that ``hoplib/bench.py`` takes from them, the misses list and the datasheet writer were reviewed by a reviewer who had no part in them and got the requirements, the plan and the locked specification. The reviewer ran the benches at single points with ``signoff sim`` and modified copies of their decks. The sizing search was run three times in this study. The first, on the bare schematic, chose 0.15 um fingers that the extracted CMLS made 19 % slower than the sizes before it (663 against 556 ps at typ and VDDL 0.65 V), so the second added the drawn cells' wiring to the bench and started from the drawn sizes. Both first scored the CLS on balanced edges as well. The plan sizes the CLS, the paper's reference, only as far as the range requires, so the third search sized the CLS alone on full swing and area, and the CMLS kept the sizes of the second. The smaller CLS leaves the CMLS slower than its sizes before this study (717 against 556 ps at typ), and 0.82 to 0.90 times the CLS's delay, short of the 0.8 of ``cmls_faster_low``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - F1
     - The ring was closed at 2 ns through a 100 Mohm hold, which did not hold the first node, and edges of the open chain's start were still running round it. It read 38.7 and 54.9 MHz at cold and VDDL 0.65 V, where the settled rings run at 20.7 and 22.8 MHz.
     - high
     - A switch holds the first node low until 30 ns and another closes the ring then. The frequency comes from the last two laps, which must agree within 1 %. A ring under about 13.6 MHz times too few laps in 250 ns and is left unmeasured, so its row fails though the bound is 10 MHz.
     - ``tests/test_bench.py`` (laps that differ by 0.9 and 1.1 %, laps before the closing, one lap only), and the cls_ring and cmls_ring rows at cold (20.3 and 24.1 MHz at VDDL 0.65 V).
   * - F2
     - The leakage of the held copies was read from the transient. On cold silicon their nodes are still settling after 30 ns, and the CLS's leakage came out at -31 pW, against 3.2 pW from an operating point.
     - high
     - The post script runs the leakage decks (``benches/chain_leak_cls_low.sp`` and three more, one copy each) as operating points in the chain's run folder, with the chain deck's models, corner, seed and parameters. A copy whose operating point did not converge, that draws less than nothing from its two supplies together, or whose X is more than 10 % of VDD from its rail is left out with a note.
     - ``tests/test_leak.py`` (resistors in place of the copies against V squared over R, a deck without models, recorded ngspice logs, and each refusal just past its limit), and ``tests/test_bench_cross.py`` (a second operating point of the extracted cells within 10 %).
   * - F3
     - The operating point of the whole chain at full supply did not converge on cold silicon at VDD 1.32 V, so every row lost that point.
     - high
     - Every supply ramps up from 0 V in 1 ns, and the clock starts at 2 ns.
     - The rows at cold and VDD 1.32 V, which now give figures.
   * - F4
     - With a 200 ps maximum step the chain read the CMLS's skew at typ and VDDL 0.65 V as 31 ps, against 89 ps at 20 and 10 ps.
     - high
     - The chain runs with a 40 ps step over 52 ns, which stays within 1.1 ps in delay and 2 ps in skew of a 20 ps step at typ and cold with VDDL at 0.65 V. At VDDL 1.0 V and above it is too coarse for the rising edge. The ring runs with 50 ps.
     - A comparison run once on copies of the chain deck, not held by a test.
   * - F5
     - A chain that stopped printed an energy and an energy ratio for eight shifters, and at typ and VDDL 0.5 V the ratio read 1.46. A chain that stopped inside the measured window voided the other chain's figures too.
     - medium
     - Each chain is measured alone. A stage whose input rests for a period or crosses fewer than three times counts as stopped, the stage before it gives the swing, and that chain's delays and energy are left unmeasured. The run's end samples the last edge.
     - ``tests/test_bench.py`` (a chain that stops at stage 3 or 8, or at 36 or 41 ns, and one whose first input never moves).
   * - F6
     - The swing was the worse margin to either rail, so an output between 8 and 92 % of VDD read 92 %.
     - low
     - The swing is the worst high level minus the worst low level. The sizing search used the worse margin until its bench became one stage of the chain (R25), and now takes the swing as the chain does.
     - ``tests/test_bench.py`` (92 and 8 % reads 84 %).
   * - F7
     - The misses list sees only the points of the ratio rows, which are all that ``spec/values.csv`` holds.
     - low
     - The datasheet adds the ratios of every other run without mismatch, read from the runs' own figures.
     - The second table of the datasheet's misses section.
   * - F8
     - The wiring-aware search sets each device's drain and source diffusion to 0.2 um times its width, while the kit's model takes 0.34 um when none is given, so the bench has less diffusion than the bare schematic.
     - low
     - None in that study, whose bench read 840 ps at typ for the CMLS that the extracted chain gives as 717 ps. The search bench now takes each device's diffusion from the last extraction per um of width (R25), and reads that CMLS at 700 ps.
     - ``results/search_vs_chain.md`` and ``tests/test_stage.py``.
   * - F9
     - The sizing search holds every device to its drawn finger count, so the CLS's input nmos stays at one finger of 1.18 um. On cold silicon at VDD 1.32 V the CLS reaches full swing without mismatch (99.97 %), but 18 of 20 mismatch samples fall below 90 %.
     - medium
     - None in this study, which sizes the shifters as they stand. The rework redraws both.
     - ``hop:spec:cls_mismatch_high_vdd`` and ``hop:spec:cmls_mismatch_high_vdd`` on the pending list.

Shifter rework
--------------

Both shifters were redesigned after extraction showed the CMLS missing most of its rows. Neither cell has an input stage now. mn1 takes A at its gate and pulls qb down, and mn2 takes A at its source with its gate on VDDL and pulls q down through A's own driver, so no VDDL pmos sits in the path of either edge. The output stage is a static inverter from qb to X, shared by both cells, so X is driven at every instant. The CMLS keeps one series pmos, mp3, between mp1 and qb, gated by A. A first version also had a series pmos on q's side, gated by A's complement from a VDDL inverter (17c50ef). Its inverter's off pmos leaked 75 to 190 pW on slow silicon with A held high, and its energy came to 1.04 to 1.17 times the CLS's on the sizing study's bench (``study/size_shifters.py --committed`` at 17c50ef), so q's side keeps a plain weak pmos in both cells. The change was reviewed by a reviewer who had no part in it and got the issue's requirements, the plan's section on the shifters, the locked rows and a description of the change. The figures before and after are in ``results/rework.md`` (``study/rework_table.py``, runs at bb7978a and 5039028).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - S1
     - The plan puts a series pmos between each cross-coupled pmos and its node, and the CMLS has one on qb's side only.
     - high
     - Kept, as a change to the plan. q's pull-up sets no edge of X, so a series pmos there buys no speed, and the complement of A that it needs costs a VDDL inverter whose leakage and energy broke the leakage and energy rows. The design is described in the README and here, because the plan's own text lies outside the project.
     - ``tests/test_netlists.py`` (``test_cores_differ_by_the_series_pmos``), and LVS of the drawn cell against the schematic.
   * - S2
     - With A low the CMLS's off devices are the CLS's, so the leakage ratio has no stack to gain from, and the worse state sets the row.
     - high
     - None found that keeps the skew. On hot silicon with A high the CMLS's qb pull-up (mp1 0.40 and mp3 0.43 um) leaks more than the CLS's 0.15/0.6 um mp1, and the series pmos, at VDDL on its gate, hardly stacks there. The row stays open at 1.06 to 1.73, and the leakage is reported per device (``results/leak_split.md``).
     - ``hop:spec:cmls_leak`` on the pending list, with three attempts in ``results/rework_attempts.md``.
   * - S3
     - X's fall waits for q to fall and for mp1 and mp3 to pull qb up, a second VDD stage that the rise does not have, so the skew moves with VDDL and corner.
     - high
     - None in this topology, because every static output on q and qb meets q = qb = 0 on both edges. The search holds the skew at VDDL 0.65 and 0.70 V, and the skew at VDDL 1.2 V enters its soft part. The skew is within 44 ps at five of its six points and -75.7 ps at slow and VDDL 0.70 V, and over the rest of the range it reaches 223 ps at cold and VDDL 1.2 V.
     - ``hop:spec:cmls_skew`` on the pending list, and the stretch row ``cmls_skew_range`` printed by every run.
   * - S4
     - A carries q's discharge current, so a weaker driver than hop_clkinvl_2, or an ideal source in characterisation, changes the fall of q and the swing on cold silicon at VDD 1.32 V.
     - medium
     - The README asks for a driver at least as strong as hop_clkinvl_2. The Liberty gives A a rise and a fall capacitance, each the charge that A's source moves on that edge over its swing, so A's fall capacitance holds q's discharge (15.7 fF against 6.0 fF rising for the CMLS at cold). The tables take a straight ramp on A, as signoff's arcs check does.
     - The chain and ring benches, which drive A from hop_clkinvl_2, signoff's arcs check, which compares the pin capacitance with the charge over swing of each input edge, and ``tests/test_views_timing.py`` (``test_shifter_input_charge_counts_the_discharge_of_q``).
   * - S5
     - With VDDL above VDD and A high, mn2 conducts from A into q, so current flows from VDDL into VDD.
     - medium
     - The leakage decks tie A to the copy's own VDDL and add the power of both supplies, so the current counts. mn2 has its own line in the split by device.
     - ``cmls_leak`` at VDDL 1.2 V on slow and cold, and ``results/leak_split.md``.
   * - S6
     - The rule that no edge waits on a VDDL pmos holds inside the cell only, because A's own rise comes from the driver's VDDL pmos.
     - medium
     - The rule's scope is the cell. The delays run from A at VDDL/2, so the driver's slope enters only through A's shape.
     - The chain bench's delays, which are taken from A at VDDL/2.
   * - S7
     - mn1 and mn2 were called a shared input stage although the CMLS may size them apart from the CLS.
     - low
     - Both nmos belong to the cores (``hoplib/shifter.py``), and only the output stage is shared. The CMLS's nmos are as wide as the CLS's (1.18 um).
     - ``tests/test_netlists.py`` (``test_shifters_share_their_stages``).
   * - S8
     - Without mp3 the CMLS's core is the CLS's, so the planted fault flips no row while the delay ratio row is still open.
     - medium
     - The fault removes mp3 alone, from the schematic and from the layout, and the delay ratio row is met now (0.47 to 0.70), so the fault is caught.
     - The faults ``cmls_no_series_pmos`` and ``cmls_no_series_pmos_layout`` in every signoff run.
   * - S9
     - Extraction had added about 45 % to the schematic's delay before, so margins from the schematic alone would mislead.
     - medium
     - The search runs on the schematic with the last extraction's wiring and diffusion, and its result was drawn, extracted and run in the chain. At typ and VDDL 0.65 V the search bench read 352 ps for the search's own sizing (mn1 and mn2 1.10 um), which the extracted chain gives as 352 ps, and it stays within 0.7 % of the chain at VDDL 0.65 V for the committed cells (``results/search_vs_chain.md``).
     - ``tests/test_stage.py`` against the fixture of the committed sizes and of e01930d.
   * - S10
     - The CLS's pull-ups were set for full swing on cold silicon at VDD 1.32 V without mismatch.
     - medium
     - The CLS keeps mp1 at 0.15/0.6 um and mp2 at 0.15/1.0 um. With mismatch, 2 of its 20 samples stop there, against 18 before, and 1 of the CMLS's, against 6.
     - ``hop:spec:cls_mismatch_high_vdd`` and ``hop:spec:cmls_mismatch_high_vdd`` on the pending list.
   * - S11
     - When A falls, qb floats until mp1 turns on, and the charge of s1 can spill into qb.
     - low
     - s1 is a shared, contacted diffusion of 0.13 fF of wiring. The overshoot rows bound any step of X beyond a rail.
     - ``cmls_overshoot`` at every corner and VDDL.
   * - S12
     - The case against q's series pmos rested on one sizing.
     - low
     - That version was scored by the sizing study at its own committed sizes and searched for one iteration, which moved mn1 from 0.98 to 0.74 um and left its leakage and energy violations in place.
     - ``results/committed_points.md`` at 17c50ef, in the repository's history.
   * - S13
     - Long pmos and the series pmos might not fit in 12 sites.
     - low
     - Both cells are 10 sites wide, the CLS with mp1 at 0.6 um and mp2 at 1.0 um long in gate columns of their own.
     - The goals ``hop_lscls_1.area_um2`` and ``hop_lscmls_1.area_um2``, and DRC and LVS of both cells.
