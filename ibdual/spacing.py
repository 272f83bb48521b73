import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from ibdual import rules

ACTIV = (1, 0)
COPIES = ("A", "B", "C")
PAIRS = (("A", "B"), ("B", "C"), ("C", "A"))
UNMEASURED = re.compile(r"^((sg13g2|ibdual)_fill_\d+|sg13g2_decap_\d+|sg13g2_filler\w*|ibdual_tap_1)$")
ORIENTATIONS = ("N", "S", "FN", "FS")
TURNED = ("W", "E", "FW", "FE")
PLACEMENTS = ("PLACED", "FIXED", "COVER")


class SpacingError(Exception):
    pass


@dataclass(frozen=True)
class Component:
    name: str
    master: str
    x: int
    y: int
    orientation: str


@dataclass(frozen=True)
class Macro:
    name: str
    width: int
    height: int
    foreign: str


@dataclass(frozen=True)
class Placed:
    component: Component
    copy: str
    boxes: tuple
    bounds: tuple


@dataclass(frozen=True)
class PairSpacing:
    first_copy: str
    second_copy: str
    squared: int
    first: Component
    second: Component

    @property
    def pair(self):
        return f"{self.first_copy}-{self.second_copy}"

    # floored to the nanometre, so that a printed figure never rounds up across the limit
    @property
    def nm(self):
        return math.isqrt(self.squared)

    @property
    def um(self):
        return self.nm / 1000

    def line(self):
        return (f"{self.pair}  {self.um:.3f} um  {self.first.name} ({self.first.master})  "
                f"{self.second.name} ({self.second.master})")


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise SpacingError(f"{path}: the {what} file is missing")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpacingError(f"{path}: cannot read the {what} file ({error})") from None


def strip_comment(line):
    return re.sub(r"(^|\s)#.*$", "", line)


def key(name):
    # DEF escapes brackets and dividers with a backslash (slice\[3\].ff_a), while a copies
    # file can spell the name as Verilog does, so both are compared with the escapes removed
    return re.sub(r"\\(.)", r"\1", name)


def micrometres_to_nm(text, where):
    try:
        value = float(text) * 1000
    except ValueError:
        raise SpacingError(f"{where}: {text!r} is not a number") from None
    nm = round(value)
    if abs(value - nm) > 1e-6:
        raise SpacingError(f"{where}: {text} um is off the nanometre")
    return nm


# DEF

def def_statements(path, lines, start, end):
    statements, tokens, first = [], [], None
    for number in range(start, end):
        for token in strip_comment(lines[number]).split():
            if first is None:
                first = number + 1
            if token == ";":
                statements.append((first, tokens))
                tokens, first = [], None
            else:
                tokens.append(token)
    if tokens:
        raise SpacingError(f"{path}:{first}: COMPONENTS statement without its closing ';'")
    return statements


def read_def(path):
    text = read_text(path, "DEF")
    lines = text.splitlines()

    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    if not units or int(units.group(1)) == 0:
        raise SpacingError(f"{path}: no UNITS DISTANCE MICRONS line")
    per_um = int(units.group(1))

    start = end = count = None
    for number, line in enumerate(lines):
        header = re.match(r"^\s*COMPONENTS\s+(\d+)\s*;\s*$", line)
        if header and start is None:
            start, count = number + 1, int(header.group(1))
        elif start is not None and re.match(r"^\s*END\s+COMPONENTS\b", line):
            end = number
            break
    if start is None:
        raise SpacingError(f"{path}: no COMPONENTS section")
    if end is None:
        raise SpacingError(f"{path}: COMPONENTS section without END COMPONENTS")

    def to_nm(value, where):
        if (value * 1000) % per_um:
            raise SpacingError(f"{where}: {value} at {per_um} units per um is off the nanometre")
        return value * 1000 // per_um

    components, names = [], {}
    for number, tokens in def_statements(path, lines, start, end):
        where = f"{path}:{number}"
        if len(tokens) < 3 or tokens[0] != "-":
            raise SpacingError(f"{where}: cannot read the COMPONENTS line {' '.join(tokens)!r}")
        name, master = tokens[1], tokens[2]
        places = [index for index, token in enumerate(tokens) if token in PLACEMENTS]
        if not places:
            raise SpacingError(f"{where}: instance {name} ({master}) is not placed")
        index = places[0]
        place = tokens[index + 1:index + 6]
        if (len(places) > 1 or len(place) < 5 or place[0] != "(" or place[3] != ")"
                or not all(re.fullmatch(r"-?\d+", value) for value in place[1:3])):
            raise SpacingError(f"{where}: cannot read the COMPONENTS line {' '.join(tokens)!r}")
        orientation = place[4]
        if orientation in TURNED:
            raise SpacingError(f"{where}: instance {name} is placed {orientation}; "
                               f"only {', '.join(ORIENTATIONS)} are measured")
        if orientation not in ORIENTATIONS:
            raise SpacingError(f"{where}: instance {name} has the unknown orientation {orientation!r}")
        if key(name) in names:
            raise SpacingError(f"{where}: instance {name} is placed twice (also as {names[key(name)]})")
        names[key(name)] = name
        components.append(Component(name, master, to_nm(int(place[1]), where), to_nm(int(place[2]), where),
                                    orientation))

    if len(components) != count:
        raise SpacingError(f"{path}: COMPONENTS {count} announced, {len(components)} read")
    return components


# LEF

def read_lef(paths):
    macros = {}
    for path in paths:
        text = read_text(path, "LEF")
        tokens = [(number, token) for number, line in enumerate(text.splitlines(), 1)
                  for token in strip_comment(line).split()]
        words = [token for _, token in tokens]

        def statement(index):
            try:
                return words[index + 1:words.index(";", index)]
            except ValueError:
                raise SpacingError(f"{path}: {words[index]} of {macro} without its closing ';'") from None

        macro, size, foreign, index = None, None, None, 0
        while index < len(words):
            word = words[index]
            where = f"{path}:{tokens[index][0]}"
            if macro is None:
                if word == "PROPERTYDEFINITIONS":
                    while index < len(words) - 1 and words[index:index + 2] != ["END", "PROPERTYDEFINITIONS"]:
                        index += 1
                    index += 1
                elif word == "MACRO" and index + 1 < len(words):
                    macro, size, foreign = words[index + 1], None, None
                    index += 1
            elif word == "SIZE":
                fields = statement(index)
                if len(fields) != 3 or fields[1] != "BY":
                    raise SpacingError(f"{where}: cannot read the SIZE of {macro}")
                size = (micrometres_to_nm(fields[0], where), micrometres_to_nm(fields[2], where))
            elif word in ("ORIGIN", "FOREIGN"):
                fields = statement(index)
                if word == "FOREIGN" and fields:
                    foreign, fields = fields[0], fields[1:]

                # the GDS cell must share the outline's lower-left corner, because
                # an offset origin would move every Activ box against the DEF location
                shift = [micrometres_to_nm(value, where) for value in fields[:2]]
                if len(fields) == 1 or any(shift) or fields[2:] not in ([], ["N"]):
                    raise SpacingError(f"{where}: {macro} has {word} {' '.join(fields)}; "
                                       f"only an origin at 0 0 is measured")
            elif word == "END" and index + 1 < len(words) and words[index + 1] == macro:
                if size is not None:
                    entry = Macro(macro, size[0], size[1], foreign or macro)
                    if macros.get(macro, entry) != entry:
                        raise SpacingError(f"{where}: {macro} differs from the one in an earlier LEF file")
                    macros[macro] = entry
                macro = None
                index += 1
            index += 1
    return macros


# GDS

def cell_boxes(layout, cell, where):
    region = kdb.Region()
    layer = layout.find_layer(*ACTIV)
    if layer is not None:
        region = kdb.Region(cell.begin_shapes_rec(layer)).merged()
    if region.is_empty():
        return ()
    if not region.non_rectilinear().is_empty():
        raise SpacingError(f"{where}: cell {cell.name} has non-rectilinear Activ")

    scale = layout.dbu * 1000

    def to_nm(value):
        nm = value * scale
        if abs(nm - round(nm)) > 1e-6:
            raise SpacingError(f"{where}: cell {cell.name} has Activ off the nanometre")
        return round(nm)

    boxes = []
    for polygon in region.decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each():
        if not polygon.is_box():
            raise SpacingError(f"{where}: cell {cell.name} has Activ that is not made of rectangles")
        box = polygon.bbox()
        boxes.append((to_nm(box.left), to_nm(box.bottom), to_nm(box.right), to_nm(box.top)))
    return tuple(sorted(boxes))


def read_activ(paths, cells):
    """Activ boxes in nm of each master, keyed by master, with cells mapping master to GDS cell name."""
    found = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise SpacingError(f"{path}: the GDS file is missing")
        layout = kdb.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise SpacingError(f"{path}: cannot read the GDS file ({error})") from None
        for master, name in cells.items():
            cell = layout.cell(name)
            if cell is None:
                continue
            boxes = cell_boxes(layout, cell, path)
            if master in found and found[master][0] != boxes:
                raise SpacingError(f"master {master} differs between {found[master][1]} and {path}")
            found.setdefault(master, (boxes, path))

    files = " ".join(str(path) for path in paths)
    activ = {}
    for master, name in cells.items():
        if master not in found:
            raise SpacingError(f"master {master} has no cell {name} in GDS files {files}")
        boxes, path = found[master]
        if not boxes:
            raise SpacingError(f"master {master}: cell {name} in {path} has no Activ ({ACTIV[0]}/{ACTIV[1]})")
        activ[master] = boxes
    return activ


# placement

def place(boxes, macro, x, y, orientation):
    width, height = macro.width, macro.height
    placed = []
    for left, bottom, right, top in boxes:
        if orientation in ("S", "FN"):
            left, right = width - right, width - left
        if orientation in ("S", "FS"):
            bottom, top = height - top, height - bottom
        placed.append((x + left, y + bottom, x + right, y + top))
    return tuple(placed)


def bounds(boxes):
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


# distance

def box_squared(first, second):
    dx = max(second[0] - first[2], first[0] - second[2], 0)
    dy = max(second[1] - first[3], first[1] - second[3], 0)
    return dx * dx + dy * dy


def squared_distance(first, second):
    if not first or not second:
        raise SpacingError("distance of an empty box set")
    least = None
    for one in first:
        for other in second:
            squared = box_squared(one, other)
            if least is None or squared < least:
                least = squared
                if least == 0:
                    return 0
    return least


def distance(first, second):
    return math.sqrt(squared_distance(first, second))


def nearest(first_copy, second_copy, cells):
    group = [cell for cell in cells if cell.copy == first_copy]
    others = [cell for cell in cells if cell.copy == second_copy]

    # bounding boxes, nearest first
    candidates = sorted((box_squared(one.bounds, other.bounds), i, j)
                        for i, one in enumerate(group) for j, other in enumerate(others))
    least = None
    for bound, i, j in candidates:
        if least is not None and bound >= least[0]:
            break
        squared = squared_distance(group[i].boxes, others[j].boxes)
        if least is None or squared < least[0]:
            least = (squared, i, j)

    squared, i, j = least
    return PairSpacing(first_copy, second_copy, squared, group[i].component, others[j].component)


# copies

def read_copies(path):
    text = read_text(path, "copies")
    copies = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = strip_comment(line).split()
        if not fields:
            continue
        where = f"{path}:{number}"
        if len(fields) != 2:
            raise SpacingError(f"{where}: a line holds an instance and its copy, not {line.strip()!r}")
        name, copy = fields
        if copy not in COPIES:
            raise SpacingError(f"{where}: unknown copy {copy!r} for instance {name}; it must be A, B or C")
        if key(name) in copies:
            raise SpacingError(f"{where}: instance {name} is listed twice")
        copies[key(name)] = (name, copy, number)
    return copies


# measurement

def measure(def_path, lef_paths, gds_paths, copies_path):
    """Least Activ distance of every pair of copies (A-B, B-C, C-A), as PairSpacing."""
    components = read_def(def_path)
    copies = read_copies(copies_path)

    measured, skipped = [], set()
    for component in components:
        if UNMEASURED.match(component.master):
            skipped.add(key(component.name))
            continue
        if key(component.name) not in copies:
            raise SpacingError(f"instance {component.name} ({component.master}) has no copy in {copies_path}")
        measured.append((component, copies[key(component.name)][1]))

    placed_names = {key(component.name) for component, _ in measured}
    for entry, (name, _, number) in copies.items():
        if entry in skipped:
            raise SpacingError(f"{copies_path}:{number}: instance {name} is a fill or tap cell, which belongs to no copy")
        if entry not in placed_names:
            raise SpacingError(f"{copies_path}:{number}: instance {name} is not in {def_path}")
    for copy in COPIES:
        if not any(own == copy for _, own in measured):
            raise SpacingError(f"copy {copy} has no instances in {def_path}")

    macros = read_lef(lef_paths)
    masters = sorted({component.master for component, _ in measured})
    for master in masters:
        if master not in macros:
            raise SpacingError(f"master {master} has no SIZE in LEF files {' '.join(map(str, lef_paths))}")
    activ = read_activ(gds_paths, {master: macros[master].foreign for master in masters})

    cells = []
    for component, copy in measured:
        boxes = place(activ[component.master], macros[component.master], component.x, component.y,
                      component.orientation)
        cells.append(Placed(component, copy, boxes, bounds(boxes)))
    return [nearest(first, second, cells) for first, second in PAIRS]


def least(pairs):
    return min(pairs, key=lambda pair: pair.squared)


def limit_um(table=rules.TABLE):
    return rules.load(table).redundant_node_space


def check(pairs, limit):
    """Raises SpacingError naming every pair of copies closer than limit (um)."""
    limit_nm = round(limit * 1000)
    failing = [pair for pair in pairs if pair.squared < limit_nm * limit_nm]
    if failing:
        raise SpacingError("\n".join(
            f"copies {pair.pair} are {pair.um:.3f} um apart, under redundant_node_space {limit:.3f} um, "
            f"at {pair.first.name} ({pair.first.master}) and {pair.second.name} ({pair.second.master})"
            for pair in failing))


def report(pairs, limit):
    closest = least(pairs)
    verdict = "pass" if closest.nm >= round(limit * 1000) else "fail"
    return [pair.line() for pair in pairs] + [
        f"least  {closest.um:.3f} um  {closest.pair}",
        f"redundant_node_space  {limit:.3f} um  {verdict}",
    ]


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ibdual.spacing")
    commands = parser.add_subparsers(dest="command", required=True)
    slice_command = commands.add_parser("slice", help="spacing of the copies of a routed slice")
    slice_command.add_argument("--def", dest="def_path", required=True, metavar="DEF")
    slice_command.add_argument("--lef", nargs="+", required=True)
    slice_command.add_argument("--gds", nargs="+", required=True)
    slice_command.add_argument("--copies", required=True)
    slice_command.add_argument("--rules", default=str(rules.TABLE), help="rule table")
    slice_command.add_argument("--out", help="report file")
    args = parser.parse_args(argv)

    try:
        limit = limit_um(args.rules)
        pairs = measure(args.def_path, args.lef, args.gds, args.copies)
        lines = report(pairs, limit)
        print("\n".join(lines))
        if args.out:
            try:
                Path(args.out).write_text("\n".join(lines) + "\n")
            except OSError as error:
                raise SpacingError(f"{args.out}: cannot write the report ({error})") from None
        check(pairs, limit)
    except (SpacingError, rules.RulesError) as error:
        print(f"spacing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
