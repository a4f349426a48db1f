# Search bench: one stage of the chain

import subprocess
from pathlib import Path

from .bench import PERIOD, BenchError, edge_delays, energy, levels, overshoot, read_table, supply_level
from .kit import MODELS, spiceinit

# Three shifters as in the chain: the first shapes the driver's input, the third loads the last inverter
SETTLE = 20e-9
STOP = 42e-9
STEP = 40e-12
LOAD = "hop_clkinvl_2"
COLUMNS = ("v(a2)", "v(x2)", "v(dut_vdd)", "i(vdut_vdd)", "v(dut_vddl)", "i(vdut_vddl)")
FIGURES = ("rise_ps", "fall_ps", "delay_ps", "skew_ps", "swing_pct", "high_pct", "low_pct", "overshoot_pct",
           "energy_vdd_fj", "energy_vddl_fj", "energy_fj")


def deck(shifter_text, shifter_name, load_text, process, temp, vdd, vddl, output="stage.txt"):
    """Return the deck of one chain stage: clkinvl, shifter, clkinvl, measured shifter, clkinvl, shifter."""
    return "\n".join([
        f"* {shifter_name} search bench, one chain stage, {process} {temp} C, VDD {vdd} V, VDDL {vddl} V",
        f".lib {MODELS} mos_{process}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param vddl={vddl}",
        shifter_text.strip(),
        load_text.strip(),
        "",
        "* Supplies ramp up from 0 V as in the chain, and the measured shifter has its own",
        "Vvdd vdd 0 PWL(0 0 1n {vdd})",
        "Vvddi vddi 0 PWL(0 0 1n {vddl})",
        "Vdut_vdd dut_vdd 0 PWL(0 0 1n {vdd})",
        "Vdut_vddl dut_vddl 0 PWL(0 0 1n {vddl})",
        "Vclk clk 0 PULSE(0 {vdd} 2n 50p 50p 4.95n 10n)",
        f"Xdrive clk a1 vdd vddi 0 {LOAD}",
        f"Xshift1 a1 x1 vdd vddi 0 {shifter_name}",
        f"Xinvert1 x1 a2 vdd vddi 0 {LOAD}",
        f"Xshift2 a2 x2 dut_vdd dut_vddl 0 {shifter_name}",
        f"Xinvert2 x2 a3 vdd vddi 0 {LOAD}",
        f"Xend a3 x3 vdd vddi 0 {shifter_name}",
        "",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "option numdgt=9",
        f"tran {STEP * 1e12:.0f}p {STOP * 1e9:.0f}n",
        f"wrdata {output} {' '.join(COLUMNS)}",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def measure(table):
    """Return the figures of the measured shifter, in the chain bench's terms.

    An output that misses an input edge reads as an infinite delay; an input that does not switch fails.
    """
    time = table["time"]
    vdd = supply_level(table, "v(dut_vdd)", SETTLE)
    vddl = supply_level(table, "v(dut_vddl)", SETTLE)
    a, x = table["v(a2)"], table["v(x2)"]
    delays = edge_delays(time, a, x, vddl / 2, vdd / 2, SETTLE)
    rise, fall = max(delays[True]), max(delays[False])
    high, low = levels(time, a, x, vddl / 2, vdd, SETTLE)

    # Energy over whole cycles after the settling time
    cycles = int((time[-1] - SETTLE) / PERIOD)
    if cycles < 1:
        raise BenchError("the run holds no whole cycle after the settling time")
    stop = SETTLE + cycles * PERIOD
    from_vdd = energy(time, table["v(dut_vdd)"], table["i(vdut_vdd)"], SETTLE, stop) / cycles * 1e15
    from_vddl = energy(time, table["v(dut_vddl)"], table["i(vdut_vddl)"], SETTLE, stop) / cycles * 1e15

    figures = {
        "rise_ps": rise * 1e12,
        "fall_ps": fall * 1e12,
        "delay_ps": (rise + fall) / 2 * 1e12,
        "skew_ps": (rise - fall) * 1e12,
        "swing_pct": 100.0 * (high + low - 1.0),
        "high_pct": 100.0 * high,
        "low_pct": 100.0 * low,
        "overshoot_pct": 100.0 * overshoot(time, x, vdd, SETTLE),
        "energy_vdd_fj": from_vdd,
        "energy_vddl_fj": from_vddl,
        "energy_fj": from_vdd + from_vddl,
    }
    return {name: float(figures[name]) for name in FIGURES}


def run(folder, shifter_text, shifter_name, load_text, process, temp, vdd, vddl):
    """Simulate one stage in folder, one ngspice thread, and return its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    output = folder / "stage.txt"
    if output.exists():
        output.unlink()
    (folder / "stage.sp").write_text(deck(shifter_text, shifter_name, load_text, process, temp, vdd, vddl))
    done = subprocess.run(["ngspice", "-b", "stage.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "stage.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if done.returncode != 0 or errors:
        raise BenchError(f"{folder}: ngspice failed ({errors[0] if errors else f'exit {done.returncode}'})")
    return measure(read_table(output, COLUMNS))
