from pathlib import Path

import pytest

from ibdual import handcheck
from ibdual.handcheck import CheckError

CASES = Path(__file__).parent / "cases"
CELL = "ibdual_dfrbpq_1"


@pytest.fixture
def lib_text():
    return (CASES / "flop_constraints.lib").read_text()


def test_constraint_reads_first_value(lib_text):
    assert handcheck.constraint(lib_text, CELL, "D", "setup_rising", "rise") == 0.215
    assert handcheck.constraint(lib_text, CELL, "D", "setup_rising", "fall") == 0.26
    assert handcheck.constraint(lib_text, CELL, "D", "hold_rising", "rise") == -0.05
    assert handcheck.constraint(lib_text, CELL, "RESET_B", "removal_rising", "rise") == -0.146


@pytest.mark.parametrize("cell, pin, timing, edge", [
    ("nocell", "D", "setup_rising", "rise"),
    (CELL, "Q", "setup_rising", "rise"),
    (CELL, "D", "recovery_rising", "rise"),
    (CELL, "RESET_B", "removal_rising", "fall"),
])
def test_constraint_missing_parts_fail(lib_text, cell, pin, timing, edge):
    with pytest.raises(CheckError):
        handcheck.constraint(lib_text, cell, pin, timing, edge)


def test_garbled_constraint_fails(lib_text):
    with pytest.raises(CheckError):
        handcheck.constraint(lib_text.replace('"0.215, 0.2, 0.19"', '"fast, 0.2, 0.19"'), CELL, "D",
                             "setup_rising", "rise")
    with pytest.raises(CheckError):
        handcheck.constraint(lib_text[:lib_text.index("pin (RESET_B)")], CELL, "D", "setup_rising", "rise")


def test_setup_crossing_interpolates_either_order():
    points = [(0.3, 100.0), (0.2, 105.0), (0.1, 120.0), (0.0, 2100.0)]
    assert handcheck.setup_crossing(points, 100.0) == pytest.approx((0.1666667, 0.1666667))
    assert handcheck.setup_crossing(list(reversed(points)), 100.0) == pytest.approx((0.1666667, 0.1666667))


def test_setup_crossing_just_past_the_push_out():
    # 110.1 ps is past 10% of 100 ps and 110.0 is not, so the crossing sits on the last pass
    assert handcheck.setup_crossing([(0.2, 100.0), (0.1, 110.0), (0.0, 110.1)], 100.0)[0] == pytest.approx(0.1)


def test_setup_crossing_missed_capture_gives_an_interval():
    assert handcheck.setup_crossing([(0.2, 100.0), (0.1, 104.0), (0.0, 1100.0)], 100.0) == (0.0, 0.1)


def test_setup_crossing_needs_a_bracket():
    with pytest.raises(CheckError):
        handcheck.setup_crossing([(0.2, 111.0), (0.1, 2000.0)], 100.0)
    with pytest.raises(CheckError):
        handcheck.setup_crossing([(0.2, 100.0), (0.1, 101.0)], 100.0)


def test_removal_crossing_either_order():
    points = [(-0.2, 1.0), (-0.15, 0.5), (-0.1, 0.05), (0.0, 0.0)]
    assert handcheck.removal_crossing(points, 1.0) == (-0.15, -0.1)
    assert handcheck.removal_crossing(list(reversed(points)), 1.0) == (-0.15, -0.1)


def test_removal_crossing_just_past_ten_percent():
    assert handcheck.removal_crossing([(0.0, 0.1), (-0.1, 0.1001)], 1.0) == (-0.1, 0.0)


def test_removal_crossing_needs_a_bracket():
    with pytest.raises(CheckError):
        handcheck.removal_crossing([(0.0, 0.5), (-0.1, 1.0)], 1.0)
    with pytest.raises(CheckError):
        handcheck.removal_crossing([(0.0, 0.0), (-0.1, 0.01)], 1.0)


def test_read_points_refuses_a_missing_measure():
    with pytest.raises(CheckError, match="cq1"):
        handcheck.read_points("setup", [0.1, 0.0], {"cq0": 3e-10})
    assert handcheck.read_points("removal", [0.1], {"peak0": 0.02}) == [(0.1, 0.02)]


def test_compare_just_past_the_tolerance():
    assert handcheck.compare("setup", 100.0, 105.0, 200.0, "other")[1]
    assert not handcheck.compare("setup", 100.0, 105.1, 200.0, "other")[1]
    assert not handcheck.compare("setup", 100.0, 94.9, 200.0, "other")[1]
    # small values are held to 3 ps
    assert handcheck.compare("removal", -20.0, -17.0, 50.0, "other")[1]
    assert not handcheck.compare("removal", -20.0, -16.9, 50.0, "other")[1]


def test_compare_fails_where_a_swap_cannot_be_told_apart():
    row, passed = handcheck.compare("setup", 100.0, 101.0, 104.0, "D falling")
    assert not passed and "not told apart" in row


def test_factor_of_two_and_swapped_sense_fail():
    assert not handcheck.compare("setup", 215.0, 430.0, 260.0, "D falling")[1]
    assert not handcheck.compare("removal", -146.0, 146.0, 200.0, "recovery")[1]


def test_removal_deck_holds_the_clock_high_through_its_window():
    conditions = {"process": "ss", "vdd": 1.08, "temp": 125}
    text = handcheck.deck("removal", [-0.1], conditions, "/dev/null")
    clock = next(line for line in text.splitlines() if line.startswith("vclk"))
    assert clock.count("n ") == 2
    window_end = handcheck.EDGE_NS + handcheck.REMOVAL_WINDOW_NS
    assert f"from={handcheck.EDGE_NS}n to={window_end}n" in text
