# Tests of the shifter sizing measurements

import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "study"))

from hoplib import bench  # noqa: E402
from tech import template  # noqa: E402
import size_shifters as sizing  # noqa: E402

CASES = ROOT / "tests" / "cases"
SPEC = sizing.read_specification()
TYP = next(point for point in SPEC.gated if point.corner == "typ" and point.vdd == 1.2 and point.vddl == 0.65)
LIMIT = SPEC.swing_bound(TYP)
VDD = TYP.vdd
VDDL = TYP.vddl


def spec_point(corner, vdd, vddl, points=SPEC.search_points):
    return next(point for point in points if SPEC.key(point) == (corner, vdd, vddl))


# Reading the locked specification

def test_points_and_bounds_of_the_locked_file():
    print("reading the gated points from the locked specification")
    gated = {SPEC.key(point) for point in SPEC.gated}
    assert ("cold", 1.32, 0.65) in gated and ("cold", 1.32, 1.2) in gated
    assert ("slow", 1.08, 1.2) in gated and ("typ", 1.32, 0.65) in gated
    assert SPEC.delay_bounds == {("typ", 1.2, 0.65): 350, ("slow", 1.08, 0.65): 700,
                                 ("cold", 1.08, 0.65): 1200, ("cold", 1.32, 0.65): 1200}
    cold = next(point for point in SPEC.gated if point.corner == "cold")
    assert (cold.process, cold.temp) == ("ss", -40)


def test_cost_rows_of_the_locked_file():
    print("reading the rows of the cost from the locked specification")
    assert SPEC.typical_delay_bounds == {("typ", 1.2, 0.65): 350}
    assert SPEC.hard_delay_bounds == {("slow", 1.08, 0.65): 700, ("cold", 1.08, 0.65): 1200, ("cold", 1.32, 0.65): 1200}
    assert set(SPEC.overshoot_bounds.values()) == {10}
    assert set(SPEC.delay_ratio_bounds.values()) == {0.8} and set(SPEC.energy_ratio_bounds.values()) == {1.0}
    assert sorted(SPEC.key(point) for point in SPEC.leak_points) == [
        ("cold", 1.08, 0.7), ("cold", 1.08, 1.2), ("slow", 1.08, 0.7), ("slow", 1.08, 1.2),
        ("typ", 1.2, 0.7), ("typ", 1.2, 1.2)]
    assert set(SPEC.leak_bounds.values()) == {1.0}

    # Score the gated points and the printed ones of the skew and ratio rows
    searched = {SPEC.key(point) for point in SPEC.search_points}
    assert searched == {SPEC.key(point) for point in SPEC.gated} | {("typ", 1.2, 0.7), ("slow", 1.08, 0.7), ("cold", 1.08, 0.7)}
    assert sorted(key for key in SPEC.range_skew_bounds if key in searched) == [
        ("cold", 1.08, 1.2), ("slow", 1.08, 1.2), ("typ", 1.2, 1.2)]


@pytest.mark.parametrize("order", ["[0.65, 0.8, 1.2]", "[1.2, 0.65, 0.8]"])
def test_row_ends_are_gated_and_the_rest_printed(tmp_path, order):
    path = tmp_path / "limits.toml"
    path.write_text((CASES / "sizing_limits.toml").read_text().replace("[0.65, 0.8, 1.2]", order))
    spec = sizing.read_specification(path)
    assert sorted(spec.key(point) for point in spec.gated) == [
        ("cold", 1.08, 0.65), ("cold", 1.08, 1.2), ("cold", 1.32, 0.65),
        ("typ", 1.2, 0.65), ("typ", 1.2, 1.2), ("typ", 1.32, 0.65), ("typ", 1.32, 1.2)]
    assert sorted(spec.key(point) for point in spec.printed) == [("cold", 1.08, 0.8), ("typ", 1.2, 0.8)]
    assert spec.skew_bound(spec.printed[0]) == 50


def swapped(tmp_path, first, second):
    """Write the small specification with the bounds of two rows exchanged."""
    blocks = (CASES / "sizing_limits.toml").read_text().split("[[spec]]")
    index = {block.split('"')[1]: number for number, block in enumerate(blocks) if block.startswith('\nname = "')}
    bound = re.compile(r"^(min|max) = (.+)$", re.MULTILINE)
    one, two = blocks[index[first]], blocks[index[second]]
    blocks[index[first]] = bound.sub(bound.search(two).group(0), one)
    blocks[index[second]] = bound.sub(bound.search(one).group(0), two)
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]]".join(blocks))
    return path


@pytest.mark.parametrize("order", ["as written", "swapped"])
def test_strictest_delay_bound_wins_in_either_order(tmp_path, order):
    path = CASES / "sizing_limits.toml" if order == "as written" else swapped(tmp_path, "cmls_delay_typ", "cmls_delay_slow")
    assert sizing.read_specification(path).delay_bounds[("typ", 1.2, 0.65)] == 300


@pytest.mark.parametrize("order", ["as written", "swapped"])
def test_strictest_swing_bound_wins_in_either_order(tmp_path, order):
    path = CASES / "sizing_limits.toml" if order == "as written" else swapped(tmp_path, "cls_swing", "cmls_swing")
    spec = sizing.read_specification(path)
    assert spec.swing_bounds[("typ", 1.2, 0.65)] == 95
    assert spec.swing_bounds[("typ", 1.32, 0.65)] == 90


@pytest.mark.parametrize("order", ["as written", "swapped"])
def test_strictest_overshoot_bound_wins_in_either_order(tmp_path, order):
    print(f"overshoot rows of 10 and 8 % {order}")
    path = CASES / "sizing_limits.toml" if order == "as written" else swapped(tmp_path, "cls_overshoot", "cmls_overshoot")
    assert sizing.read_specification(path).overshoot_bounds[("typ", 1.2, 0.65)] == 8


def test_typical_delay_row_stays_out_of_the_hard_bounds():
    print("the small specification's typ point holds the typical row (350 ps) and another row (300 ps)")
    spec = sizing.read_specification(CASES / "sizing_limits.toml")
    assert spec.typical_delay_bounds == {("typ", 1.2, 0.65): 350}
    assert spec.hard_delay_bounds[("typ", 1.2, 0.65)] == 300


BROKEN = [
    ("missing row", 'name = "cmls_delay_cold"\n', 'name = "cmls_delay_frozen"\n'),
    ("missing swing row", 'name = "cmls_swing_cold_high_vdd"', 'name = "cmls_swing_icy"'),
    ("text bound", "max = 1200", 'max = "slow"'),
    ("no bound", "max = 1100\n", ""),
    ("wrong figure", 'figure = "chain.cmls_skew_ps"', 'figure = "chain.cls_skew_ps"'),
    ("corner without vddl", "params = {vddl = 0.65}", "params = {}"),
    ("unknown process", 'process = "ss"', 'process = "nokit"'),
    ("unknown corner", 'corners = ["cold"]\n\n[[spec]]\nname = "cmls_delay_cold_high_vdd"',
     'corners = ["frozen"]\n\n[[spec]]\nname = "cmls_delay_cold_high_vdd"'),
    ("held at a temperature", "at = {vddl = 0.65}\ncorners = [\"typ\"]\n\n[[spec]]\nname = \"cmls_delay_slow\"",
     "at = {vddl = 0.65, temp = 25}\ncorners = [\"typ\"]\n\n[[spec]]\nname = \"cmls_delay_slow\""),
    ("delay bound off the gated points", "max = 1100\nat = {vdd = 1.32", "max = 1100\nat = {vdd = 1.26"),
    ("garbled toml", "[[spec]]\nname = \"cmls_skew\"", "[[spec\nname = \"cmls_skew\""),
    ("missing leak row", 'name = "cmls_leak"', 'name = "cmls_leak_stack"'),
    ("missing overshoot row", 'name = "cmls_overshoot"', 'name = "cmls_overshoot_wide"'),
    ("missing skew range row", 'name = "cmls_skew_range"', 'name = "cmls_skew_wide"'),
    ("missing energy ratio row", 'name = "cmls_energy_low"', 'name = "cmls_energy_quarter"'),
    ("energy ratio on a figure of one cell", 'figure = "chain.energy_ratio"', 'figure = "chain.cmls_energy_fj"'),
    ("leak row at an unknown corner", 'at = {vddl = [0.7, 1.2]}', 'at = {vddl = [0.7, 1.2]}\ncorners = ["frozen"]'),
    ("text leak bound", 'max = 1.0\nat = {vddl = [0.7, 1.2]}', 'max = "one"\nat = {vddl = [0.7, 1.2]}'),
    ("skew range off the points", "at = {vddl = [0.8, 1.2]}", "at = {vddl = [0.9, 1.2]}"),
]


@pytest.mark.parametrize("old, new", [case[1:] for case in BROKEN], ids=[case[0] for case in BROKEN])
def test_broken_specification_fails(tmp_path, old, new):
    text = (CASES / "sizing_limits.toml").read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(sizing.SpecificationError):
        sizing.read_specification(path)


def test_missing_specification_fails(tmp_path):
    with pytest.raises(sizing.SpecificationError, match="missing"):
        sizing.read_specification(tmp_path / "hop.limits.toml")


# Cost

EPSILON = 1e-3
CLS_DELAY = 5000.0
CLS_ENERGY = 20.0
CLS_LEAK = 2.0


def stage_result(delay, energy, skew=0.0):
    return {"rise_ps": delay + skew / 2, "fall_ps": delay - skew / 2, "delay_ps": delay, "skew_ps": skew,
            "swing_pct": 100.0, "overshoot_pct": 0.0, "energy_fj": energy}


def passing(spec=SPEC):
    """Return CMLS and CLS figures that meet every aim of the cost with room to spare."""
    held = [(point, state) for point in spec.leak_points for state in bench.LEAK_STATES]
    cmls = sizing.Figures({point: stage_result(100.0, 10.0) for point in spec.search_points},
                          {key: 1.0 for key in held})
    cls = sizing.Figures({point: stage_result(CLS_DELAY, CLS_ENERGY) for point in spec.search_points},
                         {key: CLS_LEAK for key in held})
    return cmls, cls


def test_passing_figures_cost_nothing():
    cmls, cls = passing()
    found = sizing.cost(cmls, cls, SPEC)
    print(f"figures inside every aim: {sizing.cost_text(found)}")
    assert found.violation == 0
    leakage = sum(sizing.LEAK_WEIGHT / CLS_LEAK / SPEC.leak_bounds[SPEC.key(point)] for point in SPEC.leak_points) * 2
    assert found.soft == pytest.approx(100.0 / 350.0 + leakage)


SLOW = ("slow", 1.08, 0.65)
LOW = ("typ", 1.2, 0.7)


def push(kind, past):
    """Return figures with one figure of the given kind just past (or just inside) the aim of its bound."""
    cmls, cls = passing()
    sign = 1 if past else -1
    factor = 1 + sign * EPSILON
    if kind == "swing":
        result = cmls.stage[TYP]
        result["swing_pct"] = SPEC.swing_bound(TYP) + sizing.SWING_MARGIN - sign * 0.01
    elif kind == "overshoot":
        result = cmls.stage[TYP]
        result["overshoot_pct"] = SPEC.overshoot_bounds[SPEC.key(TYP)] - sizing.OVERSHOOT_MARGIN + sign * 0.01
    elif kind == "delay":
        point = spec_point(*SLOW)
        cmls.stage[point]["delay_ps"] = sizing.DELAY_MARGIN * SPEC.hard_delay_bounds[SLOW] * factor
    elif kind in ("skew", "negative skew"):
        direction = 1 if kind == "skew" else -1
        cmls.stage[TYP]["skew_ps"] = direction * sizing.SKEW_MARGIN * SPEC.skew_bound(TYP) * factor
    elif kind == "delay_ratio":
        cmls.stage[spec_point(*LOW)]["delay_ps"] = sizing.RATIO_MARGIN * SPEC.delay_ratio_bounds[LOW] * CLS_DELAY * factor
    elif kind == "energy_ratio":
        cmls.stage[spec_point(*LOW)]["energy_fj"] = sizing.RATIO_MARGIN * SPEC.energy_ratio_bounds[LOW] * CLS_ENERGY * factor
    return cmls, cls


KINDS = ["swing", "overshoot", "delay", "skew", "negative skew", "delay_ratio", "energy_ratio"]


@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
@pytest.mark.parametrize("kind", KINDS)
def test_each_bound_just_past_and_just_inside(kind, past):
    cmls, cls = push(kind, past)
    found = sizing.cost(cmls, cls, SPEC)
    term = kind.split()[-1] if kind.startswith("negative") else kind.split()[0]
    print(f"{kind} just {'past' if past else 'inside'} its aim: {sizing.cost_text(found)}")
    assert found.terms["unmeasured"] == 0
    if past:
        assert found.terms[term] > 0 and found.violation > 0
    else:
        assert found.violation == 0


@pytest.mark.parametrize("worse", ["low", "high"])
def test_leak_ratio_takes_the_worse_state(worse):
    print(f"the CMLS leaks 1.5 times the CLS with A {worse} and 0.5 times in the other state")
    cmls, cls = passing()
    point = SPEC.leak_points[0]
    for state in bench.LEAK_STATES:
        cmls.leak[(point, state)] = (1.5 if state == worse else 0.5) * CLS_LEAK
    low, high, ratio = sizing.leak_ratios(cmls, cls, point)
    assert ratio == pytest.approx(1.5)
    assert (low, high) == (pytest.approx(1.5), pytest.approx(0.5)) if worse == "low" else (pytest.approx(0.5), pytest.approx(1.5))
    found = sizing.cost(cmls, cls, SPEC)
    assert found.violation == 0

    # Count both states in the soft part, whichever of them leaks more
    base = sizing.cost(*passing(), SPEC)
    bound = SPEC.leak_bounds[SPEC.key(point)]
    assert found.soft - base.soft == pytest.approx(sizing.LEAK_WEIGHT * (1.5 + 0.5 - 2 / CLS_LEAK) / bound)


@pytest.mark.parametrize("state", ["low", "high"])
def test_more_leakage_in_either_state_costs_more(state):
    print(f"the CMLS leaks 1 % more than the CLS with A {state}")
    cmls, cls = passing()
    point = SPEC.leak_points[-1]
    base = sizing.cost(cmls, cls, SPEC)
    cmls.leak[(point, state)] *= 1.01
    found = sizing.cost(cmls, cls, SPEC)
    assert found.violation == base.violation and found.soft > base.soft


@pytest.mark.parametrize("sign", [1, -1], ids=["rise later", "fall later"])
def test_skew_sign_does_not_matter(sign):
    print(f"skew of {sign * 60} ps against a 50 ps bound")
    cmls, cls = passing()
    cmls.stage[TYP]["skew_ps"] = sign * 60.0
    found = sizing.cost(cmls, cls, SPEC)
    assert found.terms["skew"] == pytest.approx(60.0 / (sizing.SKEW_MARGIN * 50.0) - 1)


MISSING = {
    "CLS stage run failed": lambda cmls, cls: cls.stage.__setitem__(spec_point(*LOW), None),
    "CLS stage run absent": lambda cmls, cls: cls.stage.pop(spec_point(*LOW)),
    "CLS did not switch": lambda cmls, cls: cls.stage[spec_point(*LOW)].__setitem__("delay_ps", math.inf),
    "CLS leakage failed": lambda cmls, cls: cls.leak.__setitem__((SPEC.leak_points[0], "high"), None),
    "CLS leakage absent": lambda cmls, cls: cls.leak.pop((SPEC.leak_points[0], "low")),
    "CLS leakage of zero": lambda cmls, cls: cls.leak.__setitem__((SPEC.leak_points[0], "low"), 0.0),
    "CMLS stage run failed": lambda cmls, cls: cmls.stage.__setitem__(spec_point(*SLOW), None),
    "CMLS did not switch": lambda cmls, cls: cmls.stage[spec_point(*SLOW)].__setitem__("delay_ps", math.inf),
    "CMLS swing garbled": lambda cmls, cls: cmls.stage[TYP].__setitem__("swing_pct", math.nan),
    "CMLS leakage failed": lambda cmls, cls: cmls.leak.__setitem__((SPEC.leak_points[-1], "low"), None),
}


@pytest.mark.parametrize("damage", MISSING.values(), ids=MISSING.keys())
def test_missing_figure_is_a_violation(damage):
    cmls, cls = passing()
    damage(cmls, cls)
    found = sizing.cost(cmls, cls, SPEC)
    print(f"{sizing.cost_text(found)}, {found.terms['unmeasured']:g} unmeasured")
    assert found.terms["unmeasured"] >= 1
    assert found.violation >= sizing.WEIGHTS["unmeasured"]


def test_soft_part_holds_the_typical_delay_and_the_range_skew():
    cmls, cls = passing()
    cmls.stage[TYP]["delay_ps"] = 5 * SPEC.typical_delay_bounds[SPEC.key(TYP)]
    top = spec_point("typ", 1.2, 1.2)
    cmls.stage[top]["skew_ps"] = -3 * SPEC.range_skew_bounds[SPEC.key(top)]
    found = sizing.cost(cmls, cls, SPEC)
    print(f"typical delay at 5 times its bound, skew at 1.2 V at 3 times: {sizing.cost_text(found)}")
    assert found.violation == 0
    assert found.soft - sizing.cost(*passing(), SPEC).soft == pytest.approx(5 - 100.0 / 350.0 + sizing.RANGE_SKEW_WEIGHT * 2)


def test_typical_point_unmeasured_makes_the_soft_part_infinite():
    cmls, cls = passing()
    cmls.stage[TYP] = None
    found = sizing.cost(cmls, cls, SPEC)
    assert math.isinf(found.soft) and found.violation >= sizing.WEIGHTS["unmeasured"]


@pytest.mark.parametrize("first, second", [((0.0, 1.0), (0.0, 2.0)), ((0.0, 100.0), (0.001, 0.0)), ((0.5, 9.0), (0.6, 0.1))])
def test_soft_part_decides_only_between_equal_violations(first, second):
    print(f"cost {first} is lower than cost {second}")
    assert sizing.Cost(*first) < sizing.Cost(*second)
    assert not sizing.Cost(*second) < sizing.Cost(*first)


# Descent

BANDS = {"mn1": "n", "mil_p": "pl", "mp1": "ph", "mo_n": "n", "mp2": "ph"}
START = {"mn1": (0.40, 0.13, 1), "mil_p": (0.70, 0.13, 1), "mp1": (1.00, 0.19, 1), "mo_n": (0.15, 0.13, 1),
         "mp2": (0.60, 0.13, 2)}


class Fake:
    """Scores a sizing by how far mn1 is from 0.50 um, and keeps every sizing that it is asked about."""

    def __init__(self):
        self.seen = []

    def __call__(self, batch):
        self.seen += batch
        return [sizing.Cost(abs(sizes["mn1"][0] - 0.50), 0.0) for sizes in batch]


def on_grid(width, fingers):
    finger = width / fingers
    return abs(finger * 100 - round(finger * 100)) < 1e-6


def test_descent_takes_a_gain_and_halves_on_a_loss():
    fake = Fake()
    state = sizing.Descent(START, fake([START])[0], 0.25)

    # Take the gain: mn1 from 0.40 to 0.50 um
    state, device = sizing.descend_once(state, fake, BANDS)
    print(f"first step moves {device} to {state.sizes[device][0]} um, cost {state.cost.violation:g}, step {state.step}")
    assert device == "mn1" and state.sizes["mn1"] == (0.50, 0.13, 1)
    assert state.step == 0.25 and state.cost.violation == pytest.approx(0.0)
    assert {name: sizes for name, sizes in state.sizes.items() if name != "mn1"} == {
        name: sizes for name, sizes in START.items() if name != "mn1"}

    # Halve the step where every move loses or ties
    state, device = sizing.descend_once(state, fake, BANDS)
    print(f"second step finds no gain, step {state.step}")
    assert device is None and state.step == 0.125 and state.sizes["mn1"] == (0.50, 0.13, 1)


def test_descent_keeps_the_grid_and_the_width_limits():
    fake = Fake()
    state = sizing.Descent(START, sizing.Cost(1.0, 0.0), 0.25)
    sizing.descend_once(state, fake, BANDS)
    widths = {name: set() for name in START}
    for sizes in fake.seen:
        changed = [name for name in START if sizes[name] != START[name]]
        assert len(changed) == 1
        name = changed[0]
        width, length, fingers = sizes[name]
        assert (length, fingers) == START[name][1:]
        assert on_grid(width, fingers)
        assert sizing.MIN_WIDTH * fingers - 1e-9 <= width <= template.FINGER_LIMIT[BANDS[name]] * fingers + 1e-9
        widths[name].add(width)
    print(f"moves tried: {widths}")

    # Clip at the band's finger limit, and leave out a move that the least width cancels
    assert max(widths["mil_p"]) == template.FINGER_LIMIT["pl"]
    assert max(widths["mp1"]) == template.FINGER_LIMIT["ph"]
    assert widths["mo_n"] == {0.19}
    assert widths["mn1"] == {0.30, 0.50}
    assert widths["mp2"] == {0.44, 0.76}


def test_search_stops_below_the_least_step():
    fake = Fake()
    start = {**START, "mn1": (0.50, 0.13, 1)}
    state, history, stop = sizing.search(start, fake, BANDS, 0.25, 0.05, 10)
    print(f"{stop}: steps {[step for *_, step in history]}")
    assert [step for *_, step in history] == [0.25, 0.125, 0.0625, 0.03125]
    assert "fell below" in stop and state.sizes == start


def test_search_stops_after_its_iterations():
    fake = Fake()
    start = {**START, "mn1": (0.20, 0.13, 1)}
    state, history, stop = sizing.search(start, fake, BANDS, 0.25, 0.05, 2)
    print(f"{stop}: mn1 at {state.sizes['mn1'][0]} um")
    assert len(history) == 3 and stop == "the iteration limit (2) was reached"
    assert state.sizes["mn1"][0] == pytest.approx(0.31)


# Held leakage through ngspice

RESISTORS = (CASES / "sizing_leak_resistors.spice").read_text()


@pytest.mark.parametrize("state", ["low", "high"])
def test_held_leakage_against_hand_calculation(tmp_path, state):
    point = SPEC.leak_points[0]
    print(f"resistors in place of the CLS held with A {state} at {point.name}")
    power = sizing.held_leakage(tmp_path, RESISTORS, "hop_lscls_1", "cls", point, state, "* load defined with the shifter\n")

    # VDD feeds 1.2 Gohm and VDDL 0.7 Gohm, and A high also feeds 0.35 Gohm from VDDL
    expected = point.vdd ** 2 / 1.2e9 + point.vddl ** 2 / 0.7e9 + (point.vddl ** 2 / 0.35e9 if state == "high" else 0.0)
    assert power == pytest.approx(expected * 1e9, rel=1e-6)


BAD_HELD = {
    "X not held": (RESISTORS.replace("V=V(A)*V(VDD)/V(VDDL)", "V=0.5*V(VDD)"), "X is at"),
    "no load": (RESISTORS.split(".subckt hop_clkinvl_2")[0], "ngspice exited"),
}


@pytest.mark.parametrize("text, message", BAD_HELD.values(), ids=BAD_HELD.keys())
def test_bad_held_copy_fails(tmp_path, text, message):
    print(f"a held copy that should fail with '{message}'")
    with pytest.raises(sizing.SimulationError, match=message):
        sizing.held_leakage(tmp_path, text, "hop_lscls_1", "cls", SPEC.leak_points[0], "low", "* no load\n")
