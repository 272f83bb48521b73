import itertools
import re
from collections import namedtuple

from ibdual import char, liberty, search, spice

# constraint tests
PUSHOUT = 0.1
RAIL_SHARE = 0.1
CONSTRAINT_LOAD = liberty.LOADS[0]
AMPLE_NS = 1.0
REF_WINDOW_NS = 3.0
# Windows of 4 and 12 reference delays after the sampling point gave the
# typical corner's first grid points within 1 ps of this one.
SETTLE_PER_REF = 1.0
# Near its boundary a rail test leaves a latch half written, which can take
# most of a nanosecond to fall back. At the slow corner a window of one
# reference delay gave a removal 47 ps below the one that 1 to 4 ns give.
RAIL_WINDOW_NS = 2.0
SEARCH_STEP_NS = 0.05

# ngspice steps
SEARCH_TMAX_NS = 0.1
ARC_TMAX_NS = 0.5
LEAKAGE_NS = 5.0
# The default chgtol of 10 fC exceeds the charge of a 1 fF node, so its edges
# got coarse steps and its slews came 2 ps (4%) off a run with 1 ps steps.
# With trtol 1 and chgtol 1 fC every delay and slew is within 1% of it. The
# searches sample a level rather than an edge and take trtol 1 alone, which
# kept the setup table within 8 ps of 2 ps steps.
OPTIONS = char.OPTIONS + " trtol=1"
ARC_OPTIONS = OPTIONS + " chgtol=1e-15"

# arc runs
PASSIVE_COPIES = ("a", "b")

# kind: constrained pin, related pin, timing type, table by variant
CONSTRAINTS = {
    "setup": ("data", "clock", "setup_rising", {1: "rise_constraint", 0: "fall_constraint"}),
    "hold": ("data", "clock", "hold_rising", {1: "rise_constraint", 0: "fall_constraint"}),
    "recovery": ("reset", "clock", "recovery_rising", {None: "release"}),
    "removal": ("reset", "clock", "removal_rising", {None: "release"}),
    "clock_high": ("clock", "clock", "min_pulse_width", {0: "rise_constraint", 1: "rise_constraint"}),
    "clock_low": ("clock", "clock", "min_pulse_width", {0: "fall_constraint", 1: "fall_constraint"}),
    "reset_pulse": ("reset", "reset", "min_pulse_width", {0: "pulse", 1: "pulse"}),
}
GRIDS = {"setup", "hold", "recovery", "removal"}

Stimulus = namedtuple("Stimulus", "levels edges related before after reference check_from stored")


class Flop:
    """Pin roles and storage nodes of a flip-flop in lib/cells.toml."""

    def __init__(self, cell):
        self.name = cell.name
        ff = cell.spec.get("ff")
        if not isinstance(ff, dict) or any(not isinstance(ff.get(key), str)
                                           for key in ("clocked_on", "next_state", "clear")):
            raise char.CharError(f"{cell.name}: a flip-flop needs ff = {{ clocked_on, next_state, clear }}")
        clear = ff["clear"].replace(" ", "")
        self.clock, self.data, self.reset = ff["clocked_on"], ff["next_state"], clear.removeprefix("!")
        self.reset_active = 0 if clear.startswith("!") else 1
        roles = [self.clock, self.data, self.reset]
        if len(set(roles)) != 3 or sorted(roles) != sorted(cell.inputs):
            raise char.CharError(f"{cell.name}: clocked_on, next_state and clear must name its three inputs "
                                 f"{', '.join(cell.inputs)}")
        if len(cell.outputs) != 1 or cell.function.get(cell.outputs[0]) != "IQ":
            raise char.CharError(f"{cell.name}: a flip-flop has one output, whose function is IQ")
        self.output = cell.outputs[0]
        self.ports = cell.ports
        for port in self.ports:
            if port not in (*roles, self.output, "VDD", "VSS"):
                raise char.CharError(f"{cell.netlist}: {cell.name} has a port {port} that is no pin of the schematic")
        storage = cell.spec.get("storage")
        if not isinstance(storage, dict) or any(not isinstance(storage.get(latch), list) or not storage[latch]
                                                for latch in ("master", "slave")):
            raise char.CharError(f"{cell.name}: a flip-flop needs storage = {{ master, slave }}, its latches' nodes")
        self.storage = {latch: [(node.removeprefix("!"), node.startswith("!")) for node in storage[latch]]
                        for latch in ("master", "slave")}
        text = cell.netlist.read_text(errors="replace")
        for latch, nodes in self.storage.items():
            for node, _ in nodes:
                if not re.search(rf"(?:^|\s){re.escape(node)}(?:\s|$)", text, re.MULTILINE | re.IGNORECASE):
                    raise char.CharError(f"{cell.netlist}: no net {node} of the {latch} latch of {cell.name}")

    @property
    def inactive(self):
        return 1 - self.reset_active

    def pin(self, role):
        return getattr(self, role)

    def hold(self, instance, latch, value, vdd):
        """Initial conditions of a latch's nodes while it holds value.

        ngspice holds them through the operating point and lets go at the
        start of the transient. A .nodeset is not enough, because with the
        schematic of 56bb9d1 the operating point at CLK = 0 and D = 1 took
        the slave to 0 whatever it was set to."""
        return [f"v({instance}.{node})={vdd * (value ^ inverted)}" for node, inverted in self.storage[latch]]


def ramp_of(slew):
    return slew * char.RAMP_PER_SLEW


def table_name(flop, table):
    """Liberty's table for a constraint; a release is the reset's edge back
    to its inactive level, and a reset pulse goes to the active level."""
    if table == "release":
        return "rise_constraint" if flop.inactive else "fall_constraint"
    if table == "pulse":
        return "rise_constraint" if flop.reset_active else "fall_constraint"
    return table


def pwl_points(level, edges, vdd):
    """Corners of a wave that starts at level and toggles at each edge, given
    as (time of 50%, 0 to 100% ramp) in ns. An edge that starts before the
    last one has ended cuts it short, so a narrow pulse is a triangle."""
    points = [(0.0, level * vdd)]
    for middle, ramp in sorted(edges):
        start, end = middle - ramp / 2, middle + ramp / 2
        level = 1 - level
        target = level * vdd
        last_time, last_value = points[-1]
        if start >= last_time:
            if start > last_time:
                points.append((start, last_value))
            points.append((end, target))
            continue
        if len(points) < 3 or points[-2][1] == last_value:
            raise ValueError(f"edge at {middle} ns overlaps more than the edge before it")
        (first_time, first_value) = points[-2]
        slope_before = (last_value - first_value) / (last_time - first_time)
        slope_now = (target - last_value) / (end - start)
        crossing = (last_value - first_value + slope_before * first_time - slope_now * start) \
            / (slope_before - slope_now)
        points[-1] = (crossing, first_value + slope_before * (crossing - first_time))
        points.append((end, target))
    # ngspice wants two points at least, and the last one holds
    if len(points) == 1:
        points.append((1.0, points[0][1]))
    return points


def pwl_vector(points):
    return " ".join(f"{time * 1e-9:.12g} {value:.12g}" for time, value in points)


def stimulus(flop, kind, variant, x, constrained_ramp, related_ramp):
    """One test of a constraint at offset x, in ns from the related edge (a
    pulse's width for min_pulse_width). Times are shifted so that the first
    ramp starts at char.START_NS.

    before and after are the output's levels, after None where the output
    must stay at the reset rail from check_from on. reference is the level to
    which the output moves with ample margin, and stored the levels that the
    master and slave hold at the start where they are closed."""
    inactive, active = flop.inactive, flop.reset_active
    levels = {"clock": 0, "data": 1, "reset": inactive}
    edges = {"clock": [], "data": [], "reset": []}
    related, check_from, reference = 0.0, None, None
    if kind == "setup":
        levels["data"] = 1 - variant
        edges["data"] = [(-x, constrained_ramp)]
        edges["clock"] = [(0.0, related_ramp)]
        before, after, stored = 1 - variant, variant, (None, 1 - variant)
    elif kind == "hold":
        levels["data"] = 1 - variant
        edges["clock"] = [(0.0, related_ramp)]
        edges["data"] = [(x, constrained_ramp)]
        before, after, stored = variant, 1 - variant, (None, variant)
    elif kind in ("recovery", "removal"):
        levels["reset"] = active
        edges["clock"] = [(0.0, related_ramp)]
        edges["reset"] = [(-x if kind == "recovery" else x, constrained_ramp)]
        before, after, stored = 0, 1 if kind == "recovery" else None, (None, 0)
        check_from = None if kind == "recovery" else "start"
        reference = 1
    elif kind == "clock_high":
        levels["data"] = variant
        edges["clock"] = [(0.0, constrained_ramp), (x, constrained_ramp)]
        before, after, stored = 1 - variant, variant, (None, 1 - variant)
    elif kind == "clock_low":
        levels["clock"], levels["data"] = 1, variant
        edges["clock"] = [(0.0, constrained_ramp), (x, constrained_ramp)]
        related = x
        before, after, stored = 1 - variant, variant, (1 - variant, 1 - variant)
    elif kind == "reset_pulse":
        levels["clock"] = variant
        edges["reset"] = [(0.0, constrained_ramp), (x, constrained_ramp)]
        before, after, stored = 1, None, (1 if variant else None, 1)
        check_from, reference = x, 0
    else:
        raise ValueError(f"no constraint kind {kind}")

    starts = [middle - ramp / 2 for pin in edges.values() for middle, ramp in pin]
    shift = char.START_NS - min(starts)
    edges = {role: [(middle + shift, ramp) for middle, ramp in pin] for role, pin in edges.items()}
    related += shift
    if check_from == "start":
        check_from = 0.0
    elif check_from is not None:
        check_from += shift
    return Stimulus(levels, edges, related, before, after, after if reference is None else reference,
                    check_from, stored)


def ample(kind, constrained_ramp, related_ramp):
    """An offset far enough from the related edge that the constrained edge has no effect."""
    apart = constrained_ramp / 2 + related_ramp / 2 + AMPLE_NS
    late = constrained_ramp / 2 + related_ramp / 2 + REF_WINDOW_NS + AMPLE_NS
    return {"setup": apart, "recovery": apart, "removal": -apart, "hold": late, "clock_high": late,
            "clock_low": constrained_ramp + AMPLE_NS, "reset_pulse": late}[kind]


def last_edge_end(test):
    return max(middle + ramp / 2 for pin in test.edges.values() for middle, ramp in pin)


class Constraint:
    """Tests of one constraint kind in one ngspice session, at every grid point."""

    def __init__(self, cell, corner_name, kind, variant):
        self.cell, self.corner_name = cell, corner_name
        self.conditions = char.corner(corner_name)
        self.flop = Flop(cell)
        self.kind, self.variant = kind, variant
        self.vdd = self.conditions["vdd"]
        role, related, timing, tables = CONSTRAINTS[kind]
        self.pin, self.related = self.flop.pin(role), self.flop.pin(related)
        self.timing, self.table = timing, table_name(self.flop, tables[variant])
        # only a latch that is closed at the start is held, since an open one follows its input
        self.stored = stimulus(self.flop, kind, variant, 0.0, 1.0, 1.0).stored

    def deck(self):
        flop, vdd = self.flop, self.vdd
        lines = [f"* {flop.name} {self.timing} {self.table} of {self.pin}",
                 *spice.model_lines(self.conditions["process"]), f".include {self.cell.netlist}",
                 f".temp {self.conditions['temp']}", f"vvdd VDD 0 {vdd}", "vvss VSS 0 0", OPTIONS]
        lines += [f"v{pin} {pin} 0 pwl(0 0 1 0)" for pin in (flop.clock, flop.data, flop.reset)]
        lines += [f"xdut {' '.join(flop.ports)} {flop.name}",
                  f"cload {flop.output} 0 {CONSTRAINT_LOAD}p"]
        held = []
        for latch, value in zip(("master", "slave"), self.stored):
            if value is not None:
                held += flop.hold("xdut", latch, value, vdd)
        if held:
            lines.append(".ic " + " ".join(held))
        return "\n".join(lines + [".end", ""])

    def what(self, constrained_slew, related_slew):
        slews = f"{self.pin} {constrained_slew} ns" if self.pin == self.related else \
            f"{self.pin} {constrained_slew} ns, {self.related} {related_slew} ns"
        case = "" if self.variant is None else f", case {self.kind} {self.variant}"
        return f"{self.flop.name} {self.timing} {self.table} of {self.pin}{case}, at {slews}, {self.corner_name}"

    def transient(self, session, test, stop, measures, what):
        flop, vdd = self.flop, self.vdd
        commands = []
        for role in ("clock", "data", "reset"):
            points = pwl_points(test.levels[role], test.edges[role], vdd)
            commands.append(f"alter @v{flop.pin(role).lower()}[pwl] = [ {pwl_vector(points)} ]")
        commands.append(f"tran {SEARCH_TMAX_NS}n {stop:.9g}n 0 {SEARCH_TMAX_NS}n")
        commands.append(f"meas tran initial find v({flop.output}) at=0")
        commands += measures
        for name in ["initial", *[line.split()[2] for line in measures]]:
            commands.append(f'echo "RESULT {name} = $&{name}"')
        commands.append("destroy all")
        try:
            found = session.run(commands)
        except spice.SpiceError as error:
            raise char.CharError(f"{what}: {error}") from None
        initial = char.need(found, "initial", what)
        if abs(initial - vdd * test.before) > RAIL_SHARE * vdd:
            raise char.CharError(f"{what}: {flop.output} starts at {initial:.3f} V, not at {test.before}")
        return found

    def reference(self, session, constrained_ramp, related_ramp, what):
        """Delay from the related edge to the output with ample margin, in ns."""
        test = stimulus(self.flop, self.kind, self.variant, ample(self.kind, constrained_ramp, related_ramp),
                        constrained_ramp, related_ramp)
        stop = test.related + related_ramp / 2 + REF_WINDOW_NS
        edge = "rise" if test.reference else "fall"
        measures = [f"meas tran cross when v({self.flop.output})={self.vdd / 2} {edge}=1 "
                    f"td={test.related - related_ramp / 2:.9g}n"]
        found = self.transient(session, test, stop, measures, what)
        delay = char.need(found, "cross", what) * 1e9 - test.related
        if delay <= 0:
            raise char.CharError(f"{what}: {self.flop.output} moves {-delay:.4g} ns before the related edge")
        return delay

    def margin(self, session, x, constrained_ramp, related_ramp, delay, what):
        """Signed margin (V) at x, not negative where the flip-flop passes.

        A push-out test samples the output (1 + PUSHOUT) times the reference
        delay after the related edge and takes its worst level from there to
        the end of the window, so an output that crosses late or falls back
        fails. The margin is that level's distance past 50%, which saturates
        at half the supply on both sides. A margin in time would be flat
        where clock-to-Q is, and the Illinois steps would crowd there. A rail
        test takes the output's highest level from check_from to
        RAIL_WINDOW_NS after the last edge, below RAIL_SHARE of VDD."""
        vdd, output = self.vdd, self.flop.output
        test = stimulus(self.flop, self.kind, self.variant, x, constrained_ramp, related_ramp)
        what = f"{what}, offset {x:.6g} ns"
        if test.after is not None:
            start = test.related + (1 + PUSHOUT) * delay
            stop = max(start, last_edge_end(test)) + SETTLE_PER_REF * delay
            worst = "min" if test.after else "max"
        else:
            start = test.check_from
            stop = last_edge_end(test) + RAIL_WINDOW_NS
            worst = "max"
        measures = [f"meas tran at find v({output}) at={start:.9g}n",
                    f"meas tran worst {worst} v({output}) from={start:.9g}n to={stop:.9g}n"]
        found = self.transient(session, test, stop, measures, what)
        levels = [char.need(found, name, what) for name in ("at", "worst")]
        if test.after is None:
            return RAIL_SHARE * vdd - max(levels)
        return min(levels) - vdd / 2 if test.after else vdd / 2 - max(levels)

    def points(self):
        slews = liberty.CONSTRAINT_SLEWS
        if self.kind not in GRIDS:
            return [(index, index) for index in range(len(slews))]
        # each point starts from the one before it, so the rows are walked back and forth
        return [(row, column) for row in range(len(slews))
                for column in (range(len(slews)) if row % 2 == 0 else reversed(range(len(slews))))]

    def run(self):
        slews = liberty.CONSTRAINT_SLEWS
        found, delays, previous = {}, {}, None
        with spice.Session(self.deck()) as session:
            for row, column in self.points():
                constrained_ramp, related_ramp = ramp_of(slews[row]), ramp_of(slews[column])
                what = self.what(slews[row], slews[column])
                # with ample margin the constrained edge has no effect, so one reference serves a column
                if related_ramp not in delays:
                    delays[related_ramp] = self.reference(session, constrained_ramp, related_ramp, what)
                delay = delays[related_ramp]
                if previous is None:
                    previous = 0.0 if self.kind in GRIDS else delay
                try:
                    value = search.boundary(
                        lambda x: self.margin(session, x, constrained_ramp, related_ramp, delay, what),
                        previous, SEARCH_STEP_NS, low=None if self.kind in GRIDS else search.TOLERANCE_NS)
                except search.SearchError as error:
                    raise char.CharError(f"{what}: {error}") from None
                found[(row, column)] = previous = value
        if self.kind in GRIDS:
            return [[found[(row, column)] for column in range(len(slews))] for row in range(len(slews))]
        return [found[(index, index)] for index in range(len(slews))]


def run_constraint(job):
    cell_name, corner_name, kind, variant = job
    return Constraint(char.Cell(cell_name), corner_name, kind, variant).run()


def arc_plans(flop):
    """Each copy's steps in the arc run: the pin that moves in each window.

    The load copies clear Q from 1, release the reset, clock in 1, drop the
    clock and the data together, and clock in 0. Passive copy a toggles the
    data with the clock low and then the reset, and copy b raises the clock
    and toggles the data under it, so that its Q holds at 0."""
    return {
        "load": {"levels": {"clock": 0, "data": 1, "reset": flop.inactive}, "stored": 1,
                 "steps": [("reset",), ("reset",), ("clock",), ("clock", "data"), ("clock",)]},
        "a": {"levels": {"clock": 0, "data": 0, "reset": flop.inactive}, "stored": 0,
              "steps": [("data",), ("data",), ("reset",), ("reset",)]},
        "b": {"levels": {"clock": 0, "data": 0, "reset": flop.inactive}, "stored": 0,
              "steps": [("clock",), ("data",), ("data",), ("clock",)]},
    }


def plan_states(flop, plan, outputs):
    """Every input's level and the output at the end of each window of a plan."""
    levels, states = dict(plan["levels"]), []
    for moved, output in zip(plan["steps"], outputs):
        for role in moved:
            levels[role] = 1 - levels[role]
        states.append({**{flop.pin(role): levels[role] for role in ("clock", "data", "reset")}, flop.output: output})
    return states


def arc_deck(cell, conditions, slew):
    """The clock and reset arcs at one slew for every load at once, and each
    input's passive energy and charge, in one transient with a window per step."""
    flop, vdd = Flop(cell), conditions["vdd"]
    ramp = ramp_of(slew)
    window = ramp + char.SETTLE_NS + char.SETTLE_NS_PER_PF * max(liberty.LOADS)
    plans = arc_plans(flop)
    starts = [char.START_NS + index * window for index in range(max(len(plan["steps"]) for plan in plans.values()))]
    stop = starts[-1] + window
    lines = [f"* {flop.name} clock and reset arcs at {slew} ns", *spice.model_lines(conditions["process"]),
             f".include {cell.netlist}", f".temp {conditions['temp']}", "vvss VSS 0 0", ARC_OPTIONS]
    # sources
    for copy, plan in plans.items():
        suffix = "" if copy == "load" else f"_{copy}"
        for role in ("clock", "data", "reset"):
            edges = [(starts[step] + ramp / 2, ramp) for step, moved in enumerate(plan["steps"]) if role in moved]
            pin = flop.pin(role)
            points = pwl_points(plan["levels"][role], edges, vdd)
            lines.append(f"v{pin}{suffix} {pin}{suffix} 0 pwl({pwl_vector(points)})")
    # copies
    copies = [(f"arc{index}", "", f"q{index}", load) for index, load in enumerate(liberty.LOADS)]
    copies += [(copy, f"_{copy}", f"q_{copy}", CONSTRAINT_LOAD) for copy in PASSIVE_COPIES]
    held = []
    for name, suffix, output, load in copies:
        nets = {pin: f"{pin}{suffix}" for pin in (flop.clock, flop.data, flop.reset)}
        nets.update({"VDD": f"vdd_{name}", flop.output: output})
        lines += [f"vvdd_{name} vdd_{name} 0 {vdd}",
                  f"x{name} {' '.join(nets.get(port, port) for port in flop.ports)} {flop.name}",
                  f"c{name} {output} 0 {load}p"]
        held += flop.hold(f"x{name}", "slave", plans["load" if name.startswith("arc") else name]["stored"], vdd)
    lines.append(".ic " + " ".join(held))

    # measures
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    assertion = "fall" if flop.inactive else "rise"
    measures = []
    for index in range(len(liberty.LOADS)):
        output = f"q{index}"
        measures.append(f"meas tran initial_{index} find v({output}) at=0")
        for name, trigger, step, edge, moves in (("clear", flop.reset, 0, assertion, "fall"),
                                                 ("rise", flop.clock, 2, "rise", "rise"),
                                                 ("fall", flop.clock, 4, "rise", "fall")):
            at = f"td={starts[step]:.9g}n"
            first, second = (low, high) if moves == "rise" else (high, low)
            measures += [
                f"meas tran d{name}_{index} trig v({trigger}) val={half} {at} {edge}=1 "
                f"targ v({output}) val={half} {at} {moves}=1",
                f"meas tran s{name}_{index} trig v({output}) val={first} {at} {moves}=1 "
                f"targ v({output}) val={second} {at} {moves}=1",
                f"meas tran q{name}_{index} integ i(vvdd_arc{index}) from={starts[step]:.9g}n "
                f"to={starts[step] + window:.9g}n",
            ]
        measures.append(f"meas tran held_{index} find v({output}) at={starts[1] + window:.9g}n")
    for copy in PASSIVE_COPIES:
        for step, moved in enumerate(plans[copy]["steps"]):
            span = f"from={starts[step]:.9g}n to={starts[step] + window:.9g}n"
            measures += [f"meas tran q{step}_{copy} integ i(vvdd_{copy}) {span}",
                         f"meas tran c{step}_{copy} integ i(v{flop.pin(moved[0])}_{copy}) {span}"]
        measures.append(f"meas tran top_{copy} max v(q_{copy}) from=0 to={stop:.9g}n")
    lines += [".control", "set noaskquit", f"tran {ARC_TMAX_NS}n {stop:.9g}n 0 {ARC_TMAX_NS}n"]
    for line in measures:
        name = line.split()[2]
        lines += [line, f'echo "RESULT {name} = $&{name}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines), window


def run_arcs(job):
    """Delays, slews and supply charges of the arc run at one slew.

    Energies are left to the caller, which takes off the leakage of each
    window's final state. The supply current at a window's end is no measure
    of leakage, because a floating stack node keeps it falling for tens of
    ns after the reset."""
    cell_name, corner_name, slew = job
    cell = char.Cell(cell_name)
    conditions = char.corner(corner_name)
    flop, vdd = Flop(cell), conditions["vdd"]
    deck, window = arc_deck(cell, conditions, slew)
    what = f"{cell_name} clock and reset arcs at {slew} ns, {corner_name}"
    try:
        found = spice.run(deck)
    except spice.SpiceError as error:
        raise char.CharError(f"{what}: {error}") from None
    # load copies
    plans = arc_plans(flop)
    load_states = plan_states(flop, plans["load"], [0, 0, 1, 1, 0])
    rows = []
    for index, load in enumerate(liberty.LOADS):
        where = f"{what}, load {load} pF"
        if abs(char.need(found, f"initial_{index}", where) - vdd) > RAIL_SHARE * vdd:
            raise char.CharError(f"{where}: {flop.output} does not start at 1")
        if char.need(found, f"held_{index}", where) > RAIL_SHARE * vdd:
            raise char.CharError(f"{where}: {flop.output} leaves 0 when {flop.reset} is released")
        row = {}
        for name, step in (("clear", 0), ("rise", 2), ("fall", 4)):
            row[name] = {"delay": char.need(found, f"d{name}_{index}", where) * 1e9,
                         "slew": char.need(found, f"s{name}_{index}", where) * 1e9,
                         "supply": -char.need(found, f"q{name}_{index}", where),
                         "state": char.condition(load_states[step])}
        rows.append(row)
    # passive copies
    passive = {}
    for copy in PASSIVE_COPIES:
        if char.need(found, f"top_{copy}", what) > RAIL_SHARE * vdd:
            raise char.CharError(f"{what}: {flop.output} of passive copy {copy} leaves 0")
        plan = plans[copy]
        states = plan_states(flop, plan, [0] * len(plan["steps"]))
        for step, moved in enumerate(plan["steps"]):
            passive[(copy, step)] = {"supply": -char.need(found, f"q{step}_{copy}", what),
                                     "input": abs(char.need(found, f"c{step}_{copy}", what)),
                                     "state": char.condition(states[step])}
    return {"rows": rows, "passive": passive, "window": window}


def leakage_states(flop, inputs):
    """Input levels and stored output of every state, with Q at 0 while the reset is active."""
    states = []
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        levels = dict(zip(inputs, bits))
        for stored in ((0,) if levels[flop.reset] == flop.reset_active else (0, 1)):
            states.append({**levels, flop.output: stored})
    return states


def leakage_deck(cell, conditions):
    """One copy of the cell per state, each on its own supply, in one transient.

    The closed latch of each copy is held at the start, and the supply
    currents are read once the copies have settled."""
    flop, vdd = Flop(cell), conditions["vdd"]
    states = leakage_states(flop, cell.inputs)
    lines = [f"* {flop.name} leakage in every state", *spice.model_lines(conditions["process"]),
             f".include {cell.netlist}", f".temp {conditions['temp']}", "vvss VSS 0 0", OPTIONS]
    held = []
    for index, state in enumerate(states):
        nets = {pin: f"{pin}{index}" for pin in cell.inputs}
        nets.update({"VDD": f"vdd{index}", flop.output: f"q{index}"})
        lines += [f"vvdd{index} vdd{index} 0 {vdd}",
                  f"x{index} {' '.join(nets.get(port, port) for port in flop.ports)} {flop.name}"]
        lines += [f"v{pin}{index} {pin}{index} 0 {vdd * state[pin]}" for pin in cell.inputs]
        if state[flop.reset] != flop.reset_active:
            held += flop.hold(f"x{index}", "slave", state[flop.output], vdd)
            if state[flop.clock]:
                held += flop.hold(f"x{index}", "master", state[flop.output], vdd)
    lines += [".ic " + " ".join(held), ".control", "set noaskquit",
              f"tran {LEAKAGE_NS / 10}n {LEAKAGE_NS}n 0 {LEAKAGE_NS / 10}n"]
    for index, state in enumerate(states):
        drawn = " + ".join([f"i(vvdd{index})"] + [f"i(v{pin}{index})" for pin in cell.inputs if state[pin]])
        lines += [f"let drawn{index} = -({drawn}) * {vdd}",
                  f"meas tran leak_{index} find drawn{index} at={LEAKAGE_NS}n",
                  f"meas tran out_{index} find v(q{index}) at={LEAKAGE_NS}n",
                  f'echo "RESULT leak_{index} = $&leak_{index}"', f'echo "RESULT out_{index} = $&out_{index}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines), states


def run_leakage(job):
    cell_name, corner_name = job
    cell = char.Cell(cell_name)
    conditions = char.corner(corner_name)
    flop, vdd = Flop(cell), conditions["vdd"]
    what = f"{cell_name} leakage, {corner_name}"
    deck, states = leakage_deck(cell, conditions)
    try:
        found = spice.run(deck)
    except spice.SpiceError as error:
        raise char.CharError(f"{what}: {error}") from None
    rows = []
    for index, state in enumerate(states):
        level = char.need(found, f"out_{index}", what)
        if abs(level - vdd * state[flop.output]) > RAIL_SHARE * vdd:
            raise char.CharError(f"{what}: {flop.output} is {level:.3f} V in state {char.condition(state)}, "
                                 f"not {state[flop.output]}")
        rows.append((char.condition(state), char.need(found, f"leak_{index}", what) * 1e12))
    return rows


def widest(tables):
    """The larger value at each slew of several pulse-width cases."""
    return [max(values) for values in zip(*tables)]


def jobs(cell_name, corner_name):
    """The pool's work for one flip-flop at one corner, longest first."""
    found = [(run_constraint, (cell_name, corner_name, kind, variant))
             for kind, (_, _, _, tables) in CONSTRAINTS.items() for variant in tables]
    found += [(run_arcs, (cell_name, corner_name, slew)) for slew in liberty.SLEWS]
    return found + [(run_leakage, (cell_name, corner_name))]


def assemble(cell, corner_name, results):
    """Liberty text of a flip-flop from the results of its jobs, in their order."""
    flop, vdd = Flop(cell), char.corner(corner_name)["vdd"]
    found = iter(results)
    constraints = {(kind, variant): next(found)
                   for kind, (_, _, _, tables) in CONSTRAINTS.items() for variant in tables}
    arcs = [next(found) for _ in liberty.SLEWS]
    leakage = next(found)
    leaking = dict(leakage)

    def energy(supply, state, window):
        """Energy (pJ) drawn in a window less the leakage of the state it ends in."""
        if state not in leaking:
            raise char.CharError(f"{cell.name}: no leakage for state {state}, {corner_name}")
        return (supply * vdd - leaking[state] * 1e-12 * window * 1e-9) * 1e12

    def grid(name, key):
        return [[run["rows"][load][name][key] for load in range(len(liberty.LOADS))] for run in arcs]

    # the supply charges the load while Q rises
    def energies(name, charged):
        return [[energy(row[name]["supply"], row[name]["state"], run["window"]) - (load * vdd * vdd if charged else 0)
                 for row, load in zip(run["rows"], liberty.LOADS)] for run in arcs]

    # output arcs
    clocked = {"related": flop.clock, "sense": "non_unate", "type": "rising_edge",
               "cell_rise": grid("rise", "delay"), "rise_transition": grid("rise", "slew"),
               "cell_fall": grid("fall", "delay"), "fall_transition": grid("fall", "slew"),
               "rise_power": energies("rise", True), "fall_power": energies("fall", False)}
    cleared = {"related": flop.reset, "sense": "positive_unate" if flop.inactive else "negative_unate",
               "type": "clear", "cell_fall": grid("clear", "delay"), "fall_transition": grid("clear", "slew"),
               "fall_power": energies("clear", False)}
    outputs = {flop.output: {"function": cell.function[flop.output], "max_capacitance": cell.spec["max_capacitance"],
                             "arcs": [clocked, cleared]}}

    # passive steps by (pin, when) as (copy, rising step, falling step)
    release, assertion = (3, 2) if flop.inactive else (2, 3)
    steps = {(flop.clock, None): ("b", 0, 3), (flop.data, f"!{flop.clock}"): ("a", 0, 1),
             (flop.data, flop.clock): ("b", 1, 2), (flop.reset, None): ("a", release, assertion)}
    pins = {pin: {"clock": pin == flop.clock, "timing": [], "power": []} for pin in cell.inputs}
    for (pin, when), (copy, rising, falling) in steps.items():
        power = {"when": when}
        for kind, step in (("rise_power", rising), ("fall_power", falling)):
            power[kind] = [energy(run["passive"][(copy, step)]["supply"], run["passive"][(copy, step)]["state"],
                                  run["window"]) for run in arcs]
        pins[pin]["power"].append(power)
    # pin capacitance from each pin's first passive steps, the data's with the clock low
    point = arcs[char.PIN_CAP_POINT[0]]["passive"]
    inputs = {}
    for (pin, _), (copy, rising, falling) in steps.items():
        inputs.setdefault(pin, tuple(point[(copy, step)]["input"] / vdd * 1e12 for step in (rising, falling)))
    inputs = {pin: inputs[pin] for pin in cell.inputs}

    # pulse widths take the wider of their cases at each slew
    for kind, (role, related, timing, tables) in CONSTRAINTS.items():
        pin = flop.pin(role)
        entry = next((group for group in pins[pin]["timing"] if group["type"] == timing), None)
        if entry is None:
            entry = {"related": flop.pin(related), "type": timing}
            pins[pin]["timing"].append(entry)
        if kind in GRIDS:
            for variant, table in tables.items():
                entry[table_name(flop, table)] = constraints[(kind, variant)]
        else:
            entry[table_name(flop, next(iter(tables.values())))] = widest(
                [constraints[(kind, variant)] for variant in tables])
    ff = {"clocked_on": flop.clock, "next_state": flop.data, "clear": cell.spec["ff"]["clear"]}
    return liberty.cell(cell.name, cell.area, cell.spec["footprint"], leakage, inputs, outputs, ff=ff, pins=pins)
