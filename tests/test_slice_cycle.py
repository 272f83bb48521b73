from pathlib import Path

import pytest

from ibdual.slice import SliceError, cycle

CASE = Path(__file__).resolve().parent / "cases" / "cycle_ibdual_slow.rpt"


def case(old=None, new=None, count=1):
    text = CASE.read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new, count)
    return text


def blocks(text, name):
    return cycle.path_blocks(cycle.section(text, name, "case"), "case")


def test_terms_of_a_path_against_a_hand_sum():
    path = cycle.read_path(blocks(case(), "voter path")[0], "case")
    terms = path["terms"]
    # launch latency and arcs as printed, wires summed by hand: 0.000663 + 0.001621 + 0.000540 + 0.000104
    assert terms["launch"] == pytest.approx(0.799338, abs=1e-9)
    assert terms["clock_to_q"] == pytest.approx(0.304797, abs=1e-9)
    assert terms["maj3"] == pytest.approx(0.224008, abs=1e-9)
    assert terms["mux"] == pytest.approx(0.242390, abs=1e-9)
    assert terms["sv"] == pytest.approx(0.223374, abs=1e-9)
    assert terms["wire"] == pytest.approx(0.002928, abs=1e-9)
    assert terms["setup"] == pytest.approx(0.186673, abs=1e-9)
    assert terms["w_set"] == pytest.approx(1.0, abs=1e-9)
    # capture 5.728845 - 5.0, less the launch, no common clock path between clk_b and clk_a
    assert terms["skew"] == pytest.approx(0.728845 - 0.799338, abs=1e-9)
    # 5.0 less the reported slack of 2.745336
    cycle_time = sum(terms[key] for key in cycle.TERMS if key != "skew") - terms["skew"]
    assert cycle_time == pytest.approx(2.254664, abs=2e-6)
    assert cycle.check_sums(path) == []
    assert path["start"] == path["end"] == "slice[3].copy_c$_DFF_PN0_"
    assert path["clocks"] == ("clk_b", "clk_a")


def test_a_term_off_by_just_over_a_picosecond_fails():
    passing = case("   0.242390    1.572818 v _27_/X", "   0.243290    1.572818 v _27_/X")
    failing = case("   0.242390    1.572818 v _27_/X", "   0.243401    1.572818 v _27_/X")
    assert cycle.check_sums(cycle.read_path(blocks(passing, "voter path")[0], "case")) == []
    errors = cycle.check_sums(cycle.read_path(blocks(failing, "voter path")[0], "case"))
    assert errors and "arrival" in errors[0]


def test_worst_path_is_the_least_slack_in_either_order():
    found = blocks(case(), "worst path")
    for order in (found, found[::-1]):
        assert cycle.worst_path(order, "case")["terms"]["slack"] == pytest.approx(2.733410)
    lowered = case("               2.745336   slack (MET)", "               2.700000   slack (MET)", 4)
    for order in (blocks(lowered, "worst path"), blocks(lowered, "worst path")[::-1]):
        assert cycle.worst_path(order, "case")["terms"]["slack"] == pytest.approx(2.7)


def test_whole_report():
    found = cycle.read_report(case(), "case")
    assert found["t_min"] == pytest.approx(5.0 - 2.733410)
    assert found["voter"]["terms"]["sv"] > 0
    assert 0.2 < found["lag"] < 0.25


def test_copy_c_lag_by_hand():
    assert cycle.copy_c_lag({"a": [0.5, 0.6], "b": [0.7], "c": [0.9, 0.8]}) == pytest.approx(0.85 - 0.6)
    assert cycle.copy_c_lag({"a": [0.9], "b": [0.8], "c": [0.5, 0.6]}) == pytest.approx(0.55 - 0.85)


def test_report_cut_short_fails():
    with pytest.raises(SliceError, match="stops before its end"):
        cycle.read_report(case("CYCLE end", ""), "case")


def test_report_without_voter_path_fails():
    with pytest.raises(SliceError, match="no voter path section"):
        cycle.read_report(case("CYCLE voter path", "CYCLE something else"), "case")


def test_path_without_required_time_fails():
    text = "\n".join(line for line in case().splitlines() if "data required time" not in line)
    with pytest.raises(SliceError, match="no arrival or required time"):
        cycle.read_path(blocks(text, "voter path")[0], "case")


def test_garbled_path_line_fails():
    with pytest.raises(SliceError, match="unread path line"):
        cycle.read_path(blocks(case("   0.224008    1.328807 v", "   0.22x008    1.328807 v"), "voter path")[0], "case")


def test_voter_path_not_through_a_self_voter_fails():
    text = case().replace("data_vote.vote", "other_vote.vote")
    with pytest.raises(SliceError, match="no reported path passes"):
        cycle.read_report(text, "case")


def test_flip_flop_of_no_copy_fails():
    text = case("LATENCY slice[0].copy_a$_DFF_PN0_/CLK", "LATENCY stray$_DFF_PN0_/CLK")
    with pytest.raises(SliceError, match="stray.* is a flip-flop of no copy"):
        cycle.read_report(text, "case")


def test_no_flip_flop_of_copy_c_fails():
    text = "\n".join(line for line in case().splitlines() if not line.startswith("LATENCY slice[") or "copy_c" not in line)
    with pytest.raises(SliceError, match="copy C"):
        cycle.read_report(text + "\n", "case")


def test_missing_report_fails(tmp_path):
    with pytest.raises(SliceError, match="missing"):
        cycle.measure("ibdual", root=tmp_path)


def test_run_without_signoff_database_fails(tmp_path):
    with pytest.raises(SliceError, match="final.odb: missing; run signoff on dmr_reg16-kit first"):
        cycle.run("kit", "slow_1p08V_125C", root=tmp_path)
