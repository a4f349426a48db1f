# Shifter netlists

import subprocess

import pytest

from conftest import ROOT
from hoplib import spice

HDL = ROOT / ".venv-hdl" / "bin" / "python"
SHIFTERS = ("hop_lscls_1", "hop_lscmls_1")
CORE = {"mn1", "mn2", "mp1", "mp2", "mp3"}
MODEL_BY_BODY = {"VSS": "sg13_lv_nmos", "VDD": "sg13_lv_pmos", "VDDL": "sg13_lv_pmos"}

# Reorder the package's device list before the schematic is built
REORDERED = """
import runpy, sys
import ihp_hdl21
items = list(ihp_hdl21.xtors.items())
ihp_hdl21.xtors = dict({order})
sys.argv = [sys.argv[1], sys.argv[2]]
runpy.run_path(sys.argv[0], run_name="__main__")
"""
ORDERS = {"reversed": "reversed(items)", "first two swapped": "[items[1], items[0], *items[2:]]"}


def hdl(*arguments):
    if not HDL.is_file():
        pytest.fail(f"{HDL} is missing; run make first")
    return subprocess.run([str(HDL), *map(str, arguments)], cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    # Write each shifter's netlist from its schematic script
    folder = tmp_path_factory.mktemp("netlists")
    paths = {}
    for cell in SHIFTERS:
        print(f"writing the {cell} netlist")
        paths[cell] = folder / f"{cell}.spice"
        done = hdl(f"cells/{cell}/schematic.py", paths[cell])
        assert done.returncode == 0, done.stderr
    return paths


def committed():
    return {cell: ROOT / "views" / "spice" / f"{cell}.spice" for cell in SHIFTERS}


def connections(path):
    return {name: (device.drain, device.gate, device.source, device.body, device.model)
            for name, device in spice.read(path).devices.items()}


def stage_differences(cls_path, cmls_path):
    """List the input and output stage devices that the two shifters do not share exactly."""
    cls, cmls = connections(cls_path), connections(cmls_path)
    stages = (set(cls) | set(cmls)) - CORE
    return [f"{name}: CLS {cls.get(name)}, CMLS {cmls.get(name)}" for name in sorted(stages) if cls.get(name) != cmls.get(name)]


@pytest.mark.parametrize("cell", SHIFTERS)
def test_each_device_has_the_model_of_its_body(written, cell):
    devices = spice.read(written[cell]).devices
    assert {device.model for device in devices.values()} == {"sg13_lv_nmos", "sg13_lv_pmos"}
    for name, device in devices.items():
        assert device.model == MODEL_BY_BODY[device.body], f"{cell} {name}: body {device.body}, model {device.model}"


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("cell", SHIFTERS)
def test_device_order_of_the_package_does_not_matter(written, tmp_path, cell, order):
    print(f"writing {cell} with the package's device list {order}")
    path = tmp_path / f"{cell}.spice"
    done = hdl("-c", REORDERED.format(order=ORDERS[order]), f"cells/{cell}/schematic.py", path)
    assert done.returncode == 0, done.stderr
    assert path.read_text() == written[cell].read_text()


def test_a_device_missing_from_the_package_is_refused():
    probe = "import hoplib.schematic as s; s.kit_device('nokit_nmos')"
    done = hdl("-c", probe)
    assert done.returncode != 0
    assert "nokit_nmos" in done.stderr and "LookupError" in done.stderr


@pytest.mark.parametrize("source", ["written", "committed"])
def test_shifters_share_their_stages(written, source):
    paths = written if source == "written" else committed()
    stages = set(connections(paths["hop_lscls_1"])) - CORE
    assert stages == {"mo_p", "mo_n"}, f"{sorted(stages)} outside the core"
    assert stage_differences(*paths.values()) == []


def test_cores_differ_by_the_series_pmos(written):
    cls, cmls = (connections(written[cell]) for cell in SHIFTERS)
    assert set(cls) & CORE == {"mn1", "mn2", "mp1", "mp2"}
    assert set(cmls) & CORE == CORE


STAGE_FAULTS = [
    ("hop_lscls_1", "Xmo_n X qb VSS VSS", "Xmo_n X q VSS VSS"),
    ("hop_lscls_1", "Xmo_p X qb VDD VDD", "Xmo_p X q VDD VDD"),
    ("hop_lscmls_1", "Xmo_n X qb VSS VSS sg13_lv_nmos", "Xmo_n X qb VSS VSS sg13_lv_pmos"),
    ("hop_lscmls_1", "Xmo_p X qb VDD VDD sg13_lv_pmos", "* dropped"),
]


@pytest.mark.parametrize("cell, old, new", STAGE_FAULTS, ids=["CLS mo_n gate", "CLS mo_p gate", "CMLS mo_n model", "CMLS mo_p dropped"])
def test_a_stage_changed_in_one_shifter_is_found(written, tmp_path, cell, old, new):
    # Change one stage device in one shifter only, as a random fault draw did
    text = written[cell].read_text()
    assert old in text
    paths = dict(written)
    paths[cell] = tmp_path / f"{cell}.spice"
    paths[cell].write_text(text.replace(old, new))
    name = old.split()[0][1:]
    differences = stage_differences(*paths.values())
    assert [line.split(":")[0] for line in differences] == [name]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(Exception, match="missing"):
        connections(tmp_path / "hop_lscls_1.spice")


BAD_TABLES = {
    "a size without its device": ("{'mn': ('n', 'Y', 'A', 'VSS', 'VSS')}", "{'mn': (1, 0.13, 1), 'mx': (1, 0.13, 1)}",
                                  "{'A': 'in', 'Y': 'out'}", "extra ['mx']"),
    "a device without its size": ("{'mn': ('n', 'Y', 'A', 'VSS', 'VSS')}", "{}", "{'A': 'in', 'Y': 'out'}", "missing ['mn']"),
    "an unknown direction": ("{}", "{}", "{'A': 'sideways'}", "unknown port directions ['sideways']"),
    "an unknown device type": ("{'mn': ('q', 'Y', 'A', 'VSS', 'VSS')}", "{'mn': (1, 0.13, 1)}", "{'A': 'in', 'Y': 'out'}",
                               "has type 'q'"),
}


@pytest.mark.parametrize("case", BAD_TABLES)
def test_a_bad_device_table_is_refused(case):
    table, sizes, ports, words = BAD_TABLES[case]
    print(f"building a cell with {case}")
    done = hdl("-c", f"from hoplib.schematic import build; build('hop_bad', {ports}, {table}, {sizes})")
    assert done.returncode != 0
    assert "ValueError" in done.stderr and words in done.stderr


def test_every_row_cell_has_the_three_supply_ports():
    for path in sorted((ROOT / "views" / "spice").glob("hop_*.spice")):
        if path.stem == "hop_array":
            continue
        ports = spice.read(path, path.stem).ports
        print(f"{path.stem}: {' '.join(ports)}")
        assert ports[-3:] == ["VDD", "VDDL", "VSS"]
