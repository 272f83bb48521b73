import json
import os
from pathlib import Path

import pytest

from ibdual import slice as slice_
from ibdual.block import lef_sizes
from ibdual.slice import cells, compare, copies, flow, paths
from ibdual.slice import SliceError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT_RUN = ROOT / "build" / "dmr_reg16-kit" / "results" / "ihp-sg13g2" / "dmr_reg16_kit" / "base"
IBDUAL_RUN = ROOT / "build" / "dmr_reg16-ibdual" / "results" / "ihp-sg13g2" / "dmr_reg16_ibdual" / "base"

LIBERTY = """library (probe) {
  cell (probe_buf_1) {
    area : 5.4432;
    pin (A) { direction : input; }
    pin (X) { direction : output; function : "A"; }
  }
  cell (probe_nand2_1) {
    area : 7.2576;
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) { direction : output; function : "!(A&B)"; }
  }
  cell (probe_dff_1) {
    area : 47.1744;
    ff (IQ, IQN) { next_state : "D"; clocked_on : "CLK"; }
    pin (D) { direction : input; }
    pin (CLK) { direction : input; clock : true; }
    pin (Q) { direction : output; function : "IQ"; }
  }
}
"""


def kit_voters(bits=slice_.BITS):
    names = {}
    voters = ["clock_vote", "reset_vote"] + [f"slice[{bit}].{voter}" for bit in range(bits)
                                              for voter in ("data_vote", "vote_a", "vote_b")]
    for voter in voters:
        names[f"{voter}.{'feedback' if voter.endswith(('_vote', 'data_vote')) else 'either'}"] = "sg13g2_o21ai_1"
        names[f"{voter}.{'match' if voter.endswith(('_vote', 'data_vote')) else 'both'}"] = "sg13g2_nand2_1"
        names[f"{voter}.out"] = "sg13g2_nand2_1"
    return names


def placed(names):
    return {name: {"name": name, "master": master, "x": 0, "y": 0} for name, master in names.items()}


def report(path, figures):
    path.write_text(json.dumps({"verdict": "OPEN", "figures": figures}))
    return path


def figures(setup, hold):
    found = {}
    for corner, value in setup.items():
        found[f"setup_slack_func_{corner}_ns"] = value
    for corner, value in hold.items():
        found[f"hold_slack_func_{corner}_ns"] = value
    return found


SETUP = {"slow_1p08V_125C": 0.04, "typ_1p20V_25C": 0.6, "fast_1p32V_m40C": 1.0}
HOLD = {"slow_1p08V_125C": 0.3, "typ_1p20V_25C": 0.16, "fast_1p32V_m40C": 0.18}


# variants

def test_variant_names():
    assert slice_.variant_name("kit") == "kit"
    assert slice_.variant_name("ibdual") == "ibdual"
    with pytest.raises(SliceError, match="must be kit or ibdual"):
        slice_.variant_name("hardened")


# voters kept as mapped

def test_kit_voters_pass():
    voters = kit_voters()
    assert flow.check_voters("kit", voters, placed(voters)) == []


def test_voter_removed_after_synthesis():
    voters = kit_voters()
    final = placed(voters)
    del final["slice[3].vote_b.out"]
    assert flow.check_voters("kit", voters, final) == ["slice[3].vote_b.out: removed after synthesis"]


def test_voter_resized_after_synthesis():
    voters = kit_voters()
    final = placed(voters)
    final["clock_vote.out"]["master"] = "sg13g2_nand2_2"
    assert flow.check_voters("kit", voters, final) == [
        "clock_vote.out: sg13g2_nand2_1 after synthesis, sg13g2_nand2_2 in the final layout"]


def test_voter_missing_from_synthesis():
    voters = kit_voters()
    del voters["slice[15].data_vote.match"]
    errors = flow.check_voters("kit", voters, placed(kit_voters()))
    assert "the kit mapping gives" in errors[0]
    assert errors[-1] == "slice[15].data_vote.match: a voter cell that synthesis did not make"


def test_one_voter_more_than_the_mapping():
    voters = kit_voters()
    voters["slice[16].vote_a.out"] = "sg13g2_nand2_1"
    assert "the kit mapping gives" in flow.check_voters("kit", voters, placed(voters))[0]


def test_ibdual_counts():
    voters = {f"slice[{bit}].{voter}.vote": master for bit in range(16)
              for voter, master in (("vote_a", "ibdual_maj3_1"), ("vote_b", "ibdual_maj3_1"), ("data_vote", "ibdual_sv_1"))}
    voters.update({"clock_vote.vote": "ibdual_sv_1", "reset_vote.vote": "ibdual_sv_1"})
    assert flow.check_voters("ibdual", voters, placed(voters)) == []
    voters["reset_vote.vote"] = "ibdual_maj3_1"
    assert flow.check_voters("ibdual", voters, placed(voters))


def test_netlist_instances_reads_escaped_names():
    text = "module top ();\n  sg13g2_nand2_1 \\slice[0].vote_a.out  (.A(a), .B(b), .Y(y));\n  sg13g2_buf_1 _1_ (.A(a), .X(x));\nendmodule\n"
    assert slice_.netlist_instances(text, "probe") == {"slice[0].vote_a.out": "sg13g2_nand2_1", "_1_": "sg13g2_buf_1"}


def test_garbled_netlist_fails():
    with pytest.raises(SliceError, match="not a Verilog netlist"):
        slice_.netlist_instances("sg13g2_nand2_1 u1 (.A(a));", "probe")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(SliceError, match="missing"):
        flow.check("kit", tmp_path / "none.v", tmp_path / "none.def", [], tmp_path / "none.txt")


# areas

def test_liberty_buffers_and_areas(tmp_path):
    path = tmp_path / "probe.lib"
    path.write_text(LIBERTY)
    cells = compare.liberty_cells([path])
    assert cells == {"probe_buf_1": (5.4432, True), "probe_nand2_1": (7.2576, False), "probe_dff_1": (47.1744, False)}


def test_liberty_without_cells_or_area_fails(tmp_path):
    path = tmp_path / "probe.lib"
    path.write_text("library (probe) { }\n")
    with pytest.raises(SliceError, match="no cell"):
        compare.liberty_cells([path])
    path.write_text(LIBERTY.replace("area : 7.2576;", ""))
    with pytest.raises(SliceError, match="probe_nand2_1 has no area"):
        compare.liberty_cells([path])
    with pytest.raises(SliceError, match="missing"):
        compare.liberty_cells([tmp_path / "none.lib"])


def test_areas_by_kind():
    cells = {"probe_buf_1": (5.0, True), "probe_nand2_1": (7.0, False), "probe_dff_1": (47.0, False)}
    final = placed({"clock_vote.out": "probe_nand2_1", "slice[0].copy_a": "probe_dff_1", "clkbuf_1": "probe_buf_1",
                    "FILLER_1": "sg13g2_fill_2", "FILLER_2": "ibdual_fill_1"})
    totals, masters = compare.areas(final, cells)
    assert totals == {"voters": 7.0, "buffers": 5.0, "slice": 59.0}
    assert "sg13g2_fill_2" not in masters


def test_area_of_a_cell_without_liberty_fails():
    with pytest.raises(SliceError, match="has no Liberty area"):
        compare.areas(placed({"u1": "probe_or2_1"}), {})


# slacks

def test_slacks_per_corner(tmp_path):
    found = compare.slacks(report(tmp_path / "report.json", figures(SETUP, HOLD)))
    assert found["slow_1p08V_125C"] == (0.04, 0.3)
    assert compare.worst(found) == (0.04, 0.16)


@pytest.mark.parametrize("order", [slice_.CORNERS, tuple(reversed(slice_.CORNERS))])
def test_worst_slack_whichever_corner_comes_first(order):
    setup = {corner: value for corner, value in zip(order, (-0.2, 0.1, 0.3))}
    hold = {corner: value for corner, value in zip(order, (0.5, 0.05, -0.01))}
    found = {corner: (setup[corner], hold[corner]) for corner in order}
    assert compare.worst(found) == (-0.2, -0.01)


def test_worst_of_two_modes(tmp_path):
    values = figures(SETUP, HOLD)
    values["setup_slack_scan_slow_1p08V_125C_ns"] = -0.1
    assert compare.slacks(report(tmp_path / "report.json", values))["slow_1p08V_125C"][0] == -0.1


def test_report_faults(tmp_path):
    with pytest.raises(SliceError, match="missing"):
        compare.slacks(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"figures": ')
    with pytest.raises(SliceError, match="not a signoff report"):
        compare.slacks(garbled)
    with pytest.raises(SliceError, match="has no figures"):
        compare.slacks(report(tmp_path / "empty.json", None))
    partial = dict(figures(SETUP, HOLD))
    del partial["hold_slack_func_fast_1p32V_m40C_ns"]
    with pytest.raises(SliceError, match="no hold slack at fast_1p32V_m40C"):
        compare.slacks(report(tmp_path / "partial.json", partial))
    words = dict(figures(SETUP, HOLD), setup_slack_func_typ_1p20V_25C_ns="n/a")
    with pytest.raises(SliceError, match="not a number"):
        compare.slacks(report(tmp_path / "words.json", words))


def test_variant_missing_from_the_pair():
    with pytest.raises(SliceError, match="the kit variant is missing"):
        compare.compare({"ibdual": {}})
    with pytest.raises(SliceError, match="the ibdual variant is missing"):
        compare.compare({"kit": {}})


# voter path

def test_voter_path_of_the_kit_case():
    # tests/cases/voter_path_kit.rpt holds the clk_a and clk_b paths of bit 5;
    # the delays are the arrival differences across each voter's gates
    path = paths.voter_path((CASES / "voter_path_kit.rpt").read_text(), "kit")
    assert path["slack"] == 2.7878
    assert path["maj3"] == pytest.approx(1.2504 - 0.9022, abs=1e-4)
    assert path["sv"] == pytest.approx(1.8036 - 1.5202, abs=1e-4)


def test_voter_path_picks_the_worse_path_in_either_order():
    text = (CASES / "voter_path_kit.rpt").read_text()
    blocks = text.split("Startpoint:")[1:]
    assert paths.voter_path("Startpoint:" + "Startpoint:".join(reversed(blocks)), "kit")["slack"] == 2.7878
    assert paths.voter_path("Startpoint:" + blocks[0], "kit")["slack"] == 2.7974


def test_voter_path_faults():
    text = (CASES / "voter_path_kit.rpt").read_text()
    with pytest.raises(SliceError, match="no path"):
        paths.voter_path("", "kit")
    with pytest.raises(SliceError, match="no slack line"):
        paths.voter_path(text.replace("slack (MET)", ""), "kit")
    with pytest.raises(SliceError, match="does not pass a maj3 voter of bit 4"):
        paths.voter_path(text, "kit", bit=4)
    with pytest.raises(SliceError, match="not at its output"):
        paths.voter_path(text, "ibdual")


# loop cuts

def test_disabled_edges_parse():
    text = ("clock_vote.feedback B1 Y constraint, loop\n"
            "clock_vote.feedback B1 Y when: !A1*A2 constraint, loop\n"
            "slice[0].copy_a$_DFF_PN0_ RESET_B Q timing_enable_preset_clear_arcs\n")
    assert paths.disabled_edges(text) == {("clock_vote.feedback", "B1", "Y"): {"constraint", "loop"}}
    with pytest.raises(SliceError, match="unread line"):
        paths.disabled_edges("clock_vote.feedback B1\n")
    with pytest.raises(SliceError, match="disabled for constant"):
        paths.disabled_edges("u1 A Y constant\n")


def test_loop_cut_at_the_wrong_gate():
    found = {("clock_vote.feedback", "B1", "Y"): {"constraint"}, ("clock_vote.out", "A", "Y"): {"loop"}}
    errors = paths.check_loop_cuts(found)
    assert "clock_vote.out A Y: loop, not a self-voter's feedback arc" in errors
    assert "clock_vote.feedback B1 Y: not cut by the timer" in errors
    assert "reset_vote.feedback B1 Y: not disabled by the SDC" in errors


def test_kit_loops_cut_at_the_feedback_arcs():
    # on the kit variant's final database, with the SDC as signoff reads it
    found = paths.run_loop_cuts(ROOT / "build" / "dmr_reg16-kit" / "dmr_reg16.odb")
    assert len(found) == 18
    assert paths.check_loop_cuts(found) == []


def test_reach_of_each_self_voter():
    reach = {bit: [f"slice[{bit}].copy_c$_DFF_PN0_/D"] for bit in range(16)}
    assert paths.check_reach(reach) == []
    reach[7] = ["slice[7].copy_a$_DFF_PN0_/D"]
    del reach[12]
    assert paths.check_reach(reach) == [
        "bit 12: no data self-voter",
        "bit 7: the self-voter's o21ai reaches slice[7].copy_a$_DFF_PN0_/D, not copy C's D"]
    reach[7] = ["slice[8].copy_c$_DFF_PN0_/D"]
    assert "bit 7" in paths.check_reach(reach)[1]


def test_kit_self_voters_reach_copy_c():
    reach = paths.feedback_reach(ROOT / "build" / "dmr_reg16-kit" / "dmr_reg16.odb")
    assert sorted(reach) == list(range(16))
    assert paths.check_reach(reach) == []


# the routed slices

@pytest.mark.parametrize("variant", slice_.VARIANTS)
def test_routed_slice_keeps_its_voters(variant):
    run = KIT_RUN if variant == "kit" else IBDUAL_RUN
    lefs = [slice_.expand(slice_.KIT_LEF)] + sorted((ROOT / "lef").glob("ibdual_*_?.lef"))
    copies_path = ROOT / "build" / f"dmr_reg16-{variant}" / "copies.txt"
    assert flow.check(variant, run / "1_2_yosys.v", run / "6_final.def", lefs, copies_path) == []


@pytest.mark.parametrize("variant", slice_.VARIANTS)
def test_slice_area_against_lef_sizes(variant):
    # Each kit cell's Liberty area is its LEF width times 3.78 um, and each
    # ibdual cell's its width times 5.04 um, so the whole slice's Liberty area
    # must equal the sum of the placed LEF outlines, fill excluded.
    run = KIT_RUN if variant == "kit" else IBDUAL_RUN
    final = slice_.def_instances((run / "6_final.def").read_text(), "6_final.def")
    libs = [slice_.expand(path.format(corner="typ_1p20V_25C")) for path in (slice_.KIT_LIB, slice_.IBDUAL_LIB)]
    totals, _ = compare.areas(final, compare.liberty_cells(libs))
    lefs = [slice_.expand(slice_.KIT_LEF)] + sorted((ROOT / "lef").glob("ibdual_*_?.lef"))
    by_hand = 0.0
    sizes = lef_sizes(lefs)
    for component in final.values():
        if not slice_.FILL.match(component["master"]):
            width, height = sizes[component["master"]]
            by_hand += width * height
    assert totals["slice"] == pytest.approx(by_hand, rel=1e-6)


# voter cells against the RTL's voter modules

MAPPING = (ROOT / "rtl" / "dmr_voters_ibdual.v").read_text()
TYPICAL = (ROOT / "lib" / "ibdual_typ_1p20V_25C.lib").read_text()


@pytest.fixture(scope="module")
def rtl_states():
    return cells.rtl_states(ROOT / "rtl" / "dmr_reg16.v")


def test_rtl_self_voter_holds_while_inputs_differ(rtl_states):
    assert rtl_states["dmr_selfvoter"] == {(0, 0, 0), (1, 1, 1), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1)}
    assert len(rtl_states["dmr_maj3"]) == 8


def test_ibdual_cells_match_the_rtl(rtl_states):
    assert cells.check_voter_cells(rtl_states, MAPPING, TYPICAL) == []


def test_statetable_that_drops_its_hold(rtl_states):
    library = TYPICAL.replace("L H : - : N", "L H : - : L")
    assert cells.check_voter_cells(rtl_states, MAPPING, library) == [
        "dmr_selfvoter: ibdual_sv_1 differs from the RTL at (0, 1, 1) (a, b, z)"]


def test_majority_function_that_ignores_a_pair(rtl_states):
    library = TYPICAL.replace('"A&B | B&C | C&A"', '"A&B | B&C"')
    assert cells.check_voter_cells(rtl_states, MAPPING, library) == [
        "dmr_maj3: ibdual_maj3_1 differs from the RTL at (1, 0, 1, 0), (1, 0, 1, 1) (a, b, c, z)"]


def test_mapping_faults(rtl_states):
    unconnected = MAPPING.replace(".C(c), ", "")
    assert cells.check_voter_cells(rtl_states, unconnected, TYPICAL) == [
        "dmr_maj3: ibdual_maj3_1 is connected to ['a', 'b', 'z']"]
    with pytest.raises(SliceError, match="no module dmr_selfvoter"):
        cells.check_voter_cells(rtl_states, MAPPING.split("module dmr_selfvoter")[0], TYPICAL)
    with pytest.raises(SliceError, match="no cell ibdual_sv_1"):
        cells.check_voter_cells(rtl_states, MAPPING, TYPICAL.replace("cell (ibdual_sv_1)", "cell (other)"))
    with pytest.raises(SliceError, match="unread statetable row"):
        cells.check_voter_cells(rtl_states, MAPPING, TYPICAL.replace("H H : - : H", "H H : H"))


# hand calculation of the voter arcs

@pytest.fixture(scope="module")
def slow_libraries():
    return [slice_.expand(path.format(corner=slice_.SLOW)).read_text() for path in (slice_.KIT_LIB, slice_.IBDUAL_LIB)]


def kit_block():
    return paths.voter_path((CASES / "voter_path_kit.rpt").read_text(), "kit")["block"]


def test_hand_delays_of_the_kit_case(slow_libraries):
    found = paths.hand_delays(kit_block(), "kit", slow_libraries)
    assert [pin for pin, _, _ in found] == ["slice[5].vote_a.either/Y", "slice[5].vote_a.out/Y",
                                           "slice[5].data_vote.feedback/Y", "slice[5].data_vote.out/Y"]
    assert paths.check_hand_delays(found) == []


def test_hand_delays_catch_a_swapped_edge(slow_libraries):
    block = kit_block().replace(" v slice[5]", " X slice[5]").replace(" ^ slice[5]", " v slice[5]").replace(
        " X slice[5]", " ^ slice[5]")
    assert len(paths.check_hand_delays(paths.hand_delays(block, "kit", slow_libraries))) == 4


def test_hand_delay_limits():
    assert paths.check_hand_delays([("u1/Y", 0.1049, 0.1)]) == []
    assert paths.check_hand_delays([("u1/Y", 0.1051, 0.1)]) == ["u1/Y: 0.1051 ns on the path, 0.1000 ns from the Liberty tables"]
    assert paths.check_hand_delays([("u1/Y", 0.0949, 0.1)])
    assert paths.check_hand_delays([("u1/Y", 0.2, 0.1)])
    assert paths.check_hand_delays([]) == ["no voter arc on the path"]


def test_hand_delays_need_the_cell(slow_libraries):
    with pytest.raises(SliceError, match="in no Liberty given"):
        paths.hand_delays(kit_block(), "kit", slow_libraries[1:])


def test_table_interpolation_by_hand():
    table = ("(probe)", 'values ("0.1, 0.3", "0.2, 0.6");')
    templates = {"probe": [[0.0, 1.0], [0.0, 2.0]]}
    assert paths.table_value(table, templates, 0.5, 1.0) == pytest.approx(0.3)
    assert paths.table_value(table, templates, 2.0, 0.0) == pytest.approx(0.3)
    with pytest.raises(SliceError, match="does not fill its grid"):
        paths.table_value(("(probe)", 'values ("0.1, 0.3", "0.2");'), templates, 0.5, 1.0)
    with pytest.raises(SliceError, match="no template other"):
        paths.table_value(("(other)", 'values ("0.1");'), templates, 0.5, 1.0)


def test_write_needs_its_marker(tmp_path):
    page = tmp_path / "slice.rst"
    page.write_text("The register slice\n")
    with pytest.raises(SliceError, match="no line"):
        compare.write(page, "generated\n")
    page.write_text("The register slice\n\n" + compare.MARKER + "\nold figures\n")
    compare.write(page, compare.MARKER + "\nnew figures\n")
    assert page.read_text() == "The register slice\n\n" + compare.MARKER + "\nnew figures\n"


def test_tap_cell_in_the_slice_fails(tmp_path):
    run = KIT_RUN
    def_text = (run / "6_final.def").read_text()
    tapped = def_text.replace("- clk_a_port sg13g2_buf_4", "- clk_a_port ibdual_tap_1", 1)
    assert tapped != def_text
    (tmp_path / "6_final.def").write_text(tapped)
    errors = flow.check("kit", run / "1_2_yosys.v", tmp_path / "6_final.def", [slice_.expand(slice_.KIT_LEF)],
                        ROOT / "build" / "dmr_reg16-kit" / "copies.txt")
    assert errors == ["clk_a_port: a tap cell in the slice"]


def test_power_figure(tmp_path):
    assert compare.power(report(tmp_path / "report.json", {"power_mw": 1.1676})) == 1.1676
    with pytest.raises(SliceError, match="no power_mw"):
        compare.power(report(tmp_path / "none.json", {"setup_slack_ns": 0.1}))
    with pytest.raises(SliceError, match="no power_mw"):
        compare.power(report(tmp_path / "words.json", {"power_mw": "high"}))


# copy rule

SLICE_LEFS = [slice_.KIT_LEF, "lef/ibdual_maj3_1.lef", "lef/ibdual_sv_1.lef", "lef/ibdual_fill_1.lef"]
COPIES_CASE = {
    "clk_a_port": "A", "clk_b_port": "B", "clock_vote.vote": "C", "clk_c_root": "C",
    "clkbuf_0_clk_c_root_out": "C", "slice[0].copy_a$_DFF_PN0_": "A", "slice[0].copy_b$_DFF_PN0_": "B",
    "slice[0].copy_c$_DFF_PN0_": "C", "slice[0].vote_a.vote": "A", "slice[0].vote_b.vote": "B",
    "rebuffer1": "C", "_06_": "A", "input1": "B", "hold1": "B", "hold2": "B", "slice[0].data_vote.vote": "C",
    "output1": "B", "ANTENNA_1": "C",
}


def slice_lefs():
    return [slice_.expand(path) for path in SLICE_LEFS]


def copies_case(old=None, new=None):
    text = (CASES / "copies_netlist.v").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    return text


def test_copy_rule_on_one_instance_of_each_kind():
    assert copies.assign(copies_case(), slice_lefs(), "case") == COPIES_CASE


def test_fill_cells_belong_to_no_copy():
    text = copies_case("endmodule", "  ibdual_fill_1 FILLER_0 ();\nendmodule")
    assert "FILLER_0" not in copies.assign(text, slice_lefs(), "case")


def test_cell_with_no_input_has_no_copy():
    text = copies_case("endmodule", "  sg13g2_tiehi tie1 (.L_HI(net9));\nendmodule")
    with pytest.raises(SliceError, match=r"tie1 \(sg13g2_tiehi\): no rule gives its copy, no input net"):
        copies.assign(text, slice_lefs(), "case")


def test_cell_reading_two_copies_has_no_copy():
    for order in ("(.A(d_a[1]), .B(d_b[0]), .Y(net8))", "(.A(d_b[0]), .B(d_a[1]), .Y(net8))"):
        text = copies_case("endmodule", f"  sg13g2_nand2_1 mixed {order};\nendmodule")
        with pytest.raises(SliceError, match="mixed .*inputs from copies A and B"):
            copies.assign(text, slice_lefs(), "case")


def test_input_port_of_no_copy():
    text = copies_case("input we_a;", "input we_a;\n  input scan_in;").replace(".S(we_a)", ".S(scan_in)")
    with pytest.raises(SliceError, match="input port scan_in belongs to no copy"):
        copies.assign(text, slice_lefs(), "case")


def test_master_with_no_lef():
    with pytest.raises(SliceError, match="clk_a_port is a sg13g2_buf_4, which no LEF given describes"):
        copies.assign(copies_case(), slice_lefs()[1:], "case")


def test_garbled_connection():
    text = copies_case(".A(d_b[1]), .X(net1)", ".A({d_b[1], d_b[0]}), .X(net1)")
    with pytest.raises(SliceError, match="unread connections of input1"):
        copies.assign(text, slice_lefs(), "case")


def test_netlist_of_no_module():
    with pytest.raises(SliceError, match="not a flat Verilog netlist"):
        copies.assign("sg13g2_buf_1 input1 (.A(a), .X(b));\n", slice_lefs(), "case")


def test_missing_netlist_fails(tmp_path):
    assert copies.main(["--netlist", str(tmp_path / "none.v"), "--lef", *map(str, slice_lefs()),
                        "--out", str(tmp_path / "copies.txt")]) == 1
    assert not (tmp_path / "copies.txt").exists()


# copy bands

BAND_COPIES = {"slice[0].copy_a": "A", "clock_vote.out": "C", "slice[0].copy_b": "B"}
BAND_SIZES = {"sg13g2_inv_1": (1.44, 3.78), "sg13g2_fill_2": (0.96, 3.78)}


def bands_case(old=None, new=None):
    text = (CASES / "bands.def").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    return text


def test_bands_by_hand():
    # 100 sites of 0.48 um: (100 - 2 * 5) // 3 = 30 sites a band, strips of 5
    rows = [{"name": "ROW_0", "site": "CoreSite", "x": 0, "y": 0, "count": 100, "step": 480}]
    assert flow.row_bands(rows) == {"A": (0, 14400), "C": (16800, 31200), "B": (33600, 48000)}
    shorter = rows + [{"name": "ROW_1", "site": "CoreSite", "x": 480, "y": 3780, "count": 50, "step": 480}]
    assert flow.row_bands(shorter[::-1]) == flow.row_bands(shorter) == flow.row_bands(rows)


def test_cells_at_the_edges_of_their_bands_pass():
    assert flow.check_bands(bands_case(), BAND_COPIES, BAND_SIZES) == []


def test_cell_one_site_past_its_band_fails():
    text = bands_case("copy_a sg13g2_inv_1 + PLACED ( 12960 0 )", "copy_a sg13g2_inv_1 + PLACED ( 13440 0 )")
    errors = flow.check_bands(text, BAND_COPIES, BAND_SIZES)
    assert errors == ["slice[0].copy_a: copy A, placed from 13.44 to 14.88 um, outside its band from 0.00 to 14.40 um"]
    text = bands_case("clock_vote.out sg13g2_inv_1 + PLACED ( 16800 0 )", "clock_vote.out sg13g2_inv_1 + PLACED ( 16320 0 )")
    assert len(flow.check_bands(text, BAND_COPIES, BAND_SIZES)) == 1


def test_cell_in_another_copys_band_fails():
    errors = flow.check_bands(bands_case(), {**BAND_COPIES, "clock_vote.out": "B"}, BAND_SIZES)
    assert errors and "clock_vote.out: copy B" in errors[0]


def test_cell_with_no_copy_fails():
    copies_found = {name: copy for name, copy in BAND_COPIES.items() if name != "clock_vote.out"}
    assert flow.check_bands(bands_case(), copies_found, BAND_SIZES) == ["clock_vote.out: no copy"]


def test_listed_cell_missing_from_the_def_fails():
    errors = flow.check_bands(bands_case(), {**BAND_COPIES, "gone": "A"}, BAND_SIZES)
    assert errors == ["gone: copy A in the listing, but not in the DEF"]


def test_copy_listing(tmp_path):
    path = tmp_path / "copies.txt"
    copies.write(BAND_COPIES, path)
    assert flow.read_copies(path) == BAND_COPIES
    path.write_text("slice[0].copy_a D\n")
    with pytest.raises(SliceError, match="unread line"):
        flow.read_copies(path)
    path.write_text("")
    with pytest.raises(SliceError, match="no instance"):
        flow.read_copies(path)
    with pytest.raises(SliceError, match="missing"):
        flow.read_copies(tmp_path / "none.txt")


def test_band_utilisation_by_hand():
    heights = {"CoreSite": 3.78}
    found = flow.utilisation(bands_case(), BAND_COPIES, BAND_SIZES, heights)
    # one 1.44 um by 3.78 um inverter in each 14.40 um band of two rows
    assert found["A"] == pytest.approx((1.44 * 3.78, 14.40 * 7.56))
    assert found["core"] == pytest.approx((3 * 1.44 * 3.78, 48.0 * 7.56))


# spacing report

SPACING_REPORT = """A-B  52.800 um  slice\\[14\\].copy_a$_DFF_PN0_ (sg13g2_dfrbpq_1)  fanout17 (sg13g2_buf_1)
B-C  2.400 um  fanout13 (sg13g2_buf_1)  slice\\[5\\].copy_c$_DFF_PN0_ (sg13g2_dfrbpq_1)
C-A  4.320 um  fanout11 (sg13g2_buf_1)  slice\\[8\\].vote_a.either (sg13g2_o21ai_1)
least  2.400 um  B-C
redundant_node_space  2.000 um  pass
"""


def test_spacing_report(tmp_path):
    path = tmp_path / "spacing.rpt"
    path.write_text(SPACING_REPORT)
    found = compare.spacing(path)
    assert found["B-C"] == (2.4, "fanout13", "sg13g2_buf_1", "slice[5].copy_c$_DFF_PN0_", "sg13g2_dfrbpq_1")
    assert found["A-B"][0] == 52.8 and found["C-A"][3] == "slice[8].vote_a.either"


def test_spacing_report_without_a_pair_fails(tmp_path):
    path = tmp_path / "spacing.rpt"
    path.write_text(SPACING_REPORT.replace("C-A  4.320", "X-Y  4.320"))
    with pytest.raises(SliceError, match="no figure for C-A"):
        compare.spacing(path)


def test_garbled_spacing_report_fails(tmp_path):
    path = tmp_path / "spacing.rpt"
    path.write_text(SPACING_REPORT.replace("52.800 um", "52.8OO um"))
    with pytest.raises(SliceError, match="unread line"):
        compare.spacing(path)
    with pytest.raises(SliceError, match="missing"):
        compare.spacing(tmp_path / "none.rpt")
