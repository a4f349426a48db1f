# Chain and ring bench figures

import math

import numpy as np
import pytest

from hoplib import bench

VDD = 1.2
VDDL = 0.8
STEP = 10e-12
RAMP = 100e-12
INVERTER = 100e-12
DELAY = 200e-12
CHAIN_END = 52e-9
RING_END = 250e-9


def wave(time, start_high, edges, low, high):
    """Return a signal that toggles between low and high at each edge, crossing halfway at the edge time."""
    times, values, level = [0.0], [high if start_high else low], start_high
    for edge in edges:
        times += [edge - RAMP / 2, edge + RAMP / 2]
        values += [high if level else low, low if level else high]
        level = not level
    times.append(time[-1] + 1.0)
    values.append(values[-1])
    return np.interp(time, times, values)


def bump(time, at, height):
    """Return a narrow triangle of the given height, to add to a signal."""
    return height * np.clip(1.0 - np.abs(time - at) / RAMP, 0.0, None)


def chain_table(delays=None, highs=None, lows=None, extra=None, currents=None):
    """Return a chain bench table in which each X follows its A after 200 ps and each inverter takes 100 ps.

    delays maps (kind, stage, rising) or (kind, stage, rising, edge number) to a delay, or to None where
    X misses that edge of A, highs and lows
    map (kind, stage) to the levels of X in fractions of VDD, extra maps (kind, stage) to a signal added
    to X, and currents maps column names to constant supply currents.
    """
    delays, highs, lows, extra = delays or {}, highs or {}, lows or {}, extra or {}
    currents = {"vdd": -1e-6, "vddl": -0.5e-6, **(currents or {})}
    time = np.arange(0.0, CHAIN_END + STEP / 2, STEP)
    table = {"time": time}
    for kind in bench.KINDS:
        edges = list(np.arange(1e-9, CHAIN_END - 1e-9, bench.PERIOD / 2))
        start_high = False
        for stage in range(1, bench.CHAIN_STAGES + 1):
            table[f"v({kind}_a{stage})"] = wave(time, start_high, edges, 0.0, VDDL)
            out = []
            for number, edge in enumerate(edges):
                rising = (number % 2 == 0) != start_high
                delay = delays.get((kind, stage, rising, number), delays.get((kind, stage, rising), DELAY))
                if delay is not None:
                    out.append(edge + delay)
            high, low = highs.get((kind, stage), 1.0) * VDD, lows.get((kind, stage), 0.0) * VDD
            table[f"v({kind}_x{stage})"] = wave(time, start_high, out, low, high) + extra.get((kind, stage), 0.0)
            edges, start_high = [edge + INVERTER for edge in out], not start_high
        table[f"v({kind}_a{bench.CHAIN_STAGES + 1})"] = wave(time, start_high, edges, 0.0, VDDL)
        for supply in ("vdd", "vddl"):
            level = VDDL if supply.endswith("vddl") else VDD
            table[f"v({kind}_{supply})"] = np.full_like(time, level)
            table[f"i(v{kind}_{supply})"] = np.full_like(time, currents.get(f"{kind}_{supply}", currents[supply]))
    return table


def ring_table(periods, laps=None):
    """Return a ring bench table with a square wave of the given period on each ring's first node, or none.

    laps maps a kind to a list of lap times that replaces its steady period from the ring's closing on.
    """
    time = np.arange(0.0, RING_END + STEP / 2, STEP)
    table = {"time": time}
    for kind in bench.KINDS:
        period = periods[kind]
        edges = list(np.arange(period / 2, RING_END - 1e-9, period / 2)) if period else []
        if laps and kind in laps:
            edges, at = [], bench.RING_START + 1e-9
            for lap in laps[kind]:
                edges += [at, at + lap / 2]
                at += lap
            edges.append(at)
        table[f"v({kind}_a1)"] = wave(time, False, edges, 0.0, VDDL)
        table[f"v({kind}_vddl)"] = np.full_like(time, VDDL)
    return table


def write_table(path, table, columns):
    """Write a table as ngspice's wrdata does with wr_vecnames and wr_singlescale."""
    names = ["time", *columns]
    rows = np.column_stack([table[name] for name in names])
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{value: .9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# Delays

@pytest.mark.parametrize("slow, fast", [(3, 6), (6, 3)])
def test_delay_is_the_worst_over_stages(slow, fast):
    print(f"stage {slow} rises after 300 ps and stage {fast} after 250 ps")
    table = chain_table({("cls", slow, True): 300e-12, ("cls", fast, True): 250e-12})
    figures = bench.shifter_figures(table, "cls")
    assert figures["cls_rise_ps"] == pytest.approx(300, abs=0.5)
    assert figures["cls_fall_ps"] == pytest.approx(200, abs=0.5)


@pytest.mark.parametrize("slow, fast", [(6, 8), (8, 6)])
def test_delay_is_the_worst_over_edges(slow, fast):
    print(f"the falling edge numbered {slow} takes 320 ps and the one numbered {fast} 260 ps")
    table = chain_table({("cls", 4, False, slow): 320e-12, ("cls", 4, False, fast): 260e-12})
    figures = bench.shifter_figures(table, "cls")
    assert figures["cls_fall_ps"] == pytest.approx(320, abs=0.5)
    assert figures["cls_rise_ps"] == pytest.approx(200, abs=0.5)


@pytest.mark.parametrize("rise, fall", [(300e-12, 250e-12), (250e-12, 300e-12)])
def test_rise_and_fall_are_kept_apart(rise, fall):
    print(f"every X rises after {rise * 1e12:.0f} ps and falls after {fall * 1e12:.0f} ps")
    delays = {}
    for stage in range(1, bench.CHAIN_STAGES + 1):
        delays[("cmls", stage, True)], delays[("cmls", stage, False)] = rise, fall
    figures = bench.shifter_figures(chain_table(delays), "cmls")
    assert figures["cmls_rise_ps"] == pytest.approx(rise * 1e12, abs=0.5)
    assert figures["cmls_fall_ps"] == pytest.approx(fall * 1e12, abs=0.5)
    assert figures["cmls_delay_ps"] == pytest.approx(275, abs=0.5)
    assert figures["cmls_skew_signed_ps"] == pytest.approx((rise - fall) * 1e12, abs=0.5)
    assert figures["cmls_skew_ps"] == pytest.approx(50, abs=0.5)

    # Each stage is one shifter and one inverter, on both edges
    assert figures["cmls_stage_ps"] == pytest.approx((rise + fall) / 2 * 1e12 + INVERTER * 1e12, abs=0.5)


def test_stage_that_does_not_follow_reads_infinite():
    print("X of stage 5 stays high over one low phase of its A")
    figures = bench.shifter_figures(chain_table({("cls", 5, False, 7): None, ("cls", 5, True, 8): None}), "cls")
    assert math.isinf(figures["cls_fall_ps"])
    assert math.isinf(figures["cls_rise_ps"])
    printed = bench.lines(figures)
    assert "note: cls_fall_ps not measured (an output did not switch in time)" in printed
    assert not [line for line in printed if line.startswith("cls_fall_ps") or line.startswith("cls_skew_ps")]


@pytest.mark.parametrize("stuck", [3, 8])
def test_chain_that_stops_gives_its_swing(stuck):
    print(f"X of stage {stuck} stops switching, so the stages after it see no edges")
    delays = {("cls", stuck, rising): None for rising in (True, False)}
    figures = bench.shifter_figures(chain_table(delays), "cls")
    assert figures["cls_swing_pct"] < 10
    assert math.isinf(figures["cls_rise_ps"]) and math.isinf(figures["cls_fall_ps"])
    assert math.isnan(figures["cls_stage_ps"])


def test_chain_without_a_first_edge_fails():
    table = chain_table()
    table["v(cls_a1)"] = np.zeros_like(table["time"])
    with pytest.raises(bench.BenchError, match="first input"):
        bench.shifter_figures(table, "cls")


# Levels

@pytest.mark.parametrize("high, passes", [(0.899, False), (0.901, True)])
def test_swing_high_side(high, passes):
    print(f"X of stage 6 reaches {high:.3f} of VDD")
    figures = bench.shifter_figures(chain_table(highs={("cls", 6): high}), "cls")
    assert figures["cls_high_pct"] == pytest.approx(100 * high, abs=0.01)
    assert figures["cls_low_pct"] == pytest.approx(100, abs=0.01)
    assert figures["cls_swing_pct"] == pytest.approx(100 * high, abs=0.01)
    assert (figures["cls_swing_pct"] >= 90) == passes


@pytest.mark.parametrize("low, passes", [(0.101, False), (0.099, True)])
def test_swing_low_side(low, passes):
    print(f"X of stage 2 stays {low:.3f} of VDD above VSS")
    figures = bench.shifter_figures(chain_table(lows={("cmls", 2): low}), "cmls")
    assert figures["cmls_low_pct"] == pytest.approx(100 * (1 - low), abs=0.01)
    assert figures["cmls_high_pct"] == pytest.approx(100, abs=0.01)
    assert figures["cmls_swing_pct"] == pytest.approx(100 * (1 - low), abs=0.01)
    assert (figures["cmls_swing_pct"] >= 90) == passes


@pytest.mark.parametrize("height, at", [(0.06 * VDD, 43e-9), (-0.07 * VDD, 48e-9)], ids=["above VDD", "below VSS"])
def test_overshoot(height, at):
    print(f"X of stage 3 moves {height * 1e3:+.0f} mV past its rail at {at * 1e9:.0f} ns")
    table = chain_table()
    table["v(cls_x3)"] = table["v(cls_x3)"] + bump(table["time"], at, height)
    level = float(np.interp(at, table["time"], chain_table()["v(cls_x3)"]))
    assert level == (VDD if height > 0 else 0.0)
    figures = bench.shifter_figures(table, "cls")
    assert figures["cls_overshoot_pct"] == pytest.approx(100 * abs(height) / VDD, abs=0.01)


def test_overshoot_before_the_settling_time_is_not_counted():
    print("X of stage 3 overshoots at 13 ns only")
    table = chain_table()
    table["v(cls_x3)"] = table["v(cls_x3)"] + bump(table["time"], 13e-9, 0.2 * VDD)
    assert bench.shifter_figures(table, "cls")["cls_overshoot_pct"] == pytest.approx(0, abs=0.01)


# Energy and leakage

def test_energy_of_a_constant_current():
    print("the CLS chain draws 1 uA from VDD and 0.5 uA from VDDL")
    figures = bench.shifter_figures(chain_table(), "cls")

    # 1 uA at 1.2 V over one 10 ns cycle, shared by eight shifters
    assert figures["cls_energy_vdd_fj"] == pytest.approx(1e-6 * VDD * 10e-9 / 8 * 1e15, rel=1e-3)
    assert figures["cls_energy_vdd_fj"] == pytest.approx(1.5, rel=1e-3)
    assert figures["cls_energy_vddl_fj"] == pytest.approx(0.5, rel=1e-3)
    assert figures["cls_energy_fj"] == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("low, high, worse", [(1.5, 1.0, 1.5), (1.0, 1.5, 1.5)])
def test_leak_ratio_takes_the_worse_state(low, high, worse):
    print(f"the CMLS leaks {low:.1f} and {high:.1f} times the CLS")
    leak = {"cls": {"low": 2.0, "high": 2.0}, "cmls": {"low": 2.0 * low, "high": 2.0 * high}}
    figures = bench.chain_figures(chain_table(), leak)
    assert figures["leak_ratio_low"] == pytest.approx(low, rel=1e-9)
    assert figures["leak_ratio_high"] == pytest.approx(high, rel=1e-9)
    assert figures["leak_ratio"] == pytest.approx(worse, rel=1e-9)
    assert figures["cmls_leak_nw"] == pytest.approx(low + high, rel=1e-9)


@pytest.mark.parametrize("state", ["low", "high"])
def test_leak_ratio_is_unmeasured_when_one_state_is(state):
    print(f"the CLS copy held {state} draws nothing, so its ratio cannot be taken")
    leak = {"cls": {"low": 1.0, "high": 1.0}, "cmls": {"low": 1.0, "high": 1.0}}
    leak["cls"][state] = 0.0
    figures = bench.chain_figures(chain_table(), leak)
    assert math.isnan(figures[f"leak_ratio_{state}"])
    assert math.isnan(figures["leak_ratio"])


def test_leakage_without_an_operating_point_is_unmeasured():
    figures = bench.chain_figures(chain_table(), None)
    assert math.isnan(figures["cls_leak_low_nw"]) and math.isnan(figures["leak_ratio"])
    assert figures["cls_rise_ps"] == pytest.approx(200, abs=1)


def test_ratios_of_cmls_over_cls():
    print("the CMLS is 50 ps slower on each edge and draws twice the VDD current")
    delays = {}
    for stage in range(1, bench.CHAIN_STAGES + 1):
        delays[("cmls", stage, True)] = delays[("cmls", stage, False)] = 250e-12
    figures = bench.chain_figures(chain_table(delays, currents={"cmls_vdd": -2e-6}), None)
    assert figures["delay_ratio"] == pytest.approx(250 / 200, abs=1e-3)
    assert figures["energy_ratio"] == pytest.approx(3.5 / 2.0, rel=1e-3)


# Ring

def test_ring_frequency_of_a_square_wave():
    print("rings at 100 and 80 MHz")
    figures = bench.ring_figures(ring_table({"cls": 10e-9, "cmls": 12.5e-9}))
    assert figures["cls_mhz"] == pytest.approx(100, rel=1e-6)
    assert figures["cmls_mhz"] == pytest.approx(80, rel=1e-6)

    # A period holds two edges through each of nine stages
    assert figures["cls_stage_ps"] == pytest.approx(10e-9 / 18 * 1e12, rel=1e-6)
    assert figures["cmls_stage_ps"] == pytest.approx(12.5e-9 / 18 * 1e12, rel=1e-6)


def test_ring_that_does_not_oscillate_is_not_printed(tmp_path, monkeypatch, capsys):
    print("the CMLS ring stays low")
    write_table(tmp_path / "ring.txt", ring_table({"cls": 10e-9, "cmls": None}), bench.ring_columns())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["bench", "ring"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "cls_mhz = 100" in printed
    assert not [line for line in printed if line.startswith("cmls_mhz") or line.startswith("cmls_stage_ps")]
    assert any(line.startswith("note: cmls_mhz not measured") for line in printed)


@pytest.mark.parametrize("last, measured", [(10.09e-9, True), (10.11e-9, False)])
def test_ring_whose_last_laps_differ_is_not_measured(last, measured):
    print(f"the CLS ring's last lap takes {last * 1e9:.2f} ns after laps of 10 ns")
    figures = bench.ring_figures(ring_table({"cls": 10e-9, "cmls": 10e-9}, laps={"cls": [30e-9, 10e-9, 10e-9, last]}))
    assert math.isfinite(figures["cls_mhz"]) == measured
    assert figures["cmls_mhz"] == pytest.approx(100, rel=1e-6)


def test_ring_laps_before_the_closing_are_not_timed():
    print("several edges run round the CMLS ring before it closes")
    table = ring_table({"cls": 10e-9, "cmls": 4e-9}, laps={"cmls": [12e-9, 12e-9, 12e-9, 12e-9]})
    table["v(cmls_a1)"][table["time"] < bench.RING_START - 1e-9] = 0.0
    figures = bench.ring_figures(table)
    assert figures["cmls_mhz"] == pytest.approx(1e3 / 12, rel=1e-6)


def test_ring_with_one_lap_is_not_measured():
    figures = bench.ring_figures(ring_table({"cls": 10e-9, "cmls": 10e-9}, laps={"cls": [150e-9, 60e-9]}))
    assert math.isnan(figures["cls_mhz"])


# Stopped chains

def test_stopped_chain_has_no_energy():
    print("stage 4 of the CMLS stops switching")
    figures = bench.chain_figures(chain_table({("cmls", 4, rising): None for rising in (True, False)}), None)
    assert math.isnan(figures["cmls_energy_fj"]) and math.isnan(figures["energy_ratio"])
    assert figures["cls_energy_fj"] == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("stops", [36e-9, 41e-9])
def test_chain_that_stops_in_the_window_keeps_the_other_chain(stops):
    print(f"stage 3 of the CMLS stops switching at {stops * 1e9:.0f} ns")
    delays = {("cmls", 3, rising, number): None for rising in (True, False) for number in range(20)
              if 1e-9 + number * bench.PERIOD / 2 > stops}
    notes = []
    figures = bench.chain_figures(chain_table(delays), None, notes)
    assert figures["cls_rise_ps"] == pytest.approx(200, abs=1)
    assert figures["cls_swing_pct"] == pytest.approx(100, abs=0.1)
    assert not math.isfinite(figures["cmls_rise_ps"])
    assert figures["cmls_swing_pct"] < 90 or math.isnan(figures["cmls_swing_pct"])


@pytest.mark.parametrize("high, low, swing", [(0.92, 0.08, 84.0), (1.0, 0.08, 92.0), (0.92, 0.0, 92.0)])
def test_swing_is_high_minus_low(high, low, swing):
    print(f"X of stage 5 moves between {low:.2f} and {high:.2f} of VDD")
    figures = bench.shifter_figures(chain_table(highs={("cls", 5): high}, lows={("cls", 5): low}), "cls")
    assert figures["cls_swing_pct"] == pytest.approx(swing, abs=0.05)


# Reading the simulation output

def test_chain_file_is_read_and_printed(tmp_path, monkeypatch, capsys):
    print("reading a chain table written as ngspice does")
    write_table(tmp_path / "chain.txt", chain_table(), bench.chain_columns())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["bench", "chain"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "cls_rise_ps = 200" in printed
    assert [line for line in printed if line.startswith("cmls_energy_fj = 2")]
    assert "note: leakage not measured: " + str(tmp_path / "run.sp") + ": the chain run's deck is missing" in printed
    assert not [line for line in printed if line.startswith("leak_ratio")]


def garble_number(text):
    lines = text.splitlines()
    fields = lines[500].split()
    fields[3] = "1.2.3e-01"
    lines[500] = " " + " ".join(fields)
    return "\n".join(lines) + "\n"


def swap_rows(text):
    lines = text.splitlines()
    lines[100], lines[101] = lines[101], lines[100]
    return "\n".join(lines) + "\n"


def drop_column(text):
    return "\n".join(" ".join(line.split()[:-1]) for line in text.splitlines()) + "\n"


@pytest.mark.parametrize("change, message", [
    (lambda text: None, "no simulation output"),
    (lambda text: "", "empty simulation output"),
    (drop_column, r"no column for i\(vcmls_vddl\)"),
    (garble_number, "could not convert"),
    (swap_rows, "time is not increasing"),
    (lambda text: "\n".join(text.splitlines()[:5]) + "\n", "only 4 time points"),
    (lambda text: text.replace(" 1.200000000e+00", " nan", 1), "non-finite values"),
], ids=["missing", "empty", "missing column", "garbled number", "time backwards", "short", "nan"])
def test_bad_output_fails(tmp_path, monkeypatch, capsys, change, message):
    print(f"reading a chain table that should fail with '{message}'")
    write_table(tmp_path / "full.txt", chain_table(), bench.chain_columns())
    text = change((tmp_path / "full.txt").read_text())
    if text is not None:
        (tmp_path / "chain.txt").write_text(text)
    with pytest.raises(bench.BenchError, match=message):
        bench.read_table(tmp_path / "chain.txt", bench.chain_columns())

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["bench", "chain"]) == 1
    assert "error:" in capsys.readouterr().err


def test_unsteady_supply_fails():
    print("VDD of the CLS chain sags by 2 %")
    table = chain_table()
    table["v(cls_vdd)"] = table["v(cls_vdd)"] - bump(table["time"], 40e-9, 0.02 * VDD)
    with pytest.raises(bench.BenchError, match="not a steady positive level"):
        bench.shifter_figures(table, "cls")


def test_chain_too_short_fails():
    print("cutting the chain run at 35 ns")
    table = {name: values[:3501] for name, values in chain_table().items()}
    with pytest.raises(bench.BenchError, match="before one measured cycle"):
        bench.shifter_figures(table, "cls")


@pytest.mark.parametrize("arguments, status", [(["bench"], 2), (["bench", "nosuch"], 2), (["bench", "chain"], 1)])
def test_main_usage(monkeypatch, arguments, status):
    print(f"running the post script as {' '.join(arguments)} without SIGNOFF_DIR")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main(arguments) == status
