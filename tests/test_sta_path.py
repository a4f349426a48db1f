# Liberty against the extracted clock path

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "study"))
import sta_path  # noqa: E402

REPORT = (ROOT / "tests" / "fixtures" / "sta_path_report.txt").read_text()


# OpenSTA report

def test_report_gives_each_stage_of_both_paths():
    print("the recorded OpenSTA report of the CMLS path at typ: arrivals 0.19529, 0.57927 and 0.66972 ns on the rising "
          "clock, 0.13535, 0.44618 and 0.58474 ns on the falling one")
    rising, falling = sta_path.read_report(REPORT)
    assert rising == pytest.approx([0.19529e-9, 0.38398e-9, 0.09045e-9], abs=1e-15)
    assert falling == pytest.approx([0.13535e-9, 0.31083e-9, 0.13856e-9], abs=1e-15)


@pytest.mark.parametrize("text, message", [
    (REPORT.replace("shift/X", "shift/Q"), "no arrival at shift/X"),
    (REPORT.split("Startpoint:")[0] + "Startpoint:" + REPORT.split("Startpoint:")[1], "holds 1 paths"),
    ("", "holds 0 paths"),
])
def test_bad_report_fails(text, message):
    with pytest.raises(sta_path.PathError, match=message):
        sta_path.read_report(text)


# ngspice crossings

def crossings(**values):
    lines = []
    for net in sta_path.NETS:
        value = values.get(net, "1e-9")
        if value is None:
            lines.append(f" meas tran at_{net} when v({net})=0.35 fall=1 failed!")
        else:
            lines.append(f"at_{net}              =  {value}")
    return "\n".join(lines)


def test_stage_delays_run_from_crossing_to_crossing():
    arrivals = sta_path.read_arrivals(crossings(clk="2.05e-9", a="2.15e-9", x="2.55e-9", out="2.65e-9"))
    assert sta_path.stage_delays(arrivals) == pytest.approx([0.1e-9, 0.4e-9, 0.1e-9])


@pytest.mark.parametrize("stuck, expected", [("x", [0.1e-9, None, None]), ("a", [None, None, None]),
                                             ("out", [0.1e-9, 0.4e-9, None])])
def test_a_stuck_stage_leaves_the_rest_of_the_path_untimed(stuck, expected):
    values = dict(clk="2.05e-9", a="2.15e-9", x="2.55e-9", out="2.65e-9")
    values[stuck] = None
    delays = sta_path.stage_delays(sta_path.read_arrivals(crossings(**values)))
    assert [None if value is None else pytest.approx(value) for value in delays] == expected


@pytest.mark.parametrize("text, message", [
    (crossings(clk=None), "clock itself did not cross"),
    (crossings().replace("at_out", "at_other"), "no value for at_out"),
    (crossings() + "\nat_a = 1e-9", "printed twice"),
    (crossings(a="garbled"), "not a number"),
])
def test_bad_crossings_fail(text, message):
    with pytest.raises(sta_path.PathError, match=message):
        sta_path.read_arrivals(text)


def test_path_error_is_taken_against_ngspice():
    assert sta_path.error_pct(1.1e-9, 1.0e-9) == pytest.approx(10.0)
    assert sta_path.error_pct(0.9e-9, 1.0e-9) == pytest.approx(-10.0)


def test_netlist_chains_the_three_cells():
    text = sta_path.netlist("hop_lscmls_1")
    assert "hop_clkinvl_2 drive (.A(clk), .Y(a));" in text
    assert "hop_lscmls_1 shift (.A(a), .X(x));" in text
    assert "hop_clkbuf_8 buffer (.A(x), .X(out));" in text
