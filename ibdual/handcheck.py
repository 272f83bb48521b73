import argparse
import multiprocessing
import re
import sys
import tomllib
from pathlib import Path

from ibdual import spice
from ibdual.rules import ROOT

CELL = "ibdual_dfrbpq_1"
LIMITS = ROOT / "signoff" / "ibdual.limits.toml"
CONFIG = ROOT / "signoff" / "ibdual.toml"

# the first constraint slew for both pins, and the smallest Liberty load
SLEW = 0.0186
LOAD_PF = 0.001
RAMP_PER_SLEW = 1 / 0.6
EDGE_NS = 1.5
SECOND_EDGE_NS = 1.0
SETTLE_NS = 0.5
STEP_NS = 0.002
REFERENCE_NS = 1.0

# a slave that is left half written can resolve late, so Q is watched well past
# one clock-to-Q
REMOVAL_WINDOW_NS = 2.0

# a coarse sweep finds the crossing, a fine one steps through its interval
COARSE_NS = [round(-0.4 + 0.05 * index, 3) for index in range(21)]
FINE_POINTS = 21

# agreement with the Liberty value, and the least gap to the value that a
# swapped edge or sense would give, so that such a swap cannot pass
TOLERANCE_PS = 3.0
TOLERANCE_SHARE = 0.05


class CheckError(Exception):
    pass


def corner(name, files=(LIMITS, CONFIG)):
    found = {}
    for path in files:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CheckError(f"{path}: {error}") from None
        for entry in data.get("corner", []):
            if entry.get("name") == name:
                found.update({key: entry[key] for key in ("process", "vdd", "temp") if key in entry})
    missing = [key for key in ("process", "vdd", "temp") if key not in found]
    if missing:
        raise CheckError(f"corner {name}: no {', '.join(missing)}")
    return found


# Liberty

def group_body(text, start):
    """Text between the brace that opens at or after start and its match."""
    opening = text.find("{", start)
    if opening < 0:
        raise CheckError("a Liberty group has no body")
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:index]
    raise CheckError("a Liberty group is not closed")


def groups(text, kind):
    """(name, body) of every group of a kind at any depth."""
    found = []
    for match in re.finditer(rf"\b{kind}\s*\(\s*\"?([^\")]*)\"?\s*\)\s*\{{", text):
        found.append((match.group(1), group_body(text, match.start())))
    return found


def constraint(lib_text, cell, pin, timing_type, edge):
    """First value of a constraint table of a cell's pin, in ns."""
    cells = [body for name, body in groups(lib_text, "cell") if name == cell]
    if not cells:
        raise CheckError(f"the Liberty has no cell {cell}")
    pins = [body for name, body in groups(cells[0], "pin") if name == pin]
    if not pins:
        raise CheckError(f"{cell} has no pin {pin}")
    for _, body in groups(pins[0], "timing"):
        if re.search(rf"timing_type\s*:\s*{timing_type}\s*;", body):
            tables = [table for name, table in groups(body, f"{edge}_constraint")]
            if not tables:
                raise CheckError(f"{cell} {pin} {timing_type} has no {edge}_constraint")
            values = re.search(r"values\s*\([\s\\]*\"([^\"]*)\"", tables[0])
            if not values:
                raise CheckError(f"{cell} {pin} {timing_type} {edge}_constraint has no values")
            try:
                return float(values.group(1).split(",")[0])
            except ValueError:
                raise CheckError(f"{cell} {pin} {timing_type}: {values.group(1)!r} is not a table row") from None
    raise CheckError(f"{cell} {pin} has no {timing_type} timing")


# sweeps

def ramp(start, low, high, slew=SLEW):
    return f"{start}n {low} {start + slew * RAMP_PER_SLEW}n {high}"


def half_time(edge_50):
    """Start of a ramp whose 50% point is edge_50."""
    return edge_50 - SLEW * RAMP_PER_SLEW / 2


def deck(kind, offsets, conditions, netlist):
    """One transient with a copy of the cell for every offset.

    setup: D rises offset ns before the clock edge, with Q reset to 0 beforehand.
    A second edge follows, so that Q always rises and a capture missed at the
    first edge shows as a clock-to-Q longer than SECOND_EDGE_NS.
    removal: RESET_B rises offset ns after the clock edge, with D high, and
    the clock stays high while Q is watched for REMOVAL_WINDOW_NS."""
    vdd = conditions["vdd"]
    clock = half_time(EDGE_NS)
    stop = EDGE_NS + (SECOND_EDGE_NS + SETTLE_NS if kind == "setup" else REMOVAL_WINDOW_NS)
    second = half_time(EDGE_NS + SECOND_EDGE_NS)
    fall = half_time(EDGE_NS + SECOND_EDGE_NS / 2)
    edges = ramp(clock, 0, vdd) + (f" {ramp(fall, vdd, 0)} {ramp(second, 0, vdd)}" if kind == "setup" else "")
    lines = [f"* {CELL} {kind} sweep", *spice.model_lines(conditions["process"]), f".include {netlist}",
             f".temp {conditions['temp']}", f"vvdd VDD 0 {vdd}", "vvss VSS 0 0", f"vclk CLK 0 pwl(0 0 {edges})"]
    for index, offset in enumerate(offsets):
        if kind == "setup":
            data = half_time(EDGE_NS - offset)
            lines += [f"vd{index} d{index} 0 pwl(0 0 {ramp(data, 0, vdd)})",
                      f"vr{index} r{index} 0 pwl(0 0 {ramp(0.05, 0, vdd)})"]
        else:
            release = half_time(EDGE_NS + offset)
            lines += [f"vd{index} d{index} 0 {vdd}", f"vr{index} r{index} 0 pwl(0 0 {ramp(release, 0, vdd)})"]
        lines += [f"xdut{index} CLK d{index} r{index} q{index} VDD VSS {CELL}", f"cq{index} q{index} 0 {LOAD_PF}p"]
    lines += [".option method=gear reltol=1e-4", ".control", "set noaskquit", f"tran {STEP_NS}n {stop}n"]
    half = vdd / 2
    for index in range(len(offsets)):
        if kind == "setup":
            lines += [f"meas tran cq{index} trig v(clk) val={half} rise=1 targ v(q{index}) val={half} rise=1",
                      f'echo "RESULT cq{index} = $&cq{index}"']
        else:
            lines += [f"meas tran peak{index} max v(q{index}) from={EDGE_NS}n to={stop}n",
                      f'echo "RESULT peak{index} = $&peak{index}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_points(kind, offsets, results):
    """Per offset: the clock-to-Q in ps (setup) or Q's peak after the edge in V (removal)."""
    points = []
    name = "cq" if kind == "setup" else "peak"
    for index, offset in enumerate(offsets):
        if f"{name}{index}" not in results:
            raise CheckError(f"{kind} at {offset * 1000:.0f} ps: the run printed no {name}{index}")
        value = results[f"{name}{index}"]
        points.append((offset, value * 1e12 if kind == "setup" else value))
    return points


def setup_crossing(points, reference_ps):
    """Interval (failing, passing) of offsets in ns that holds the 10% push-out of clock-to-Q.

    Points are scanned down from the widest offset. Between two captures the
    crossing is interpolated on clock-to-Q and the interval closes on it."""
    limit = 1.1 * reference_ps
    missed = SECOND_EDGE_NS * 1000
    ordered = sorted(points, reverse=True)
    if ordered[0][1] > limit:
        raise CheckError(f"setup: the widest offset {ordered[0][0] * 1000:.0f} ps already fails")
    for (wide, wide_delay), (narrow, narrow_delay) in zip(ordered, ordered[1:]):
        if narrow_delay > limit:
            if narrow_delay >= missed:
                return narrow, wide
            share = (limit - wide_delay) / (narrow_delay - wide_delay)
            crossing = wide + share * (narrow - wide)
            return crossing, crossing
    raise CheckError(f"setup: no push-out down to {ordered[-1][0] * 1000:.0f} ps")


def removal_crossing(points, vdd):
    """Interval (failing, passing) of release offsets in ns where Q's peak first leaves 10% of VDD."""
    limit = 0.1 * vdd
    ordered = sorted(points, reverse=True)
    if ordered[0][1] > limit:
        raise CheckError(f"removal: the latest release {ordered[0][0] * 1000:.0f} ps already lets Q rise")
    for (late, late_peak), (early, early_peak) in zip(ordered, ordered[1:]):
        if early_peak > limit:
            return early, late
    raise CheckError(f"removal: Q stays low down to {ordered[-1][0] * 1000:.0f} ps")


def run_point(job):
    kind, offset, conditions, netlist = job
    try:
        return spice.run(deck(kind, [offset], conditions, netlist))
    except spice.SpiceError as error:
        raise CheckError(f"{kind} at {offset * 1000:.1f} ps: {error}") from None


def run_points(kind, offsets, conditions, netlist, jobs):
    """One ngspice run a point, results renamed as if from one deck."""
    with multiprocessing.Pool(jobs) as pool:
        runs = pool.map(run_point, [(kind, offset, conditions, netlist) for offset in offsets], chunksize=1)
    results = {}
    for index, found in enumerate(runs):
        results.update({name[:-1] + str(index): value for name, value in found.items() if name.endswith("0")})
    return read_points(kind, offsets, results)


def sweep(kind, conditions, netlist, jobs=1):
    vdd = conditions["vdd"]
    offsets = COARSE_NS + ([REFERENCE_NS] if kind == "setup" else [])
    coarse = run_points(kind, offsets, conditions, netlist, jobs)
    reference = coarse.pop()[1] if kind == "setup" else None
    if kind == "setup" and reference >= SECOND_EDGE_NS * 1000:
        raise CheckError(f"setup: Q does not rise at the first edge with the data {REFERENCE_NS} ns ahead of it")
    low, high = (setup_crossing(coarse, reference) if kind == "setup" else removal_crossing(coarse, vdd))
    if low == high:
        return low, reference
    step = (high - low) / (FINE_POINTS - 1)
    offsets = [round(low + index * step, 6) for index in range(FINE_POINTS)]
    fine = run_points(kind, offsets, conditions, netlist, jobs)
    low, high = (setup_crossing(fine, reference) if kind == "setup" else removal_crossing(fine, vdd))
    return (low + high) / 2, reference


def tolerance_ps(value_ps):
    return max(TOLERANCE_PS, TOLERANCE_SHARE * abs(value_ps))


def compare(name, swept_ps, liberty_ps, swapped_ps, swapped_what):
    """A report row; the sweep must agree with Liberty and be told apart from a swapped value."""
    difference = liberty_ps - swept_ps
    allowed = tolerance_ps(swept_ps)
    verdict = "agrees" if abs(difference) <= allowed else "DIFFERS"
    separated = abs(swapped_ps - swept_ps) > allowed
    row = (f"{name:<28} {swept_ps:9.1f} {liberty_ps:9.1f} {difference:+8.1f} {allowed:7.1f}   {verdict:<8}"
           f" {swapped_what} {swapped_ps:.1f} ps{'' if separated else ' (not told apart)'}")
    return row, verdict == "agrees" and separated


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ibdual.handcheck")
    parser.add_argument("--corner", default="slow_1p08V_125C")
    parser.add_argument("--lib", required=True)
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / f"{CELL}.spice"))
    parser.add_argument("--out")
    parser.add_argument("--jobs", type=int, default=1)
    options = parser.parse_args(argv)
    try:
        lib = Path(options.lib)
        if not lib.is_file():
            raise CheckError(f"{lib}: the Liberty is missing")
        text = lib.read_text()
        spice.read_subckt(options.netlist, CELL)
        conditions = corner(options.corner)
        setup_ns, reference_ps = sweep("setup", conditions, options.netlist, options.jobs)
        removal_ns, _ = sweep("removal", conditions, options.netlist, options.jobs)
        rows = [
            compare("setup, D rising", setup_ns * 1000, constraint(text, CELL, "D", "setup_rising", "rise") * 1000,
                    constraint(text, CELL, "D", "setup_rising", "fall") * 1000, "D falling"),
            compare("removal, RESET_B rising", removal_ns * 1000,
                    constraint(text, CELL, "RESET_B", "removal_rising", "rise") * 1000,
                    constraint(text, CELL, "RESET_B", "recovery_rising", "rise") * 1000, "recovery"),
        ]
    except (CheckError, spice.SpiceError) as error:
        print(f"ibdual.handcheck: {error}", file=sys.stderr)
        return 1
    report = [f"{CELL} at {options.corner}, both slews {SLEW} ns, load {LOAD_PF} pF, "
              f"clock-to-Q with the data {REFERENCE_NS} ns ahead {reference_ps:.1f} ps",
              f"{'figure':<28} {'sweep ps':>9} {'Liberty':>9} {'diff':>8} {'allowed':>7}   verdict  swapped value",
              *[row for row, _ in rows]]
    text = "\n".join(report) + "\n"
    print(text, end="")
    if options.out:
        Path(options.out).write_text(text)
    return 0 if all(passed for _, passed in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
