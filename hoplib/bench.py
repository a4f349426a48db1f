# Chain and ring bench figures

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

KINDS = ("cls", "cmls")
PERIOD = 10e-9
CHAIN_STAGES = 8
RING_STAGES = 9

# Every stage of the slowest chain has taken its first edge by 30 ns, so measure from there
CHAIN_SETTLE = 30e-9
# Stage 1 is driven from the ideal clock, so its edges are not measured
TIMED_STAGES = range(2, CHAIN_STAGES + 1)
SAMPLE_GUARD = 100e-12

# The ring is closed at 30 ns, once the open chain has settled; its first lap after that is not timed
RING_START = 30e-9
RING_PERIODS = 2
# The last two laps must agree this closely, or the ring has not settled to one edge
RING_AGREEMENT = 0.01


class BenchError(RuntimeError):
    pass


# Reading

def read_table(path, required=()):
    """Read an ngspice wrdata file with one scale column and vector names in its header."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no simulation output")
    lines = path.read_text().splitlines()
    if not lines:
        raise BenchError(f"{path}: empty simulation output")

    header = [name.lower() for name in lines[0].split()]
    if not header or header[0] != "time":
        raise BenchError(f"{path}: header does not start with time")
    missing = [name for name in required if name not in header]
    if missing:
        raise BenchError(f"{path}: no column for {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise BenchError(f"{path}:{number}: expected {len(header)} columns, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise BenchError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if len(data) < 10:
        raise BenchError(f"{path}: only {len(data)} time points")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: time is not increasing")
    return {name: data[:, index] for index, name in enumerate(header)}


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"


def read_figures(path):
    """Read the "name = value" figures that a post script printed; notes are skipped, any other line fails."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no post script output")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("note:"):
            continue
        match = re.fullmatch(rf"(\w+) = ({NUMBER})", line.strip(), flags=re.IGNORECASE)
        if not match:
            raise BenchError(f"{path}:{number}: cannot read '{line.strip()}'")
        if match.group(1) in figures:
            raise BenchError(f"{path}:{number}: {match.group(1)} is printed twice")
        figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise BenchError(f"{path}: no figures")
    return figures


MEASURED = re.compile(r"^(\w+)\s*=\s*(\S+)")
FAILED = re.compile(r"meas \w+ (\w+) .* failed!")


def printed_values(text, pattern, names, may_fail=()):
    """Return ({name: value}, [missing names]) of the lines that pattern reads; a failed measure in may_fail is None."""
    values = {}
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if match and match[1] in names:
            if match[1] in values:
                raise BenchError(f"{match[1]} is printed twice")
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise BenchError(f"{match[1]} = {match[2]!r} is not a number") from None
        failed = FAILED.search(line)
        if failed and failed[1] in may_fail:
            values.setdefault(failed[1], None)
    return values, [name for name in names if name not in values]


def read_measures(text, names, may_fail=()):
    """Return {name: value} of ngspice's measure lines; a measure in may_fail that failed reads as None.

    Any other measure that is missing, printed twice or not a number fails.
    """
    values, missing = printed_values(text, MEASURED, names, may_fail)
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    return values


# Edges and levels

def crossings(time, values, level, rising):
    """Return the times at which values cross level in one direction, linearly interpolated."""
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edges(time, values, level, start):
    """Return [(time, rising)] of every crossing of level at or after start, in order."""
    found = [(t, True) for t in crossings(time, values, level, True)]
    found += [(t, False) for t in crossings(time, values, level, False)]
    return sorted(item for item in found if item[0] >= start)


def edge_delays(time, a, x, a_level, x_level, start, inverting=False):
    """Return {rising: [delays]} from each edge of a to the first edge of x before the next edge of a.

    Rising names the edge of x. An edge of a without a later edge of a is not timed, and an edge of a
    that x does not follow in time reads as infinite.
    """
    inputs = edges(time, a, a_level, start)
    delays = {True: [], False: []}
    for index, (begin, rising) in enumerate(inputs[:-1]):
        end = inputs[index + 1][0]
        out_rising = rising != inverting
        out = crossings(time, x, x_level, out_rising)
        out = out[(out > begin) & (out <= end)]
        delays[out_rising].append(out[0] - begin if len(out) else math.inf)
    if not delays[True] or not delays[False]:
        raise BenchError("the input has no rising or no falling edge to time after the settling time")
    return delays


def levels(time, a, x, a_level, x_high, start):
    """Return (high, low) margins of x in fractions of x_high, sampled just before each edge of a.

    x follows a, so it should be low before a rises and high before a falls.
    """
    highs, lows = [], []
    found = edges(time, a, a_level, start)
    for begin, rising in found:
        level = float(np.interp(begin - SAMPLE_GUARD, time, x)) / x_high
        if rising:
            lows.append(1.0 - level)
        else:
            highs.append(level)

    # The end of the run samples the last edge, where it left x a whole half period
    if found and time[-1] - found[-1][0] >= PERIOD / 2 - SAMPLE_GUARD:
        level = float(x[-1]) / x_high
        if found[-1][1]:
            highs.append(level)
        else:
            lows.append(1.0 - level)
    if not highs or not lows:
        raise BenchError("the input has no rising or no falling edge after the settling time")
    return min(highs), min(lows)


def overshoot(time, x, x_high, start):
    """Return the largest excursion of x above x_high or below 0 after start, in fractions of x_high, at least 0."""
    window = x[time >= start]
    if not len(window):
        raise BenchError("no output samples after the settling time")
    return max(0.0, (float(window.max()) - x_high) / x_high, -float(window.min()) / x_high)


def energy(time, voltage, current, start, stop):
    """Return the energy drawn from a supply between start and stop (ngspice's current into the + node is negative)."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise BenchError("no samples in the energy window")
    return float(-np.trapezoid(voltage[window] * current[window], time[window]))


def mean_power(time, voltage, current, start):
    """Return the mean power drawn from a supply after start."""
    stop = time[-1]
    if stop <= start:
        raise BenchError("the simulation ends before the settling time")
    return energy(time, voltage, current, start, stop) / (stop - start)


def worst(values):
    """Return the largest value, infinite where any is."""
    if not values:
        raise BenchError("nothing to take the worst of")
    return max(values)


# Chain

def chain_columns():
    names = []
    for kind in KINDS:
        names += [f"v({kind}_a{stage})" for stage in range(1, CHAIN_STAGES + 2)]
        names += [f"v({kind}_x{stage})" for stage in range(1, CHAIN_STAGES + 1)]
        for supply in ("vdd", "vddl"):
            names += [f"v({kind}_{supply})", f"i(v{kind}_{supply})"]
    return names


def switching(time, values, level, start=CHAIN_SETTLE):
    """Tell whether a node crosses level at least three times after start and never rests for a period."""
    found = [t for t, _ in edges(time, values, level, start)]
    if len(found) < 3:
        return False
    gaps = np.diff([start, *found, time[-1]])
    return bool(gaps.max() < PERIOD)


def supply_level(table, name, start):
    """Return the mean level of a supply column after start, which must be steady there."""
    values = table[name][table["time"] >= start]
    if not len(values):
        raise BenchError(f"supply {name} has no samples after {start:.3g} s")
    level = float(np.mean(values))
    if level <= 0 or np.ptp(values) > 0.01 * level:
        raise BenchError(f"supply {name} is not a steady positive level")
    return level


SHIFTER_FIGURES = ("rise_ps", "fall_ps", "delay_ps", "skew_signed_ps", "skew_ps", "stage_ps", "swing_pct", "high_pct",
                   "low_pct", "overshoot_pct", "energy_vdd_fj", "energy_vddl_fj", "energy_fj")


def live_stages(table, kind, vddl):
    """Return the stages of one chain up to the first whose input stopped switching after the settling time.

    Stages after one whose X stopped switching see their input stop, and the stopped stage sets the swing.
    """
    time = table["time"]
    moving = [number for number in range(1, CHAIN_STAGES + 1) if switching(time, table[f"v({kind}_a{number})"], vddl / 2)]
    if 1 not in moving:
        raise BenchError(f"the {kind} chain's first input does not switch after the settling time")
    live = range(1, CHAIN_STAGES + 1)
    if len(moving) < CHAIN_STAGES:
        live = range(1, next(number for number in live if number not in moving))
    return live


def shifter_figures(table, kind):
    """Return the figures of one chain: delays, skew, swing, overshoot, energy and leakage."""
    time = table["time"]
    vdd = supply_level(table, f"v({kind}_vdd)", CHAIN_SETTLE)
    vddl = supply_level(table, f"v({kind}_vddl)", CHAIN_SETTLE)
    if time[-1] < CHAIN_SETTLE + PERIOD:
        raise BenchError(f"the simulation ends at {time[-1]:.3g} s, before one measured cycle")

    live = live_stages(table, kind, vddl)
    stopped = len(live) < CHAIN_STAGES

    # Delays from A to X, and from A to the next stage's A
    rises, falls, stage = [], [], {True: [], False: []}
    for number in TIMED_STAGES:
        if number not in live:
            rises.append(math.inf)
            falls.append(math.inf)
            stage[True].append(math.inf)
            continue
        a, x = table[f"v({kind}_a{number})"], table[f"v({kind}_x{number})"]
        delays = edge_delays(time, a, x, vddl / 2, vdd / 2, CHAIN_SETTLE)
        rises += delays[True]
        falls += delays[False]
        following = table[f"v({kind}_a{number + 1})"]
        if not edges(time, following, vddl / 2, CHAIN_SETTLE):
            stage[True].append(math.inf)
            continue
        through = edge_delays(time, a, following, vddl / 2, vddl / 2, CHAIN_SETTLE, inverting=True)
        stage[True] += through[True]
        stage[False] += through[False]
    rise, fall = worst(rises), worst(falls)

    # Weigh the two edges alike, as a ring's period does, since the window holds one more of one than of the other
    if any(not math.isfinite(value) for value in stage[True] + stage[False]) or not stage[False]:
        stage_delay = math.nan
    else:
        stage_delay = (float(np.mean(stage[True])) + float(np.mean(stage[False]))) / 2

    # Levels and excursions of every X that still has a moving input
    highs, lows, beyond = [], [], []
    for number in live:
        a, x = table[f"v({kind}_a{number})"], table[f"v({kind}_x{number})"]
        high, low = levels(time, a, x, vddl / 2, vdd, CHAIN_SETTLE)
        highs.append(high)
        lows.append(low)
        beyond.append(overshoot(time, x, vdd, CHAIN_SETTLE))

    # Energy per shifter and cycle over whole cycles
    cycles = int((time[-1] - CHAIN_SETTLE) / PERIOD)
    stop = CHAIN_SETTLE + cycles * PERIOD
    per_cycle = 1e15 / (cycles * CHAIN_STAGES)
    from_vdd = energy(time, table[f"v({kind}_vdd)"], table[f"i(v{kind}_vdd)"], CHAIN_SETTLE, stop) * per_cycle
    from_vddl = energy(time, table[f"v({kind}_vddl)"], table[f"i(v{kind}_vddl)"], CHAIN_SETTLE, stop) * per_cycle

    # A stopped chain draws less than a running one, so its energy is no figure of the shifter
    if stopped:
        from_vdd = from_vddl = math.nan

    figures = {
        f"{kind}_rise_ps": rise * 1e12,
        f"{kind}_fall_ps": fall * 1e12,
        f"{kind}_delay_ps": (rise + fall) / 2 * 1e12,
        f"{kind}_skew_signed_ps": (rise - fall) * 1e12,
        f"{kind}_skew_ps": abs(rise - fall) * 1e12,
        f"{kind}_stage_ps": stage_delay * 1e12,
        f"{kind}_swing_pct": 100.0 * (min(highs) + min(lows) - 1.0),
        f"{kind}_high_pct": 100.0 * min(highs),
        f"{kind}_low_pct": 100.0 * min(lows),
        f"{kind}_overshoot_pct": 100.0 * max(beyond),
        f"{kind}_energy_vdd_fj": from_vdd,
        f"{kind}_energy_vddl_fj": from_vddl,
        f"{kind}_energy_fj": from_vdd + from_vddl,
    }
    return figures


# Leakage

LEAK_STATES = ("low", "high")
LEAK_DECKS = {(kind, state): Path(__file__).resolve().parents[1] / "benches" / f"chain_leak_{kind}_{state}.sp"
              for kind in KINDS for state in LEAK_STATES}
LEAK_NAMES = ("v(x)", "v(vdd)", "i(vvdd)", "v(vddl)", "i(vvddl)")
HEADER = re.compile(r"^\.(lib|include|inc|option|options|temp|param)\b", re.IGNORECASE)
PRINTED = re.compile(r"^([vi]\([\w.]+\))\s*=\s*(\S+)$")
STEPPING = re.compile(r"(\w+(?: gmin)? stepping) (failed|completed)", re.IGNORECASE)

# A held copy's X must be within this fraction of VDD of the rail that its A asks for
HELD_MARGIN = 0.1


def leak_deck(run_deck, template):
    """Return a leakage deck with the models, corner, seed and parameters of the chain run's own deck."""
    if not run_deck.is_file():
        raise BenchError(f"{run_deck}: the chain run's deck is missing")
    header, control = [], False
    for line in run_deck.read_text().splitlines():
        text = line.strip().lower()
        if text.startswith(".control"):
            control = True
        elif text.startswith(".endc"):
            control = False
        elif not control and HEADER.match(text):
            header.append(line)
    if not any(line.lower().startswith(".lib") for line in header):
        raise BenchError(f"{run_deck}: no model library in the chain run's deck")
    title, *body = template.read_text().splitlines()
    return "\n".join([title, *header, *body, ""])


def check_convergence(log):
    """Fail a log whose operating point came from the transient fallback or from a failed stepping.

    ngspice tries gmin stepping and then source stepping, and ends with a transient whose last point it
    takes as the operating point. A held node that has not settled by then leaves it wrong.
    """
    failed = None
    for line in log.splitlines():
        if "transient op started" in line.lower():
            raise BenchError("ngspice fell back to its transient operating point")
        match = STEPPING.search(line)
        if match:
            failed = match[1] if match[2].lower() == "failed" else None
    if failed:
        raise BenchError(f"{failed[0].lower()}{failed[1:]} failed and no later stepping completed")


def read_operating_point(text, names=LEAK_NAMES):
    """Return {name: value} of the printed operating point; every name must be printed once."""
    values, missing = printed_values(text, PRINTED, names)
    if missing:
        raise BenchError(f"the operating point printed no value for {', '.join(missing)}")
    return values


def check_held(values, state):
    """Fail a copy whose X is not within HELD_MARGIN of VDD of the rail that A asks for."""
    vdd, x = values["v(vdd)"], values["v(x)"]
    if vdd <= 0:
        raise BenchError(f"VDD is at {vdd:.4g} V in the operating point")
    level = x / vdd
    if state == "low" and level > HELD_MARGIN:
        raise BenchError(f"X is at {x:.4g} V with A low, above {HELD_MARGIN * 100:.0f} % of VDD ({vdd:.4g} V)")
    if state == "high" and level < 1 - HELD_MARGIN:
        raise BenchError(f"X is at {x:.4g} V with A high, below {(1 - HELD_MARGIN) * 100:.0f} % of VDD ({vdd:.4g} V)")


def leak_power(values):
    """Return the power (nW) that a held copy draws from its VDD and VDDL together.

    One supply may take back a little gate current that the other feeds in (on cold silicon the CMLS held low
    returns up to 0.24 pW to VDDL), but a copy that draws less than nothing is no settled held state.
    """
    total = 0.0
    for supply in ("vdd", "vddl"):
        voltage = values[f"v({supply})"]
        if voltage <= 0:
            raise BenchError(f"{supply.upper()} is at {voltage} V in the operating point")
        total += -voltage * values[f"i(v{supply})"] * 1e9
    if total < 0:
        raise BenchError(f"the copy draws {total:.4g} nW from its supplies, so it gives power back")
    return total


def held_leakage(log, state):
    """Return the power (nW) of one held copy from the log of its operating point."""
    path = Path(log)
    if not path.is_file():
        raise BenchError(f"{path}: no log")
    text = path.read_text()
    if not text.strip():
        raise BenchError(f"{path}: empty log")
    check_convergence(text)
    errors = [line.strip() for line in text.splitlines() if "error" in line.lower()]
    if errors:
        raise BenchError(f"ngspice reported '{errors[0]}'")
    values = read_operating_point(text)
    check_held(values, state)
    return leak_power(values)


def leakage(folder, notes, decks=None):
    """Run the leakage deck of each held copy in a chain run's folder and return {kind: {state: nW}}.

    A copy whose operating point is refused reads as nan, with a note added to notes. A transient cannot
    give the leakage: on cold silicon the held nodes are still settling after tens of nanoseconds.
    """
    decks = decks or LEAK_DECKS
    power = {kind: {} for kind in KINDS}
    for (kind, state), template in decks.items():
        name = f"leak_{kind}_{state}"
        (folder / f"{name}.sp").write_text(leak_deck(folder / "run.sp", template))
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
        (folder / f"{name}.log").write_text(done.stdout + done.stderr)
        try:
            if done.returncode != 0:
                raise BenchError(f"ngspice exited with {done.returncode}")
            power[kind][state] = held_leakage(folder / f"{name}.log", state)
        except BenchError as error:
            notes.append(f"note: {kind} leakage with A {state} not measured: {error}; see {name}.log")
            power[kind][state] = math.nan
    return power


def ratio(numerator, denominator):
    if not math.isfinite(numerator) or not math.isfinite(denominator) or denominator <= 0:
        return math.nan
    return numerator / denominator


def chain_figures(table, leak, notes=None):
    """Return the figures of both chains, their leakage and the CMLS to CLS ratios.

    A chain that cannot be measured leaves its own figures unmeasured, with a note added to notes.
    """
    figures = {}
    notes = [] if notes is None else notes
    for kind in KINDS:
        try:
            figures.update(shifter_figures(table, kind))
        except BenchError as error:
            notes.append(f"note: {kind} chain not measured: {error}")
            figures.update({f"{kind}_{name}": math.nan for name in SHIFTER_FIGURES})
        held = leak[kind] if leak else {"low": math.nan, "high": math.nan}
        figures[f"{kind}_leak_low_nw"] = held["low"]
        figures[f"{kind}_leak_high_nw"] = held["high"]
        figures[f"{kind}_leak_nw"] = (held["low"] + held["high"]) / 2
    figures["delay_ratio"] = ratio(figures["cmls_delay_ps"], figures["cls_delay_ps"])
    figures["energy_ratio"] = ratio(figures["cmls_energy_fj"], figures["cls_energy_fj"])
    figures["leak_ratio_low"] = ratio(figures["cmls_leak_low_nw"], figures["cls_leak_low_nw"])
    figures["leak_ratio_high"] = ratio(figures["cmls_leak_high_nw"], figures["cls_leak_high_nw"])
    # A stopped clock can rest in either state, so the worse state sets the ratio, and an unmeasured one voids it
    states = (figures["leak_ratio_low"], figures["leak_ratio_high"])
    figures["leak_ratio"] = math.nan if any(math.isnan(value) for value in states) else max(states)
    return figures


# Ring

def ring_columns():
    return [f"v({kind}_a1)" for kind in KINDS] + [f"v({kind}_vddl)" for kind in KINDS]


def ring_figures(table):
    """Return the frequency and stage delay of each ring, from its last laps after the first one.

    A ring that times fewer laps, or whose last two laps differ, is left unmeasured.
    """
    time = table["time"]
    figures = {}
    for kind in KINDS:
        vddl = supply_level(table, f"v({kind}_vddl)", RING_START)
        rising = [t for t, up in edges(time, table[f"v({kind}_a1)"], vddl / 2, RING_START) if up][1:]
        laps = np.diff(rising)
        if len(laps) < RING_PERIODS or abs(laps[-1] - laps[-2]) > RING_AGREEMENT * laps[-1]:
            figures[f"{kind}_mhz"] = math.nan
            figures[f"{kind}_stage_ps"] = math.nan
            continue
        period = float(np.mean(laps[-RING_PERIODS:]))
        figures[f"{kind}_mhz"] = 1e-6 / period
        figures[f"{kind}_stage_ps"] = period / (2 * RING_STAGES) * 1e12
    return figures


# Printing

def lines(figures, reason="an output did not switch in time", reasons=None):
    """Return "name = value" lines; a figure that could not be measured is left out with a note.

    reasons maps a figure's name to its own reason, in place of the common one.
    """
    text = []
    for name, value in figures.items():
        if math.isfinite(value):
            text.append(f"{name} = {value:.6g}")
        else:
            text.append(f"note: {name} not measured ({(reasons or {}).get(name, reason)})")
    return text


def chain_run(folder):
    """Return the printed lines of a chain run: the transient's figures, then the leakage of each held copy."""
    table = read_table(folder / "chain.txt", chain_columns())
    notes = []
    try:
        leak = leakage(folder, notes)
    except BenchError as error:
        leak = None
        notes.append(f"note: leakage not measured: {error}")
    figures = chain_figures(table, leak, notes)

    # Name the leakage notes below as the reason for the figures that a missing copy voids
    reasons = {}
    for kind in KINDS:
        for state in LEAK_STATES:
            if math.isnan(figures[f"{kind}_leak_{state}_nw"]):
                for name in (f"{kind}_leak_{state}_nw", f"{kind}_leak_nw", f"leak_ratio_{state}", "leak_ratio"):
                    reasons[name] = "the leakage of a held copy was not measured, see below"
    return lines(figures, reasons=reasons) + notes


def ring_run(folder):
    figures = ring_figures(read_table(folder / "ring.txt", ring_columns()))
    return lines(figures, "the ring timed fewer than two laps after its first, or they differ by more than 1 %")


BENCHES = {"chain": chain_run, "ring": ring_run}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python -m hoplib.bench {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        text = BENCHES[argv[1]](Path(folder))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
