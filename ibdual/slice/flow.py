import re
from collections import Counter

from ibdual.block import BlockError, check_rows, lef_sizes, parse_def
from ibdual.slice import (FILL, TAP, VOTER, VOTER_MASTERS, SliceError, def_instances, load, netlist_instances, plain,
                          variant_name)

BANDS = ("A", "C", "B")
STRIP_SITES = 5


def check_voters(variant, synthesised, final):
    """Every voter instance of the mapping reaches the final layout unchanged."""
    errors = []
    voters = {name: master for name, master in synthesised.items() if VOTER.match(name)}
    counts = Counter(voters.values())
    if counts != VOTER_MASTERS[variant]:
        errors.append(f"synthesised voters are {dict(sorted(counts.items()))}, "
                      f"the {variant} mapping gives {dict(sorted(VOTER_MASTERS[variant].items()))}")
    for name, master in sorted(voters.items()):
        if name not in final:
            errors.append(f"{name}: removed after synthesis")
        elif final[name]["master"] != master:
            errors.append(f"{name}: {master} after synthesis, {final[name]['master']} in the final layout")
    extra = sorted(name for name in final if VOTER.match(name) and name not in voters)
    errors += [f"{name}: a voter cell that synthesis did not make" for name in extra]
    return errors


def read_copies(path):
    """{instance: copy} from a listing of python3 -m ibdual.slice.copies."""
    copies = {}
    for number, line in enumerate(load(path, "copy listing").splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 or fields[1] not in BANDS:
            raise SliceError(f"{path}:{number}: unread line {line!r}")
        copies[fields[0]] = fields[1]
    if not copies:
        raise SliceError(f"{path}: no instance in the copy listing")
    return copies


def row_bands(rows, strip=STRIP_SITES):
    """{copy: (left, right)} in DEF units: three bands across the rows, A, C and B from the left,
    with strip sites between neighbours and any sites left over given to B."""
    if not rows:
        raise SliceError("no rows to place bands in")
    steps = {row["step"] for row in rows}
    if len(steps) != 1:
        raise SliceError(f"rows of unequal site steps {sorted(steps)}")
    step = steps.pop()
    left = min(row["x"] for row in rows)
    right = max(row["x"] + row["count"] * step for row in rows)
    band = ((right - left) // step - 2 * strip) // 3
    if band <= 0:
        raise SliceError("the rows are too short for three bands")
    edges = [left, left + band * step]
    edges += [edges[1] + strip * step, edges[1] + (strip + band) * step, edges[1] + (2 * strip + band) * step, right]
    return {copy: (edges[2 * index], edges[2 * index + 1]) for index, copy in enumerate(BANDS)}


def check_bands(def_text, copies, sizes, source="final DEF"):
    """Every instance but fill lies in its copy's band."""
    try:
        dbu, rows, components = parse_def(def_text)
    except BlockError as error:
        raise SliceError(f"{source}: {error}") from None
    bands = row_bands(rows)
    errors = []
    for component in components:
        name, master = plain(component["name"]), component["master"]
        if FILL.match(master) or master == TAP:
            continue
        if name not in copies:
            errors.append(f"{name}: no copy")
            continue
        if component["x"] is None:
            continue
        if master not in sizes:
            raise SliceError(f"{master}: no LEF size")
        copy = copies[name]
        x0 = component["x"]
        x1 = x0 + round(sizes[master][0] * dbu)
        band = bands[copy]
        if x0 < band[0] or x1 > band[1]:
            errors.append(f"{name}: copy {copy}, placed from {x0 / dbu:.2f} to {x1 / dbu:.2f} um, "
                          f"outside its band from {band[0] / dbu:.2f} to {band[1] / dbu:.2f} um")
    placed = {plain(component["name"]) for component in components}
    errors += [f"{name}: copy {copy} in the listing, but not in the DEF" for name, copy in sorted(copies.items())
               if name not in placed]
    return errors


def site_heights(paths):
    """{site: height in um} from the SITE statements of LEF files."""
    heights = {}
    for path in paths:
        for name, body in re.findall(r"^SITE\s+(\S+)(.*?)^END\s+\1\b", load(path, "LEF"), re.M | re.S):
            size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body)
            if not size:
                raise SliceError(f"{path}: site {name} has no SIZE")
            heights[name] = float(size.group(2))
    return heights


def utilisation(def_text, copies, sizes, heights):
    """{copy: (cell area, band area)} in um2, and the same for the core, fill excluded."""
    try:
        dbu, rows, components = parse_def(def_text)
    except BlockError as error:
        raise SliceError(f"final DEF: {error}") from None
    bands = row_bands(rows)
    for row in rows:
        if row["site"] not in heights:
            raise SliceError(f"site {row['site']} of {row['name']} has no LEF size")
    bottom = min(row["y"] / dbu for row in rows)
    top = max(row["y"] / dbu + heights[row["site"]] for row in rows)
    used = dict.fromkeys(BANDS, 0.0)
    for component in components:
        name = plain(component["name"])
        if name in copies:
            width, height = sizes[component["master"]]
            used[copies[name]] += width * height
    found = {copy: (used[copy], (band[1] - band[0]) / dbu * (top - bottom)) for copy, band in bands.items()}
    left = min(band[0] for band in bands.values()) / dbu
    right = max(band[1] for band in bands.values()) / dbu
    found["core"] = (sum(used.values()), (right - left) * (top - bottom))
    return found


def check(variant, synthesised_path, def_path, lef_paths, copies_path):
    variant_name(variant)
    synthesised = netlist_instances(load(synthesised_path, "synthesised netlist"), synthesised_path)
    def_text = load(def_path, "final DEF")
    final = def_instances(def_text, def_path)
    errors = check_voters(variant, synthesised, final)
    errors += [f"{name}: a tap cell in the slice" for name, component in sorted(final.items())
               if component["master"] == TAP]
    errors += [f"{name}: not placed" for name, component in sorted(final.items()) if component["x"] is None]
    if variant == "ibdual":
        try:
            _, row_errors = check_rows(def_text, lef_sizes(lef_paths), required=())
        except BlockError as error:
            raise SliceError(str(error)) from None
        errors += row_errors
    try:
        sizes = lef_sizes(lef_paths)
    except BlockError as error:
        raise SliceError(str(error)) from None
    errors += check_bands(def_text, read_copies(copies_path), sizes, str(def_path))
    return errors
