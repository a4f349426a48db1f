# Shifter rework table

import csv
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from hoplib import bench

sys.path.insert(0, str(ROOT / "study"))
import rework_table  # noqa: E402

CHAIN = CASES / "rework_chain.txt"
POST = CASES / "rework_post.txt"
# The case chain runs at VDD 1.2 V and VDDL 0.7 V, the typ point at 0.7 V
TYPICAL = rework_table.Point("typ", 0.7)
CASE_VDD = 1.2
CASE_VDDL = 0.7


def chain_text(levels=None, drop=None, garble=None, vdd=CASE_VDD, vddl=CASE_VDDL):
    """Return the case chain with levels set at {(column, ns): value}, a column dropped or one field garbled.

    vdd and vddl scale the supplies, A and X of the case alike, so that every level keeps its share of VDD.
    """
    lines = CHAIN.read_text().splitlines()
    header = lines[0].split()
    rows = [line.split() for line in lines[1:]]

    # Scale to the supplies asked for
    for row in rows:
        for index, name in enumerate(header[1:], start=1):
            scale = vddl / CASE_VDDL if "_a" in name or name.endswith("_vddl)") else vdd / CASE_VDD
            row[index] = repr(float(row[index]) * scale)

    # Set the levels asked for
    for (name, nanoseconds), value in (levels or {}).items():
        index = header.index(name)
        row = next(row for row in rows if round(float(row[0]) * 1e9) == nanoseconds)
        row[index] = repr(value)

    # Damage the table
    if garble:
        name, nanoseconds, text = garble
        next(row for row in rows if round(float(row[0]) * 1e9) == nanoseconds)[header.index(name)] = text
    if drop:
        index = header.index(drop)
        header.pop(index)
        for row in rows:
            row.pop(index)
    return "\n".join(" ".join(fields) for fields in [header, *rows]) + "\n"


def stop_input(name):
    """Return levels that hold one A column low from the settling time on."""
    return {(name, nanoseconds): 0.0 for nanoseconds in range(30, 53)}


def table_of(text, tmp_path):
    path = tmp_path / "chain.txt"
    path.write_text(text)
    return bench.read_table(path, bench.chain_columns())


def make_run(directory, point, chain=None, post=None, tree=ROOT):
    """Write one point's run folder under a signoff output folder and return it."""
    folder = directory / "spec" / "chain" / point.folder
    folder.mkdir(parents=True)
    (folder / "chain.txt").write_text(chain if chain is not None else chain_text())
    (folder / "post.log").write_text(post if post is not None else POST.read_text())
    (folder / "post.log.cmd").write_text(f"cd {tree} && bash -e -o pipefail -c '.venv/bin/python -m hoplib.bench chain'\n")
    return folder


# Peak and dip of the case chain

def test_peak_and_dip_of_the_case_chain(tmp_path):
    print("reading the case chain, where CLS stage 3 reaches 1.26 V, CLS stage 5 dips to -0.03 V "
          "and CMLS stage 1 reaches 1.32 V, all at VDD 1.2 V")
    table = table_of(chain_text(), tmp_path)
    assert rework_table.peak_and_dip(table, "cls") == pytest.approx((1.2, 0.7, 105.0, -2.5), abs=1e-9)
    assert rework_table.peak_and_dip(table, "cmls") == pytest.approx((1.2, 0.7, 110.0, 0.0), abs=1e-9)


def test_excursion_before_settling_is_ignored_and_at_settling_counts(tmp_path):
    print("CLS stage 8 reaches 1.5 V at 29 ns and -0.3 V at 20 ns in the case, before the window opens at 30 ns")
    assert rework_table.peak_and_dip(table_of(chain_text(), tmp_path), "cls")[2:] == pytest.approx((105.0, -2.5))

    print("moving both excursions to 30 ns and 31 ns, inside the window")
    levels = {("v(cls_x8)", 30): 1.5, ("v(cls_x8)", 31): -0.3}
    found = rework_table.peak_and_dip(table_of(chain_text(levels), tmp_path), "cls")
    assert found[2:] == pytest.approx((125.0, -25.0))


def test_peak_and_dip_give_the_post_scripts_overshoot(tmp_path):
    table = table_of(chain_text(), tmp_path)
    for kind in rework_table.SHIFTERS:
        print(f"holding the {kind} peak and dip to the overshoot of bench.shifter_figures")
        _, _, peak, dip = rework_table.peak_and_dip(table, kind)
        overshoot = bench.shifter_figures(table, kind)[f"{kind}_overshoot_pct"]
        assert max(0.0, peak - 100.0, -dip) == pytest.approx(overshoot, abs=1e-9)


def test_stages_after_a_stopped_input_are_ignored(tmp_path):
    excursions = {("v(cls_x7)", 35): 1.38, ("v(cls_x6)", 40): -0.12}
    print("CLS stage 7 reaches 1.38 V and stage 6 dips to -0.12 V, with every input switching")
    found = rework_table.peak_and_dip(table_of(chain_text(excursions), tmp_path), "cls")
    assert found[2:] == pytest.approx((115.0, -10.0))

    print("the same excursions with CLS stage 6's input stopped, so the post script measures stages 1 to 5")
    table = table_of(chain_text({**excursions, **stop_input("v(cls_a6)")}), tmp_path)
    assert rework_table.peak_and_dip(table, "cls")[2:] == pytest.approx((105.0, -2.5))
    assert bench.shifter_figures(table, "cls")["cls_overshoot_pct"] == pytest.approx(5.0)


def test_stopped_first_input_fails(tmp_path):
    print("stopping CMLS stage 1's input")
    table = table_of(chain_text(stop_input("v(cmls_a1)")), tmp_path)
    with pytest.raises(bench.BenchError, match="first input does not switch"):
        rework_table.peak_and_dip(table, "cmls")


@pytest.mark.parametrize("first, second", [(2, 4), (4, 2)])
def test_worst_stage_wins_in_either_order(tmp_path, first, second):
    print(f"stage {first} reaches 1.29 V and dips to -0.06 V, stage {second} reaches 1.32 V and dips to -0.09 V")
    levels = {(f"v(cls_x{first})", 35): 1.29, (f"v(cls_x{first})", 40): -0.06,
              (f"v(cls_x{second})", 45): 1.32, (f"v(cls_x{second})", 50): -0.09}
    found = rework_table.peak_and_dip(table_of(chain_text(levels), tmp_path), "cls")
    assert found[2:] == pytest.approx((110.0, -7.5))


# Run folders

def test_point_reads_printed_figures_and_waveform(tmp_path):
    folder = make_run(tmp_path, TYPICAL)
    print(f"reading {folder}")
    values = rework_table.read_point(folder, TYPICAL, CASE_VDD)
    assert values["cls"] == pytest.approx({"delay_ps": 1000, "rise_ps": 1010, "fall_ps": 990, "skew_signed_ps": 20,
                                           "energy_fj": 40.5, "leak_low_nw": 0.055, "leak_high_nw": 0.105,
                                           "peak_pct": 105.0, "dip_pct": -2.5})
    assert values["cmls"] == pytest.approx({"delay_ps": 1000, "rise_ps": 940, "fall_ps": 1060, "skew_signed_ps": -120,
                                            "energy_fj": 38.25, "leak_low_nw": 0.0875, "leak_high_nw": 0.116,
                                            "peak_pct": 110.0, "dip_pct": 0.0})


def test_missing_column_fails(tmp_path):
    folder = make_run(tmp_path, TYPICAL, chain=chain_text(drop="v(cmls_x4)"))
    print("reading a chain.txt without v(cmls_x4)")
    with pytest.raises(rework_table.TableError, match=r"chain\.txt: no column for v\(cmls_x4\)"):
        rework_table.read_point(folder, TYPICAL, CASE_VDD)


def test_garbled_number_fails(tmp_path):
    folder = make_run(tmp_path, TYPICAL, chain=chain_text(garble=("v(cls_x3)", 36, "1.2.0")))
    print("reading a chain.txt with 1.2.0 for v(cls_x3) at 36 ns")
    with pytest.raises(rework_table.TableError, match=r"chain\.txt:\d+: could not convert"):
        rework_table.read_point(folder, TYPICAL, CASE_VDD)


def test_missing_waveform_fails(tmp_path):
    folder = make_run(tmp_path, TYPICAL)
    (folder / "chain.txt").unlink()
    print("reading a run folder without chain.txt")
    with pytest.raises(rework_table.TableError, match=r"chain\.txt: no simulation output"):
        rework_table.read_point(folder, TYPICAL, CASE_VDD)


def test_missing_post_line_fails(tmp_path):
    folder = make_run(tmp_path, TYPICAL, post=(CASES / "rework_post_missing.txt").read_text())
    print("reading a post.log without cmls_leak_high_nw")
    with pytest.raises(rework_table.TableError, match=r"post\.log: no line 'cmls_leak_high_nw = \.\.\.'"):
        rework_table.read_point(folder, TYPICAL, CASE_VDD)


def test_unmeasured_figure_fails_with_its_note(tmp_path):
    note = "note: cls_leak_low_nw not measured (the leakage of a held copy was not measured, see below)"
    folder = make_run(tmp_path, TYPICAL, post=POST.read_text().replace("cls_leak_low_nw = 0.055", note))
    print("reading a post.log where cls_leak_low_nw is a note")
    with pytest.raises(rework_table.TableError, match="cls_leak_low_nw is not printed, the post script says"):
        rework_table.read_point(folder, TYPICAL, CASE_VDD)


def test_garbled_post_line_fails(tmp_path):
    folder = make_run(tmp_path, TYPICAL, post=POST.read_text().replace("cls_rise_ps = 1010", "cls_rise_ps = 1O10"))
    print("reading a post.log with 1O10 for cls_rise_ps")
    with pytest.raises(rework_table.TableError, match=r"post\.log:1: cannot read"):
        rework_table.read_point(folder, TYPICAL, CASE_VDD)


@pytest.mark.parametrize("printed, agrees", [("5.0009", True), ("5.0011", False), ("4.9989", False), ("10", False)])
def test_printed_overshoot_must_agree(tmp_path, printed, agrees):
    folder = make_run(tmp_path, TYPICAL, post=POST.read_text().replace("cls_overshoot_pct = 5", f"cls_overshoot_pct = {printed}"))
    print(f"reading a post.log that prints cls_overshoot_pct = {printed} against 5 % from the waveform")
    if agrees:
        rework_table.read_point(folder, TYPICAL, CASE_VDD)
    else:
        with pytest.raises(rework_table.TableError, match="give an overshoot of 5.0000 %"):
            rework_table.read_point(folder, TYPICAL, CASE_VDD)


def test_supplies_must_match_the_point(tmp_path):
    point = rework_table.Point("typ", 0.65)
    folder = make_run(tmp_path, point)
    print("reading the VDDL 0.7 V case in a folder named for 0.65 V")
    with pytest.raises(rework_table.TableError, match="VDDL is 0.7 V, but typ_vddl_0.65 stands for 0.65 V"):
        rework_table.read_point(folder, point, CASE_VDD)

    folder = make_run(tmp_path, TYPICAL)
    print("reading the VDD 1.2 V case for a corner at 1.08 V")
    with pytest.raises(rework_table.TableError, match="VDD is 1.2 V, but typ_vddl_0.7 stands for 1.08 V"):
        rework_table.read_point(folder, TYPICAL, 1.08)


def test_missing_run_folder_fails(tmp_path):
    make_run(tmp_path / "typ", TYPICAL)
    point = rework_table.Point("cold", 0.65, 1.32)
    print("looking for cold_vdd_1.32_vddl_0.65 in a typ run")
    with pytest.raises(rework_table.TableError, match=r"no run folder for cold_vdd_1\.32_vddl_0\.65: looked for .*typ"):
        rework_table.find_point([tmp_path / "typ"], point)

    print("naming a signoff output folder that does not exist")
    with pytest.raises(rework_table.TableError, match="slow: no run folder"):
        rework_table.find_point([tmp_path / "typ", tmp_path / "slow"], TYPICAL)


def test_point_in_two_output_folders_fails(tmp_path):
    make_run(tmp_path / "one", TYPICAL)
    make_run(tmp_path / "two", TYPICAL)
    print("finding typ_vddl_0.7 in two output folders")
    with pytest.raises(rework_table.TableError, match="has run folders in"):
        rework_table.find_point([tmp_path / "one", tmp_path / "two"], TYPICAL)


def test_missing_and_garbled_specification_fail(tmp_path):
    print("reading the corners of a missing and of a garbled limits file")
    with pytest.raises(rework_table.TableError, match="the locked specification is missing"):
        rework_table.corner_supplies(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\ntemp = 25\nvdd = "high"\nparams = {vddl = 0.7}\n')
    with pytest.raises(rework_table.TableError, match="corner typ vdd is 'high', not a number"):
        rework_table.corner_supplies(garbled)


# Whole table

def git(tree, *arguments):
    subprocess.run(["git", "-C", str(tree), "-c", "user.name=hop", "-c", "user.email=hop@localhost", *arguments],
                   check=True, capture_output=True)


def make_tree(path):
    """Return a git tree with two commits that differ in cells/, checked out at the second."""
    path.mkdir()
    git(path, "init", "-q")
    (path / "cells").mkdir()
    for text in ("first", "second"):
        (path / "cells" / "stick.txt").write_text(text + "\n")
        git(path, "add", "cells/stick.txt")
        git(path, "commit", "-q", "-m", text)
    return path


def make_set(directory, tree):
    """Write every point of the table under one output folder per corner, from the scaled case chain."""
    supplies = rework_table.corner_supplies()
    for point in rework_table.POINTS:
        vdd = point.vdd if point.vdd is not None else supplies[point.corner]
        make_run(directory / point.corner, point, chain=chain_text(vdd=vdd, vddl=point.vddl), tree=tree)
    return [directory / corner for corner in rework_table.CORNERS]


def test_whole_table(tmp_path):
    tree = make_tree(tmp_path / "tree")
    arguments = ["--before", *map(str, make_set(tmp_path / "before", tree)),
                 "--after", *map(str, make_set(tmp_path / "after", tree)),
                 "--before-commit", "HEAD", "--after-commit", "HEAD", "--results", str(tmp_path / "results")]
    print("writing the table from two sets of case runs")
    assert rework_table.main(arguments) == 0

    # Check the markdown
    markdown = (tmp_path / "results" / "rework.md").read_text().splitlines()
    assert markdown[2].startswith("This file is generated by `study/rework_table.py`")
    rows = [line for line in markdown if line.startswith("| cold | 1.32 | 0.65 |")]
    assert len(rows) == 2
    assert "| 105.00 → 105.00 | -2.50 → -2.50 |" in rows[0]
    assert "| -120.0 → -120.0 |" in rows[1]
    assert len([line for line in markdown if line.startswith("| ") and "→" in line]) == 2 * len(rework_table.POINTS)

    # Check the csv
    text = (tmp_path / "results" / "rework.csv").read_text().splitlines()
    assert text[0] == "# generated by study/rework_table.py, do not edit"
    assert text[1].startswith("# command: .venv/bin/python study/rework_table.py --before")
    assert text[2].startswith("# before: commit ") and text[3].startswith("# after: commit ")
    records = list(csv.DictReader(text[4:]))
    assert len(records) == 4 * len(rework_table.POINTS)
    slow = [record for record in records if record["corner"] == "slow" and record["shifter"] == "cls"]
    assert {record["vdd_v"] for record in slow} == {"1.08"}
    assert {record["peak_pct"] for record in slow} == {"105"}


def test_commit_that_differs_from_the_tree_fails(tmp_path):
    tree = make_tree(tmp_path / "tree")
    print("naming the first commit of a tree whose cells/ holds the second")
    with pytest.raises(rework_table.TableError, match="differs from commit HEAD~1"):
        rework_table.check_commit(tree, "HEAD~1")
    print("naming a commit that the tree does not have")
    with pytest.raises(rework_table.TableError, match="no commit nokit"):
        rework_table.check_commit(tree, "nokit")


def test_runs_from_two_trees_fail(tmp_path):
    before = make_set(tmp_path / "before", make_tree(tmp_path / "tree"))
    other = make_tree(tmp_path / "other")
    (before[1] / "spec" / "chain" / "slow_vddl_0.7" / "post.log.cmd").write_text(f"cd {other} && true\n")
    print("reading a set whose slow run at VDDL 0.7 V ran in another tree")
    with pytest.raises(rework_table.TableError, match="more than one tree"):
        rework_table.read_set("before", before, "HEAD", rework_table.corner_supplies())
