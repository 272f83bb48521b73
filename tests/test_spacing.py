from pathlib import Path

import klayout.db as kdb
import pytest

from ibdual import rules, spacing
from ibdual.spacing import SpacingError

CASES = Path(__file__).resolve().parent / "cases"
PAIR_DEF = CASES / "spacing_pair.def"
PAIR_LEF = CASES / "spacing_pair.lef"
PAIR_COPIES = CASES / "spacing_pair.copies"

# spacing_cell, 2400 x 5040 nm, Activ in nm
LOW = (300, 400, 900, 1400)
HIGH = (1200, 3000, 2100, 4600)

# spacing_block, one Activ box 1920 nm wide, so two of them in a row at x1 < x2 are x2 - x1 - 1920 apart
BLOCK = (240, 440, 2160, 4600)


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    layout = kdb.Layout()
    layout.dbu = 0.001
    activ = layout.layer(1, 0)
    metal1 = layout.layer(8, 0)

    # spacing_cell, with the low box drawn in two overlapping parts and the high box in a child cell
    cell = layout.create_cell("spacing_cell")
    cell.shapes(activ).insert(kdb.Box(300, 400, 900, 1000))
    cell.shapes(activ).insert(kdb.Box(300, 900, 900, 1400))
    cell.shapes(metal1).insert(kdb.Box(300, 2000, 600, 2400))
    high = layout.create_cell("spacing_cell_high")
    high.shapes(activ).insert(kdb.Box(0, 0, 900, 1600))
    cell.insert(kdb.CellInstArray(high.cell_index(), kdb.Trans(1200, 3000)))

    layout.create_cell("spacing_block").shapes(activ).insert(kdb.Box(*BLOCK))
    layout.create_cell("spacing_empty").shapes(metal1).insert(kdb.Box(300, 2000, 600, 2400))
    slant = kdb.Polygon([kdb.Point(300, 400), kdb.Point(2100, 400), kdb.Point(300, 4600)])
    layout.create_cell("spacing_slant").shapes(activ).insert(slant)

    path = tmp_path_factory.mktemp("gds") / "spacing.gds"
    layout.write(str(path))
    return path


def write_def(path, components, per_um=1000):
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', "DESIGN spacing_test ;",
             f"UNITS DISTANCE MICRONS {per_um} ;", f"COMPONENTS {len(components)} ;"]
    for name, master, x, y, orientation in components:
        lines.append(f"    - {name} {master} + PLACED ( {x * per_um // 1000} {y * per_um // 1000} ) {orientation} ;")
    lines += ["END COMPONENTS", "END DESIGN"]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_copies(path, copies):
    path.write_text("".join(f"{name} {copy}\n" for name, copy in copies))
    return path


def measure(def_path, gds, copies=PAIR_COPIES):
    return spacing.measure(def_path, [PAIR_LEF], [gds], copies)


def by_pair(pairs):
    return {pair.pair: pair for pair in pairs}


# hand checks

def test_box_distance_touching_and_overlapping_is_zero():
    assert spacing.squared_distance([(0, 0, 100, 100)], [(100, 50, 200, 150)]) == 0
    assert spacing.squared_distance([(0, 0, 100, 100)], [(50, 50, 200, 150)]) == 0


def test_flipped_pair_at_two_micrometres(gds):
    # ff_a at 0 N has HIGH at x 1200..2100; ff_b at 3800 FN mirrors it to x 3800 + 2400 - 2100 = 4100
    # up to 5000 at the same y, so the gap is 4100 - 2100 = 2000 nm
    # (left unflipped, ff_b would be 3800 + 1200 - 2100 = 2900 nm away)
    pairs = by_pair(measure(PAIR_DEF, gds))
    nearest = pairs["A-B"]
    assert nearest.squared == 2000 ** 2
    assert nearest.nm == 2000
    assert (nearest.first.name, nearest.second.name) == (r"slice\[0\].ff_a", r"slice\[0\].ff_b")
    assert nearest.first.master == nearest.second.master == "spacing_cell"
    assert spacing.least(pairs.values()) is nearest
    spacing.check(pairs.values(), rules.load().redundant_node_space)


def test_flipped_pair_one_grid_step_closer_fails(gds, tmp_path):
    text = PAIR_DEF.read_text().replace("( 7600 0 ) FN", "( 7590 0 ) FN")
    pairs = measure(write(tmp_path / "closer.def", text), gds)
    assert by_pair(pairs)["A-B"].squared == 1995 ** 2
    with pytest.raises(SpacingError, match=r"A-B are 1\.995 um apart.*slice\\\[0\\\]\.ff_a.*slice\\\[0\\\]\.ff_b"):
        spacing.check(pairs, rules.load().redundant_node_space)


def test_diagonal_pair_is_euclidean(gds, tmp_path):
    # ff_b at (2100, 5760) FS turns HIGH into x 3300..4200, y 5760 + 5040 - 4600 = 6200 up to 7800;
    # from ff_a's HIGH corner (2100, 4600) that is 1200 nm across and 1600 nm up, so sqrt(1200^2 + 1600^2) = 2000
    def_path = write_def(tmp_path / "diagonal.def", [
        (r"slice\[0\].ff_a", "spacing_cell", 0, 0, "N"),
        (r"slice\[0\].ff_b", "spacing_cell", 2100, 5760, "FS"),
        (r"slice\[0\].ff_c", "spacing_cell", 60000, 0, "S"),
    ])
    nearest = by_pair(measure(def_path, gds))["A-B"]
    assert nearest.squared == 1200 ** 2 + 1600 ** 2
    assert nearest.nm == 2000


def test_nearest_by_activ_not_by_bounding_box(gds, tmp_path):
    # ff_b0 one row up has the nearer bounding box (5440 - 4600 = 840 nm) but its LOW is 300 nm across
    # and 840 nm up from ff_a's HIGH, sqrt(300^2 + 840^2) = 891.97 nm; ff_b1 at 2680 FN is 2980 - 2100 = 880 nm
    def_path = write_def(tmp_path / "shapes.def", [
        ("ff_a", "spacing_cell", 0, 0, "N"),
        ("ff_b0", "spacing_cell", 0, 5040, "N"),
        ("ff_b1", "spacing_cell", 2680, 0, "FN"),
        ("ff_c", "spacing_cell", 60000, 0, "N"),
    ])
    copies = write_copies(tmp_path / "shapes.copies", [("ff_a", "A"), ("ff_b0", "B"), ("ff_b1", "B"), ("ff_c", "C")])
    nearest = by_pair(measure(def_path, gds, copies))["A-B"]
    assert (nearest.second.name, nearest.nm) == ("ff_b1", 880)

    alone = by_pair(measure(def_path, gds, edited(tmp_path, "ff_b1 B", "ff_b1 C", copies)))["A-B"]
    assert (alone.second.name, alone.squared, alone.nm) == ("ff_b0", 300 ** 2 + 840 ** 2, 891)


def test_rotated_instance_lands_on_its_outline():
    macro = spacing.Macro("spacing_cell", 2400, 5040, "spacing_cell")
    assert spacing.place([LOW], macro, 1000, 2000, "S") == ((1000 + 2400 - 900, 2000 + 5040 - 1400,
                                                            1000 + 2400 - 300, 2000 + 5040 - 400),)
    assert spacing.place([LOW], macro, 1000, 2000, "N") == ((1300, 2400, 1900, 3400),)


# least of the three pairs

@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("positions, pair, expected", [
    ({"A": 0, "B": 5000, "C": 12000}, "A-B", 5000 - 1920),
    ({"A": 0, "C": 4000, "B": 9000}, "C-A", 4000 - 1920),
])
def test_least_pair_is_picked(gds, tmp_path, positions, pair, expected, reverse):
    components = [(f"cell_{copy.lower()}", "spacing_block", x, 0, "N") for copy, x in positions.items()]
    if reverse:
        components.reverse()
    def_path = write_def(tmp_path / "three.def", components)
    copies = write_copies(tmp_path / "three.copies", [(f"cell_{copy.lower()}", copy) for copy in positions])

    pairs = measure(def_path, gds, copies)
    closest = spacing.least(pairs)
    assert closest.pair == pair
    assert closest.nm == expected
    first, second = pair.split("-")
    assert (closest.first.name, closest.second.name) == (f"cell_{first.lower()}", f"cell_{second.lower()}")
    assert all(other.nm > expected for other in pairs if other is not closest)


def test_thousand_instances_in_bands(gds, tmp_path):
    # bands A, C, B of ten cells a row, 33 rows, a five-site strip between A and C and six sites
    # between C and B; one A cell of row 17 sits a site into the strip
    components, copies = [], []
    starts = {"A": 0, "C": 24000 + 2400, "B": 2 * 24000 + 2400 + 2880}
    for row in range(33):
        for copy, start in starts.items():
            for column in range(10):
                name = f"row{row}_{copy.lower()}{column}"
                x = start + column * 2400 + (480 if (row, copy, column) == (17, "A", 9) else 0)
                components.append((name, "spacing_block", x, row * 5040, "N"))
                copies.append((name, copy))
    def_path = write_def(tmp_path / "bands.def", components)
    pairs = by_pair(measure(def_path, gds, write_copies(tmp_path / "bands.copies", copies)))

    # block Activ is inset 240 nm on each side, so the strip of 2400 nm leaves 2880 nm between bands
    assert pairs["C-A"].nm == 2880 - 480
    assert (pairs["C-A"].first.name, pairs["C-A"].second.name) == ("row17_c0", "row17_a9")
    assert pairs["B-C"].nm == 2880 + 480
    assert spacing.least(pairs.values()) is pairs["C-A"]


# command line

def test_command_line_report(gds, tmp_path, capsys):
    out = tmp_path / "spacing.rpt"
    code = spacing.main(["slice", "--def", str(PAIR_DEF), "--lef", str(PAIR_LEF), "--gds", str(gds),
                         "--copies", str(PAIR_COPIES), "--out", str(out)])
    printed = capsys.readouterr().out
    assert code == 0
    assert out.read_text() == printed
    lines = printed.splitlines()
    assert lines[0] == r"A-B  2.000 um  slice\[0\].ff_a (spacing_cell)  slice\[0\].ff_b (spacing_cell)"
    assert [line.split()[0] for line in lines[:3]] == ["A-B", "B-C", "C-A"]
    assert lines[3] == "least  2.000 um  A-B"
    assert lines[4] == "redundant_node_space  2.000 um  pass"


def test_command_line_fails_under_the_limit(gds, tmp_path, capsys):
    text = PAIR_DEF.read_text().replace("( 7600 0 ) FN", "( 7590 0 ) FN")
    code = spacing.main(["slice", "--def", str(write(tmp_path / "closer.def", text)), "--lef", str(PAIR_LEF),
                         "--gds", str(gds), "--copies", str(PAIR_COPIES)])
    captured = capsys.readouterr()
    assert code == 1
    assert "redundant_node_space  2.000 um  fail" in captured.out
    assert "A-B are 1.995 um apart" in captured.err


# refusals

def write(path, text):
    path.write_text(text)
    return path


def edited(tmp_path, old, new, source=PAIR_DEF):
    text = source.read_text()
    assert old in text
    return write(tmp_path / source.name, text.replace(old, new))


def test_missing_def(gds, tmp_path):
    with pytest.raises(SpacingError, match="absent.def: the DEF file is missing"):
        measure(tmp_path / "absent.def", gds)


def test_garbled_components_line(gds, tmp_path):
    def_path = edited(tmp_path, "( 7600 0 ) FN", "( 7600 zero ) FN")
    with pytest.raises(SpacingError, match=r"spacing_pair.def:9: cannot read the COMPONENTS line .*ff_b"):
        measure(def_path, gds)


def test_master_without_gds_cell(gds, tmp_path):
    def_path = edited(tmp_path, "ff_b spacing_cell", "ff_b spacing_orphan")
    with pytest.raises(SpacingError, match="master spacing_orphan has no cell spacing_orphan in GDS files .*spacing.gds"):
        measure(def_path, gds)


def test_master_without_activ(gds, tmp_path):
    def_path = edited(tmp_path, "ff_c spacing_cell", "ff_c spacing_empty")
    with pytest.raises(SpacingError, match=r"master spacing_empty: cell spacing_empty in .* has no Activ \(1/0\)"):
        measure(def_path, gds)


def test_instance_without_copy(gds, tmp_path):
    copies = edited(tmp_path, "slice[0].ff_b B\n", "", PAIR_COPIES)
    with pytest.raises(SpacingError, match=r"instance slice\\\[0\\\]\.ff_b \(spacing_cell\) has no copy"):
        measure(PAIR_DEF, gds, copies)


def test_unknown_copy_letter(gds, tmp_path):
    copies = edited(tmp_path, "slice[0].ff_b B", "slice[0].ff_b D", PAIR_COPIES)
    with pytest.raises(SpacingError, match=r"spacing_pair.copies:3: unknown copy 'D' for instance slice\[0\]\.ff_b"):
        measure(PAIR_DEF, gds, copies)


def test_missing_copies_file(gds, tmp_path):
    with pytest.raises(SpacingError, match="absent.copies: the copies file is missing"):
        measure(PAIR_DEF, gds, tmp_path / "absent.copies")


@pytest.mark.parametrize("source, old, new, message", [
    (PAIR_DEF, "UNITS DISTANCE MICRONS 2000 ;\n", "", "no UNITS DISTANCE MICRONS"),
    (PAIR_DEF, "COMPONENTS 5 ;", "COMPONENT 5 ;", "no COMPONENTS section"),
    (PAIR_DEF, "COMPONENTS 5 ;", "COMPONENTS 6 ;", "COMPONENTS 6 announced, 5 read"),
    (PAIR_DEF, "( 7600 0 ) FN", "( 7600 0 ) FW", r"slice\\\[0\\\]\.ff_b is placed FW"),
    (PAIR_DEF, "+ PLACED ( 7600 0 ) FN ", "+ UNPLACED ", r"slice\\\[0\\\]\.ff_b \(spacing_cell\) is not placed"),
    (PAIR_DEF, "ff_b spacing_cell", "ff_b spacing_ghost", "master spacing_ghost has no SIZE in LEF files"),
    (PAIR_DEF, "ff_a spacing_cell", "ff_a spacing_slant", "cell spacing_slant has non-rectilinear Activ"),
    (PAIR_COPIES, "slice[0].ff_b B", "slice[0].ff_b C", "copy B has no instances"),
    (PAIR_COPIES, "slice[0].ff_b B", "slice[0].ff_b B\nslice[0].ff_d B", r"slice\[0\]\.ff_d is not in"),
    (PAIR_COPIES, "slice[0].ff_b B", "slice[0].ff_b B\nTAP_0 C", "TAP_0 is a fill or tap cell"),
    (PAIR_COPIES, "slice[0].ff_b B", "slice[0].ff_b B B", "a line holds an instance and its copy"),
])
def test_refusals(gds, tmp_path, source, old, new, message):
    path = edited(tmp_path, old, new, source)
    def_path, copies = (path, PAIR_COPIES) if source == PAIR_DEF else (PAIR_DEF, path)
    with pytest.raises(SpacingError, match=message):
        measure(def_path, gds, copies)


def test_missing_views(gds, tmp_path):
    with pytest.raises(SpacingError, match="absent.lef: the LEF file is missing"):
        spacing.measure(PAIR_DEF, [tmp_path / "absent.lef"], [gds], PAIR_COPIES)
    with pytest.raises(SpacingError, match="absent.gds: the GDS file is missing"):
        spacing.measure(PAIR_DEF, [PAIR_LEF], [tmp_path / "absent.gds"], PAIR_COPIES)
    with pytest.raises(SpacingError, match="garbled.gds: cannot read the GDS file"):
        spacing.measure(PAIR_DEF, [PAIR_LEF], [write(tmp_path / "garbled.gds", "not a stream")], PAIR_COPIES)
