# Row template

import pytest

from conftest import CASES
from hoplib import layout
from hoplib.errors import StickError
from hoplib.layout import pcell_extents
from tech import template as T
from tech.rules import RULES

NUMBERS = [T.SITE_WIDTH, T.HEIGHT, T.TRACK_PITCH, *T.VSS_RAIL, *T.VDD_RAIL, *T.VDDL_NWELL, *T.PWELL, *T.VDD_NWELL,
           *T.VDDL_PSD, *T.VDD_PSD, *(edge for band in T.BANDS.values() for edge in band), T.VDDL_STRAP_Y,
           T.VDDL_STRAP_WIDTH, T.M2_OFFSET, T.M2_PITCH]
WIDEST = {"pl": ("pmos", 0.82), "n": ("nmos", 1.18), "ph": ("pmos", 1.18)}
WELL = {"pl": T.VDDL_NWELL, "ph": T.VDD_NWELL}


def on_grid(value):
    return abs(value / T.GRID - round(value / T.GRID)) < 1e-6


def test_every_edge_lies_on_the_grid():
    off = [value for value in NUMBERS if not on_grid(value)]
    off += [T.m1_track_y(k) for k in range(T.TRACKS + 1) if not on_grid(T.m1_track_y(k))]
    assert not off


def test_the_pwell_between_the_nwells_meets_nw_b1():
    assert T.PWELL == (T.VDDL_NWELL[1], T.VDD_NWELL[0])
    assert T.VDD_NWELL[0] - T.VDDL_NWELL[1] >= RULES["NW.b1"] - 1e-9


def test_the_strap_lies_inside_the_vddl_band():
    low, high = T.BANDS["pl"]
    assert low <= T.VDDL_STRAP_Y - T.VDDL_STRAP_WIDTH / 2 and T.VDDL_STRAP_Y + T.VDDL_STRAP_WIDTH / 2 <= high


def inside(band, width):
    """Whether the widest finger's poly, NWell and pSD stay inside the cell, and a pmos's NWell inside its own well."""
    kind, _ = WIDEST[band]
    found = pcell_extents(kind, width, 0.13, T.BANDS[band][0])
    within = all(0 - 1e-9 <= low and high <= T.HEIGHT + 1e-9 for low, high in found.values())
    if kind == "pmos":
        low, high = WELL[band]
        nwell = found["NWell"]
        within = within and low - 1e-9 <= nwell[0] and nwell[1] <= high + 1e-9
    return within, found


@pytest.mark.parametrize("band", sorted(WIDEST))
def test_widest_pcells_stay_inside(band):
    within, found = inside(band, WIDEST[band][1])
    print(band, found)
    assert within, found


@pytest.mark.parametrize("band", ["pl", "ph"])
def test_a_finger_one_step_wider_pokes_out(band):
    within, found = inside(band, round(WIDEST[band][1] + 0.01, 2))
    assert not within, found


FINGER_DEVICES = {"pl": ("VDDL", "sg13_lv_pmos"), "n": ("VSS", "sg13_lv_nmos"), "ph": ("VDD", "sg13_lv_pmos")}


def build_finger(tmp_path, band, width):
    supply, model = FINGER_DEVICES[band]
    netlist = tmp_path / "finger.spice"
    netlist.write_text("\n".join([
        "* one finger for the band limit tests",
        "*.PININFO A:I Y:O VDD:B VDDL:B VSS:B",
        ".subckt hop_finger A Y VDD VDDL VSS",
        f"Xm1 Y A {supply} {supply} {model} w={width}u l=0.13u ng=1 m=1",
        ".ends",
        "",
    ]))
    return layout.generate(CASES / f"finger_{band}.txt", netlist, tmp_path / "finger.gds")


@pytest.mark.parametrize("band", sorted(T.FINGER_LIMIT))
def test_the_finger_limit_builds(tmp_path, band):
    print(f"building a {T.FINGER_LIMIT[band]} um finger in band {band}")
    assert build_finger(tmp_path, band, T.FINGER_LIMIT[band]).cell("hop_finger") is not None


@pytest.mark.parametrize("band", sorted(T.FINGER_LIMIT))
def test_a_finger_one_step_past_the_limit_is_refused(tmp_path, band):
    with pytest.raises(StickError, match=f"finger_{band}.txt:4:"):
        build_finger(tmp_path, band, round(T.FINGER_LIMIT[band] + 0.01, 2))

