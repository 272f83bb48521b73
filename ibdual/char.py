import argparse
import itertools
import multiprocessing
import re
import sys
import tomllib
from pathlib import Path

from ibdual import liberty, spice
from ibdual.rules import ROOT

LIMITS = ROOT / "signoff" / "ibdual.limits.toml"
CONFIG = ROOT / "signoff" / "ibdual.toml"
CONDITIONS = ("process", "vdd", "temp")

# a straight ramp whose 20% to 80% time is the index slew
RAMP_PER_SLEW = 1 / 0.6
START_NS = 0.1
SETTLE_NS = 2.0
SETTLE_NS_PER_PF = 20.0
PIN_CAP_POINT = (1, 1)
TRAN_STEP_NS = 0.005
OPTIONS = ".option method=gear reltol=1e-4"


KINDS = ("combinational", "self_voter", "flip_flop")


class CharError(Exception):
    pass


def corner(name, files=(LIMITS, CONFIG)):
    # signoff adds the files up, so an entry may not change what another gave
    found = {}
    for path in files:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CharError(f"{path}: {error}") from None
        for entry in data.get("corner", []):
            if entry.get("name") != name:
                continue
            for key, value in entry.items():
                if found.setdefault(key, value) != value:
                    raise CharError(f"{path}: corner {name} gives {key} = {value!r}, not {found[key]!r}")
    if not found:
        raise CharError(f"{', '.join(str(path) for path in files)}: no corner {name}")
    missing = [key for key in CONDITIONS if key not in found]
    if missing:
        raise CharError(f"corner {name} has no {', '.join(missing)}")
    numbers = [found["vdd"], found["temp"]]
    if not isinstance(found["process"], str) or any(isinstance(value, bool) or not isinstance(value, (int, float))
                                                    for value in numbers):
        raise CharError(f"corner {name}: process must be a name, vdd and temp numbers")
    return found


def pininfo(cdl, name):
    cdl = Path(cdl)
    if not cdl.is_file():
        raise CharError(f"{cdl}: the schematic is missing")
    found = re.search(r"^\*\.PININFO\s+(.*)$", cdl.read_text(), re.MULTILINE)
    if not found:
        raise CharError(f"{cdl}: no PININFO line for {name}")
    pins = dict(item.split(":") for item in found.group(1).split())
    inputs = [pin for pin, kind in pins.items() if kind == "I"]
    outputs = [pin for pin, kind in pins.items() if kind == "O"]
    return inputs, outputs


def lef_area(lef, name):
    lef = Path(lef)
    if not lef.is_file():
        raise CharError(f"{lef}: the LEF is missing")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text())
    if not size:
        raise CharError(f"{lef}: no SIZE for {name}")
    return float(size.group(1)) * float(size.group(2))


def evaluate(function, values):
    expression = function.replace("!", " not ").replace("&", " and ").replace("*", " and ")
    expression = expression.replace("|", " or ").replace("+", " or ")
    try:
        return int(bool(eval(expression, {"__builtins__": {}}, dict(values))))
    except Exception as error:
        raise CharError(f"cannot evaluate {function!r}: {error}") from None


def condition(state):
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


class Cell:
    def __init__(self, name, cells=None, root=None):
        root = Path(root or ROOT)
        cells = Path(cells or root / "lib" / "cells.toml")
        self.name = name
        try:
            table = tomllib.loads(cells.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CharError(f"{cells}: {error}") from None
        if name not in table:
            raise CharError(f"{cells}: no entry for {name}")
        self.spec = table[name]
        self.inputs, self.outputs = pininfo(root / "cdl" / f"{name}.cdl", name)
        self.area = lef_area(root / "build" / "lef" / f"{name}.lef", name)
        self.netlist = root / "build" / "extracted" / f"{name}.spice"
        self.ports = spice.read_subckt(self.netlist, name)
        self.function = self.spec["function"]
        self.kind = self.spec.get("kind", "combinational")
        if self.kind not in KINDS:
            raise CharError(f"{cells}: {name} has kind {self.kind!r}, not one of {', '.join(KINDS)}")
        if self.kind == "self_voter" and len(self.inputs) != 2:
            raise CharError(f"{cells}: the self-voter {name} needs exactly two inputs")
        for output in self.outputs:
            if output not in self.function:
                raise CharError(f"{cells}: {name} has no function for {output}")

    def arcs(self):
        if self.kind == "self_voter":
            return [(output, pin, {}, "positive_unate") for output in self.outputs for pin in self.inputs]
        return arcs(self.function, self.inputs, self.outputs)


def arcs(function, inputs, outputs):
    """(output, input, side state, sense) for every state in which the input switches the output."""
    found = []
    for output in outputs:
        for pin in inputs:
            others = [other for other in inputs if other != pin]
            for bits in itertools.product((0, 1), repeat=len(others)):
                state = dict(zip(others, bits))
                low = evaluate(function[output], {**state, pin: 0})
                high = evaluate(function[output], {**state, pin: 1})
                if low != high:
                    found.append((output, pin, state, "positive_unate" if high > low else "negative_unate"))
    return found


def stimulus(cell, pin, state, slew, vdd):
    """Source lines and the two measured edge times of pin, in ns.

    A combinational arc toggles pin with the side state held. A self-voter's
    other input moves first each time, so that pin is the late input that
    switches the output."""
    ramp = slew * RAMP_PER_SLEW
    window = ramp + SETTLE_NS + SETTLE_NS_PER_PF * max(liberty.LOADS)
    if cell.kind == "self_voter":
        other = next(name for name in cell.inputs if name != pin)
        times = [START_NS + index * window for index in range(4)]
        first, second = times[1], times[3]
        lines = [f"v{other} {other} 0 {ramp_pwl(vdd, ramp, times[0], times[2])}",
                 f"vin {pin} 0 {ramp_pwl(vdd, ramp, first, second)}"]
    else:
        first, second = START_NS, START_NS + window
        lines = [f"vin {pin} 0 {ramp_pwl(vdd, ramp, first, second)}"]
        lines += [f"v{other} {other} 0 {vdd if value else 0}" for other, value in state.items()]
    return lines, first, second, window


def ramp_pwl(vdd, ramp, rise, fall):
    return f"pwl(0 0 {rise}n 0 {rise + ramp}n {vdd} {fall}n {vdd} {fall + ramp}n 0)"


def arc_deck(cell, conditions, output, pin, state, sense, slew):
    vdd = conditions["vdd"]
    sources, first, second, window = stimulus(cell, pin, state, slew, vdd)
    stop = second + window
    lines = [f"* {cell.name} {pin} to {output}, side state {condition(state) or 'none'}, slew {slew} ns",
             *spice.model_lines(conditions["process"]),
             f".include {cell.netlist}",
             f".temp {conditions['temp']}",
             f"vvdd VDD 0 {vdd}", "vvss VSS 0 0", OPTIONS, *sources]
    nodes = " ".join(port for port in cell.ports)
    lines += [f"xdut {nodes} {cell.name}", f"cload {output} 0 {liberty.LOADS[0]}p", ".control", "set noaskquit"]
    up, down = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    # each measure starts at its own edge, so a self-voter's held steps before it are skipped
    for index, load in enumerate(liberty.LOADS):
        lines += [f"alter cload = {load}p", f"tran {TRAN_STEP_NS}n {stop}n"]
        lines += [
            f"meas tran d1 trig v({pin}) val={half} td={first}n rise=1 targ v({output}) val={half} td={first}n {up}=1",
            f"meas tran d2 trig v({pin}) val={half} td={second}n fall=1 targ v({output}) val={half} td={second}n {down}=1",
            f"meas tran s1 trig v({output}) val={low if up == 'rise' else high} td={first}n {up}=1 "
            f"targ v({output}) val={high if up == 'rise' else low} td={first}n {up}=1",
            f"meas tran s2 trig v({output}) val={low if down == 'rise' else high} td={second}n {down}=1 "
            f"targ v({output}) val={high if down == 'rise' else low} td={second}n {down}=1",
            f"meas tran q1 integ i(vvdd) from={first}n to={first + window}n",
            f"meas tran q2 integ i(vvdd) from={second}n to={stop}n",
            f"meas tran c1 integ i(vin) from={first}n to={first + window}n",
            f"meas tran c2 integ i(vin) from={second}n to={stop}n",
            f"meas tran l1 avg i(vvdd) from={first + 0.8 * window}n to={first + window}n",
            f"meas tran l2 avg i(vvdd) from={stop - 0.2 * window}n to={stop}n",
        ]
        for name in ("d1", "d2", "s1", "s2", "q1", "q2", "c1", "c2", "l1", "l2"):
            lines.append(f'echo "RESULT {name}_{index} = $&{name}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines), window, up


def leakage_deck(cell, conditions):
    vdd = conditions["vdd"]
    lines = [f"* {cell.name} leakage", *spice.model_lines(conditions["process"]),
             f".include {cell.netlist}", f".temp {conditions['temp']}",
             f"vvdd VDD 0 {vdd}", "vvss VSS 0 0"]
    lines += [f"v{pin} {pin} 0 0" for pin in cell.inputs]
    lines += [f"xdut {' '.join(cell.ports)} {cell.name}", ".control", "set noaskquit"]
    states = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    for index, bits in enumerate(states):
        lines += [f"alter v{pin} dc = {vdd if bit else 0}" for pin, bit in zip(cell.inputs, bits)]
        # every source counts, so gate leakage drawn from a high input is included
        drawn = " + ".join([f"vvdd#branch * {vdd}"] + [f"v{pin}#branch * {vdd}" for pin, bit in zip(cell.inputs, bits) if bit])
        lines += ["op", f"let leak = -({drawn})", f'echo "RESULT leak_{index} = $&leak"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines), states


# a self-voter's states, inputs and the output that it holds
VOTER_STATES = [((0, 0), 0), ((0, 1), 0), ((1, 0), 0), ((1, 1), 1), ((1, 0), 1), ((0, 1), 1)]


def voter_leakage_deck(cell, conditions):
    """One copy of the cell per state, each on its own supply, solved at once.

    A held state is bistable, so its copy's output is set by a nodeset."""
    vdd = conditions["vdd"]
    output = cell.outputs[0]
    lines = [f"* {cell.name} leakage in every state", *spice.model_lines(conditions["process"]),
             f".include {cell.netlist}", f".temp {conditions['temp']}", "vvss VSS 0 0"]
    states = []
    for index, (bits, held) in enumerate(VOTER_STATES):
        nodes = {"VDD": f"vdd{index}", "VSS": "VSS", output: f"out{index}"}
        lines.append(f"vvdd{index} vdd{index} 0 {vdd}")
        for pin, bit in zip(cell.inputs, bits):
            nodes[pin] = f"{pin}{index}"
            lines.append(f"v{pin}{index} {pin}{index} 0 {vdd if bit else 0}")
        lines += [f"xdut{index} {' '.join(nodes[port] for port in cell.ports)} {cell.name}",
                  f".nodeset v(out{index})={vdd * held}"]
        states.append((dict(zip(cell.inputs, bits)), held))
    lines += [".control", "set noaskquit", "op"]
    for index, (bits, _) in enumerate(VOTER_STATES):
        drawn = " + ".join([f"vvdd{index}#branch * {vdd}"] +
                           [f"v{pin}{index}#branch * {vdd}" for pin, bit in zip(cell.inputs, bits) if bit])
        lines += [f"let leak = -({drawn})", f"let out = v(out{index})",
                  f'echo "RESULT leak_{index} = $&leak"', f'echo "RESULT out_{index} = $&out"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines), states


def need(results, key, what):
    if key not in results:
        raise CharError(f"{what}: ngspice printed no {key}")
    return results[key]


def run_arc(job):
    cell_name, corner_name, output, pin, state, sense, slew = job
    cell = Cell(cell_name)
    conditions = corner(corner_name)
    deck, window, up = arc_deck(cell, conditions, output, pin, state, sense, slew)
    what = f"{cell_name} {pin} to {output} ({condition(state) or 'no side state'}) at {slew} ns, {corner_name}"
    try:
        results = spice.run(deck)
    except spice.SpiceError as error:
        raise CharError(f"{what}: {error}") from None
    vdd = conditions["vdd"]
    rows = []
    for index, load in enumerate(liberty.LOADS):
        value = {name: need(results, f"{name}_{index}", what) for name in
                 ("d1", "d2", "s1", "s2", "q1", "q2", "c1", "c2", "l1", "l2")}
        leak = [-value["l1"] * vdd * window * 1e-9, -value["l2"] * vdd * window * 1e-9]
        energy = [-value["q1"] * vdd - leak[0], -value["q2"] * vdd - leak[1]]
        # the supply charges the load on the rising output edge
        charge_load = load * 1e-12 * vdd * vdd
        if up == "rise":
            energy[0] -= charge_load
        else:
            energy[1] -= charge_load
        rows.append({"delay": (value["d1"] * 1e9, value["d2"] * 1e9),
                     "slew": (value["s1"] * 1e9, value["s2"] * 1e9),
                     "energy": (energy[0] * 1e12, energy[1] * 1e12),
                     "charge": (abs(value["c1"]), abs(value["c2"]))})
    return rows


def run_leakage(job):
    cell_name, corner_name = job
    cell = Cell(cell_name)
    conditions = corner(corner_name)
    what = f"{cell_name} leakage, {corner_name}"
    if cell.kind == "self_voter":
        deck, states = voter_leakage_deck(cell, conditions)
    else:
        deck, states = leakage_deck(cell, conditions)
    try:
        results = spice.run(deck)
    except spice.SpiceError as error:
        raise CharError(f"{what}: {error}") from None
    if cell.kind != "self_voter":
        return [(condition(dict(zip(cell.inputs, bits))), need(results, f"leak_{index}", what) * 1e12)
                for index, bits in enumerate(states)]
    found, output, vdd = [], cell.outputs[0], conditions["vdd"]
    for index, (inputs, held) in enumerate(states):
        level = need(results, f"out_{index}", what)
        if abs(level - vdd * held) > 0.1 * vdd:
            raise CharError(f"{what}: {output} is {level:.3f} V in state {condition(inputs)}, not {held}")
        # a held state names the output too, since both levels of it leak differently
        state = dict(inputs)
        if len(set(inputs.values())) > 1:
            state[output] = held
        found.append((condition(state), need(results, f"leak_{index}", what) * 1e12))
    return found


def key(job):
    return tuple(tuple(sorted(part.items())) if isinstance(part, dict) else part for part in job)


def call(task):
    function, job = task
    return function(job)


def characterise(cell_names, corner_name, jobs):
    # ibdual.flop imports this module, so it is read here
    from ibdual import flop

    conditions = corner(corner_name)
    cells = [Cell(name) for name in cell_names]
    flops = [cell for cell in cells if cell.kind == "flip_flop"]
    cells = [cell for cell in cells if cell.kind != "flip_flop"]
    arc_jobs, leak_jobs = [], []
    for cell in cells:
        leak_jobs.append((cell.name, corner_name))
        for output, pin, state, sense in cell.arcs():
            for slew in liberty.SLEWS:
                arc_jobs.append((cell.name, corner_name, output, pin, state, sense, slew))
    # the flip-flops' searches are the longest jobs, so they start first
    flop_tasks = [flop.jobs(cell.name, corner_name) for cell in flops]
    tasks = [task for found in flop_tasks for task in found]
    tasks += [(run_arc, job) for job in arc_jobs] + [(run_leakage, job) for job in leak_jobs]
    with multiprocessing.Pool(jobs) as pool:
        results = pool.map(call, tasks, chunksize=1)
    flop_results = []
    for found in flop_tasks:
        flop_results.append(results[:len(found)])
        results = results[len(found):]
    arc_results, leak_results = results[:len(arc_jobs)], results[len(arc_jobs):]
    by_job = {key(job): result for job, result in zip(arc_jobs, arc_results)}

    vdd = conditions["vdd"]
    texts = {}
    for cell, leakage in zip(cells, leak_results):
        outputs, charges = {}, {pin: ([], []) for pin in cell.inputs}
        arcs = cell.arcs()
        for output in cell.outputs:
            spec = {"function": cell.function[output], "max_capacitance": cell.spec["max_capacitance"], "arcs": []}
            for _, pin, state, sense in [arc for arc in arcs if arc[0] == output]:
                grid = [by_job[key((cell.name, corner_name, output, pin, state, sense, slew))] for slew in liberty.SLEWS]
                rising_first = sense == "positive_unate"
                out_rise, out_fall = (0, 1) if rising_first else (1, 0)
                tables = {
                    "cell_rise": [[point["delay"][out_rise] for point in line] for line in grid],
                    "rise_transition": [[point["slew"][out_rise] for point in line] for line in grid],
                    "cell_fall": [[point["delay"][out_fall] for point in line] for line in grid],
                    "fall_transition": [[point["slew"][out_fall] for point in line] for line in grid],
                    "rise_power": [[point["energy"][out_rise] for point in line] for line in grid],
                    "fall_power": [[point["energy"][out_fall] for point in line] for line in grid],
                }
                several = sum(1 for arc in arcs if arc[0] == output and arc[1] == pin) > 1
                when = condition(state) if several else None
                spec["arcs"].append({"related": pin, "sense": sense, "when": when,
                                     "sdf_cond": when.replace("!", "~").replace("&", " && ") if when else None,
                                     **tables})
                point = grid[PIN_CAP_POINT[0]][PIN_CAP_POINT[1]]
                # input rises in the first window
                charges[pin][0].append(point["charge"][0] / vdd * 1e12)
                charges[pin][1].append(point["charge"][1] / vdd * 1e12)
            outputs[output] = spec
        missing = [pin for pin, (rise, _) in charges.items() if not rise]
        if missing:
            raise CharError(f"{cell.name}: input {missing[0]} switches no output")
        inputs = {pin: (sum(rise) / len(rise), sum(fall) / len(fall)) for pin, (rise, fall) in charges.items()}
        texts[cell.name] = liberty.cell(cell.name, cell.area, cell.spec["footprint"], leakage, inputs, outputs,
                                        cell.spec.get("statetable"))
    for cell, found in zip(flops, flop_results):
        texts[cell.name] = flop.assemble(cell, corner_name, found)
    return conditions, [texts[name] for name in cell_names], bool(flops)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ibdual.char")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--cells", nargs="*")
    options = parser.parse_args(argv)
    try:
        names = options.cells or sorted(tomllib.loads((ROOT / "lib" / "cells.toml").read_text()))
        conditions, texts, sequential = characterise(names, options.corner, options.jobs)
    except (CharError, spice.SpiceError) as error:
        print(f"ibdual.char: {error}", file=sys.stderr)
        return 1
    name = f"ibdual_{options.corner}"
    comment = f"generated by ibdual.char from lib/cells.toml and the extracted netlists, {options.corner}"
    out = Path(options.out)
    part = out.with_suffix(".part")
    part.write_text(liberty.header(name, conditions["vdd"], conditions["temp"], comment, sequential)
                    + "\n".join(texts) + "\n" + liberty.footer())
    part.replace(out)
    return 0


if __name__ == "__main__":
    # the pool's workers raise ibdual.char.CharError, which is another class
    # than this module's own when it runs as __main__
    from ibdual import char
    sys.exit(char.main())
