# Shifter datasheet from the sign-off runs

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hoplib.bench import BenchError, read_figures as read_post_log  # noqa: E402
from hoplib.kit import commit  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "hop" / "spec"
DOC = ROOT / "doc"
COMMAND = ".venv/bin/python study/datasheet.py"
SIGNOFF_COMMAND = "signoff run signoff/hop.toml"
CORNERS = ("typ", "slow", "cold")
KINDS = ("cls", "cmls")
POINT = re.compile(r"^(?P<corner>[a-z]+)(?:_vdd_(?P<vdd>\d+(?:\.\d+)?))?_vddl_(?P<vddl>\d+(?:\.\d+)?)"
                   r"(?:_sample_(?P<sample>\d+))?$")


class DatasheetError(RuntimeError):
    pass


# Reading the runs

def read_figures(path):
    try:
        return read_post_log(path)
    except BenchError as error:
        raise DatasheetError(str(error)) from None


def read_runs(folder, bench):
    """Return [(corner, vdd or None, vddl, sample or None, figures)] of every run of a bench."""
    root = folder / bench
    if not root.is_dir():
        raise DatasheetError(f"{root}: no runs of the {bench} bench")
    runs = []
    for run in sorted(root.iterdir()):
        match = POINT.match(run.name)
        if not match:
            raise DatasheetError(f"{run}: cannot read the point from the folder's name")
        vdd = float(match["vdd"]) if match["vdd"] else None
        sample = int(match["sample"]) if match["sample"] else None
        runs.append((match["corner"], vdd, float(match["vddl"]), sample, read_figures(run / "post.log")))
    if not runs:
        raise DatasheetError(f"{root}: no runs")
    return runs


def nominal(runs, corner, vdd=None):
    """Return {vddl: figures} of the runs at a corner without mismatch, at its own VDD or the given one."""
    return {vddl: figures for name, supply, vddl, sample, figures in runs
            if name == corner and supply == vdd and sample is None}


# Formatting

def text(figures, name, digits=0, scale=1.0):
    value = figures.get(name)
    if value is None or not math.isfinite(value):
        return "not measured"
    value *= scale
    # Print a value that rounds to zero as 0, never as -0
    if round(value, digits) == 0:
        value = 0.0
    return f"{value:.{digits}f}"


def delay_rows(chain, corners, vdd=None):
    lines = ["| Corner | VDDL (V) | CLS rise (ps) | CLS fall (ps) | CLS skew (ps) | CMLS rise (ps) | CMLS fall (ps) "
             "| CMLS skew (ps) | Delay ratio |", "|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        for vddl, figures in sorted(nominal(chain, corner, vdd).items()):
            lines.append(
                f"| {corner} | {vddl:.2f} | {text(figures, 'cls_rise_ps')} | {text(figures, 'cls_fall_ps')} "
                f"| {text(figures, 'cls_skew_signed_ps')} | {text(figures, 'cmls_rise_ps')} | {text(figures, 'cmls_fall_ps')} "
                f"| {text(figures, 'cmls_skew_signed_ps')} | {text(figures, 'delay_ratio', 2)} |")
    return lines


def energy_rows(chain, corners, vdd=None):
    lines = ["| Corner | VDDL (V) | CLS energy (fJ) | CMLS energy (fJ) | Energy ratio | CLS leakage, A low / high (pW) "
             "| CMLS leakage, A low / high (pW) | Leakage ratio |", "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        for vddl, figures in sorted(nominal(chain, corner, vdd).items()):
            leak = {kind: f"{text(figures, f'{kind}_leak_low_nw', 1, 1e3)} / {text(figures, f'{kind}_leak_high_nw', 1, 1e3)}"
                    for kind in KINDS}
            lines.append(
                f"| {corner} | {vddl:.2f} | {text(figures, 'cls_energy_fj', 1)} | {text(figures, 'cmls_energy_fj', 1)} "
                f"| {text(figures, 'energy_ratio', 2)} | {leak['cls']} | {leak['cmls']} | {text(figures, 'leak_ratio', 2)} |")
    return lines


def swing_rows(chain, corners, vdd=None):
    lines = ["| Corner | VDDL (V) | CLS swing (%) | CLS beyond the rails (%) | CMLS swing (%) | CMLS beyond the rails (%) |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        for vddl, figures in sorted(nominal(chain, corner, vdd).items()):
            lines.append(
                f"| {corner} | {vddl:.2f} | {text(figures, 'cls_swing_pct', 1)} | {text(figures, 'cls_overshoot_pct', 1)} "
                f"| {text(figures, 'cmls_swing_pct', 1)} | {text(figures, 'cmls_overshoot_pct', 1)} |")
    return lines


def ring_rows(ring, corners):
    lines = ["| Corner | VDDL (V) | CLS ring (MHz) | CLS stage (ps) | CMLS ring (MHz) | CMLS stage (ps) |", "|---|---|---|---|---|---|"]
    for corner in corners:
        for vddl, figures in sorted(nominal(ring, corner).items()):
            lines.append(f"| {corner} | {vddl:.2f} | {text(figures, 'cls_mhz', 1)} | {text(figures, 'cls_stage_ps')} "
                         f"| {text(figures, 'cmls_mhz', 1)} | {text(figures, 'cmls_stage_ps')} |")
    return lines


def mismatch_rows(chain):
    groups = {}
    for corner, vdd, vddl, sample, figures in chain:
        if sample is not None:
            groups.setdefault((corner, vdd, vddl), []).append(figures)
    lines = ["| Corner | VDD (V) | VDDL (V) | Samples | CLS worst swing (%) | CMLS worst swing (%) | CMLS worst delay (ps) |",
             "|---|---|---|---|---|---|---|"]
    for (corner, vdd, vddl), samples in sorted(groups.items(), key=lambda item: (CORNERS.index(item[0][0]), item[0][1] or 0, item[0][2])):
        worst = {}
        for kind in KINDS:
            swings = [figures.get(f"{kind}_swing_pct", math.nan) for figures in samples]
            worst[kind] = "not measured" if any(not math.isfinite(value) for value in swings) else f"{min(swings):.1f}"
        delays = [figures.get("cmls_delay_ps", math.inf) for figures in samples]
        delay = "not measured" if any(not math.isfinite(value) for value in delays) else f"{max(delays):.0f}"
        supply = f"{vdd:.2f}" if vdd else "corner's"
        lines.append(f"| {corner} | {supply} | {vddl:.2f} | {len(samples)} | {worst['cls']} | {worst['cmls']} | {delay} |")
    return lines


# Plots

def sweep_misses(chain):
    """Return the points of the nominal runs at which a CMLS to CLS ratio is 1 or more, or was not measured."""
    lines = ["| Corner | VDD (V) | VDDL (V) | Delay ratio | Energy ratio | Leakage ratio |", "|---|---|---|---|---|---|"]
    for corner, vdd, vddl, sample, figures in sorted(chain, key=lambda run: (CORNERS.index(run[0]), run[1] or 0, run[2])):
        if sample is not None:
            continue
        ratios = [figures.get(name, math.nan) for name in ("delay_ratio", "energy_ratio", "leak_ratio")]
        if all(math.isfinite(value) and value < 1.0 for value in ratios):
            continue
        supply = f"{vdd:.2f}" if vdd else "corner's"
        cells = ["not measured" if not math.isfinite(value) else f"{value:.2f}" for value in ratios]
        lines.append(f"| {corner} | {supply} | {vddl:.2f} | {' | '.join(cells)} |")
    if len(lines) == 2:
        return ["At every other point of the sweep the CMLS beats the CLS in delay, energy and leakage."]
    return ["Over every run of the sweep without mismatch, ratio rows or not, these points miss:", "", *lines]


def plot(chain, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    panels = [("Mean delay A to X (ps)", "{kind}_delay_ps", 1.0, False), ("Rise minus fall (ps)", "{kind}_skew_signed_ps", 1.0, False),
              ("Energy per cycle (fJ)", "{kind}_energy_fj", 1.0, False), ("Leakage, mean of A low and high (pW)", "{kind}_leak_nw", 1e3, True)]
    figure, axes = plt.subplots(2, 2, figsize=(10, 7))
    colours = {"typ": "tab:green", "slow": "tab:red", "cold": "tab:blue"}
    for axis, (title, name, scale, logarithmic) in zip(axes.flat, panels):
        for corner in CORNERS:
            points = sorted(nominal(chain, corner).items())
            for kind, style in (("cls", "--"), ("cmls", "-")):
                values = [(vddl, figures.get(name.format(kind=kind), math.nan) * scale) for vddl, figures in points]
                values = [(vddl, value) for vddl, value in values if math.isfinite(value)]
                if values:
                    axis.plot(*zip(*values), style, marker="o", color=colours[corner], label=f"{kind.upper()} {corner}")
        axis.set_title(title)
        axis.set_xlabel("VDDL (V)")
        axis.grid(True, alpha=0.3)
        if logarithmic:
            axis.set_yscale("log")
    axes.flat[0].legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# Document

def shown(path):
    """Return a path relative to the repository where it lies inside it, for the committed text."""
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def misses_text(values, limits):
    done = subprocess.run([sys.executable, "study/misses.py", shown(values), "--spec", shown(limits)],
                          capture_output=True, text=True, cwd=ROOT)
    if done.returncode != 0:
        raise DatasheetError(f"study/misses.py failed: {done.stderr.strip() or done.stdout.strip()}")
    return done.stdout.strip().splitlines()


def write(folder, doc, limits):
    # Stamp the commit before the plot is written, which would mark the tree as changed
    stamp = commit()
    chain = read_runs(folder, "chain")
    ring = read_runs(folder, "ring")
    image = doc / "datasheet_vddl.png"
    plot(chain, image)
    made = (f"Made at commit {stamp} by `{SIGNOFF_COMMAND}` followed by `{COMMAND}`, "
            "from the runs on the extracted netlists.")
    high = [corner for corner in CORNERS if nominal(chain, corner, 1.32)]
    lines = [
        "# Shifter datasheet",
        "",
        f"This file and `{image.relative_to(ROOT)}` are generated by `study/datasheet.py`, do not edit. {made}",
        "",
        "The figures come from the chain and ring benches (`benches/chain.sp` and `benches/ring.sp`). In the chain, "
        "each shifter drives `hop_clkinvl_2`, which drives the next shifter, eight stages at 100 MHz. "
        "Each hop_clkinvl_2 takes its input from a shifter's X at VDD. Driven from a lane cell whose input swings to VDDL, "
        "both shifters stick on cold silicon at VDDL 0.65 V, so the cold figures hold only for a driver whose input swings to VDD. "
        "Delays run from A at VDDL/2 to X at VDD/2 and are the worst over stages 2 to 8 and the measured edges. "
        "The skew is the rising minus the falling delay. Energy is drawn per shifter and cycle from its own VDD and VDDL pins. "
        "Leakage is the supply power of a copy held with A low or high and loaded by hop_clkinvl_2. "
        "With A high it includes the gate current that X feeds into that load, so it is larger than the cell's own leakage "
        "in the Liberty. "
        "Ratios are CMLS over CLS, and the leakage ratio is that of loaded cells in the worse state. "
        "VDD is 1.2 V at typ and 1.08 V at slow and cold.",
        "",
        f"![Delay, skew, energy and leakage against VDDL]({image.name})",
        "",
        f"The plot was made at commit {stamp} by `{COMMAND}`.",
        "",
        "## Delay and skew",
        "",
        "At VDDL 1.0 V and above, the chain's 40 ps step is too coarse for the rising edge, so the rising delays there "
        "read slow and the skews small, here and at VDD 1.32 V.",
        "",
        *delay_rows(chain, CORNERS),
        "",
        "## Energy and leakage",
        "",
        *energy_rows(chain, CORNERS),
        "",
        "## Output levels",
        "",
        "The swing is the worse settled level of X, and the excursion is the largest step of X beyond VDD or below VSS.",
        "",
        *swing_rows(chain, CORNERS),
        "",
    ]
    if high:
        lines += ["## At VDD 1.32 V", "", *delay_rows(chain, high, 1.32), "", *energy_rows(chain, high, 1.32), "",
                  *swing_rows(chain, high, 1.32), ""]
    lines += ["## Ring oscillators", "", "Nine stages of shifter and `hop_clkinvl_2`. The stage delay is the period over 18.", "",
              *ring_rows(ring, CORNERS), "",
              "## Mismatch", "", "Each sample is one chain run with the kit's mismatch models and a fixed seed.", "",
              *mismatch_rows(chain), "",
              "## Misses", "", "Points at which the CMLS does not beat the CLS, from `study/misses.py` on the same run.", "",
              *misses_text(folder / "values.csv", limits), "", *sweep_misses(chain), ""]
    (doc / "datasheet.md").write_text("\n".join(lines))
    return doc / "datasheet.md", image


def main():
    parser = argparse.ArgumentParser(description="Write the shifter datasheet from a sign-off run.")
    parser.add_argument("--runs", type=Path, default=RUNS, help="the spec folder of a sign-off run")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "hop.limits.toml")
    parser.add_argument("--doc", type=Path, default=DOC)
    args = parser.parse_args()
    try:
        written = write(args.runs.resolve(), args.doc.resolve(), args.limits.resolve())
    except DatasheetError as error:
        sys.exit(f"error: {error}")
    print("wrote " + " and ".join(str(path) for path in written))


if __name__ == "__main__":
    main()
