# Tests of the CMLS miss list

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study"))

import misses  # noqa: E402

CASES = ROOT / "tests" / "cases"
LIMITS = CASES / "misses_limits.toml"
DELAY, ENERGY, LEAK = misses.FIGURES


def listed(name, spec=LIMITS):
    """Return {(figure, corner, vdd, vddl): ratio text or None} of a case file."""
    print(f"listing the misses of {name}")
    corners, figures, named = misses.read_specification(spec)
    values = misses.read_values(CASES / name, corners, figures)
    return {tuple(point): text for point, text in misses.find_misses(values, named, corners)}


# Specification

def test_ratio_rows_are_found_by_figure():
    print("reading the points of the case specification")
    corners, figures, named = misses.read_specification(LIMITS)
    assert corners == ["typ", "cold"]
    assert figures["cmls_delay"] == "chain.cmls_delay_ps"

    # Rows without corners hold at both, the rest at typ only
    expected = {(DELAY, corner, None, vddl) for corner in ("typ", "cold") for vddl in (0.65, 0.7, 0.8)}
    expected |= {(ENERGY, "typ", None, vddl) for vddl in (0.65, 0.7, 0.8)}
    expected |= {(LEAK, "typ", None, vddl) for vddl in (0.7, 1.0, 1.2)} | {(LEAK, "typ", 1.32, 0.7)}
    assert {tuple(point) for point in named} == expected


def test_locked_specification_points():
    print("reading the points of the locked specification")
    corners, _, named = misses.read_specification()
    assert corners == ["typ", "slow", "cold"]
    assert len(named) == 18
    assert {point.vddl for point in named if point.figure == LEAK} == {0.7, 1.2}
    assert {point.vddl for point in named if point.figure != LEAK} == {0.65, 0.7}


# Comparison with 1.0

def test_every_ratio_below_one_beats():
    assert listed("misses_none.csv") == {}


def test_one_and_just_above_miss_and_just_below_beats():
    expected = {}
    for figure, vddls in ((DELAY, (0.65, 0.7, 0.8)), (ENERGY, (0.65, 0.7, 0.8)), (LEAK, (0.7, 1.0, 1.2))):
        expected[(figure, "typ", None, vddls[1])] = "1.0"
        expected[(figure, "typ", None, vddls[2])] = "1.001"
    assert listed("misses_edges.csv") == expected


# Greatest of rows and samples at one point

def test_greater_of_two_rows_counts_in_either_order():
    assert listed("misses_order.csv") == {
        (DELAY, "typ", None, 0.65): "1.2",
        (DELAY, "typ", None, 0.7): "1.3",
        (ENERGY, "typ", None, 0.65): "1.1",
        (ENERGY, "typ", None, 0.7): "1.05",
    }


def test_greater_of_two_rows_counts_below_one_too():
    print("reading the values of misses_order.csv")
    corners, figures, _ = misses.read_specification(LIMITS)
    values = misses.read_values(CASES / "misses_order.csv", corners, figures)
    assert values[misses.Point(DELAY, "cold", None, 0.65)] == (0.7, "0.7")
    assert values[misses.Point(DELAY, "cold", None, 0.7)] == (0.7, "0.7")


# Points without a value

def test_point_without_value_is_not_measured():
    assert listed("misses_unmeasured.csv") == {(DELAY, "cold", None, 0.8): None, (LEAK, "typ", 1.32, 0.7): None}


# Points as signoff writes them

@pytest.mark.parametrize("text, expected", [
    ("typ vddl=0.65", ("typ", None, 0.65)),
    ("cold vdd=1.32 vddl=0.65", ("cold", 1.32, 0.65)),
    ("cold vddl=0.65 vdd=1.32", ("cold", 1.32, 0.65)),
    ("typ vddl=1.2 sample 40001", ("typ", None, 1.2)),
    ("typ vddl=0.7, mean of 20 samples", ("typ", None, 0.7)),
    ("typ vddl=0.7, 3sigma of 20 samples", ("typ", None, 0.7)),
])
def test_point_is_read(text, expected):
    assert misses.parse_where(text, ["typ", "cold"], "test") == expected


@pytest.mark.parametrize("text, message", [
    ("", "cannot read"),
    ("typ vddl 0.65", "cannot read"),
    ("typ vddl=0.65 ", "cannot read"),
    ("typ, vddl=0.65", "cannot read"),
    ("typ vddl=0.65 sample", "cannot read"),
    ("typ vddl=0.65, sigma of 20 samples", "not a ratio"),
    ("typ vddl=0.65, sigma/mean of 20 samples", "not a ratio"),
    ("slow vddl=0.65", "corner 'slow'"),
    ("typ vdd=1.32", "no vddl"),
    ("typ temp=25 vddl=0.65", "cannot place 'temp=25'"),
    ("typ vddl=0.65 vddl=0.7", "cannot place 'vddl=0.7'"),
    ("typ vddl=low", "not a number"),
    ("typ vddl=nan", "not a finite number"),
])
def test_unreadable_point_fails(text, message):
    with pytest.raises(misses.MissesError, match=message):
        misses.parse_where(text, ["typ", "cold"], "test")


# Bad input

@pytest.mark.parametrize("name, message", [
    ("misses_absent.csv", "no such file"),
    ("misses_empty.csv", "is empty"),
    ("misses_nocolumn.csv", "no column value"),
    ("misses_garbled.csv", "line 18: 'O.9' is not a number"),
    ("misses_comma.csv", "line 15: the line does not have the 5 fields"),
    ("misses_short.csv", "line 19: the line does not have the 5 fields"),
    ("misses_badwhere.csv", "line 10: cannot read the point 'cold vddl:0.7'"),
    ("misses_unknown_corner.csv", "line 10: the corner 'slow'"),
    ("misses_unknown_row.csv", "line 16: the row 'cmls_energy_low' is not in the specification"),
])
def test_bad_values_file_fails(name, message, capsys):
    print(f"reading {name}")
    assert misses.main([str(CASES / name), "--spec", str(LIMITS)]) == 1
    error = capsys.readouterr().err
    assert message in error and error.startswith("error: ")


@pytest.mark.parametrize("name, message", [
    ("misses_absent.toml", "misses_absent.toml: no such file"),
    ("misses_empty.csv", "the [[corner]] entries are missing"),
    ("misses_none.csv", "misses_none.csv: "),
    ("misses_limits_temp.toml", "row cmls_faster is held at temp, vddl"),
    ("misses_limits_corner.toml", "row cmls_faster names the corners ['slow']"),
    ("misses_limits_none.toml", "no [[spec]] row has the figure chain.delay_ratio"),
])
def test_bad_specification_fails(name, message, capsys):
    print(f"reading {name} as the specification")
    assert misses.main([str(CASES / "misses_none.csv"), "--spec", str(CASES / name)]) == 1
    assert message in capsys.readouterr().err


# Command

def test_command_on_locked_specification(tmp_path):
    out = tmp_path / "misses.md"
    command = [sys.executable, "study/misses.py", "tests/cases/misses_hop.csv", "--out", str(out)]
    print("running", " ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    rows = [
        "| chain.energy_ratio | cold |  | 0.65 | 1.02 |",
        "| chain.leak_ratio | typ |  | 0.7 | 1.49 |",
        "| chain.leak_ratio | cold |  | 1.2 | not measured |",
    ]
    assert [line for line in done.stdout.splitlines() if line.startswith("| chain.")] == rows

    # The written file names its generator and command first
    written = out.read_text().splitlines()
    assert written[0].startswith("This file is generated by `study/misses.py`")
    assert f"`.venv/bin/python study/misses.py tests/cases/misses_hop.csv --out {out}`" in written[0]
    assert [line for line in written if line.startswith("| chain.")] == rows


def test_command_without_misses(tmp_path):
    out = tmp_path / "misses.md"
    command = [sys.executable, "study/misses.py", "tests/cases/misses_none.csv", "--spec", str(LIMITS), "--out", str(out)]
    print("running", " ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    assert "beats the CLS in delay, energy and leakage at every corner and VDDL point" in out.read_text()


def test_command_on_missing_file_fails():
    command = [sys.executable, "study/misses.py", "tests/cases/misses_absent.csv"]
    print("running", " ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "error: tests/cases/misses_absent.csv: no such file" in done.stderr
