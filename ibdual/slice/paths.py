import os
import re
import subprocess
from pathlib import Path

from ibdual.rules import ROOT
from ibdual.slice import (BITS, FIXED_BIT, IBDUAL_LIB, KIT_LIB, SLOW, VOTER, VOTER_OUTPUTS, SliceError, expand,
                          plain)

# voter path

PATH_LINE = re.compile(r"^\s*(?:[-\d.]+\s+)*?(-?[\d.]+)\s+(-?[\d.]+)\s+([v^])\s+(\S+)\s+\((\w+)\)\s*$")


def path_delays(block, variant, bit, source):
    arrival = block[:block.index("data arrival time")]
    pins = []
    for line in arrival.splitlines():
        match = PATH_LINE.match(line)
        if match:
            pins.append((plain(match.group(4)), float(match.group(2)), match.group(3)))
    slack = re.search(r"^\s*(-?[\d.]+)\s+slack\s+\((MET|VIOLATED)\)", block, re.M)
    if not slack:
        raise SliceError(f"{source}: a path has no slack line")

    delays = {}
    for kind, instance in (("maj3", f"slice[{bit}].vote_"), ("sv", f"slice[{bit}].data_vote.")):
        on_voter = [pin for pin in pins if pin[0].startswith(instance)]
        if len(on_voter) < 2:
            raise SliceError(f"{source}: the path does not pass a {kind} voter of bit {bit}")
        output = VOTER_OUTPUTS[variant][0 if kind == "maj3" else 1]
        if not on_voter[-1][0].endswith(output):
            raise SliceError(f"{source}: the path leaves the {kind} voter at {on_voter[-1][0]}, not at its output")
        delays[kind] = round(on_voter[-1][1] - on_voter[0][1], 4)
        delays[f"{kind}_edges"] = f"{on_voter[0][2]} {on_voter[-1][2]}"
    delays["slack"] = float(slack.group(1))
    return delays


def voter_path(text, variant, bit=FIXED_BIT, source="voter path report"):
    """MAJ3 and self-voter delays, in ns, on the worst of the reported paths of one bit."""
    blocks = [block for block in re.split(r"^Startpoint:", text, flags=re.M)[1:]]
    if not blocks or not all("data arrival time" in block for block in blocks):
        raise SliceError(f"{source}: no path in the report")
    paths = [dict(path_delays(block, variant, bit, source), block="Startpoint:" + block) for block in blocks]
    return min(paths, key=lambda path: path["slack"])


# a hand calculation of each voter arc on the path, from the Liberty tables

def braced(text, start):
    """The text inside the braces that open at or after start."""
    opening = text.index("{", start)
    depth = 0
    for index in range(opening, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[opening + 1:index]
    raise SliceError("unbalanced braces in the Liberty")


def numbers(text):
    return [float(value) for value in re.split(r"[\s,\\]+", text.replace('"', " ")) if value]


def table_value(table, templates, slew, load):
    """Bilinear interpolation, straight lines outside the grid, of a delay table at (slew, load)."""
    template = re.match(r"\s*\(\s*(\w+)\s*\)", table[0]).group(1) if table[0] else None
    body = table[1]
    index_1 = re.search(r"index_1\s*\(\s*\"([^\"]+)\"", body)
    index_2 = re.search(r"index_2\s*\(\s*\"([^\"]+)\"", body)
    if (not index_1 or not index_2) and template not in templates:
        raise SliceError(f"no template {template} in the Liberty")
    index_1 = numbers(index_1.group(1)) if index_1 else templates[template][0]
    index_2 = numbers(index_2.group(1)) if index_2 else templates[template][1]
    values = numbers(re.search(r"values\s*\((.*?)\)\s*;", body, re.S).group(1))
    if len(values) != len(index_1) * len(index_2):
        raise SliceError("a delay table does not fill its grid")

    def bracket(axis, value):
        low = max(0, min(len(axis) - 2, sum(1 for point in axis if point <= value) - 1))
        return low, (value - axis[low]) / (axis[low + 1] - axis[low])

    row, across = bracket(index_1, slew)
    column, down = bracket(index_2, load)
    at = lambda i, j: values[i * len(index_2) + j]
    return ((1 - across) * (1 - down) * at(row, column) + across * (1 - down) * at(row + 1, column)
            + (1 - across) * down * at(row, column + 1) + across * down * at(row + 1, column + 1))


def liberty_arcs(text, cell):
    """[(related pin, output pin, {'rise': table, 'fall': table})] of a cell, and the library's templates."""
    templates = {}
    for match in re.finditer(r"lu_table_template\s*\(\s*(\w+)\s*\)", text):
        body = braced(text, match.end())
        found = [re.search(rf"{name}\s*\(\s*\"([^\"]+)\"", body) for name in ("index_1", "index_2")]
        if all(found):
            templates[match.group(1)] = [numbers(item.group(1)) for item in found]
    start = re.search(rf"^\s*cell\s*\(\s*\"?{cell}\"?\s*\)", text, re.M)
    if not start:
        raise SliceError(f"the Liberty has no cell {cell}")
    body = braced(text, start.end())
    arcs = []
    for pin in re.finditer(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)", body):
        pin_body = braced(body, pin.end())
        for timing in re.finditer(r"\btiming\s*\(\s*\)", pin_body):
            timing_body = braced(pin_body, timing.end())
            related = re.search(r"related_pin\s*:\s*\"?(\w+)\"?", timing_body)
            tables = {}
            for edge in ("rise", "fall"):
                table = re.search(rf"\bcell_{edge}\s*(\(\s*\w*\s*\))", timing_body)
                if table:
                    tables[edge] = (table.group(1), braced(timing_body, table.end()))
            if related and tables:
                arcs.append((related.group(1), pin.group(1), tables))
    return arcs, templates


def hand_delays(block, variant, libraries, bit=FIXED_BIT, derate=1.05):
    """[(pin, reported ns, Liberty ns)] for every voter cell arc of the bit on one reported path."""
    lines = []
    for line in block[:block.index("data arrival time")].splitlines():
        match = re.match(r"^\s*((?:-?[\d.]+\s+)+)([v^])\s+(\S+)\s+\((\w+)\)\s*$", line)
        if match:
            lines.append((numbers(match.group(1)), match.group(2), plain(match.group(3)), match.group(4)))
    found = []
    for index, (values, edge, pin, master) in enumerate(lines):
        instance, _, name = pin.rpartition("/")
        if not VOTER.match(instance) or not instance.startswith(f"slice[{bit}].") or len(values) != 4:
            continue
        before = lines[index - 1]
        if not before[2].startswith(instance + "/") or len(before[0]) != 3:
            raise SliceError(f"{pin}: the report shows no input pin of {instance} before it")
        related = before[2].rpartition("/")[2]
        slew, load, delay = before[0][0], values[0], values[2]
        library = next((text for text in libraries if re.search(rf"cell\s*\(\s*\"?{master}\"?\s*\)", text)), None)
        if library is None:
            raise SliceError(f"{master}: in no Liberty given")
        arcs, templates = liberty_arcs(library, master)
        direction = "rise" if edge == "^" else "fall"
        tables = [tables[direction] for start, end, tables in arcs if start == related and end == name and direction in tables]
        if not tables:
            raise SliceError(f"{master}: no {direction} arc from {related} to {name}")
        expected = derate * max(table_value(table, templates, slew, load) for table in tables)
        found.append((pin, delay, round(expected, 4)))
    return found


def check_hand_delays(found, tolerance=0.05):
    if not found:
        return ["no voter arc on the path"]
    return [f"{pin}: {reported:.4f} ns on the path, {expected:.4f} ns from the Liberty tables"
            for pin, reported, expected in found if abs(reported - expected) > tolerance * expected]


def sta_environment(variant, corner, root=ROOT, **more):
    """The environment of read_slice.tcl: both libraries of the corner, signoff's database and SPEF, the SDC."""
    out = Path(root) / "build" / f"signoff/dmr_reg16-{variant}"
    environment = dict(os.environ, SLICE_VARIANT=variant,
                       SLICE_STA_LIBS=" ".join(str(expand(path.format(corner=corner), root))
                                               for path in (KIT_LIB, IBDUAL_LIB)),
                       SLICE_STA_ODB=str(out / "layout" / "final.odb"),
                       SLICE_STA_SPEF=str(out / "parasitics" / f"{corner}.spef"),
                       SLICE_STA_SDC=str(Path(root) / "flow" / "dmr_reg16" / "dmr_reg16.sdc"), **more)
    for name in ("SLICE_STA_ODB", "SLICE_STA_SPEF"):
        if not Path(environment[name]).is_file():
            raise SliceError(f"{environment[name]}: missing; run signoff on dmr_reg16-{variant} first")
    return environment


def run_voter_path(variant, root=ROOT, bit=FIXED_BIT):
    report = Path(root) / "build" / f"dmr_reg16-{variant}" / "voter_path.rpt"
    environment = sta_environment(variant, SLOW, root, VOTER_PATH_BIT=str(bit),
                                  VOTER_PATH_OUTPUTS=" ".join(VOTER_OUTPUTS[variant]),
                                  VOTER_PATH_REPORT=str(report))
    report.unlink(missing_ok=True)
    script = Path(root) / "flow" / "dmr_reg16" / "voter_path.tcl"
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], env=environment,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not report.is_file():
        raise SliceError(f"voter path of dmr_reg16-{variant}: openroad failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return report


# loop cuts of the kit variant

DISABLED = re.compile(r"^(\S+) (\S+) (\S+)(?: when: \S+)? (.+)$")
KNOWN_REASONS = {"constraint", "loop", "timing_enable_preset_clear_arcs"}


def disabled_edges(text, source="report_disabled_edges"):
    """{(instance, from, to): reasons} for arcs that the SDC disables or the timer cuts at a loop."""
    found = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("["):
            continue
        match = DISABLED.match(line.strip())
        if not match:
            raise SliceError(f"{source}: unread line {line!r}")
        instance, start, end, reasons = match.groups()
        reasons = {reason.strip() for reason in reasons.split(",")}
        if not reasons <= KNOWN_REASONS:
            raise SliceError(f"{source}: {instance} {start} to {end} is disabled for {', '.join(sorted(reasons))}")
        if reasons & {"constraint", "loop"}:
            found.setdefault((plain(instance), start, end), set()).update(reasons & {"constraint", "loop"})
    return found


def check_loop_cuts(found):
    """The kit variant's disabled and cut arcs are exactly the self-voters' o21ai B1 to Y."""
    expected = {(name, "B1", "Y") for name in
                ["clock_vote.feedback", "reset_vote.feedback"] + [f"slice[{bit}].data_vote.feedback" for bit in range(BITS)]}
    errors = [f"{' '.join(arc)}: {', '.join(sorted(reasons))}, not a self-voter's feedback arc"
              for arc, reasons in sorted(found.items()) if arc not in expected]
    for arc in sorted(expected):
        reasons = found.get(arc, set())
        for reason in ("constraint", "loop"):
            if reason not in reasons:
                errors.append(f"{' '.join(arc)}: not {'disabled by the SDC' if reason == 'constraint' else 'cut by the timer'}")
    return errors


def run_loop_cuts(odb, root=ROOT):
    script = ("read_liberty $::env(LOOP_LIB)\nread_db $::env(LOOP_ODB)\n"
              "source $::env(LOOP_SDC)\nputs LOOP_CUTS\nreport_disabled_edges\n")
    if not Path(odb).is_file():
        raise SliceError(f"{odb}: the kit variant's database is missing")
    environment = dict(os.environ, SLICE_VARIANT="kit", LOOP_LIB=str(expand(KIT_LIB.format(corner=SLOW), root)),
                       LOOP_ODB=str(odb), LOOP_SDC=str(Path(root) / "flow" / "dmr_reg16" / "dmr_reg16.sdc"))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "/dev/stdin"], input=script,
                            env=environment, capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or "LOOP_CUTS" not in result.stdout:
        raise SliceError(f"report_disabled_edges on {odb} failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return disabled_edges(result.stdout.split("LOOP_CUTS", 1)[1], f"report_disabled_edges on {odb}")


REACH_SCRIPT = """read_db $::env(LOOP_ODB)
proc loads {iterm} {
  set found {}
  foreach load [[$iterm getNet] getITerms] {
    if {[$load isInputSignal]} { lappend found $load }
  }
  return $found
}
foreach inst [[ord::get_db_block] getInsts] {
  if {![string match {*data_vote.feedback} [string map {\\\\ {}} [$inst getName]]]} continue
  set front [list [$inst findITerm Y]]
  set seen {}
  set reached {}
  for {set depth 0} {$depth < 4} {incr depth} {
    set next {}
    foreach output $front {
      foreach load [loads $output] {
        set cell [$load getInst]
        if {[[$cell getMaster] isSequential]} {
          lappend reached "[$cell getName]/[[$load getMTerm] getName]"
        } elseif {$cell ni $seen} {
          lappend seen $cell
          foreach pin [$cell getITerms] {
            if {[$pin isOutputSignal]} { lappend next $pin }
          }
        }
      }
    }
    set front $next
  }
  puts "REACH [$inst getName] [join $reached { }]"
}
"""


def feedback_reach(odb):
    """{bit: flip-flop pins} that each data self-voter's o21ai reaches within four cells."""
    if not Path(odb).is_file():
        raise SliceError(f"{odb}: the kit variant's database is missing")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "/dev/stdin"], input=REACH_SCRIPT,
                            env=dict(os.environ, LOOP_ODB=str(odb)), capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise SliceError(f"tracing the self-voters of {odb} failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    reach = {}
    for line in result.stdout.splitlines():
        if line.startswith("REACH "):
            fields = line.split()
            bit = re.match(r"slice\[(\d+)\]\.data_vote\.feedback$", plain(fields[1]))
            if not bit:
                raise SliceError(f"tracing the self-voters of {odb}: unread line {line!r}")
            reach[int(bit.group(1))] = [plain(pin) for pin in fields[2:]]
    return reach


def check_reach(reach):
    errors = [f"bit {bit}: no data self-voter" for bit in range(BITS) if bit not in reach]
    for bit, pins in sorted(reach.items()):
        if not any(re.fullmatch(rf"slice\[{bit}\]\.copy_c\S*/D", pin) for pin in pins):
            errors.append(f"bit {bit}: the self-voter's o21ai reaches {', '.join(pins) or 'no flip-flop'}, not copy C's D")
    return errors
