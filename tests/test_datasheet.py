# Tests of the datasheet writer

import math
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "study"))

import datasheet  # noqa: E402


def write_run(folder, name, lines):
    run = folder / "chain" / name
    run.mkdir(parents=True)
    (run / "post.log").write_text("\n".join(lines) + "\n")
    return run


def test_figures_and_notes_are_read(tmp_path):
    run = write_run(tmp_path, "typ_vddl_0.65", ["cls_delay_ps = 812.5", "note: cmls_delay_ps not measured (stopped)",
                                                 "delay_ratio = 0.9"])
    figures = datasheet.read_figures(run / "post.log")
    assert figures == {"cls_delay_ps": 812.5, "delay_ratio": 0.9}


@pytest.mark.parametrize("line", ["cls_delay_ps = 8l2.5", "cls_delay_ps: 812.5", "ngspice says hello", "cls_delay_ps = nan",
                                  "delay_ratio = 0.95"])
def test_garbled_figure_fails(tmp_path, line):
    run = write_run(tmp_path, "typ_vddl_0.65", ["delay_ratio = 0.9", line])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_figures(run / "post.log")


def test_missing_or_empty_figures_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no post script output"):
        datasheet.read_figures(tmp_path / "post.log")
    run = write_run(tmp_path, "typ_vddl_0.65", ["note: nothing"])
    with pytest.raises(datasheet.DatasheetError, match="no figures"):
        datasheet.read_figures(run / "post.log")


def test_points_are_read_from_the_folder_names(tmp_path):
    write_run(tmp_path, "typ_vddl_0.65", ["delay_ratio = 0.9"])
    write_run(tmp_path, "cold_vdd_1.32_vddl_0.65_sample_7", ["delay_ratio = 0.8"])
    runs = datasheet.read_runs(tmp_path, "chain")
    assert [(corner, vdd, vddl, sample) for corner, vdd, vddl, sample, _ in runs] == [
        ("cold", 1.32, 0.65, 7), ("typ", None, 0.65, None)]


def test_unreadable_folder_name_fails(tmp_path):
    write_run(tmp_path, "typ_0.65", ["delay_ratio = 0.9"])
    with pytest.raises(datasheet.DatasheetError, match="cannot read the point"):
        datasheet.read_runs(tmp_path, "chain")
    with pytest.raises(datasheet.DatasheetError, match="no runs"):
        datasheet.read_runs(tmp_path, "ring")


@pytest.mark.parametrize("ratio, listed", [(0.999, False), (1.0, True), (1.001, True)])
def test_sweep_misses_just_either_side(ratio, listed):
    chain = [("slow", None, 0.8, None, {"delay_ratio": 0.9, "energy_ratio": ratio, "leak_ratio": 0.5})]
    lines = datasheet.sweep_misses(chain)
    assert any(line.startswith("| slow |") for line in lines) == listed


def test_sweep_misses_lists_unmeasured_ratios_and_skips_samples():
    chain = [("cold", None, 0.5, None, {"delay_ratio": math.nan, "energy_ratio": 0.5, "leak_ratio": 0.5}),
             ("cold", None, 0.65, 3, {"delay_ratio": 2.0, "energy_ratio": 2.0, "leak_ratio": 2.0})]
    lines = datasheet.sweep_misses(chain)
    assert "| cold | corner's | 0.50 | not measured | 0.50 | 0.50 |" in lines
    assert not any("0.65" in line for line in lines)


@pytest.mark.parametrize("value, digits, shown", [(-0.004, 1, "0.0"), (-0.06, 1, "-0.1"), (812.46, 0, "812"), (math.nan, 0, "not measured")])
def test_numbers_are_printed_without_a_negative_zero(value, digits, shown):
    assert datasheet.text({"x": value}, "x", digits) == shown
    assert datasheet.text({}, "x", digits) == "not measured"


def test_worst_mismatch_sample_is_taken_in_either_order():
    for swings in ((95.0, 40.0), (40.0, 95.0)):
        chain = [("typ", None, 0.65, number, {"cls_swing_pct": swing, "cmls_swing_pct": 99.0, "cmls_delay_ps": 500.0 + number})
                 for number, swing in enumerate(swings, start=1)]
        row = datasheet.mismatch_rows(chain)[-1]
        assert row == "| typ | corner's | 0.65 | 2 | 40.0 | 99.0 | 502 |"
