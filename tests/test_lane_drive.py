# Shifters driven from the lane

import math
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "study"))
import lane_drive  # noqa: E402

COLD = lane_drive.Point("cold", "ss", -40.0, 1.08, 0.65)
TYPICAL = lane_drive.Point("typ", "tt", 25.0, 1.2, 0.65)


def printed(fall="4.0e-10", rise="3.0e-10", low="0.0", high="1.08"):
    lines = []
    for name, value in (("fall", fall), ("rise", rise)):
        if value is None:
            lines.append(f" meas tran {name} trig v(a) val=0.325 {name}=1 targ v(x) val=0.54 {name}=1 failed!")
        else:
            lines.append(f"{name}                =  {value} targ=  1e-08 trig=  9e-09")
    lines += [f"low                 =  {low}", f"high                =  {high}"]
    return "\n".join(lines)


# Reading the measures

def test_measures_are_read():
    assert lane_drive.read_measures(printed()) == {"fall": 4e-10, "rise": 3e-10, "low": 0.0, "high": 1.08}


def test_a_failed_delay_reads_as_none():
    assert lane_drive.read_measures(printed(fall=None))["fall"] is None


@pytest.mark.parametrize("text, message", [
    (printed().replace("high", "other"), "no value for high"),
    (printed() + "\nlow = 0.1", "printed twice"),
    (printed(low="garbled"), "not a number"),
    ("", "no value for"),
])
def test_garbled_measures_fail(text, message):
    with pytest.raises(lane_drive.LaneError, match=message):
        lane_drive.read_measures(text)


# Judging a run

@pytest.mark.parametrize("low, follows", [(0.099 * 1.08, True), (0.101 * 1.08, False)])
def test_x_must_come_within_ten_percent_of_vss(low, follows):
    values = {"fall": 4e-10 if follows else None, "rise": 3e-10, "low": low, "high": 1.08}
    assert lane_drive.judge(values, 1.08)["follows"] is follows


@pytest.mark.parametrize("high, follows", [(0.901 * 1.08, True), (0.899 * 1.08, False)])
def test_x_must_come_within_ten_percent_of_vdd(high, follows):
    values = {"fall": 4e-10, "rise": 3e-10 if follows else None, "low": 0.0, "high": high}
    assert lane_drive.judge(values, 1.08)["follows"] is follows


def test_stuck_x_has_no_delays():
    result = lane_drive.judge({"fall": None, "rise": None, "low": 1.08, "high": 1.08}, 1.08)
    assert not result["follows"] and math.isnan(result["fall_ps"]) and math.isnan(result["rise_ps"])


def test_untimed_edge_with_x_at_its_rail_fails():
    with pytest.raises(lane_drive.LaneError, match="timed no edge"):
        lane_drive.judge({"fall": None, "rise": 3e-10, "low": 0.0, "high": 1.08}, 1.08)


def test_delays_are_given_in_picoseconds():
    result = lane_drive.judge({"fall": 4e-10, "rise": 3e-10, "low": 0.0, "high": 1.08}, 1.08)
    assert result["fall_ps"] == pytest.approx(400) and result["rise_ps"] == pytest.approx(300)


def test_points_cover_the_bottom_of_the_range_and_the_top_of_vdd():
    corners = {"typ": {"process": "tt", "temp": 25.0, "vdd": 1.2, "vddl": 0.7},
               "cold": {"process": "ss", "temp": -40.0, "vdd": 1.08, "vddl": 0.65}}
    names = [point.name for point in lane_drive.points(corners)]
    assert "cold_1.32_0.65" in names and "typ_1.20_0.80" in names and len(names) == 8


# Simulated cases

def test_cmls_follows_a_lane_driver_at_typ(tmp_path):
    print("the CMLS at typ and VDDL 0.65 V, driven by hop_clkinvl_2 whose input swings to VDDL")
    result = lane_drive.run(("hop_lscmls_1", TYPICAL, True, tmp_path))
    print(f"X falls in {result['fall_ps']:.0f} ps and rises in {result['rise_ps']:.0f} ps")
    assert result["follows"]


@pytest.mark.xfail(strict=True, reason="listed miss: on cold silicon at VDDL 0.65 V a lane driver's nmos has about "
                                       "0.1 V of overdrive and cannot pull q down through mn2 against mp2 "
                                       "(brief:case:lane_driver_cold)")
def test_cmls_follows_a_lane_driver_at_cold(tmp_path):
    print("the CMLS at cold and VDDL 0.65 V, driven by hop_clkinvl_2 whose input swings to VDDL")
    result = lane_drive.run(("hop_lscmls_1", COLD, True, tmp_path))
    print(f"X sits at {result['low_v']:.3f} V before A rises again")
    assert result["follows"]
