import shutil

import pytest

from ibdual import char, liberty, spice, verilog
from ibdual.char import CharError

VOTER = """\
.subckt ibdual_sv_1 A B Z VDD VSS
X0 store A n1 VSS sg13_lv_nmos w=0.94u l=0.13u
X1 n1 B VSS VSS sg13_lv_nmos w=0.94u l=0.13u
X2 store A p1 VDD sg13_lv_pmos w=1.42u l=0.13u
X3 p1 B VDD VDD sg13_lv_pmos w=1.42u l=0.13u
X4 store Z VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X5 store Z VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X6 Z store VSS VSS sg13_lv_nmos w=0.94u l=0.13u
X7 Z store VDD VDD sg13_lv_pmos w=1.42u l=0.13u
.ends ibdual_sv_1
"""

LEF = "MACRO ibdual_sv_1\n  SIZE 3.360 BY 5.040 ;\nEND ibdual_sv_1\n"


def project(tmp_path, cells=None, netlist=VOTER):
    for folder in ("cdl", "lib", "build/lef", "build/extracted", "signoff"):
        (tmp_path / folder).mkdir(parents=True)
    shutil.copy(char.ROOT / "cdl" / "ibdual_sv_1.cdl", tmp_path / "cdl")
    (tmp_path / "lib" / "cells.toml").write_text(cells or (char.ROOT / "lib" / "cells.toml").read_text())
    (tmp_path / "build" / "lef" / "ibdual_sv_1.lef").write_text(LEF)
    (tmp_path / "build" / "extracted" / "ibdual_sv_1.spice").write_text(netlist)
    return tmp_path


def test_voter_arcs_have_no_side_state(tmp_path):
    cell = char.Cell("ibdual_sv_1", root=project(tmp_path))
    assert cell.kind == "self_voter"
    assert cell.arcs() == [("Z", "A", {}, "positive_unate"), ("Z", "B", {}, "positive_unate")]


def test_voter_other_input_moves_first(tmp_path):
    cell = char.Cell("ibdual_sv_1", root=project(tmp_path))
    lines, first, second, window = char.stimulus(cell, "B", {}, 0.1, 1.2)
    other = next(line for line in lines if line.startswith("vA "))
    measured = next(line for line in lines if line.startswith("vin B "))
    assert first == pytest.approx(char.START_NS + window) and second == pytest.approx(char.START_NS + 3 * window)
    assert f" {char.START_NS}n 0 " in other and f" {char.START_NS + 2 * window}n 1.2 " in other
    assert f" {first}n 0 " in measured and f" {second}n 1.2 " in measured


def test_combinational_stimulus_holds_the_side_state(tmp_path):
    cell = char.Cell("ibdual_sv_1", root=project(tmp_path))
    cell.kind = "combinational"
    lines, first, _, _ = char.stimulus(cell, "A", {"B": 1}, 0.1, 1.2)
    assert lines[1] == "vB B 0 1.2" and first == char.START_NS


def test_unknown_kind_fails(tmp_path):
    cells = (char.ROOT / "lib" / "cells.toml").read_text().replace('kind = "self_voter"', 'kind = "latch"')
    with pytest.raises(CharError, match="kind 'latch'"):
        char.Cell("ibdual_sv_1", root=project(tmp_path, cells))


def test_voter_with_three_inputs_fails(tmp_path):
    root = project(tmp_path)
    cdl = root / "cdl" / "ibdual_sv_1.cdl"
    cdl.write_text(cdl.read_text().replace("*.PININFO A:I B:I", "*.PININFO A:I B:I C:I"))
    with pytest.raises(CharError, match="exactly two inputs"):
        char.Cell("ibdual_sv_1", root=root)


def test_voter_leakage_holds_each_state_by_nodeset(tmp_path):
    cell = char.Cell("ibdual_sv_1", root=project(tmp_path))
    deck, states = char.voter_leakage_deck(cell, {"process": "tt", "vdd": 1.2, "temp": 25})
    assert len(states) == 6
    assert ".nodeset v(out2)=0.0" in deck and ".nodeset v(out4)=1.2" in deck
    assert "xdut2 A2 B2 out2 vdd2 VSS ibdual_sv_1" in deck


def test_voter_leakage_names_the_held_output(tmp_path, monkeypatch):
    monkeypatch.setattr(char, "ROOT", project(tmp_path))
    levels = {index: 1.2 * held for index, (_, held) in enumerate(char.VOTER_STATES)}

    def solved(deck, keep=None):
        return {**{f"leak_{index}": 1e-10 * (index + 1) for index in levels},
                **{f"out_{index}": level for index, level in levels.items()}}
    monkeypatch.setattr(spice, "run", solved)
    found = char.run_leakage(("ibdual_sv_1", "typ_1p20V_25C"))
    assert [when for when, _ in found] == ["!A&!B", "!A&B&!Z", "A&!B&!Z", "A&B", "A&!B&Z", "!A&B&Z"]
    assert found[5][1] == pytest.approx(600)


def test_voter_leakage_in_the_wrong_state_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(char, "ROOT", project(tmp_path))

    def flipped(deck, keep=None):
        return {**{f"leak_{index}": 1e-10 for index in range(6)}, **{f"out_{index}": 0.0 for index in range(6)}}
    monkeypatch.setattr(spice, "run", flipped)
    with pytest.raises(CharError, match="in state A&B, not 1"):
        char.run_leakage(("ibdual_sv_1", "typ_1p20V_25C"))


def voter_liberty():
    grid = [[0.1 + row / 10 + column / 100 for column in range(7)] for row in range(7)]
    arcs = [{"related": pin, "sense": "positive_unate", "when": None, "sdf_cond": None,
             **{kind: grid for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                        "rise_power", "fall_power")}} for pin in "AB"]
    table = {"inputs": "A B", "node": "IQ", "table": ["L L : - : L", "H H : - : H"]}
    return liberty.cell("ibdual_sv_1", 16.9344, "ibdual_sv", [("!A&!B", 1.0)], {"A": (0.003, 0.003), "B": (0.003, 0.003)},
                        {"Z": {"function": "IQ", "max_capacitance": 0.3, "arcs": arcs}}, table)


def test_statetable_liberty():
    text = voter_liberty()
    assert 'statetable ("A B", "IQ")' in text
    assert 'state_function : "IQ";' in text and '      function : "IQ";' not in text
    assert 'internal_node : "IQ";' in text
    assert liberty.read_tables(text, "ibdual_sv_1")[("A", None)]["cell_rise"][1][1] == pytest.approx(0.21)


def test_voter_verilog_defines_its_primitive():
    module = verilog.module("ibdual_sv_1", voter_liberty())
    assert module.index("primitive ibdual_sv_1_state") < module.index("`celldefine")
    assert "  ibdual_sv_1_state (Z, A, B);" in module
    assert "(A => Z) = (0.21, 0.21);" in module and "(B => Z) = (0.21, 0.21);" in module
