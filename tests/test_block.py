from collections import Counter
from pathlib import Path

import pytest

from ibdual import block
from ibdual.block import BlockError

ROOT = Path(__file__).resolve().parent.parent
LEF = sorted(ROOT.glob("lef/ibdual_*_?.lef"))
RUN = ROOT / "build" / "cellblock" / "results" / "ihp-sg13g2" / "cellblock" / "base"
CELLS = ["ibdual_inv_1", "ibdual_tap_1", "ibdual_maj3_1", "ibdual_sv_1", "ibdual_fill_1", "ibdual_fill_2"]
SIZES = {"ibdual_inv_1": (1.92, 5.04), "ibdual_tap_1": (0.96, 5.04), "ibdual_maj3_1": (4.32, 5.04),
         "ibdual_sv_1": (3.36, 5.04), "ibdual_fill_1": (0.48, 5.04), "ibdual_fill_2": (0.96, 5.04)}
SITE = 480


def netlist(counts):
    lines = ["module top (a, y);", "  input a;", "  output y;", "  wire n;"]
    for master, count in counts.items():
        for index in range(count):
            lines.append(f"  {master} {master}_{index} (.A(a),\n    .Y(n));")
    return "\n".join(lines + ["endmodule", ""])


def row_def(sequence, sites=40, extra=""):
    """One ibdual row of `sites` sites, filled left to right from `sequence`,
    where a number is that many empty sites."""
    components, x = [], 0
    for index, item in enumerate(sequence):
        if isinstance(item, int):
            x += item * SITE
            continue
        components.append(f"    - c{index} {item} + PLACED ( {x} 3780 ) FS ;")
        x += round(SIZES[item][0] * 1000)
    return "\n".join([
        "VERSION 5.8 ;", "DESIGN top ;", "UNITS DISTANCE MICRONS 1000 ;",
        "ROW ROW_0 CoreSite 0 0 N DO 60 BY 1 STEP 480 0 ;",
        f"ROW ROW_1 ibdual_site 0 3780 FS DO {sites} BY 1 STEP 480 0 ;",
        f"COMPONENTS {len(components)} ;", *components, extra, "END COMPONENTS", "END DESIGN", ""])


def filled(*gaps):
    """inv, then each gap filled with fill_2 and fill_1 and closed by an inverter."""
    sequence = ["ibdual_inv_1"]
    for gap in gaps:
        sequence += ["ibdual_fill_2"] * (gap // 2) + ["ibdual_fill_1"] * (gap % 2) + ["ibdual_inv_1"]
    return sequence


def sites_of(sequence):
    return sum(item if isinstance(item, int) else round(SIZES[item][0] / 0.48) for item in sequence)


# per-master counts

def test_netlist_counts_each_master():
    counts = block.netlist_masters(netlist({"ibdual_inv_1": 2, "sg13g2_dfrbp_1": 3}), "case")
    assert counts["ibdual_inv_1"] == 2 and counts["sg13g2_dfrbp_1"] == 3
    assert "module" not in counts and "wire" not in counts


def test_netlist_escaped_instance_names():
    text = "module top ();\n  ibdual_sv_1 \\bit[0].agree  (.A(a));\nendmodule\n"
    assert block.netlist_masters(text, "case")["ibdual_sv_1"] == 1


def test_garbled_netlist_fails():
    with pytest.raises(BlockError):
        block.netlist_masters("ibdual_inv_1 x (.A(a));\n", "case")


def test_equal_counts_pass():
    counts = Counter({"ibdual_inv_1": 4, "ibdual_tap_1": 1, "ibdual_maj3_1": 4, "ibdual_sv_1": 4})
    rows, errors = block.compare_counts(counts, Counter(counts), CELLS)
    assert errors == []
    assert [row[0] for row in rows] == ["ibdual_inv_1", "ibdual_tap_1", "ibdual_maj3_1", "ibdual_sv_1"]


@pytest.mark.parametrize("before, after", [(4, 3), (3, 4)])
def test_one_instance_more_or_fewer_fails(before, after):
    synthesised = Counter({"ibdual_inv_1": 4, "ibdual_tap_1": 1, "ibdual_maj3_1": before, "ibdual_sv_1": 4})
    final = Counter({"ibdual_inv_1": 4, "ibdual_tap_1": 1, "ibdual_maj3_1": after, "ibdual_sv_1": 4})
    _, errors = block.compare_counts(synthesised, final, CELLS)
    assert errors == [f"ibdual_maj3_1: {before} instances synthesised, {after} in the final netlist"]


def test_row_cell_missing_from_synthesis_fails():
    counts = Counter({"ibdual_inv_1": 4, "ibdual_maj3_1": 4, "ibdual_sv_1": 4})
    _, errors = block.compare_counts(counts, Counter(counts), CELLS)
    assert errors == ["ibdual_tap_1: no instance in the synthesised netlist"]


def test_fill_missing_from_the_block_fails():
    sequence = ["ibdual_inv_1", "ibdual_fill_2", "ibdual_inv_1"]
    assert block.check_masters(row_def(sequence), CELLS) == [
        "ibdual_tap_1: no instance in the routed block", "ibdual_maj3_1: no instance in the routed block",
        "ibdual_sv_1: no instance in the routed block", "ibdual_fill_1: no instance in the routed block"]


def test_unplaced_ibdual_cell_fails():
    text = row_def(filled(1, 2, 3), extra="    - loose ibdual_sv_1 + UNPLACED ;")
    assert "loose: not placed" in block.check_masters(text, CELLS)


# filled rows

def test_gaps_of_one_two_and_three_sites():
    sequence = filled(1, 2, 3)
    gaps, errors = block.check_rows(row_def(sequence, sites_of(sequence)), SIZES)
    assert errors == []
    assert gaps == Counter({1: 1, 2: 1, 3: 1})


@pytest.mark.parametrize("gaps", [(1, 2), (2, 3), (1, 3), (1, 2, 4)])
def test_missing_gap_width_fails(gaps):
    sequence = filled(*gaps)
    _, errors = block.check_rows(row_def(sequence, sites_of(sequence)), SIZES)
    missing = sorted({1, 2, 3} - set(gaps))
    assert errors == [f"no filled gap of {width} site{'s' if width > 1 else ''} between two ibdual cells"
                      for width in missing]


def test_one_empty_site_fails():
    sequence = filled(1, 2, 3)
    sequence[1] = 1
    _, errors = block.check_rows(row_def(sequence, sites_of(sequence)), SIZES)
    assert errors == ["ROW_1: 1 empty sites at x = 1.92 um", "no filled gap of 1 site between two ibdual cells"]


def test_empty_row_end_fails():
    sequence = filled(1, 2, 3)
    _, errors = block.check_rows(row_def(sequence, sites_of(sequence) + 1), SIZES)
    assert errors == [f"ROW_1: 1 empty sites at x = {sites_of(sequence) * 0.48:.2f} um"]


def test_overlap_fails():
    sequence = filled(1, 2, 3)
    text = row_def(sequence, sites_of(sequence), extra="    - extra ibdual_fill_1 + PLACED ( 0 3780 ) FS ;")
    _, errors = block.check_rows(text, SIZES)
    assert any("overlaps" in error for error in errors)


def test_unknown_master_size_fails():
    sequence = filled(1, 2, 3)
    sizes = dict(SIZES)
    del sizes["ibdual_fill_1"]
    with pytest.raises(BlockError):
        block.check_rows(row_def(sequence, sites_of(sequence)), sizes)


def cut_lines(text, start):
    return "\n".join(line for line in text.splitlines() if not line.strip().startswith(start))


@pytest.mark.parametrize("start", ["UNITS", "COMPONENTS", "END COMPONENTS", "ROW", "- c0", "STEP"])
def test_garbled_def_fails(start):
    sequence = filled(1, 2, 3)
    text = row_def(sequence, sites_of(sequence))
    if start == "- c0":
        text = text.replace("- c0 ibdual_inv_1", "c0 ibdual_inv_1")
    elif start == "STEP":
        text = text.replace("BY 1 STEP 480 0 ;\nCOMPONENTS", "BY 1 ;\nCOMPONENTS")
    else:
        text = cut_lines(text, start)
    with pytest.raises(BlockError):
        block.check_rows(text, SIZES)


def test_def_without_ibdual_row_fails():
    sequence = filled(1, 2, 3)
    text = cut_lines(row_def(sequence, sites_of(sequence)), "ROW ROW_1")
    _, errors = block.check_rows(text, SIZES)
    assert errors[0] == "the DEF has no ibdual_site row"


def test_lef_sizes_of_the_library():
    sizes = block.lef_sizes(LEF)
    assert sizes["ibdual_maj3_1"] == (4.32, 5.04)
    assert sizes["ibdual_fill_1"] == (0.48, 5.04)


def test_lef_without_size_fails(tmp_path):
    lef = tmp_path / "broken.lef"
    lef.write_text("MACRO ibdual_x\n  CLASS CORE ;\nEND ibdual_x\nEND LIBRARY\n")
    with pytest.raises(BlockError):
        block.lef_sizes([lef])


def test_missing_input_fails(tmp_path, capsys):
    status = block.main(["--synthesised", str(tmp_path / "none.v"), "--def", str(tmp_path / "none.def"),
                         "--lef", *map(str, LEF)])
    assert status == 1
    assert "missing" in capsys.readouterr().err


# the routed block of this build, which make block writes before the tests run

def test_routed_block_counts_and_gaps(capsys):
    status = block.main(["--synthesised", str(RUN / "1_2_yosys.v"), "--def", str(RUN / "6_final.def"),
                         "--lef", *map(str, LEF)])
    output = capsys.readouterr()
    assert status == 0, output.err
    for cell in ("ibdual_inv_1", "ibdual_tap_1", "ibdual_maj3_1", "ibdual_sv_1", "ibdual_dfrbpq_1"):
        assert cell in output.out


def test_routed_block_against_hand_count():
    # rtl/cellblock.v instantiates four of each voter, inverter and hardened
    # flip-flop and one tap, and gaps.tcl holds its chain one, two and three
    # sites apart
    synthesised = block.netlist_masters((RUN / "1_2_yosys.v").read_text(), "1_2_yosys.v")
    def_text = (RUN / "6_final.def").read_text()
    final = block.def_masters(def_text)
    for counts in (synthesised, final):
        hand = {"ibdual_inv_1": 4, "ibdual_tap_1": 1, "ibdual_maj3_1": 4, "ibdual_sv_1": 4, "ibdual_dfrbpq_1": 4}
        assert {cell: counts[cell] for cell in hand} == hand

    _, _, components = block.parse_def(def_text)
    placed = {component["name"]: component for component in components}
    chain = [placed[name] for name in ("invert0", "agree0", "vote0", "tap0")]
    assert len({component["y"] for component in chain}) == 1
    widths = {"ibdual_inv_1": 1920, "ibdual_sv_1": 3360, "ibdual_maj3_1": 4320}
    gaps = [(right["x"] - left["x"] - widths[left["master"]]) / SITE for left, right in zip(chain, chain[1:])]
    assert gaps == [1, 2, 3]
