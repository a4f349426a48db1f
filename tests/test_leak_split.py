# Leakage split by device

import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from hoplib import bench, spice
from hoplib.kit import MODELS

sys.path.insert(0, str(ROOT / "study"))
import leak_split  # noqa: E402

TYPICAL = leak_split.Corner("typ", "tt", 25.0, 1.2)


def pair_instances(name="split_pair_extracted.spice"):
    return leak_split.split_terminals((CASES / name).read_text(), "split_pair")[1]


def pair_schematic():
    return spice.read(CASES / "split_pair.spice", "split_pair")


# Terminal rewrite

def test_rewrite_puts_each_terminal_behind_its_own_source():
    print("splitting the terminals of split_pair, whose nmos XN0 is named as the kit's cells name theirs")
    text, instances = leak_split.split_terminals((CASES / "split_pair.spice").read_text(), "split_pair")
    expected = (CASES / "split_pair_split.spice").read_text().splitlines()
    written = text.splitlines()
    for number, (line, wanted) in enumerate(zip(written, expected), start=1):
        assert line == wanted, f"line {number}"
    assert len(written) == len(expected)
    assert [(instance.name, instance.nets, instance.model) for instance in instances] == [
        ("XN0", ("y", "a", "vss", "vss"), "sg13_lv_nmos"), ("Xmp", ("y", "a", "vdd", "vdd"), "sg13_lv_pmos")]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".subckt split_pair", ".subckt split_third"), "defines subcircuit split_pair 0 times"),
    (lambda text: text + text, "defines subcircuit split_pair 2 times"),
    (lambda text: text.split(".ends")[0], "has no .ends"),
    (lambda text: text.replace("sg13_lv_pmos", "sg13_hv_pmos"), "instance Xmp is no sg13_lv_nmos or sg13_lv_pmos"),
    (lambda text: text.replace("ng=1 m=1\n.ends", "ng=1 m=1\nXbuffer Y A VDD VSS hop_buffer\n.ends", 1),
     "instance Xbuffer is no"),
    (lambda text: text.replace("Xmp Y", "XN0 Y"), "instance XN0 is written twice"),
    (lambda text: text.replace("Xmp Y A", "Xmp Y split_n0_g"), "node split_n0_g for instance XN0 is already a net"),
    (lambda text: text.replace("ng=2 m=1\n", "ng=2\n+ m=1\n"), "cannot read the continuation line"),
    (lambda text: text.replace("XN0 Y A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=2 m=1\n", "")
     .replace("Xmp Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1\n", ""), "holds no sg13_lv_nmos or sg13_lv_pmos"),
], ids=["absent", "twice", "no ends", "other device", "other cell", "same name", "taken node", "continuation", "empty"])
def test_bad_netlist_to_split_fails(change, message):
    print(f"splitting a netlist that should fail with '{message}'")
    with pytest.raises(leak_split.SplitError, match=message):
        leak_split.split_terminals(change((CASES / "split_pair.spice").read_text()), "split_pair")


def test_rewrite_keeps_the_wiring():
    print("splitting the extracted split_pair keeps its wiring capacitor as it was")
    text, instances = leak_split.split_terminals((CASES / "split_pair_extracted.spice").read_text(), "split_pair")
    lines = text.splitlines()
    assert lines[-2:] == ["Cw0 A Y 1f", ".ends"]
    assert len([line for line in lines if line.startswith("Vsplit_")]) == 4 * len(instances) == 12


# Fingers and devices

def test_fingers_map_to_their_schematic_devices():
    print("mapping X0 and X1, two nmos fingers facing opposite ways, and the pmos X2 to the schematic")
    found = leak_split.owners(pair_instances(), pair_schematic(), "split_pair")
    assert found == {"N0": ["X0", "X1"], "mp": ["X2"]}


def test_schematic_instances_map_to_themselves():
    print("mapping the schematic's own instances")
    instances = pair_instances("split_pair.spice")
    assert leak_split.owners(instances, pair_schematic(), "split_pair") == {"N0": ["XN0"], "mp": ["Xmp"]}


def test_extracted_device_without_schematic_match_fails(tmp_path):
    print("an extracted finger on Y, A and VDD with a VSS body matches no schematic device")
    text = (CASES / "split_pair_extracted.spice").read_text().replace("X1 VSS A Y VSS", "X1 VDD A Y VSS")
    instances = leak_split.split_terminals(text, "split_pair")[1]
    with pytest.raises(leak_split.SplitError, match="extracted device X1 on vdd a y vss has no schematic device"):
        leak_split.owners(instances, pair_schematic(), "split_pair")


def test_schematic_device_without_instance_fails():
    print("an extraction without the pmos leaves mp without an instance")
    text = (CASES / "split_pair_extracted.spice").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("X2 "))
    instances = leak_split.split_terminals(text, "split_pair")[1]
    with pytest.raises(leak_split.SplitError, match="schematic device mp has no instance"):
        leak_split.owners(instances, pair_schematic(), "split_pair")


# Split of a printed operating point

# Terminal voltages and currents into the device of each extracted instance, drain, gate, source, body
TERMINAL_VALUES = {
    "X0": ((1.2, 0.0, 0.0, 0.0), (2.0e-12, -0.1e-12, -1.9e-12, 0.0)),
    "X1": ((0.0, 0.0, 1.2, 0.0), (-1.0e-12, -0.05e-12, 1.05e-12, 0.0)),
    "X2": ((1.2, 0.0, 1.2, 1.2), (0.0, -1.0e-12, 1.0e-12, 0.0)),
}
# X0 and X1 take 2.4 and 1.26 pW, X2 1.2 pW, and the load's input 0.6 pW, which VDD gives at 1.2 V
SUPPLY_VALUES = {"v(x)": 1.2, "v(vdd)": 1.2, "i(vvdd)": -5.46e-12 / 1.2, "v(vddl)": 0.7, "i(vvddl)": 0.0,
                 "i(vsense)": 0.5e-12}


def printout(supplies=None, terminals=None):
    """Return the lines that ngspice prints for the split_pair copy held high."""
    lines = ["No. of Data Rows : 1"]
    lines += [f"{name} = {value:.10e}" for name, value in (supplies or SUPPLY_VALUES).items()]
    for instance in pair_instances():
        voltages, currents = (terminals or TERMINAL_VALUES)[instance.name]
        for terminal, voltage in zip(leak_split.TERMINALS, voltages):
            lines.append(f"v(xshift.{instance.node(terminal)}) = {voltage:.10e}")
        for terminal, current in zip(leak_split.TERMINALS, currents):
            lines.append(f"i(v.xshift.v{instance.node(terminal)}) = {current:.10e}")
    return "\n".join(lines + ["ngspice-45 done", ""])


def split_pair(text):
    instances = pair_instances()
    devices = leak_split.owners(instances, pair_schematic(), "split_pair")
    return leak_split.split(text, "high", "xshift", instances, devices)


def test_two_fingers_add_up():
    print("N0's fingers take 2.4 and 1.26 pW, mp 1.2 pW and the load's input 0.6 pW of the 5.46 pW drawn")
    result = split_pair(printout())
    assert result.total_pw == pytest.approx(5.46, rel=1e-9)
    assert result.load_pw == pytest.approx(0.6, rel=1e-9)
    assert list(result.devices) == ["N0", "mp"]
    assert result.devices["N0"][0] == pytest.approx(3.66, rel=1e-9)
    assert result.devices["N0"][1] == pytest.approx(-0.15, rel=1e-9)
    assert result.devices["mp"][0] == pytest.approx(1.2, rel=1e-9)
    assert result.devices["mp"][1] == pytest.approx(-1.0, rel=1e-9)


def test_split_that_misses_the_supplies_fails():
    print("VDD gives 2 % more than the devices and the load's input take")
    supplies = dict(SUPPLY_VALUES, **{"i(vvdd)": -5.46e-12 * 1.02 / 1.2})
    with pytest.raises(leak_split.SplitError, match="fW apart, more than"):
        split_pair(printout(supplies))


def test_split_without_the_load_input_fails():
    # The load's input takes 0.6 pW of 5.46 pW, so a split that leaves it out misses by 11 %
    print("the load's input current is printed as 0, so the devices miss 0.6 pW of the supplies")
    with pytest.raises(leak_split.SplitError, match="fW apart"):
        split_pair(printout(dict(SUPPLY_VALUES, **{"i(vsense)": 0.0})))


def garble(text):
    return text.replace("i(v.xshift.vsplit_1_s) = 1.0500000000e-12", "i(v.xshift.vsplit_1_s) = 1.05.00000000e-12")


def cut(text):
    return text[:text.index("v(xshift.split_2_d)")]


def add_error(text):
    return text.replace("No. of Data Rows", "Error: no such vector i(v.xshift.vsplit_2_b)\nNo. of Data Rows")


def fall_back(text):
    return "Note: Transient op started\nNote: Transient op finished successfully\n" + text


def x_low(text):
    return text.replace("v(x) = 1.2000000000e+00", "v(x) = 1.0000000000e+00")


def not_finite(text):
    return text.replace("v(xshift.split_0_d) = 1.2000000000e+00", "v(xshift.split_0_d) = nan")


@pytest.mark.parametrize("change, message", [
    (garble, r"i\(v.xshift.vsplit_1_s\) = '1.05.00000000e-12' is not a number"),
    (cut, r"printed no value for v\(xshift.split_2_d\)"),
    (add_error, "ngspice reported 'Error: no such vector"),
    (fall_back, "fell back to its transient operating point"),
    (x_low, "X is at 1 V with A high"),
    (not_finite, r"v\(xshift.split_0_d\) = nan is not finite"),
], ids=["garbled", "cut", "error", "transient op", "not held", "nan"])
def test_bad_printout_fails(change, message):
    print(f"a printout that should fail with '{message}'")
    with pytest.raises(leak_split.SplitError, match=message):
        split_pair(change(printout()))


# Sum check

@pytest.mark.parametrize("supplies, parts, passes", [
    # 1 % of 1 pW is 10 fW, larger than the 1 fW floor
    (1e-12, [0.5e-12, 0.49e-12 + 0.0001e-12], True),
    (1e-12, [0.5e-12, 0.51e-12 - 0.0001e-12], True),
    (1e-12, [0.5e-12, 0.49e-12 - 0.0001e-12], False),
    (1e-12, [0.5e-12, 0.51e-12 + 0.0001e-12], False),
    # 1 % of 10 fW is 0.1 fW, so the 1 fW floor holds
    (10e-15, [5e-15, 4e-15 + 0.001e-15], True),
    (10e-15, [5e-15, 6e-15 - 0.001e-15], True),
    (10e-15, [5e-15, 4e-15 - 0.001e-15], False),
    (10e-15, [5e-15, 6e-15 + 0.001e-15], False),
], ids=["share, low, inside", "share, high, inside", "share, low, past", "share, high, past",
        "floor, low, inside", "floor, high, inside", "floor, low, past", "floor, high, past"])
def test_sum_within_the_larger_of_one_percent_and_one_femtowatt(supplies, parts, passes):
    print(f"parts of {sum(parts) * 1e15:.4f} fW against {supplies * 1e15:.4f} fW from the supplies")
    if passes:
        leak_split.check_balance(supplies, parts)
    else:
        with pytest.raises(leak_split.SplitError, match="apart, more than"):
            leak_split.check_balance(supplies, parts)


# CMLS over CLS

@pytest.mark.parametrize("cmls, worse", [((3.0, 2.0), 1.5), ((2.0, 3.0), 1.5), ((1.0, 4.0), 2.0)],
                         ids=["low worse", "high worse", "other total"])
def test_worse_state_sets_the_ratio(cmls, worse):
    print(f"CLS draws 2 pW in both states and the CMLS {cmls[0]:g} pW with A low and {cmls[1]:g} pW with A high")
    totals = {"hop_lscls_1": (2.0, 2.0), "hop_lscmls_1": cmls}
    results = {(cell, "typ", 0.7, state): leak_split.Split(totals[cell][index], 0.0, {})
               for cell in leak_split.CELLS for index, state in enumerate(bench.LEAK_STATES)}
    found = leak_split.ratios(results, [TYPICAL], [0.7])
    assert found[("typ", 0.7)] == pytest.approx((cmls[0] / 2, cmls[1] / 2, worse))


# Inputs

def test_specification_gives_the_corners_and_the_row_vddl():
    print("reading the corners and row cmls_leak of the locked specification")
    corners, vddls = leak_split.read_limits(leak_split.LIMITS)
    assert [corner.name for corner in corners] == ["typ", "slow", "cold"]
    assert corners[2] == leak_split.Corner("cold", "ss", -40.0, 1.08)
    assert vddls == [0.7, 1.2]
    assert len(leak_split.points(corners, vddls)) == 2 * 3 * 2 * 2


@pytest.mark.parametrize("change, message", [
    (None, "the locked specification is missing"),
    (lambda text: text.replace('name = "cmls_leak"', 'name = "cmls_leakage"'), r"expected one \[\[spec\]\] row cmls_leak, found 0"),
    (lambda text: text.replace("at = {vddl = [0.7, 1.2]}\n\n[[spec]]\nname = \"cmls_leak_stack\"",
                               "at = {vddl = \"low\"}\n\n[[spec]]\nname = \"cmls_leak_stack\""), "row cmls_leak vddl is 'low', not a number"),
    (lambda text: text.replace("at = {vddl = [0.7, 1.2]}\n\n[[spec]]\nname = \"cmls_leak_stack\"",
                               "at = {vddl = [0.7, -1.2]}\n\n[[spec]]\nname = \"cmls_leak_stack\""), "no one list of positive"),
    (lambda text: text.replace("temp = -40", "temp = \"cold\""), "corner cold temp is 'cold', not a number"),
    (lambda text: text.replace("name = \"cmls_leak\"\nfigure", "name = \"cmls_leak\"\ncorners = [\"nokit\"]\nfigure"),
     r"names unknown corners \['nokit'\]"),
    (lambda text: text.replace("kind = \"cells\"", "kind = \"cells"), "limits.toml"),
], ids=["missing", "no row", "garbled vddl", "negative vddl", "garbled corner", "unknown corner", "garbled file"])
def test_bad_specification_fails(tmp_path, change, message):
    print(f"reading a specification that should fail with '{message}'")
    path = tmp_path / "hop.limits.toml"
    if change:
        path.write_text(change(leak_split.LIMITS.read_text()))
    with pytest.raises(leak_split.SplitError, match=message):
        leak_split.read_limits(path)


def test_row_at_named_corners_keeps_those(tmp_path):
    print("row cmls_leak named at cold only")
    path = tmp_path / "hop.limits.toml"
    path.write_text(leak_split.LIMITS.read_text().replace('name = "cmls_leak"\nfigure',
                                                          'name = "cmls_leak"\ncorners = ["cold"]\nfigure'))
    corners, _ = leak_split.read_limits(path)
    assert [corner.name for corner in corners] == ["cold"]


@pytest.mark.parametrize("schematic, message", [
    (False, "extracted netlist of hop_lscls_1 is missing, run 'signoff extract signoff/hop.toml hop_lscls_1 hop_lscmls_1 hop_clkinvl_2'"),
    (True, "schematic netlist of hop_lscls_1 is missing"),
], ids=["extracted", "schematic"])
def test_missing_netlist_stops_the_run(tmp_path, capsys, schematic, message):
    print(f"running on {'schematic' if schematic else 'extracted'} netlists that are missing")
    arguments = ["--views", str(tmp_path / "views"), "--extracted", str(tmp_path / "extracted"),
                 "--out", str(tmp_path / "runs"), "--results", str(tmp_path / "results")]
    assert leak_split.main(arguments + (["--schematic"] if schematic else [])) == 1
    errors = capsys.readouterr().err
    assert message in errors
    assert "extracted netlist of the load hop_clkinvl_2 is missing, run 'signoff extract" in errors
    assert not (tmp_path / "results").exists() and not (tmp_path / "runs").exists()


# Decks

@pytest.mark.parametrize("cell", list(leak_split.CELLS))
@pytest.mark.parametrize("state", bench.LEAK_STATES)
def test_deck_holds_the_copy_as_the_leakage_deck(cell, state):
    print(f"the split deck of {cell} with A {state} against the chain bench's leakage deck")
    template = bench.LEAK_DECKS[(leak_split.CELLS[cell], state)]
    point = leak_split.Point(cell, leak_split.Corner("cold", "ss", -40.0, 1.08), 0.7, state)
    instances = pair_instances()
    text, prefix = leak_split.deck(point, template, instances)
    lines = text.splitlines()
    original = template.read_text().splitlines()
    assert prefix == "xshift"
    assert lines[1:5] == [f".lib {MODELS} mos_ss", ".temp -40", ".param vdd=1.08", ".param vddl=0.7"]
    for kind in ("Xshift ", ".nodeset ", "Vvdd ", "Vvddl ", "Vload_vdd ", "Vload_vddl "):
        assert [line for line in lines if line.startswith(kind)] == [line for line in original if line.startswith(kind)]
    load = next(line for line in original if line.startswith("Xload ")).split()
    assert [line for line in lines if line.startswith("Xload ")] == [" ".join(["Xload", "load_x", *load[2:]])]
    assert "Vsense x load_x 0" in lines
    printed = [name for line in lines if line.startswith("print ") for name in line.split()[1:]]
    assert printed == leak_split.probe_names(prefix, instances)


# Simulations

def hand_netlist(name):
    text, instances = leak_split.split_terminals((CASES / name).read_text(), "hand_nmos")
    return leak_split.Netlist("hand_nmos", "schematic", text, tuple(instances), {"mn": ["Xmn"]})


def test_hand_calculation_of_one_nmos(tmp_path):
    # The nmos conducts from VDD to VSS with its gate at VDDL, so its power is VDS times the drain current
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    point = leak_split.Point("hand_nmos", TYPICAL, 0.7, "high")
    print("one kit nmos, drain at VDD 1.2 V and gate at VDDL 0.7 V, at typ")
    load = (CASES / "split_hand_load.spice").read_text()
    result = leak_split.simulate(point, hand_netlist("split_hand.spice"), load, tmp_path, CASES / "split_hand.sp")

    values = bench.read_operating_point((tmp_path / "split.log").read_text())
    drain = -values["i(vvdd)"]
    expected = (values["v(vdd)"] - 0.0) * drain * 1e12
    print(f"drain current {drain * 1e6:.3f} uA, so V_DS times I_D is {expected:.6g} pW and the split gives "
          f"{result.devices['mn'][0]:.6g} pW")
    assert drain > 1e-6
    assert result.devices["mn"][0] == pytest.approx(expected, rel=0.01)
    assert result.total_pw == pytest.approx(expected, rel=0.01)
    assert abs(result.devices["mn"][1]) < 1e-3 * drain * 1e12


def test_run_without_operating_point_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    point = leak_split.Point("hand_nmos", TYPICAL, 0.7, "high")
    print("VDD shorted to VSS, so ngspice ends without an operating point")
    load = (CASES / "split_hand_load.spice").read_text()
    with pytest.raises(leak_split.SplitError, match="fell back to its transient operating point"):
        leak_split.simulate(point, hand_netlist("split_no_op.spice"), load, tmp_path, CASES / "split_hand.sp")
    assert "op simulation(s) aborted" in (tmp_path / "split.log").read_text()


def test_extracted_shifters_balance_at_every_point(tmp_path):
    # Extract into the test's own folder, so that the run does not read build/extracted
    print("extracting the shifters and the load, then splitting all 24 operating points")
    done = subprocess.run(["signoff", "extract", "signoff/hop.toml", "hop_lscls_1", "hop_lscmls_1", "hop_clkinvl_2",
                           "--to", str(tmp_path / "extracted"), "--out", str(tmp_path / "logs")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    arguments = ["--extracted", str(tmp_path / "extracted"), "--out", str(tmp_path / "runs"),
                 "--results", str(tmp_path / "results"), "--jobs", "3"]
    assert leak_split.main(arguments) == 0
    rows = (tmp_path / "results" / "leak_split.csv").read_text().splitlines()
    assert rows[0] == "# generated by study/leak_split.py, do not edit"
    totals = [row for row in rows if ",total," in row]
    assert len(totals) == 24
    assert (tmp_path / "results" / "leak_split.md").read_text().startswith("# Leakage of a held shifter by device\n")
