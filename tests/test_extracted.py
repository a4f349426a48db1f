# Extracted netlist reader and wiring annotation

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hoplib import spice  # noqa: E402
from hoplib.extracted import ExtractedError, annotate, annotation, read_cell, value  # noqa: E402

CELL = """* hop_test, extracted by Magic
.subckt hop_test A X VDD VDDL VSS
X0 X A VSS VSS sg13_lv_nmos ad=55.5f pd=0.74u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X1 X A VDD VDD sg13_lv_pmos ad=0.1p pd=1.34u as=0.1p ps=1.34u w=0.3u l=0.13u pre_layout=0
Cw0 A X 2.5e-17
Cw1 X VSS 1.5f
Rfloat0 well 0 1e15
.ends hop_test
"""


def test_extracted_cell_is_read(tmp_path):
    print("reading a small extracted cell")
    (tmp_path / "hop_test.spice").write_text(CELL)
    cell = read_cell(tmp_path / "hop_test.spice", "hop_test")
    assert cell["ports"] == ["a", "x", "vdd", "vddl", "vss"]
    assert [device["nets"] for device in cell["devices"]] == [["x", "a", "vss", "vss"], ["x", "a", "vdd", "vdd"]]
    assert cell["capacitors"] == [("cw0", "a", "x", pytest.approx(2.5e-17)), ("cw1", "x", "vss", pytest.approx(1.5e-15))]
    assert cell["resistors"] == [("rfloat0", "well", "0", pytest.approx(1e15))]


@pytest.mark.parametrize("change, message", [
    (lambda text: None, "no extracted netlist"),
    (lambda text: text.replace("hop_test A", "hop_other A"), "defines subcircuit hop_test 0 times"),
    (lambda text: text + text, "defines subcircuit hop_test 2 times"),
    (lambda text: text.replace("1.5f", "1.5x"), "'1.5x' is not a number"),
    (lambda text: text.replace("Cw0", "Lw0"), "cannot read 'Lw0"),
    (lambda text: text.replace("sg13_lv_pmos", "sg13_hv_pmos"), "cannot read 'X1"),
    (lambda text: text.replace(".ends hop_test\n", ""), "has no .ends"),
], ids=["missing", "absent", "twice", "garbled value", "inductor", "other device", "no ends"])
def test_bad_extracted_cell_fails(tmp_path, change, message):
    print(f"reading an extracted cell that should fail with '{message}'")
    text = change(CELL)
    if text is not None:
        (tmp_path / "hop_test.spice").write_text(text)
    with pytest.raises(ExtractedError, match=message):
        read_cell(tmp_path / "hop_test.spice", "hop_test")



# Annotation of a schematic from its extraction

PAIR = """* hop_pair: generated for the annotation tests
.subckt hop_pair A X VDD VDDL VSS
Xmn X A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=2 m=1
Xmp X A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
.ends
"""

PAIR_EXTRACTED = """* hop_pair, extracted by Magic
.subckt hop_pair A X VDD VDDL VSS
X0 X A VSS VSS sg13_lv_nmos ad=0.10p pd=1.4u as=0.20p ps=2.0u w=0.5u l=0.13u pre_layout=0
X1 VSS A X VSS sg13_lv_nmos ad=0.30p pd=1.6u as=50f ps=1.2u w=0.5u l=0.13u pre_layout=0
X2 X A VDD VDD sg13_lv_pmos ad=0.12p pd=1.8u as=0.12p ps=1.8u w=0.6u l=0.13u pre_layout=0
Cw0 A X 1f
Cw1 X VSS 2.5e-15
.ends
"""


def pair(tmp_path, schematic=PAIR, extracted=PAIR_EXTRACTED):
    (tmp_path / "pair.spice").write_text(schematic)
    (tmp_path / "pair_extracted.spice").write_text(extracted)
    return annotation(tmp_path / "pair_extracted.spice", spice.read(tmp_path / "pair.spice", "hop_pair"))


def test_diffusion_per_um_on_the_schematic_drain(tmp_path):
    # The second nmos finger is extracted with drain and source swapped, so its as lies on X
    print("annotating a two-finger nmos whose fingers face opposite ways")
    note = pair(tmp_path)
    assert note.diffusion["mn"] == pytest.approx((0.15, 0.50, 2.6, 3.6))
    assert note.diffusion["mp"] == pytest.approx((0.2, 0.2, 3.0, 3.0))
    assert note.wiring == (("a", "x", pytest.approx(1e-15)), ("x", "vss", pytest.approx(2.5e-15)))


def test_annotated_diffusion_follows_the_width(tmp_path):
    print("doubling the nmos width doubles its diffusion, and the wiring is added once")
    note = pair(tmp_path)
    text = annotate(PAIR.replace("w=1.0u", "w=2.0u"), note)
    mn = next(line for line in text.splitlines() if line.startswith("Xmn "))
    assert mn.endswith("ad=0.30000p as=1.00000p pd=5.2000u ps=7.2000u pre_layout=0")
    wires = [line for line in text.splitlines() if line.startswith("Cwire")]
    assert wires == ["Cwire0 a x 1e-15", "Cwire1 x vss 2.5e-15"]
    assert text.splitlines().index(wires[-1]) < text.splitlines().index(".ends")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("X1 VSS A X VSS", "X1 VSS A VDD VSS"), "has no schematic device"),
    (lambda text: text.replace("X2 X A VDD VDD sg13_lv_pmos ad=0.12p pd=1.8u as=0.12p ps=1.8u w=0.6u",
                               "X2 X A VDD VDD sg13_lv_pmos ad=0.12p pd=1.8u as=0.12p ps=1.8u w=0.61u"), "0.610 um wide"),
    (lambda text: text.replace("X1 VSS A X VSS sg13_lv_nmos ad=0.30p pd=1.6u as=50f ps=1.2u w=0.5u l=0.13u pre_layout=0\n", ""),
     "mn has 1 extracted fingers, the schematic 2"),
    (lambda text: text.replace("ps=1.2u ", ""), "x1 has no ps"),
    (lambda text: text.replace("Cw1", "Rw1"), "wire resistors"),
], ids=["unknown device", "width off", "finger missing", "no perimeter", "resistor"])
def test_bad_annotation_fails(tmp_path, change, message):
    print(f"annotating from an extraction that should fail with '{message}'")
    with pytest.raises(ExtractedError, match=message):
        pair(tmp_path, extracted=change(PAIR_EXTRACTED))


def test_tie_of_an_unused_well_is_not_wiring(tmp_path):
    print("annotating from an extraction whose VDDL well holds no device")
    text = PAIR_EXTRACTED.replace(".ends", "Cw2 well_0_0 VSS 1f\nRfloat0 well_0_0 0 1e15\n.ends")
    note = pair(tmp_path, extracted=text)
    assert note.ties == (("well_0_0", "0", pytest.approx(1e15)),)

    # Keep the tie in the annotated netlist, so that the well's wiring has a path to ground
    annotated = annotate(PAIR, note).splitlines()
    assert "Rtie0 well_0_0 0 1e+15" in annotated
    assert annotated.index("Rtie0 well_0_0 0 1e+15") < annotated.index(".ends")


@pytest.mark.parametrize("resistor", ["Rfloat0 well_0_0 0 1e11", "Rfloat0 x 0 1e15", "Rfloat0 well_0_0 vss 1e15"],
                         ids=["under the tie value", "on a device net", "not to ground"])
def test_resistor_that_is_not_a_well_tie_fails(tmp_path, resistor):
    print(f"annotating from an extraction with '{resistor}', which should fail")
    with pytest.raises(ExtractedError, match="wire resistors"):
        pair(tmp_path, extracted=PAIR_EXTRACTED.replace(".ends", f"{resistor}\n.ends"))


def test_width_just_inside_one_percent_is_taken(tmp_path):
    text = PAIR_EXTRACTED.replace("ps=1.8u w=0.6u", "ps=1.8u w=0.605u")
    assert pair(tmp_path, extracted=text).diffusion["mp"][0] == pytest.approx(0.12 / 0.6)


def test_devices_that_share_their_nets_fail(tmp_path):
    schematic = PAIR.replace("Xmp X A VDD VDD sg13_lv_pmos", "Xmq VSS A X VSS sg13_lv_nmos")
    with pytest.raises(ExtractedError, match="share their nets"):
        pair(tmp_path, schematic=schematic)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Xmp ", "Xmz "), "device mz has no diffusion"),
    (lambda text: text.replace("Xmp X A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1\n", ""), "has no device mp"),
    (lambda text: text.replace("w=0.6u l=0.13u", "w=0.6u l=0.13u ad=1p"), "already has its diffusion"),
], ids=["unknown", "missing", "already set"])
def test_bad_netlist_to_annotate_fails(tmp_path, change, message):
    note = pair(tmp_path)
    with pytest.raises(ExtractedError, match=message):
        annotate(change(PAIR), note)


def totals(words):
    """Add up ad, as, pd and ps over "name=value" words."""
    found = dict.fromkeys(("ad", "as", "pd", "ps"), 0.0)
    for word in words:
        name, _, text = word.partition("=")
        if name.lower() in found:
            found[name.lower()] += value(text, name)
    return found


@pytest.mark.parametrize("cell", ["hop_lscls_1", "hop_lscmls_1"])
def test_annotated_schematic_holds_the_extracted_totals(tmp_path, cell):
    # Annotating the schematic at its own sizes must give back the extraction's diffusion and wiring
    print(f"extracting {cell} and annotating its schematic")
    done = subprocess.run(["signoff", "extract", "signoff/hop.toml", cell, "--to", str(tmp_path), "--out",
                           str(tmp_path / "logs")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    schematic_path = ROOT / "views" / "spice" / f"{cell}.spice"
    note = annotation(tmp_path / f"{cell}.spice", spice.read(schematic_path, cell))
    extracted = read_cell(tmp_path / f"{cell}.spice", cell)

    text = annotate(schematic_path.read_text(), note)
    written = totals(word for line in text.splitlines() if line.startswith("X") for word in line.split()[6:])
    found = totals(word for device in extracted["devices"] for word in device["parameters"])
    assert written["ad"] + written["as"] == pytest.approx(found["ad"] + found["as"], rel=1e-3)
    assert written["pd"] + written["ps"] == pytest.approx(found["pd"] + found["ps"], rel=1e-3)
    wiring = sum(farads for *_, farads in extracted["capacitors"])
    assert sum(farads for *_, farads in note.wiring) == pytest.approx(wiring, rel=1e-9)
