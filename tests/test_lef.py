# LEF writer

import klayout.db as db
import pytest

from conftest import CASES
from hoplib import layout, lef
from tech import layers as L


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    path = tmp_path_factory.mktemp("lef") / "inv.gds"
    layout.generate(CASES / "inv.txt", CASES / "inv.spice", path)
    return path


def test_pins_follow_the_netlist(inverter):
    macro = lef.abstract(inverter, CASES / "inv.spice", "hop_testinv")
    assert list(macro["directions"]) == ["A", "Y", "VDD", "VDDL", "VSS"]
    assert macro["directions"]["A"] == "INPUT" and macro["directions"]["Y"] == "OUTPUT"
    assert "Metal3" in macro["pins"]["VDDL"]
    text = lef.format_lef(macro, "tests")
    assert "SITE HopSite ;" in text and "SIZE 1.92 BY 5.04 ;" in text


def test_every_metal_is_under_a_pin_or_an_obstruction(inverter):
    macro = lef.abstract(inverter, CASES / "inv.spice", "hop_testinv")
    drawn = db.Layout()
    drawn.read(str(inverter))
    top = drawn.cell("hop_testinv")
    for name, key in lef.METALS:
        metal = db.Region(top.shapes(drawn.layer(*key))).merged()
        boxes = [box for pins in macro["pins"].values() for box in pins.get(name, [])] + macro["obstructions"].get(name, [])
        covered = db.Region()
        for box in boxes:
            covered.insert(box)
        assert (metal - covered).is_empty(), name


def test_missing_pin_direction_fails(inverter):
    with pytest.raises(lef.LefError, match="port A has no direction"):
        lef.abstract(inverter, CASES / "inv_nopins.spice", "hop_testinv")


def test_garbled_pin_direction_fails(inverter):
    with pytest.raises(lef.LefError, match="Y:Q"):
        lef.abstract(inverter, CASES / "inv_badpin.spice", "hop_testinv")


def test_missing_label_fails(inverter, tmp_path):
    drawn = db.Layout()
    drawn.read(str(inverter))
    drawn.cell("hop_testinv").shapes(drawn.layer(*L.METAL1_LABEL)).clear()
    stripped = tmp_path / "stripped.gds"
    drawn.write(str(stripped))
    with pytest.raises(lef.LefError, match="no label for A, Y, VDD, VSS"):
        lef.abstract(stripped, CASES / "inv.spice", "hop_testinv")


def test_missing_cell_fails(inverter):
    with pytest.raises(lef.LefError, match="no cell hop_other"):
        lef.abstract(inverter, CASES / "inv.spice", "hop_other")
