import math
import re
import shutil

import pytest

from ibdual import char, flop, liberty, search, spice, verilog
from ibdual.char import CharError
from ibdual.search import SearchError

CELL = "ibdual_dfrbpq_1"
TYPICAL = "typ_1p20V_25C"


def stand_in(cdl):
    """The flat netlist that signoff extract will write, made from the schematic."""
    lines = []
    for line in cdl.splitlines():
        if line.startswith("*.PININFO"):
            continue
        if line.startswith("M"):
            line = "X" + line.replace(" m=1", "").replace(" ng=1", "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def project(tmp_path, netlist=None, cells=None):
    for folder in ("cdl", "lib", "build/lef", "build/extracted"):
        (tmp_path / folder).mkdir(parents=True)
    cdl = char.ROOT / "cdl" / f"{CELL}.cdl"
    shutil.copy(cdl, tmp_path / "cdl")
    (tmp_path / "lib" / "cells.toml").write_text(cells or (char.ROOT / "lib" / "cells.toml").read_text())
    (tmp_path / "build" / "lef" / f"{CELL}.lef").write_text("SIZE 19.2 BY 5.04\n")
    (tmp_path / "build" / "extracted" / f"{CELL}.spice").write_text(netlist or stand_in(cdl.read_text()))
    return tmp_path


def counted(function):
    calls = []

    def measure(x):
        calls.append(x)
        return function(x)
    return measure, calls


# Illinois search

def test_search_converges_to_a_picosecond():
    measure, calls = counted(lambda x: math.tanh((x - 0.2345) / 0.01))
    found = search.boundary(measure, 0.0, 0.05)
    assert 0.2345 <= found <= 0.2345 + search.TOLERANCE_NS
    assert len(calls) < 20


def test_search_from_the_passing_side_moves_down():
    measure, calls = counted(lambda x: x + 0.0421)
    found = search.boundary(measure, 0.3, 0.05)
    assert -0.0421 <= found <= -0.0421 + search.TOLERANCE_NS
    assert calls[1] < calls[0]


@pytest.mark.parametrize("step, calls_made", [(0.001, 2), (0.0010005, 3)])
def test_search_stops_at_the_tolerance_and_not_before(step, calls_made):
    measure, calls = counted(lambda x: x - 0.4996)
    found = search.boundary(measure, 0.5, step)
    assert len(calls) == calls_made
    assert 0.4996 <= found <= 0.4996 + search.TOLERANCE_NS


def test_search_without_a_bracket_fails():
    measure, calls = counted(lambda x: -1.0)
    with pytest.raises(SearchError, match="no bracket from 0 ns"):
        search.boundary(measure, 0.0, 0.01)
    assert len(calls) == 1 + search.BRACKET_STEPS


def test_search_stops_at_its_bound():
    measure, calls = counted(lambda x: 1.0)
    with pytest.raises(SearchError, match="no bracket"):
        search.boundary(measure, 0.2, 0.05, low=0.001)
    assert calls == pytest.approx([0.2, 0.15, 0.05, 0.001])
    measure, _ = counted(lambda x: x - 0.0015)
    assert 0.0015 <= search.boundary(measure, 0.2, 0.05, low=0.001) <= 0.0025


def test_search_that_does_not_converge_fails():
    measure, _ = counted(lambda x: 1.0 if x >= 0.3 else -1.0)
    with pytest.raises(SearchError, match="no convergence to 1 ps in 4 Illinois steps"):
        search.boundary(measure, 0.0, 0.05, illinois_steps=4)
    assert search.boundary(measure, 0.0, 0.05) == pytest.approx(0.3, abs=search.TOLERANCE_NS)


def test_illinois_moves_the_end_that_stays():
    # plain regula falsi keeps the passing end of this convex measure and creeps up from below
    measure, calls = counted(lambda x: math.exp(8 * x) - math.exp(8 * 0.4))
    found = search.boundary(measure, 0.0, 0.1)
    assert 0.4 <= found <= 0.4 + search.TOLERANCE_NS
    assert len(calls) <= 14


# stimulus

def test_narrow_pulse_is_a_triangle():
    points = flop.pwl_points(0, [(1.0, 0.6), (1.2, 0.6)], 1.2)
    assert points[0] == (0.0, 0.0) and points[1] == (0.7, 0.0)
    assert points[2] == pytest.approx((1.1, 0.8))
    assert points[3] == pytest.approx((1.5, 0.0))


def test_wide_pulse_reaches_the_rail():
    points = flop.pwl_points(1, [(1.0, 0.2), (2.0, 0.2)], 1.2)
    flat = [value for point in points for value in point]
    assert flat == pytest.approx([0, 1.2, 0.9, 1.2, 1.1, 0, 1.9, 0, 2.1, 1.2])


def test_steady_pin_gets_two_points():
    assert flop.pwl_points(1, [], 1.2) == [(0.0, 1.2), (1.0, 1.2)]


@pytest.fixture
def cell(tmp_path):
    return char.Cell(CELL, root=project(tmp_path))


def test_setup_stimulus_starts_its_first_ramp_at_start(cell):
    test = flop.stimulus(flop.Flop(cell), "setup", 1, 0.3, 0.1, 0.05)
    (data, data_ramp), = test.edges["data"]
    (clock, clock_ramp), = test.edges["clock"]
    assert data - data_ramp / 2 == pytest.approx(char.START_NS)
    assert clock - data == pytest.approx(0.3) and test.related == clock
    assert (test.levels["data"], test.before, test.after) == (0, 0, 1)
    late = flop.stimulus(flop.Flop(cell), "setup", 1, -0.3, 0.1, 0.05)
    assert late.edges["clock"][0][0] - 0.025 == pytest.approx(char.START_NS)


def test_ample_hold_moves_data_after_the_reference_window(cell):
    ramp = 0.8
    test = flop.stimulus(flop.Flop(cell), "hold", 0, flop.ample("hold", ramp, ramp), ramp, ramp)
    data_start = test.edges["data"][0][0] - ramp / 2
    assert data_start > test.related + ramp / 2 + flop.REF_WINDOW_NS


def test_reset_pulse_is_checked_from_its_release(cell):
    test = flop.stimulus(flop.Flop(cell), "reset_pulse", 1, 0.4, 0.1, 0.1)
    assert test.check_from == pytest.approx(test.edges["reset"][1][0])
    assert (test.levels["clock"], test.before, test.after, test.reference) == (1, 1, None, 0)
    assert test.stored == (1, 1)


def test_flop_needs_its_storage_nodes(tmp_path):
    netlist = stand_in((char.ROOT / "cdl" / f"{CELL}.cdl").read_text()).replace(" sx2 ", " sy2 ")
    with pytest.raises(CharError, match="no net sx2 of the slave latch"):
        flop.Flop(char.Cell(CELL, root=project(tmp_path, netlist)))


def test_flop_needs_its_pins_in_the_ff_group(tmp_path):
    cells = (char.ROOT / "lib" / "cells.toml").read_text().replace('clear = "!RESET_B"', 'clear = "!RST"')
    with pytest.raises(CharError, match="must name its three inputs"):
        flop.Flop(char.Cell(CELL, root=project(tmp_path, cells=cells)))


# measures

def fake_session(answer):
    class Session:
        def __init__(self, deck, timeout=600):
            self.deck = deck

        def __enter__(self):
            return self

        def __exit__(self, *exception):
            pass

        def run(self, commands):
            return answer(commands)
    return Session


def reference_or(margin):
    """Answers the reference run with a crossing 0.3 ns after its related ramp starts."""
    def answer(commands):
        reference = next((line for line in commands if line.startswith("meas tran cross")), None)
        if reference:
            start = float(re.search(r"td=(\S+)n", reference).group(1))
            return {"initial": 0.0, "cross": (start + 0.3) * 1e-9}
        return margin(commands)
    return answer


def test_missing_measure_names_the_arc_and_the_point(cell, monkeypatch):
    monkeypatch.setattr(spice, "Session", fake_session(reference_or(lambda commands: {"initial": 0.0, "at": 1.2})))
    constraint = flop.Constraint(cell, TYPICAL, "setup", 1)
    with pytest.raises(CharError, match=r"setup_rising rise_constraint of D, case setup 1, at D 0\.0186 ns, "
                                        r"CLK 0\.0186 ns, typ_1p20V_25C, offset 0 ns: ngspice printed no worst"):
        constraint.run()


@pytest.mark.parametrize("initial, fails", [(0.12, False), (0.1201, True)])
def test_output_that_does_not_start_at_its_level_fails(cell, monkeypatch, initial, fails):
    monkeypatch.setattr(spice, "Session", fake_session(lambda commands: {"initial": initial}))
    constraint = flop.Constraint(cell, TYPICAL, "setup", 1)
    test = flop.stimulus(constraint.flop, "setup", 1, 0.1, 0.031, 0.031)
    with spice.Session("") as session:
        if fails:
            with pytest.raises(CharError, match="Q starts at 0.120 V, not at 0"):
                constraint.transient(session, test, 1.0, [], "setup")
        else:
            assert constraint.transient(session, test, 1.0, [], "setup") == {"initial": initial}


@pytest.mark.parametrize("worst, passes", [(0.12, True), (0.1201, False)])
def test_removal_margin_is_a_tenth_of_the_supply(cell, monkeypatch, worst, passes):
    monkeypatch.setattr(spice, "Session", fake_session(reference_or(
        lambda commands: {"initial": 0.0, "at": 0.0, "worst": worst})))
    constraint = flop.Constraint(cell, TYPICAL, "removal", None)
    with spice.Session("") as session:
        value = constraint.margin(session, 0.0, 0.031, 0.031, 0.3, "removal")
    assert (value >= 0) == passes


@pytest.mark.parametrize("level, after, passes", [(0.6, 1, True), (0.5999, 1, False), (0.6, 0, True),
                                                  (0.6001, 0, False)])
def test_pushout_margin_is_the_worst_level_past_half(cell, monkeypatch, level, after, passes):
    def margin(commands):
        assert any(f"meas tran worst {'min' if after else 'max'} v(Q)" in line for line in commands)
        return {"initial": 1.2 * (1 - after), "at": 1.2 * after, "worst": level}
    monkeypatch.setattr(spice, "Session", fake_session(reference_or(margin)))
    constraint = flop.Constraint(cell, TYPICAL, "setup", after)
    with spice.Session("") as session:
        value = constraint.margin(session, 0.2, 0.031, 0.031, 0.3, "setup")
    assert (value >= 0) == passes


def test_missing_measure_writes_no_liberty(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(char, "ROOT", project(tmp_path))
    monkeypatch.setattr(spice, "Session", fake_session(reference_or(lambda commands: {"initial": 0.0})))
    monkeypatch.setattr(spice, "run", lambda deck, keep=None: {})
    out = tmp_path / "out.lib"
    assert char.main(["--corner", TYPICAL, "--out", str(out), "--cells", CELL, "--jobs", "1"]) == 1
    assert not out.exists() and not out.with_suffix(".part").exists()
    assert re.search(r"ibdual\.char: ibdual_dfrbpq_1 setup_rising .* at D 0\.0186 ns, CLK 0\.0186 ns, .*"
                     r"ngspice printed no at", capsys.readouterr().err)


@pytest.mark.parametrize("level, fails", [(0.12, False), (0.1201, True)])
def test_leakage_in_the_wrong_state_fails(cell, monkeypatch, level, fails):
    monkeypatch.setattr(char, "ROOT", cell.netlist.parent.parent.parent)
    states = flop.leakage_states(flop.Flop(cell), cell.inputs)

    def solved(deck, keep=None):
        found = {f"leak_{index}": 1e-9 for index in range(len(states))}
        found.update({f"out_{index}": 1.2 * state["Q"] for index, state in enumerate(states)})
        found["out_0"] = level
        return found
    monkeypatch.setattr(spice, "run", solved)
    if fails:
        with pytest.raises(CharError, match=r"Q is 0\.120 V in state !CLK&!D&!RESET_B&!Q, not 0"):
            flop.run_leakage((CELL, TYPICAL))
    else:
        assert flop.run_leakage((CELL, TYPICAL))[0] == ("!CLK&!D&!RESET_B&!Q", pytest.approx(1000))


def test_leakage_states_hold_q_at_0_in_reset(cell):
    states = flop.leakage_states(flop.Flop(cell), cell.inputs)
    assert len(states) == 12
    assert all(state["Q"] == 0 for state in states if not state["RESET_B"])


# Liberty and Verilog

def test_widest_takes_the_larger_value_in_either_order():
    first, second = [0.1, 0.5, 0.2], [0.3, 0.4, 0.25]
    assert flop.widest([first, second]) == flop.widest([second, first]) == [0.3, 0.5, 0.25]


def synthetic(cell, window=10.0):
    """Job results of every kind, with values that tell the tables apart."""
    found = []
    # the pulse-width cases are wider at different slews
    widths = {0: [0.3, 0.01, 0.02], 1: [0.1, 0.2, 0.021]}
    for index, (kind, (_, _, _, tables)) in enumerate(flop.CONSTRAINTS.items()):
        for variant in tables:
            if kind in flop.GRIDS:
                base = index + (0.5 if variant else 0)
                found.append([[base + row / 10 + column / 100 for column in range(3)] for row in range(3)])
            else:
                found.append([index + value for value in widths[variant]])
    plans = flop.arc_plans(flop.Flop(cell))
    for slew in range(7):
        rows = []
        for load in range(7):
            rows.append({name: {"delay": slew + load / 10 + offset, "slew": 0.05 + offset, "supply": 1e-13,
                                "state": state}
                         for name, offset, state in (("clear", 0.001, "!CLK&D&!RESET_B&!Q"),
                                                     ("rise", 0.002, "CLK&D&RESET_B&Q"),
                                                     ("fall", 0.003, "CLK&!D&RESET_B&!Q"))})
        passive = {(copy, step): {"supply": 2e-14 * (step + 1), "input": 6e-15 * (step + 1),
                                  "state": "!CLK&!D&RESET_B&!Q"}
                   for copy in flop.PASSIVE_COPIES for step in range(len(plans[copy]["steps"]))}
        found.append({"rows": rows, "passive": passive, "window": window})
    found.append([(char.condition(state), 1000.0) for state in flop.leakage_states(flop.Flop(cell), cell.inputs)])
    return found


def test_flop_liberty_reads_back(cell):
    text = flop.assemble(cell, TYPICAL, synthetic(cell))
    assert liberty.read_ff(text, CELL) == {"clear": "!RESET_B", "clocked_on": "CLK", "next_state": "D"}
    groups = liberty.read_groups(text, CELL)
    clocked, cleared = groups["Q"]["timing"]
    assert (clocked["related"], clocked["type"]) == ("CLK", "rising_edge")
    assert clocked["cell_rise"][2][3] == pytest.approx(2.302) and clocked["cell_fall"][2][3] == pytest.approx(2.303)
    assert (cleared["related"], cleared["type"]) == ("RESET_B", "clear")
    assert sorted(key for key in cleared if "_" in key) == ["cell_fall", "fall_transition"]
    # 0.1 pC at 1.2 V, less 1 nW of leakage over 10 ns, less the load's CV2 where Q rises
    power = {entry["related"]: entry for entry in groups["Q"]["power"]}
    assert power["CLK"]["rise_power"][0][6] == pytest.approx(0.12 - 1e-5 - 0.3 * 1.44)
    assert power["CLK"]["fall_power"][0][6] == pytest.approx(0.12 - 1e-5)
    assert "rise_power" not in power["RESET_B"]
    setup, hold = groups["D"]["timing"]
    assert (setup["type"], hold["type"]) == ("setup_rising", "hold_rising")
    assert setup["rise_constraint"][1][2] == pytest.approx(0.62)
    assert setup["fall_constraint"][1][2] == pytest.approx(0.12)
    assert [entry["when"] for entry in groups["D"]["power"]] == ["!CLK", "CLK"]
    recovery, removal, reset = groups["RESET_B"]["timing"]
    assert [recovery["type"], removal["type"], reset["type"]] == ["recovery_rising", "removal_rising",
                                                                  "min_pulse_width"]
    assert list(recovery) == ["related", "type", "when", "rise_constraint"]
    width, = groups["CLK"]["timing"]
    # each slew takes the wider of the two data levels
    assert width["rise_constraint"] == [pytest.approx([4.3, 4.2, 4.021])]
    assert width["fall_constraint"] == [pytest.approx([5.3, 5.2, 5.021])]
    assert reset["fall_constraint"] == [pytest.approx([6.3, 6.2, 6.021])]
    assert liberty.read_tables(text, CELL).keys() == {("CLK", None), ("RESET_B", None)}


def test_flop_pin_capacitance_is_input_charge_over_swing(cell):
    text = flop.assemble(cell, TYPICAL, synthetic(cell))
    assert "      rise_capacitance : 0.005;\n      fall_capacitance : 0.01;" in text
    assert "      clock : true;" in text.split("pin (CLK)")[1].split("pin (D)")[0]


def test_sequential_header_has_the_constraint_templates():
    text = liberty.header("ibdual_x", 1.2, 25, "x", sequential=True)
    assert 'lu_table_template (constraint_3x3)' in text and 'index_2 ("0.0186, 0.51636, 2.5074");' in text
    assert "constraint_3x3" not in liberty.header("ibdual_x", 1.2, 25, "x")


def test_flop_verilog_specify_comes_from_the_tables(cell):
    text = flop.assemble(cell, TYPICAL, synthetic(cell))
    module = verilog.module(CELL, text)
    specify = re.search(r"^  specify\n(.*?)^  endspecify$", module, re.MULTILINE | re.DOTALL).group(1).splitlines()
    assert [line.strip() for line in specify] == [
        "(posedge CLK => (Q : D)) = (1.102, 1.103);",
        "(negedge RESET_B => (Q : 1'b0)) = (1.101, 1.101);",
        "$setuphold (posedge CLK, posedge D, 0.5, 1.5, notifier);",
        "$setuphold (posedge CLK, negedge D, 0, 1, notifier);",
        "$recrem (posedge RESET_B, posedge CLK, 2, 3, notifier);",
        "$width (posedge CLK, 4.3, 0, notifier);",
        "$width (negedge CLK, 5.3, 0, notifier);",
        "$width (negedge RESET_B, 6.3, 0, notifier);",
    ]
    assert module.index("primitive ibdual_dfrbpq_1_state") < module.index("`celldefine")
    assert "  ibdual_dfrbpq_1_state (Q, CLK, D, RESET_B, notifier);" in module


def test_flop_verilog_without_recovery_fails(cell):
    text = flop.assemble(cell, TYPICAL, synthetic(cell))
    recovery = (r'      timing \(\) \{\n        related_pin : "CLK";\n'
                r'        timing_type : recovery_rising;.*?\n      \}\n')
    text = re.sub(recovery, "", text, flags=re.DOTALL)
    with pytest.raises(CharError, match="0 recovery_rising groups of RESET_B to CLK"):
        verilog.module(CELL, text)


# ngspice

def test_session_keeps_the_circuit_between_transients(cell):
    constraint = flop.Constraint(cell, TYPICAL, "setup", 1)
    ramp = flop.ramp_of(liberty.CONSTRAINT_SLEWS[0])
    with spice.Session(constraint.deck()) as session:
        delay = constraint.reference(session, ramp, ramp, "setup")
        assert 0.05 < delay < 0.6
        assert constraint.margin(session, 1.0, ramp, ramp, delay, "setup") > 0
        assert constraint.margin(session, -0.2, ramp, ramp, delay, "setup") < 0


def test_session_reports_an_ngspice_error_and_leaves_a_failed_measure_out():
    with spice.Session("* divider\nv1 a 0 1\nr1 a 0 1k\n.end\n") as session:
        assert session.run(["op", "let level = v(a)", 'echo "RESULT level = $&level"']) == {"level": 1.0}
        assert session.run(["tran 1n 10n", "meas tran late when v(a)=2 rise=1", 'echo "RESULT late = $&late"']) == {}
        with pytest.raises(spice.SpiceError, match="no such device"):
            session.run(["alter @vnone[pwl] = [ 0 0 ]"])
