# Liberty and Verilog views

import re
import tomllib

import pytest
from liberty.parser import parse_liberty

from conftest import ROOT
from hoplib import characterise, verilog

LIBRARY = ROOT / "views" / "lib"
MODELS = ROOT / "views" / "verilog"
CORNERS = {corner.name: corner for corner in characterise.read_spec_corners()}
CONFIGURATION = tomllib.loads((ROOT / "signoff" / "hop.toml").read_text())
CELLS = [cell for cell in CONFIGURATION["library"]["cells"] if cell != "hop_array"]
SHIFTERS = ("hop_lscls_1", "hop_lscmls_1")
TIMED = ("hop_lscls_1", "hop_lscmls_1", "hop_clkinvl_2", "hop_clkbuf_8")


def name(group):
    return str(group.args[0]).strip('"')


def read(corner):
    return parse_liberty((LIBRARY / f"hop_{corner}.lib").read_text())


def cells(library):
    return {name(group): group for group in library.get_groups("cell")}


@pytest.fixture(scope="module", params=list(CORNERS))
def corner_library(request):
    return request.param, read(request.param)


# Liberty

def test_every_library_cell_is_characterised_once(corner_library):
    corner, library = corner_library
    print(f"hop_{corner}.lib holds {', '.join(cells(library))}")
    assert sorted(cells(library)) == sorted(CELLS)
    assert len(library.get_groups("cell")) == len(CELLS)


def test_voltage_map_gives_the_corner_supplies(corner_library):
    corner, library = corner_library
    found = {}
    for attribute in library.get_attributes("voltage_map"):
        supply, volts = attribute
        found[str(supply)] = float(volts)
    assert found == {"VDD": CORNERS[corner].vdd, "VDDL": CORNERS[corner].vddl, "VSS": 0.0}
    assert float(library["nom_voltage"]) == CORNERS[corner].vdd
    assert float(library["nom_temperature"]) == CORNERS[corner].temp


def test_every_cell_has_three_pg_pins_and_every_pin_its_rails(corner_library):
    _, library = corner_library
    for cell_name, cell in cells(library).items():
        pg = {name(group): str(group["pg_type"]) for group in cell.get_groups("pg_pin")}
        assert pg == {"VDD": "primary_power", "VDDL": "primary_power", "VSS": "primary_ground"}, cell_name
        for pin in cell.get_groups("pin"):
            assert str(pin["related_power_pin"]) in ("VDD", "VDDL"), f"{cell_name}/{name(pin)}"
            assert str(pin["related_ground_pin"]) == "VSS", f"{cell_name}/{name(pin)}"


def test_shifters_are_marked_as_level_shifters(corner_library):
    _, library = corner_library
    for cell_name, cell in cells(library).items():
        marked = str(cell["is_level_shifter"]) == "true" if cell["is_level_shifter"] is not None else False
        assert marked == (cell_name in SHIFTERS), cell_name
        if cell_name not in SHIFTERS:
            continue
        assert str(cell["level_shifter_type"]) == "LH"
        data = cell.get_group("pin", "A")
        assert str(data["related_power_pin"]) == "VDDL" and str(data["level_shifter_data_pin"]) == "true"
        assert [float(value) for value in data["input_voltage_range"]] == [0.65, 1.2]
        output = cell.get_group("pin", "X")
        assert str(output["related_power_pin"]) == "VDD"
        assert [float(value) for value in output["output_voltage_range"]] == [1.08, 1.32]


def test_timed_cells_have_seven_by_seven_tables(corner_library):
    _, library = corner_library
    for cell_name in TIMED:
        cell = cells(library)[cell_name]
        output = [pin for pin in cell.get_groups("pin") if str(pin["direction"]) == "output"][0]
        timing = output.get_groups("timing")
        assert len(timing) == 1, cell_name
        for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            values = timing[0].get_group(table).get_array("values")
            assert values.shape == (7, 7), f"{cell_name} {table}"
            assert (values[:, 1:] > values[:, :-1]).all(), f"{cell_name} {table} does not grow with load"
        power = output.get_groups("internal_power")
        assert len(power) == 1, cell_name
        for table in ("rise_power", "fall_power"):
            assert power[0].get_group(table).get_array("values").shape == (7, 7), f"{cell_name} {table}"


def test_leakage_per_input_state_and_pin_capacitance(corner_library):
    _, library = corner_library
    for cell_name in TIMED:
        cell = cells(library)[cell_name]
        states = {str(group["when"]).strip('"'): float(group["value"]) for group in cell.get_groups("leakage_power")}
        assert set(states) == {"A", "!A"}, cell_name
        assert float(cell["cell_leakage_power"]) == pytest.approx(sum(states.values()) / 2, rel=1e-5)
        data = cell.get_group("pin", "A")
        for attribute in ("capacitance", "rise_capacitance", "fall_capacitance"):
            assert float(data[attribute]) > 0, f"{cell_name} {attribute}"


def test_tie_cells_drive_constants(corner_library):
    _, library = corner_library
    for cell_name, pin, function in (("hop_tiehi", "H", "1"), ("hop_tielo", "L", "0")):
        output = cells(library)[cell_name].get_group("pin", pin)
        assert str(output["function"]).strip('"') == function
        assert not output.get_groups("timing")


def test_shifter_input_charge_counts_the_discharge_of_q():
    print("the falling edge of A carries q's charge through mn2 into A's driver, so A's fall capacitance is larger")
    for corner in CORNERS:
        for cell_name in SHIFTERS:
            data = cells(read(corner))[cell_name].get_group("pin", "A")
            assert float(data["fall_capacitance"]) > float(data["rise_capacitance"]), f"{cell_name} {corner}"


# Verilog

def specify_lines(cell_name):
    text = (MODELS / f"{cell_name}.v").read_text()
    return re.findall(r"\((\w+) ([+-])=> (\w+)\) = \(([\d.:]+), ([\d.:]+)\);", text)


def test_specify_delays_are_the_liberty_entries():
    libraries = {corner: cells(read(corner)) for corner in CORNERS}
    for cell_name in TIMED:
        found = specify_lines(cell_name)
        assert len(found) == 1, cell_name
        related, polarity, output, rise, fall = found[0]
        per_corner = {}
        for corner, library in libraries.items():
            timing = library[cell_name].get_group("pin", output).get_groups("timing")[0]
            per_corner[corner] = [float(timing.get_group(table).get_array("values")[verilog.SLEW_INDEX,
                                                                                     verilog.LOAD_INDEX])
                                  for table in ("cell_rise", "cell_fall")]
            sense = str(timing["timing_sense"])
        assert polarity == {"positive_unate": "+", "negative_unate": "-"}[sense]
        for index, written in enumerate((rise, fall)):
            low, typical, high = (float(value) for value in written.split(":"))
            values = [per_corner[corner][index] for corner in per_corner]
            assert low == pytest.approx(min(values), abs=5e-4), cell_name
            assert typical == pytest.approx(per_corner["typ"][index], abs=5e-4), cell_name
            assert high == pytest.approx(max(values), abs=5e-4), cell_name


def test_cells_without_arcs_have_no_specify():
    for cell_name in set(CELLS) - set(TIMED):
        assert "specify" not in (MODELS / f"{cell_name}.v").read_text(), cell_name


@pytest.mark.parametrize("values, expected", [
    ({"typ": 0.2, "slow": 0.3, "cold": 0.5}, "0.200:0.200:0.500"),
    ({"typ": 0.5, "slow": 0.3, "cold": 0.2}, "0.200:0.500:0.500"),
    ({"typ": 0.3, "slow": 0.5, "cold": 0.2}, "0.200:0.300:0.500"),
])
def test_triple_takes_the_least_and_greatest_corner_in_any_order(values, expected):
    assert verilog.triple(values) == expected


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(verilog.VerilogError, match="missing"):
        verilog.read_library(tmp_path / "hop_typ.lib")


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "hop_typ.lib"
    path.write_text("library (hop_typ) {\n  cell (x) {\n")
    with pytest.raises(verilog.VerilogError, match="cannot read the Liberty"):
        verilog.read_library(path)


def libraries_from(text_by_corner, tmp_path):
    found = {}
    for corner, text in text_by_corner.items():
        path = tmp_path / f"hop_{corner}.lib"
        path.write_text(text)
        found[corner] = (verilog.read_library(path), path)
    return found


def test_arcs_that_differ_between_corners_fail(tmp_path):
    typical = (LIBRARY / "hop_typ.lib").read_text()
    texts = {corner: (LIBRARY / f"hop_{corner}.lib").read_text() for corner in CORNERS}
    texts["cold"] = texts["cold"].replace('related_pin : "A";\n        timing_sense : positive_unate',
                                          'related_pin : "B";\n        timing_sense : positive_unate', 1)
    assert texts["cold"] != (LIBRARY / "hop_cold.lib").read_text() and typical
    with pytest.raises(verilog.VerilogError, match="at cold but"):
        verilog.specify("hop_lscls_1", libraries_from(texts, tmp_path))


def test_function_without_endmodule_fails(tmp_path):
    function = tmp_path / "function.v"
    function.write_text("// title\nmodule hop_lscls_1 (A, X);\n")
    with pytest.raises(verilog.VerilogError, match="one endmodule"):
        verilog.model("hop_lscls_1", function, {})


def test_clock_inverter_gives_its_leakage_with_a_held_high_at_vdd():
    print("hop_clkinvl_2 is driven from VDD in the chain, so its held-high leakage is also given with A at VDD")
    for corner in CORNERS:
        cell = cells(read(corner))["hop_clkinvl_2"]
        at_vdd = float(cell["hop_leakage_input_high_at_vdd"])
        at_vddl = [float(group["value"]) for group in cell.get_groups("leakage_power")
                   if str(group["when"]).strip('"') == "A"][0]
        print(f"{corner}: {at_vdd:.4g} pW with A at VDD, {at_vddl:.4g} pW with A at VDDL")
        assert at_vdd > 0 and at_vdd != at_vddl


def test_cell_missing_from_a_liberty_fails():
    libraries = {corner: (read(corner), LIBRARY / f"hop_{corner}.lib") for corner in CORNERS}
    with pytest.raises(verilog.VerilogError, match="holds cell hop_nokit_1 0 times"):
        verilog.specify("hop_nokit_1", libraries)
