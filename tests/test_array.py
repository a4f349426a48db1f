# Abutment array generator

import re
from pathlib import Path

import klayout.db as db
import pytest

from conftest import CASES, ROOT
from hoplib import array, lef
from tech import layers as L

# Test library: width in sites, height in um, signal ports
LIBRARY = {
    "hop_tap": (3, 5.04, []),
    "hop_long": (40, 5.04, ["A", "Y"]),
    "hop_short": (32, 5.04, ["H"]),
    "hop_one": (1, 5.04, []),
    "hop_wide": (50, 5.04, ["A", "X"]),
    "hop_mid": (20, 5.04, []),
    "hop_narrow": (10, 5.04, ["L"]),
    "hop_most": (72, 5.04, []),
    "hop_over": (73, 5.04, []),
    "hop_halfsite": (2.5, 5.04, []),
    "hop_low": (4, 4.62, []),
    "hop_high": (4, 5.46, []),
    "hop_noboundary": (4, None, []),
    "hop_nolayout": (4, 5.04, []),
    "hop_noschematic": (4, 5.04, []),
    "hop_badlayout": (4, 5.04, []),
    "hop_badschematic": (4, 5.04, []),
}
BUILT_CELLS = ["hop_tap", "hop_fill_1", "hop_fill_2", "hop_fill_4", "hop_tiehi", "hop_tielo",
               "hop_lscls_1", "hop_lscmls_1", "hop_clkinvl_2", "hop_clkbuf_8"]


def write_cell(folder, name, sites, height, signals):
    # Draw a prBoundary and the rails, and write a subcircuit with no device
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    width = round(sites * 480)
    if height is not None:
        cell.shapes(layout.layer(*L.PR_BOUNDARY)).insert(db.Box(0, 0, width, round(height * 1000)))
    metal = cell.shapes(layout.layer(*L.METAL1))
    metal.insert(db.Box(0, -220, width, 220))
    metal.insert(db.Box(0, 4820, width, 5260))
    cell.shapes(layout.layer(*L.METAL3)).insert(db.Box(0, 740, width, 940))
    gds, netlist = folder / "gds" / f"{name}.gds", folder / "spice" / f"{name}.spice"
    ports = " ".join([*signals, "VDD", "VDDL", "VSS"])
    if name == "hop_badlayout":
        gds.write_text("not a layout\n")
    elif name != "hop_nolayout":
        layout.write(str(gds))
    if name == "hop_badschematic":
        netlist.write_text(f"* {name}\n.subckt other {ports}\n.ends\n")
    elif name != "hop_noschematic":
        netlist.write_text(f"* {name}\n.subckt {name} {ports}\n.ends\n")


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("library")
    (folder / "gds").mkdir()
    (folder / "spice").mkdir()
    print(f"writing {len(LIBRARY)} test cells to {folder}")
    for name, (sites, height, signals) in LIBRARY.items():
        write_cell(folder, name, sites, height, signals)
    return folder


def build(library, case, names=tuple(LIBRARY)):
    print(f"building the array of {case}")
    out = library / "out" / Path(case).stem
    return array.build(CASES / case, list(names), library / "gds", library / "spice",
                       out / "hop_array.gds", out / "hop_array.spice"), out


def layout_rows(gds_path):
    """Cell names of each row, left to right, from the written layout."""
    drawn = db.Layout()
    drawn.read(str(gds_path))
    top = drawn.cell(array.NAME)
    placed = {"lower": [], "upper": []}
    for instance in top.each_inst():
        row = "lower" if instance.trans.is_mirror() else "upper"
        placed[row].append((instance.trans.disp.x, instance.cell.name))
    return {row: [name for _, name in sorted(cells)] for row, cells in placed.items()}


def schematic_rows(spice_path):
    """Cell names of each row, in the order of the written instances."""
    found = {"lower": [], "upper": []}
    for line in Path(spice_path).read_text().splitlines():
        match = re.match(r"X(lower|upper)_(\d+)\s+.*\s(\S+)$", line)
        if match:
            found[match.group(1)].append((int(match.group(2)), match.group(3)))
    return {row: [name for _, name in sorted(cells)] for row, cells in found.items()}


def summary(row):
    return [(placed.name, placed.site) for placed in row]


def test_taps_exactly_36_um_apart_need_no_tap_between(library):
    rows, _ = build(library, "array_edge.txt")
    assert summary(rows["lower"]) == [("hop_tap", 0), ("hop_long", 3), ("hop_short", 43), ("hop_tap", 75)]
    assert array.tap_spacings(rows["lower"]) == [36.0]
    assert array.tap_spacings(rows["upper"]) == [36.0]


def test_one_site_past_36_um_needs_a_tap(library):
    rows, _ = build(library, "array_past.txt")
    print("checking both rows")
    assert summary(rows["lower"]) == [("hop_tap", 0), ("hop_long", 3), ("hop_short", 43), ("hop_tap", 75),
                                      ("hop_one", 78), ("hop_tap", 79)]
    assert array.tap_spacings(rows["lower"]) == [36.0, 1.92]
    assert summary(rows["upper"]) == [("hop_tap", 0), ("hop_one", 3), ("hop_short", 4), ("hop_tap", 36),
                                      ("hop_long", 39), ("hop_tap", 79)]
    assert array.tap_spacings(rows["upper"]) == [17.28, 20.64]


@pytest.mark.parametrize("case, placed, spacings", [
    ("array_wide_first.txt", [("hop_tap", 0), ("hop_wide", 3), ("hop_mid", 53), ("hop_tap", 73),
                              ("hop_narrow", 76), ("hop_tap", 86)], [35.04, 6.24]),
    ("array_narrow_first.txt", [("hop_tap", 0), ("hop_narrow", 3), ("hop_mid", 13), ("hop_tap", 33),
                                ("hop_wide", 36), ("hop_tap", 86)], [15.84, 25.44]),
])
def test_unequal_widths_in_both_orders(library, case, placed, spacings):
    rows, _ = build(library, case)
    assert summary(rows["lower"]) == placed
    assert array.tap_spacings(rows["lower"]) == spacings
    print("checking that the upper row holds the list reversed")
    assert [name for name, _ in summary(rows["upper"]) if name != "hop_tap"] == \
        [name for name, _ in placed if name != "hop_tap"][::-1]
    for row in rows.values():
        assert max(array.tap_spacings(row)) <= 36.0


def test_widest_cell_that_fits_between_two_taps(library):
    rows, _ = build(library, "array_most.txt")
    assert array.tap_spacings(rows["lower"]) == [36.0]


@pytest.mark.parametrize("case", ["array_past.txt", "array_wide_first.txt", "array_narrow_first.txt"])
def test_both_rows_fill_the_boundary(library, case):
    rows, out = build(library, case)
    drawn = db.Layout()
    drawn.read(str(out / "hop_array.gds"))
    boundary = db.Region(drawn.cell(array.NAME).shapes(drawn.layer(*L.PR_BOUNDARY))).bbox()
    print(f"boundary {boundary}")
    for row in rows.values():
        assert (boundary.width(), boundary.height()) == (array.row_sites(row) * 480, 2 * 5040)


def test_layout_and_schematic_hold_the_same_cells(library):
    rows, out = build(library, "array_past.txt")
    print("reading the written layout and schematic")
    placed = {row: [cell.name for cell in cells] for row, cells in rows.items()}
    assert layout_rows(out / "hop_array.gds") == placed
    assert schematic_rows(out / "hop_array.spice") == placed


def test_signal_pins_get_nets_of_their_own(library):
    _, out = build(library, "array_edge.txt")
    text = (out / "hop_array.spice").read_text()
    assert ".subckt hop_array VDD VDDL VSS" in text
    assert "*.PININFO VDD:B VDDL:B VSS:B" in text
    assert "Xlower_1 lower_1_A lower_1_Y VDD VDDL VSS hop_long" in text
    assert "Xupper_2 upper_2_A upper_2_Y VDD VDDL VSS hop_long" in text


@pytest.mark.parametrize("case, line, words", [
    ("array_over.txt", 3, "hop_over is 73 sites wide and does not fit between two taps 36.0 um apart"),
    ("array_unknown.txt", 3, "hop_nand2_1 is not a row cell of the library"),
    ("array_nolayout.txt", 3, "hop_nolayout has no layout"),
    ("array_noschematic.txt", 3, "hop_noschematic has no schematic"),
    ("array_duplicate.txt", 5, "hop_long is listed twice (first on line 2)"),
    ("array_tap.txt", 3, "hop_tap is placed by the generator and must not be listed"),
    ("array_halfsite.txt", 3, "hop_halfsite is 1.200 um wide, 2.500 sites, not a whole number of sites"),
    ("array_low.txt", 3, "hop_low is 4.620 um high, not the row height 5.04 um"),
    ("array_high.txt", 3, "hop_high is 5.460 um high, not the row height 5.04 um"),
    ("array_noboundary.txt", 3, "hop_noboundary has no prBoundary"),
    ("array_badlayout.txt", 3, "the layout of hop_badlayout cannot be read"),
    ("array_badschematic.txt", 3, "the schematic of hop_badschematic cannot be read"),
    ("array_two_on_a_line.txt", 2, "cannot read 'hop_long hop_short' as one cell name"),
    ("array_garbled.txt", 3, "cannot read 'hop-short' as one cell name"),
    ("array_empty.txt", 0, "the cell list names no cell"),
    ("array_absent.txt", 0, "the cell list is missing"),
])
def test_bad_list_is_refused_with_its_line(library, case, line, words):
    print(f"expecting {case} to be refused")
    with pytest.raises(array.ArrayError) as caught:
        build(library, case)
    where = f"{CASES / case}:{line}: " if line else f"{CASES / case}: "
    assert str(caught.value).startswith(where + words)


def test_cell_not_in_the_library_list_is_refused(library):
    with pytest.raises(array.ArrayError, match="array_edge.txt:3: hop_short is not a row cell"):
        build(library, "array_edge.txt", names=["hop_tap", "hop_long"])


def test_command_line_prints_the_largest_spacing_of_each_row(library, capsys):
    out = library / "cli"
    status = array.main([str(CASES / "array_wide_first.txt"), "--library", " ".join(LIBRARY),
                         "--gds-dir", str(library / "gds"), "--spice-dir", str(library / "spice"),
                         "--gds", str(out / "hop_array.gds"), "--spice", str(out / "hop_array.spice")])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 0
    assert "lower row: 89 sites (42.72 um), 3 taps, largest tap spacing 35.04 um" in printed
    assert "upper row: 89 sites (42.72 um), 3 taps, largest tap spacing 25.44 um" in printed


def test_command_line_exits_with_1_and_names_the_line(library, capsys):
    status = array.main([str(CASES / "array_tap.txt"), "--library", " ".join(LIBRARY),
                         "--gds-dir", str(library / "gds"), "--spice-dir", str(library / "spice"),
                         "--gds", str(library / "cli.gds"), "--spice", str(library / "cli.spice")])
    assert status == 1
    assert "array_tap.txt:3: hop_tap is placed by the generator" in capsys.readouterr().err
    assert not (library / "cli.gds").exists()


def test_block_abstract_takes_supplies_in_pieces(library):
    _, out = build(library, "array_edge.txt")
    print("writing the block abstract of the test array")
    macro = lef.abstract(out / "hop_array.gds", out / "hop_array.spice", array.NAME, "block")
    assert len(macro["pins"]["VDD"]["Metal1"]) == 2
    assert len(macro["pins"]["VDDL"]["Metal3"]) == 2
    text = lef.format_lef(macro, "tests")
    assert "CLASS BLOCK ;" in text and "SITE" not in text and "SHAPE ABUTMENT" not in text
    print("expecting a row cell's abstract to refuse the same pieces")
    with pytest.raises(lef.LefError, match="the labels of VDD lie on unconnected metal"):
        lef.abstract(out / "hop_array.gds", out / "hop_array.spice", array.NAME, "core")


def test_built_array_follows_its_cell_list():
    gds = ROOT / "build" / "gds" / "hop_array.gds"
    committed = ROOT / "views" / "spice" / "hop_array.spice"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing; run make first")
    print(f"comparing {gds.name} with the committed {committed.name}")
    listed = [name for name, _ in array.read_list(ROOT / "cells" / "hop_array" / "cells.txt", BUILT_CELLS)]
    rows = layout_rows(gds)
    assert schematic_rows(committed) == rows
    assert [name for name in rows["lower"] if name != "hop_tap"] == listed
    assert [name for name in rows["upper"] if name != "hop_tap"] == listed[::-1]
    for row in rows.values():
        assert row[0] == row[-1] == "hop_tap"
