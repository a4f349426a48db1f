# Stick reader and generator

import re

import pytest

from conftest import CASES
from hoplib import layout
from hoplib.errors import StickError
from tech import layers as L


def build(name, tmp_path, schematic="inv.spice"):
    return layout.generate(CASES / name, CASES / schematic, tmp_path / "cell.gds")


def place(error):
    match = re.match(r"(.+):(\d+):(\d+): ", str(error))
    assert match, f"no file, line and column in '{error}'"
    return match.group(1).rsplit("/", 1)[-1], int(match.group(2)), int(match.group(3))


def test_good_stick_builds(tmp_path):
    drawn = build("inv.txt", tmp_path)
    assert drawn.cell("hop_testinv") is not None
    assert (tmp_path / "cell.gds").stat().st_size > 0


@pytest.mark.parametrize("case, where, words", [
    ("garbled.txt", (5, 1), "unknown keyword 'wire'"),
    ("ragged.txt", (3, 15), "has 3 columns"),
    ("stranger.txt", (5, 11), "device mx is not in the schematic"),
    ("missing.txt", (1, 1), "device mn is not drawn"),
    ("offband.txt", (4, 11), "belongs in band n, not pl"),
    ("wrongnet.txt", (5, 6), "contact VDD is neither drain"),
    ("narrow.txt", (1, 1), "the cell has 1 sites"),
])
def test_bad_stick_is_refused_with_its_place(tmp_path, case, where, words):
    with pytest.raises(StickError) as caught:
        build(case, tmp_path)
    name, line, column = place(caught.value)
    assert (name, line, column) == (case, *where)
    assert words in str(caught.value)


def test_missing_stick_file_fails(tmp_path):
    with pytest.raises(StickError, match="stick file is missing"):
        build("no_such_stick.txt", tmp_path)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(StickError, match="schematic netlist is missing"):
        build("inv.txt", tmp_path, schematic="no_such.spice")


def test_spacing_just_under_the_rule_is_refused(tmp_path):
    with pytest.raises(StickError, match="closer than 0.18 um"):
        build("wires_0.17.txt", tmp_path, schematic="wires.spice")


def test_spacing_at_the_rule_is_taken(tmp_path):
    drawn = build("wires_0.18.txt", tmp_path, schematic="wires.spice")
    assert drawn.cell("hop_testwires") is not None



def contacts_at(drawn, cell, x, band):
    top = drawn.cell(cell)
    low, high = layout.T.BANDS[band]
    found = layout.db.Region(top.shapes(drawn.layer(*L.CONT))) & layout.db.Region(layout.box(x - 0.1, low, x + 0.1, high))
    return found.count()


@pytest.mark.parametrize("case", ["filler_1.txt", "filler_wide_grid.txt"])
def test_an_empty_stick_fits_one_site(tmp_path, case):
    print(f"building {case}")
    drawn = build(case, tmp_path, schematic="filler.spice")
    top = drawn.cell("hop_testfill")
    strap = layout.db.Region(top.shapes(drawn.layer(*L.METAL3))).merged()
    box = strap.bbox()
    print(f"strap {box.width() * drawn.dbu} by {box.height() * drawn.dbu} um")

    # The strap keeps the template's width and runs edge to edge, so its area is judged in the row
    assert box.height() * drawn.dbu == pytest.approx(layout.T.VDDL_STRAP_WIDTH)
    assert box.left == 0 and box.right == layout.um(layout.T.SITE_WIDTH)
    assert strap.area() * drawn.dbu ** 2 < layout.R["Mn.d"]


def test_a_wire_in_one_site_still_needs_its_columns(tmp_path):
    with pytest.raises(StickError, match="the cell has 1 sites"):
        build("filler_wire.txt", tmp_path, schematic="filler.spice")


def test_a_small_piece_that_stops_short_of_the_edges_is_refused(tmp_path):
    with pytest.raises(StickError, match="least metal areas|under 0.144 um2"):
        build("filler_m3.txt", tmp_path, schematic="filler.spice")


@pytest.mark.parametrize("case, kept", [("clear_2.755.txt", 2), ("clear_2.75.txt", 1)])
def test_a_contact_beside_a_stick_via_is_dropped_only_inside_m1_b(tmp_path, case, kept):
    # The via pad of Y sits 0.180 um (kept) or 0.175 um (dropped) above the VSS strip's top
    print(f"building {case}")
    drawn = build(case, tmp_path, schematic="clear.spice")
    sheet = layout.stick.read(CASES / case)
    generator = layout.Generator(sheet, layout.spice.read(CASES / "clear.spice", "hop_testclear"))
    generator.read_devices()
    generator.column_positions()
    count = contacts_at(drawn, "hop_testclear", generator.xs[0], "n")
    print(f"{count} VSS contacts left")
    assert count == kept


def test_a_strip_that_no_contact_can_clear_is_refused_with_its_place(tmp_path):
    with pytest.raises(StickError) as caught:
        build("clear_2.10.txt", tmp_path, schematic="clear.spice")
    assert place(caught.value) == ("clear_2.10.txt", 6, 6)
    assert "no contact of VSS here can keep 0.18 um from the Y Metal1 drawn at line 8" in str(caught.value)
