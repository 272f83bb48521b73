import shutil

import pytest

from ibdual import char, liberty, spice, verilog
from ibdual.char import CharError
from ibdual.spice import SpiceError

INVERTER = """\
.subckt ibdual_inv_1 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends ibdual_inv_1
"""


def project(tmp_path, netlist=INVERTER):
    """A copy of the inverter's views around a given netlist."""
    for folder in ("cdl", "lib", "build/lef", "build/extracted", "signoff"):
        (tmp_path / folder).mkdir(parents=True)
    shutil.copy(char.ROOT / "cdl" / "ibdual_inv_1.cdl", tmp_path / "cdl")
    shutil.copy(char.ROOT / "lib" / "cells.toml", tmp_path / "lib")
    shutil.copy(char.ROOT / "lef" / "ibdual_inv_1.lef", tmp_path / "build" / "lef")
    if netlist is not None:
        (tmp_path / "build" / "extracted" / "ibdual_inv_1.spice").write_text(netlist)
    return tmp_path


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SpiceError, match="extracted netlist is missing"):
        char.Cell("ibdual_inv_1", root=project(tmp_path, netlist=None))


@pytest.mark.parametrize("netlist, message", [
    (INVERTER.replace("ibdual_inv_1 A", "other A"), "no .subckt"),
    (INVERTER.replace(".ends ibdual_inv_1\n", ""), "no .ends"),
    (INVERTER.replace("sg13_lv", "xx"), "no transistor"),
])
def test_garbled_netlist_fails(tmp_path, netlist, message):
    with pytest.raises(SpiceError, match=message):
        char.Cell("ibdual_inv_1", root=project(tmp_path, netlist))


def test_cell_reads_its_views(tmp_path):
    cell = char.Cell("ibdual_inv_1", root=project(tmp_path))
    assert cell.inputs == ["A"] and cell.outputs == ["Y"]
    assert cell.ports == ["A", "Y", "VDD", "VSS"]
    assert cell.area == pytest.approx(1.92 * 5.04)


def test_failed_ngspice_run_is_an_error():
    with pytest.raises(SpiceError):
        spice.run("* broken\nx1 a b nosuchsubckt\n.control\ntran 1p 1n\n.endc\n.end\n")


def test_failed_run_writes_no_liberty(tmp_path, monkeypatch):
    def failing(deck, keep=None):
        raise SpiceError("ngspice failed (1): simulated")
    monkeypatch.setattr(char, "ROOT", project(tmp_path))
    monkeypatch.setattr(spice, "run", failing)
    out = tmp_path / "out.lib"
    assert char.main(["--corner", "typ_1p20V_25C", "--out", str(out), "--cells", "ibdual_inv_1"]) == 1
    assert not out.exists() and not out.with_suffix(".part").exists()


def test_missing_measure_is_an_error():
    with pytest.raises(CharError, match="no d1_0"):
        char.need({"d2_0": 1e-11}, "d1_0", "inverter")


def test_unknown_corner_fails():
    with pytest.raises(CharError, match="no corner nocorner"):
        char.corner("nocorner")


def test_fast_corner_comes_from_the_project_file():
    fast = char.corner("fast_1p32V_m40C")
    assert (fast["process"], fast["vdd"], fast["temp"]) == ("ff", 1.32, -40)
    assert fast["lib"] == ["lib/ibdual_fast_1p32V_m40C.lib"]
    with pytest.raises(CharError, match="no corner fast_1p32V_m40C"):
        char.corner("fast_1p32V_m40C", [char.LIMITS])


def test_locked_conditions_join_the_project_entry():
    typical = char.corner("typ_1p20V_25C")
    assert (typical["process"], typical["vdd"], typical["temp"]) == ("tt", 1.2, 25)
    assert typical["lib"] == ["lib/ibdual_typ_1p20V_25C.lib"]


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(CharError, match="No such file"):
        char.corner("fast_1p32V_m40C", [char.LIMITS, tmp_path / "ibdual.toml"])


@pytest.mark.parametrize("entry, message", [
    ('name = "fast_1p32V_m40C"\nprocess = "ff"\nvdd = 1.32\ntemp = ', "Invalid value"),
    ('name = "fast_1p32V_m40C"\nprocess = "ff"\ntemp = -40', "has no vdd"),
    ('name = "fast_1p32V_m40C"\nprocess = "ff"\nvdd = "1.32 V"\ntemp = -40', "vdd and temp numbers"),
    ('name = "fast_1p32V_m40C"\nprocess = 3\nvdd = 1.32\ntemp = -40', "process must be a name"),
    ('name = "typ_1p20V_25C"\nprocess = "ff"', "gives process = 'ff', not 'tt'"),
])
def test_garbled_configuration_fails(tmp_path, entry, message):
    config = tmp_path / "ibdual.toml"
    config.write_text(f"[[corner]]\n{entry}\n")
    name = "typ_1p20V_25C" if "typ_" in entry else "fast_1p32V_m40C"
    with pytest.raises(CharError, match=message):
        char.corner(name, [char.LIMITS, config])


def test_arcs_of_an_inverter_and_a_gate():
    assert char.arcs({"Y": "!A"}, ["A"], ["Y"]) == [("Y", "A", {}, "negative_unate")]
    found = char.arcs({"X": "A&B | C"}, ["A", "B", "C"], ["X"])
    assert ("X", "A", {"B": 1, "C": 0}, "positive_unate") in found
    assert all(arc[2].get("C") == 0 for arc in found if arc[1] in "AB")
    assert len(found) == 5


def test_function_that_cannot_be_read_fails():
    with pytest.raises(CharError, match="cannot evaluate"):
        char.evaluate("A &", {"A": 1})


def test_liberty_tables_read_back():
    grid = [[index + column / 10 for column in range(7)] for index in range(7)]
    arc = {"related": "A", "sense": "negative_unate", "when": None, "sdf_cond": None,
           **{kind: grid for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                      "rise_power", "fall_power")}}
    text = liberty.cell("ibdual_inv_1", 9.6768, "ibdual_inv", [("!A", 1.0), ("A", 3.0)], {"A": (0.003, 0.004)},
                        {"Y": {"function": "!A", "max_capacitance": 0.3, "arcs": [arc]}})
    assert "cell_leakage_power : 2;" in text
    assert liberty.read_tables(text, "ibdual_inv_1")[("A", None)]["cell_fall"][6][6] == pytest.approx(6.6)


def test_verilog_takes_its_delays_from_liberty():
    text = (char.ROOT / "lib" / "ibdual_typ_1p20V_25C.lib").read_text()
    tables = liberty.read_tables(text, "ibdual_inv_1")[("A", None)]
    module = verilog.module("ibdual_inv_1", text)
    rise, fall = tables["cell_rise"][1][1], tables["cell_fall"][1][1]
    assert f"(A => Y) = ({liberty.number(rise)}, {liberty.number(fall)});" in module


def test_verilog_without_timing_fails():
    with pytest.raises(ValueError, match="no cell"):
        verilog.module("ibdual_inv_1", "library (x) {\n}\n")
