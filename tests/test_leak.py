# Leakage of the held shifter copies

import re

import pytest

from conftest import CASES
from hoplib import bench
from hoplib.kit import MODELS, spiceinit
from test_bench import chain_table, write_table

FIXTURES = CASES.parent / "fixtures"
VDD = 1.2
VDDL = 0.8
RESISTORS = {("cls", "low"): (1.2, 0.7), ("cls", "high"): (2.4, 0.35), ("cmls", "low"): (0.8, 1.4),
             ("cmls", "high"): (0.6, 0.7)}


def held(x, vdd_current=-1e-12, vddl_current=-1e-13):
    """Return a held copy's operating point as read from its printout."""
    return {"v(x)": x, "v(vdd)": VDD, "i(vvdd)": vdd_current, "v(vddl)": VDDL, "i(vvddl)": vddl_current}


def run_deck(folder, temp=25):
    (folder / "run.sp").write_text("\n".join([
        "* run at tt", f".lib {MODELS} mos_tt", ".option seed=1", f".temp {temp}", f".param vdd={VDD}",
        f".param vddl={VDDL}", ".include cells.spice", "Vx x 0 1", ".control", ".param inside=1", "tran 1n 2n",
        ".endc", ".end", ""]))


def resistor_decks():
    return {(kind, state): CASES / f"leak_resistors_{kind}_{state}.sp" for kind, state in RESISTORS}


def run_folder(folder):
    run_deck(folder)
    (folder / "cells.spice").write_text("* no cells\n")
    (folder / ".spiceinit").write_text(spiceinit())


# Convergence in recorded ngspice logs

@pytest.mark.parametrize("name, message", [
    ("leak_transient_op", "fell back to its transient operating point"),
    ("leak_stepping_failed", "source stepping failed and no later stepping completed"),
    ("leak_clean", None),
    ("leak_gmin_completed", None),
    ("leak_source_stepping", None),
])
def test_recorded_log(name, message):
    text = (FIXTURES / f"{name}.txt").read_text()
    notes = [line.strip() for line in text.splitlines() if "stepping" in line or "Transient op" in line]
    print(f"{name}: {' / '.join(notes) or 'no stepping'}, so it should {'fail' if message else 'pass'}")
    if message:
        with pytest.raises(bench.BenchError, match=message):
            bench.check_convergence(text)
    else:
        bench.check_convergence(text)


@pytest.mark.parametrize("notes, message", [
    (["Warning: Dynamic gmin stepping failed", "Note: True gmin stepping completed"], None),
    (["Note: Dynamic gmin stepping completed", "Warning: True gmin stepping failed"], "true gmin stepping failed"),
    (["Warning: spice3 gmin stepping failed"], "spice3 gmin stepping failed"),
    (["Warning: source stepping failed", "Note: Transient op finished successfully"], "source stepping failed"),
], ids=["failed then completed", "completed then failed", "spice3", "transient op end only"])
def test_stepping_order(notes, message):
    print(f"ngspice printed {' / '.join(notes)}, so the log should {'fail' if message else 'pass'}")
    text = "\n".join(["Circuit: * leak", *notes, ""])
    if message:
        with pytest.raises(bench.BenchError, match=message):
            bench.check_convergence(text)
    else:
        bench.check_convergence(text)


def test_recorded_log_gives_the_copy_power():
    print("the recorded CMLS copy held high draws 4.762 pA at 1.08 V and 0.1397 pA at 0.55 V")
    power = bench.held_leakage(FIXTURES / "leak_clean.txt", "high")
    assert power == pytest.approx((1.08 * 4.762427608e-12 + 0.55 * 1.397158224e-13) * 1e9, rel=1e-9)

    # The same printout with A low has X at the wrong rail
    with pytest.raises(bench.BenchError, match="X is at 1.08 V with A low"):
        bench.held_leakage(FIXTURES / "leak_clean.txt", "low")


def test_recorded_log_after_gmin_stepping_gives_the_copy_power():
    print("the recorded CLS copy held high converged by dynamic gmin stepping")
    power = bench.held_leakage(FIXTURES / "leak_gmin_completed.txt", "high")
    assert power == pytest.approx((1.08 * 3.486706706e-12 + 0.55 * 1.260290463e-13) * 1e9, rel=1e-9)


# Held state

@pytest.mark.parametrize("state, level, passes", [
    ("low", 0.0999, True), ("low", 0.1001, False), ("high", 0.9001, True), ("high", 0.8999, False),
])
def test_x_within_a_tenth_of_its_rail(state, level, passes):
    print(f"X at {level:.4f} of VDD with A {state}")
    values = held(level * VDD)
    if passes:
        bench.check_held(values, state)
    else:
        with pytest.raises(bench.BenchError, match=f"X is at .* with A {state}"):
            bench.check_held(values, state)


def test_x_at_the_other_rail_fails():
    print("X at VDD with A low, and at VSS with A high")
    with pytest.raises(bench.BenchError, match="above 10 % of VDD"):
        bench.check_held(held(VDD), "low")
    with pytest.raises(bench.BenchError, match="below 90 % of VDD"):
        bench.check_held(held(0.0), "high")


# Supply power

@pytest.mark.parametrize("vdd_current, vddl_current", [(-3e-9, -1e-9), (-1e-9, -3e-9)])
def test_power_of_constant_currents(vdd_current, vddl_current):
    print(f"the copy draws {-vdd_current * 1e9:.0f} nA from VDD and {-vddl_current * 1e9:.0f} nA from VDDL")
    power = bench.leak_power(held(0.0, vdd_current, vddl_current))
    assert power == pytest.approx(-(vdd_current * VDD + vddl_current * VDDL) * 1e9, rel=1e-9)


@pytest.mark.parametrize("supply, other", [("vdd", "vddl"), ("vddl", "vdd")])
@pytest.mark.parametrize("step, passes", [(1e-18, True), (-1e-18, False)])
def test_copy_that_gives_power_back_fails(supply, other, step, passes):
    # The other supply draws 1 pA, and this one returns just less or just more power than that
    level = {"vdd": VDD, "vddl": VDDL}
    returned = (1e-12 * level[other] - step) / level[supply]
    print(f"{supply.upper()} takes back {returned:.6e} A against 1 pA drawn from {other.upper()}")
    values = held(0.0, **{f"{supply}_current": returned, f"{other}_current": -1e-12})
    if passes:
        assert bench.leak_power(values) == pytest.approx(step * 1e9, abs=1e-12)
    else:
        with pytest.raises(bench.BenchError, match="so it gives power back"):
            bench.leak_power(values)


@pytest.mark.parametrize("supply", ["vdd", "vddl"])
def test_unpowered_supply_fails(supply):
    print(f"{supply.upper()} at 0 V")
    values = held(0.0)
    values[f"v({supply})"] = 0.0
    with pytest.raises(bench.BenchError, match=f"{supply.upper()} is at 0.0 V"):
        bench.leak_power(values)


# Bad logs and printouts

def cut_before_print(text):
    return text[:text.index("v(x) =")]


def garble_number(text):
    return text.replace("i(vvdd) = -4.762427608e-12", "i(vvdd) = -4.7624.27608e-12")


def print_twice(text):
    return text + "v(x) = 1.08\n"


def add_error(text):
    return text.replace("No. of Data Rows", "Error: unknown subckt: xshift 0 x vdd vddl 0 hop_lscmls_1\nNo. of Data Rows")


@pytest.mark.parametrize("change, message", [
    (None, "no log"),
    (lambda text: "", "empty log"),
    (cut_before_print, r"printed no value for v\(x\), v\(vdd\)"),
    (garble_number, "is not a number"),
    (print_twice, r"v\(x\) is printed twice"),
    (add_error, "ngspice reported 'Error: unknown subckt"),
], ids=["missing", "empty", "cut", "garbled number", "twice", "error"])
def test_bad_log_fails(tmp_path, change, message):
    print(f"a log of the CMLS copy held high that should fail with '{message}'")
    if change:
        (tmp_path / "leak.log").write_text(change((FIXTURES / "leak_clean.txt").read_text()))
    with pytest.raises(bench.BenchError, match=message):
        bench.held_leakage(tmp_path / "leak.log", "high")


# Decks

@pytest.mark.parametrize("kind, state", list(bench.LEAK_DECKS))
def test_deck_holds_its_state(tmp_path, kind, state):
    print(f"the {kind} deck with A {state} ties A, seeds X and prints the names read")
    run_deck(tmp_path, temp=-40)
    deck = bench.leak_deck(tmp_path / "run.sp", bench.LEAK_DECKS[kind, state]).splitlines()
    cell = {"cls": "hop_lscls_1", "cmls": "hop_lscmls_1"}[kind]
    assert deck[0].startswith(f"* hop chain bench, leakage: {cell} held with A {state}")
    assert ".temp -40" in deck and f".param vdd={VDD}" in deck and ".include cells.spice" in deck
    assert ".param inside=1" not in deck and "Vx x 0 1" not in deck

    pins = next(line.split() for line in deck if line.startswith("Xshift "))
    assert pins[1:] == ["vddl" if state == "high" else "0", "x", "vdd", "vddl", "0", cell]
    nodeset = next(line for line in deck if line.startswith(".nodeset"))
    assert nodeset == (".nodeset v(x)={vdd} v(y)=0" if state == "high" else ".nodeset v(x)=0 v(y)={vddl}")
    printout = next(line for line in deck if line.startswith("print "))
    assert set(re.findall(r"[vi]\(\w+\)", printout)) == set(bench.LEAK_NAMES)


def test_deck_without_models_fails(tmp_path):
    print("a run deck without models, and none at all")
    (tmp_path / "run.sp").write_text("* run\n.temp 25\n.end\n")
    with pytest.raises(bench.BenchError, match="model library"):
        bench.leak_deck(tmp_path / "run.sp", bench.LEAK_DECKS["cls", "low"])
    with pytest.raises(bench.BenchError, match="missing"):
        bench.leak_deck(tmp_path / "nothing.sp", bench.LEAK_DECKS["cls", "low"])


# Against a hand calculation

def test_leakage_against_hand_calculation(tmp_path):
    # Run ngspice on resistors in place of each copy: V squared over R from each supply
    print("running the four leakage operating points on resistors")
    run_folder(tmp_path)
    notes = []
    power = bench.leakage(tmp_path, notes, resistor_decks())
    assert notes == []
    for (kind, state), (vdd_giga, vddl_giga) in RESISTORS.items():
        print(f"{kind} held {state}: {power[kind][state]:.4f} nW")
        assert power[kind][state] == pytest.approx(VDD**2 / vdd_giga + VDDL**2 / vddl_giga, rel=1e-4)
    assert (tmp_path / "leak_cmls_high.log").is_file()


def test_chain_prints_its_other_figures_when_a_copy_is_refused(tmp_path, monkeypatch, capsys):
    print("the CMLS copy held low gives more power back into VDDL than it draws from VDD")
    run_folder(tmp_path)
    write_table(tmp_path / "chain.txt", chain_table(), bench.chain_columns())
    decks = resistor_decks()
    decks["cmls", "low"] = CASES / "leak_backfed.sp"
    monkeypatch.setattr(bench, "LEAK_DECKS", decks)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["bench", "chain"]) == 0
    printed = capsys.readouterr().out.splitlines()

    assert "cls_rise_ps = 200" in printed and [line for line in printed if line.startswith("cmls_energy_fj = 2")]
    assert [line for line in printed if line.startswith("cls_leak_low_nw = ")]
    assert [line for line in printed if line.startswith("leak_ratio_high = ")]
    for name in ("cmls_leak_low_nw", "cmls_leak_nw", "leak_ratio_low", "leak_ratio"):
        assert f"note: {name} not measured (the leakage of a held copy was not measured, see below)" in printed
        assert not [line for line in printed if line.startswith(f"{name} =")]
    assert [line for line in printed if line.startswith("note: cmls leakage with A low not measured: ")
            and "so it gives power back" in line]
