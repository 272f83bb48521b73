import argparse
import re
import sys
import tomllib
from collections import Counter
from pathlib import Path

from ibdual.rules import ROOT

SITE = "ibdual_site"
FILL = "ibdual_fill_"
GAPS = (1, 2, 3)
KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1"}
INSTANCE = re.compile(r"^\s*([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", re.M)


class BlockError(Exception):
    pass


def library_cells(root=ROOT):
    config = tomllib.loads((Path(root) / "signoff" / "ibdual.toml").read_text())
    return list(config["library"]["cells"])


def read(path, what):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: the {what} is missing")
    return path.read_text()


# netlists

def netlist_masters(text, source):
    if not re.search(r"^\s*module\s", text, re.M) or not re.search(r"^\s*endmodule\b", text, re.M):
        raise BlockError(f"{source}: not a Verilog netlist")
    return Counter(master for master, _ in INSTANCE.findall(text) if master not in KEYWORDS)


def compare_counts(synthesised, final, cells):
    """Rows of (master, synthesised, final) for every ibdual cell other than fill."""
    rows, errors = [], []
    for cell in cells:
        if cell.startswith(FILL):
            continue
        before, after = synthesised.get(cell, 0), final.get(cell, 0)
        rows.append((cell, before, after))
        if before == 0:
            errors.append(f"{cell}: no instance in the synthesised netlist")
        elif before != after:
            errors.append(f"{cell}: {before} instances synthesised, {after} in the final netlist")
    return rows, errors


# placed rows

def lef_sizes(paths):
    sizes = {}
    for path in paths:
        text = read(path, "LEF")
        for name, body in re.findall(r"^MACRO\s+(\S+)(.*?)^END\s+\1\b", text, re.M | re.S):
            size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body)
            if not size:
                raise BlockError(f"{path}: {name} has no SIZE")
            sizes[name] = (float(size.group(1)), float(size.group(2)))
    return sizes


def def_statements(text, section):
    match = re.search(rf"^\s*{section}\s+\d+\s*;(.*?)^\s*END\s+{section}\b", text, re.M | re.S)
    if not match:
        raise BlockError(f"the DEF has no {section} section")
    return [" ".join(part.split()) for part in match.group(1).split(";") if part.strip()]


def parse_def(text):
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    if not units:
        raise BlockError("the DEF has no UNITS line")
    rows = []
    for match in re.finditer(r"^\s*ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)\s+DO\s+(\d+)\s+BY\s+(\d+)"
                             r"\s+STEP\s+(\d+)\s+(\d+)\s*;", text, re.M):
        name, site, x, y, orient, count, _, step, _ = match.groups()
        rows.append({"name": name, "site": site, "x": int(x), "y": int(y), "count": int(count), "step": int(step)})
    if not rows:
        raise BlockError("the DEF has no ROW")
    if len(rows) != len(re.findall(r"^\s*ROW\s", text, re.M)):
        raise BlockError("unread ROW line in the DEF")
    components = []
    for statement in def_statements(text, "COMPONENTS"):
        fields = re.match(r"- (\S+) (\S+)", statement)
        place = re.search(r"\+ (PLACED|FIXED|FIRM|COVER) \( (-?\d+) (-?\d+) \) (\S+)", statement)
        if not fields:
            raise BlockError(f"unread DEF component: {statement[:80]}")
        components.append({"name": fields.group(1), "master": fields.group(2),
                           "x": int(place.group(2)) if place else None,
                           "y": int(place.group(3)) if place else None})
    return int(units.group(1)), rows, components


def check_rows(def_text, sizes, required=GAPS):
    """Walks every ibdual row: returns (gap widths in sites, errors)."""
    dbu, rows, components = parse_def(def_text)
    errors, gaps = [], Counter()
    ibdual_rows = [row for row in rows if row["site"] == SITE]
    if not ibdual_rows:
        errors.append(f"the DEF has no {SITE} row")
    for row in ibdual_rows:
        step, left = row["step"], row["x"]
        right = left + row["count"] * step
        cells = []
        for component in components:
            if component["y"] != row["y"] or not component["master"].startswith("ibdual_"):
                continue
            if not left <= component["x"] < right:
                continue
            if component["master"] not in sizes:
                raise BlockError(f"{component['master']}: no LEF size")
            width = round(sizes[component["master"]][0] * dbu)
            cells.append((component["x"], component["x"] + width, component))
        cells.sort(key=lambda cell: cell[0])

        position, fill_run, after_cell = left, 0, False
        for start, end, component in cells:
            if start > position:
                errors.append(f"{row['name']}: {(start - position) // step} empty sites at x = {position / dbu:.2f} um")
                fill_run, after_cell = 0, False
            elif start < position:
                errors.append(f"{row['name']}: {component['name']} overlaps its left neighbour")
            if component["master"].startswith(FILL):
                fill_run += (end - start) // step
            else:
                if after_cell and fill_run:
                    gaps[fill_run] += 1
                fill_run, after_cell = 0, True
            position = max(position, end)
        if position < right:
            errors.append(f"{row['name']}: {(right - position) // step} empty sites at x = {position / dbu:.2f} um")
    for width in required:
        if not gaps[width]:
            errors.append(f"no filled gap of {width} site{'s' if width > 1 else ''} between two ibdual cells")
    return gaps, errors


def check_masters(def_text, cells):
    _, _, components = parse_def(def_text)
    placed = {component["master"] for component in components}
    errors = [f"{cell}: no instance in the routed block" for cell in cells if cell not in placed]
    return errors + [f"{component['name']}: not placed" for component in components
                     if component["master"].startswith("ibdual_") and component["x"] is None]


def def_masters(def_text):
    _, _, components = parse_def(def_text)
    return Counter(component["master"] for component in components)


# the final Verilog leaves out cells with no Liberty, such as the tap, so the
# final counts come from the database's DEF
def check(synthesised_path, def_path, lef_paths, cells):
    synthesised = netlist_masters(read(synthesised_path, "synthesised netlist"), synthesised_path)
    def_text = read(def_path, "final DEF")
    rows, errors = compare_counts(synthesised, def_masters(def_text), cells)
    errors += check_masters(def_text, cells)
    gaps, row_errors = check_rows(def_text, lef_sizes(lef_paths))
    return rows, gaps, errors + row_errors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ibdual.block")
    parser.add_argument("--synthesised", required=True)
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--lef", nargs="+", required=True)
    options = parser.parse_args(argv)
    try:
        rows, gaps, errors = check(options.synthesised, options.def_path, options.lef,
                                   library_cells())
    except BlockError as error:
        print(f"ibdual.block: {error}", file=sys.stderr)
        return 1
    print(f"{'master':16} {'synthesised':>11} {'final':>6}")
    for cell, before, after in rows:
        print(f"{cell:16} {before:>11} {after:>6}")
    print("filled gaps between ibdual cells: " +
          ", ".join(f"{width} site{'s' if width > 1 else ''} x{count}" for width, count in sorted(gaps.items())))
    for error in errors:
        print(f"ibdual.block: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
