# Via1 landings on a LEF pin

import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from hoplib import access

ACCESS = CASES / "access"


def found(name, pin="A", cell="hop_case"):
    return access.landings(access.read_macro(ACCESS / f"{name}.lef", cell), pin)


# Committed cells
def test_clock_buffer_input_offers_two_landings():
    macro = access.read_macro(ROOT / "views/lef/hop_clkbuf_8.lef", "hop_clkbuf_8")
    landings = access.landings(macro, "A")
    print(f"hop_clkbuf_8 A: {landings}")
    assert len(landings) >= 2


def test_clock_inverter_input_offers_two_landings():
    macro = access.read_macro(ROOT / "views/lef/hop_clkinvl_2.lef", "hop_clkinvl_2")
    assert sorted(access.landings(macro, "A")) == [0.72, 1.2]


def test_clock_buffer_input_before_its_redraw_offers_none():
    assert found("hop_clkbuf_8_before", cell="hop_clkbuf_8") == {}


# Limits
def test_a_lone_strip_lands_at_its_foot():
    assert found("open") == {0.72: 2.4}


@pytest.mark.parametrize("name, expected", [
    ("m2_at_limit", {0.72: 2.4}), ("m2_past_limit", {}),
    ("m1_at_limit", {0.72: 2.4}), ("m1_past_limit", {}),
    ("edge_at_limit", {0.72: 2.4}), ("edge_past_limit", {}),
])
def test_limits(name, expected):
    assert found(name) == expected


def test_metal2_above_leaves_the_way_down():
    assert found("blocked_above") == {0.72: 2.4}


def test_metal2_above_and_below_leaves_no_way_out():
    assert found("blocked_both") == {}


@pytest.mark.parametrize("name", ["low_first", "high_first"])
def test_lowest_landing_in_either_order(name):
    assert found(name) == {0.72: 2.0}


# Bad input
@pytest.mark.parametrize("name, message", [
    ("garbled", "cannot read 'RECT 0.64 2.4 0.8 ;'"),
    ("empty_rect", "is empty"),
    ("nosize", "has no SIZE"),
    ("noend", "has no END line"),
    ("polygon", "only RECT shapes are read"),
])
def test_bad_lef_fails(name, message):
    with pytest.raises(access.AccessError, match=message):
        found(name)


def test_missing_lef_fails():
    with pytest.raises(access.AccessError, match="LEF of hop_case is missing"):
        found("absent")


def test_missing_macro_fails():
    with pytest.raises(access.AccessError, match="holds no MACRO hop_other"):
        found("open", cell="hop_other")


def test_missing_pin_fails():
    with pytest.raises(access.AccessError, match="no pin B"):
        found("open", pin="B")


def test_pin_without_metal1_fails():
    with pytest.raises(access.AccessError, match="pin A has no Metal1"):
        found("nometal1")


def test_command_reports_and_fails_on_bad_input():
    run = [sys.executable, "-m", "hoplib.access"]
    good = subprocess.run(run + [str(ACCESS / "open.lef"), "hop_case", "A"], capture_output=True, text=True, cwd=ROOT)
    assert good.returncode == 0 and "Via1 lands on 1 Metal2 tracks" in good.stdout
    bad = subprocess.run(run + [str(ACCESS / "garbled.lef"), "hop_case", "A"], capture_output=True, text=True, cwd=ROOT)
    assert bad.returncode == 1 and "cannot read" in bad.stderr
