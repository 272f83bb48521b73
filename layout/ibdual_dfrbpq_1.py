import bisect
import heapq
import math
import random
import sys
from pathlib import Path

import klayout.db as db

from ibdual.template import Box, LayoutError, Template

NAME = "ibdual_dfrbpq_1"
SITES = 48
SCHEMATIC = Path(__file__).resolve().parent.parent / "cdl" / f"{NAME}.cdl"

# diffusion chains, left to right, as net, device, net, ...
# In each latch x1 and x0 stand left of the write line's long diffusion and x2
# and x3 right of it, so that this diffusion alone holds x0 and x2 apart.
NMOS_CHAINS = [
    ["VSS", "MN0", "ckn"],
    ["VSS", "MN7", "n6", "MN6", "dmb"],
    ["dm", "MN4", "n4", "MN5", "VSS", "MN8", "dmt", "MN16", "mx1", "MN11", "VSS", "MN10", "mx0", "MN14", "dm",
     "MN15", "mx2", "MN12", "VSS", "MN13", "mx3", "MN17", "dmt"],
    ["ck", "MN1", "VSS", "MN23", "n22", "MN22", "dsb"],
    ["ds", "MN20", "n20", "MN21", "VSS", "MN24", "dst", "MN46", "sx1", "MN31", "VSS", "MN30", "sx0", "MN44", "ds",
     "MN45", "sx2", "MN32", "VSS", "MN33", "sx3", "MN47", "dst"],
    ["VSS", "MN40", "Q"],
]
PMOS_CHAINS = [
    ["VDD", "MP0", "ckn"],
    ["VDD", "MP7", "dmb", "MP6", "VDD", "MP4", "dm", "MP5", "VDD", "MP8", "dmt"],
    ["mx1", "MP11", "VDD", "MP10", "mx0", "MP14", "VDD", "MP15", "mx2", "MP12", "VDD", "MP13", "mx3"],
    ["ck", "MP1", "VDD", "MP23", "dsb", "MP22", "VDD", "MP20", "ds", "MP21", "VDD", "MP24", "dst"],
    ["sx1", "MP31", "VDD", "MP30", "sx0", "MP44", "VDD", "MP45", "sx2", "MP32", "VDD", "MP33", "sx3"],
    ["VDD", "MP40", "Q"],
]

# N and P gates of one net with their poly contacts in one column
ALIGNED_PADS = [("MN0", "MP0"), ("MN7", "MP7"), ("MN6", "MP6"), ("MN8", "MP8"), ("MN4", "MP4"), ("MN5", "MP5"),
                ("MN1", "MP1"), ("MN23", "MP23"), ("MN22", "MP22"), ("MN24", "MP24"), ("MN20", "MP20"),
                ("MN21", "MP21"), ("MN40", "MP40")]

# storage nodes and their devices, by role
LATCHES = {
    "master": {"x0": "mx0", "x1": "mx1", "x2": "mx2", "x3": "mx3", "n_x1": "MN11", "n_x0": "MN10",
               "pass_x0": "MN14", "pass_x2": "MN15", "n_x2": "MN12", "n_x3": "MN13", "p_x1": "MP11",
               "p_x0": "MP10", "reset_x0": "MP14", "reset_x2": "MP15", "p_x2": "MP12", "p_x3": "MP13"},
    "slave": {"x0": "sx0", "x1": "sx1", "x2": "sx2", "x3": "sx3", "n_x1": "MN31", "n_x0": "MN30",
              "pass_x0": "MN44", "pass_x2": "MN45", "n_x2": "MN32", "n_x3": "MN33", "p_x1": "MP31",
              "p_x0": "MP30", "reset_x0": "MP44", "reset_x2": "MP45", "p_x2": "MP32", "p_x3": "MP33"},
}
# Metal1 straps from N to P diffusion, as net and the gates left of its N and P regions
STRAPS = [("mx0", None, None), ("mx1", None, None), ("mx2", None, None), ("mx3", None, None),
          ("sx0", None, None), ("sx1", None, None), ("sx2", None, None), ("sx3", None, None),
          ("dmt", "MN8", "MP8"), ("dst", "MN24", "MP24"), ("Q", None, None)]

# The inputs take the first three columns, left of every device, since no
# net may cross a pin column on Metal2; Q sits by its own strap.
PIN_NEAR = {"RESET_B": 0, "D": 1, "CLK": 2, "Q": "Q"}
PIN_ZONE = 2
RAILS = {"n": "VSS", "p": "VDD"}


def read_devices(path):
    units = {"n": 1, "u": 1000}
    devices = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("M"):
            continue
        name, drain, gate, source = fields[:4]
        params = dict(field.split("=") for field in fields[6:] if "=" in field)
        width = params["w"]
        devices[name] = {"drain": drain, "gate": gate, "source": source,
                         "kind": "n" if "nmos" in fields[5] else "p",
                         "width": round(float(width[:-1]) * units[width[-1]])}
    if not devices:
        raise LayoutError(f"{path}: no devices")
    return devices


def check_chain(chain, kind):
    for index in range(1, len(chain), 2):
        device = devices.get(chain[index])
        left, right = chain[index - 1], chain[index + 1]
        if device is None or device["kind"] != kind:
            raise LayoutError(f"{NAME}: {chain[index]} is no {kind}MOS of the schematic")
        if {device["drain"], device["source"]} != {left, right}:
            raise LayoutError(f"{NAME}: {chain[index]} does not join {left} and {right}")


cell = Template(NAME, sites=SITES)
rules = cell.rules
nm = rules.nm
devices = read_devices(SCHEMATIC)
for chain in NMOS_CHAINS:
    check_chain(chain, "n")
for chain in PMOS_CHAINS:
    check_chain(chain, "p")
placed = [item for chains in (NMOS_CHAINS, PMOS_CHAINS) for chain in chains for item in chain[1::2]]
if sorted(placed) != sorted(devices):
    raise LayoutError(f"{NAME}: chains and schematic differ in {sorted(set(placed) ^ set(devices))}")

gate_length = nm("Gat_a")
half_gate = gate_length // 2
contact_half = nm("Cnt_a") // 2
pad_half = cell.poly_pad // 2
gate_to_contact = half_gate + nm("Cnt_f") + contact_half
edge_to_contact = nm("Cnt_c") + contact_half
stack_pitch = gate_length + nm("Gat_b")
m1_width = nm("M1_a")
m1_half = m1_width // 2
m1_space = nm("M1_b")
m1_end = contact_half + nm("M1_c1")
via_half = nm("V1_a") // 2
m1_landing = (via_half + nm("V1_c"), via_half + nm("V1_c1"))
m2_width = max(nm("Mn_a"), nm("V1_a") + 2 * nm("Mn_c"))
m2_half = m2_width // 2
m2_space = nm("Mn_b")
m2_landing = (via_half + nm("Vn_c1"), via_half + nm("Mn_c"))
space = nm("redundant_node_space")
grid = nm("grid")
strap_to_pad = m1_landing[0] + m1_space + m1_half


# placement as difference constraints, solved for the least positions

class Constraints:
    def __init__(self):
        self.edges = []

    def at_least(self, low, high, gap):
        """high lies at least gap right of low."""
        self.edges.append((low, high, gap))

    def equal(self, low, high, gap=0):
        self.edges.append((low, high, gap))
        self.edges.append((high, low, -gap))

    def solve(self, origin):
        names = {name for edge in self.edges for name in edge[:2]}
        position = dict.fromkeys(names, -math.inf)
        position[origin] = 0
        for _ in range(len(names) + 1):
            changed = False
            for low, high, gap in self.edges:
                if position[low] + gap > position[high]:
                    position[high] = position[low] + gap
                    changed = True
            if not changed:
                return position
        raise LayoutError(f"{NAME}: the placement constraints contradict each other")


nets_with_gates = {device["gate"] for device in devices.values()}
terminal_count = {}
for device in devices.values():
    for net in (device["drain"], device["source"]):
        terminal_count[net] = terminal_count.get(net, 0) + 1


class Region:
    def __init__(self, kind, net, key, left_gate, right_gate, start, end):
        self.kind, self.net, self.key = kind, net, key
        self.left_gate, self.right_gate, self.start, self.end = left_gate, right_gate, start, end
        self.stacked = bool(left_gate and right_gate) and terminal_count[net] == 2 and net not in nets_with_gates
        self.contact = None if self.stacked else f"contact:{key}"


constraints = Constraints()
origin = "origin"
regions = {"n": [], "p": []}
gate_order = {"n": [], "p": []}
chain_ends = {"n": [], "p": []}
for kind, chains in (("n", NMOS_CHAINS), ("p", PMOS_CHAINS)):
    inset = cell.nmos_activ_inset if kind == "n" else cell.pmos_activ_inset
    previous_end = None
    for number, chain in enumerate(chains):
        start, end = f"start:{kind}{number}", f"end:{kind}{number}"
        chain_ends[kind].append(end)
        if previous_end is None:
            constraints.at_least(origin, start, max(inset, cell.column(PIN_ZONE)))
        else:
            constraints.at_least(previous_end, start, nm("Act_b"))
        previous_end = end
        for index in range(0, len(chain), 2):
            left = chain[index - 1] if index else None
            right = chain[index + 1] if index + 1 < len(chain) else None
            region = Region(kind, chain[index], f"{kind}{number}.{index // 2}", left, right, start, end)
            regions[kind].append(region)
            if left and right:
                constraints.at_least(left, right, stack_pitch)
            if region.contact:
                constraints.at_least(left or start, region.contact, gate_to_contact if left else edge_to_contact)
                constraints.at_least(region.contact, right or end, gate_to_contact if right else edge_to_contact)
            elif not (left and right):
                raise LayoutError(f"{NAME}: chain end {region.net} without a contact")
        gate_order[kind].extend(chain[1::2])


def region_of(kind, net, after=None):
    """The one region of net in the strip of kind, or the one right of the named gate."""
    found = [region for region in regions[kind]
             if region.net == net and (after is None or region.left_gate == after)]
    if len(found) != 1:
        raise LayoutError(f"{NAME}: {len(found)} {kind} regions of {net} after {after}")
    return found[0]


# poly contacts within a contact pitch of their gates
pad = {kind: {name: f"pad:{kind}:{name}" for name in gate_order[kind]} for kind in "np"}
pad_jog = gate_to_contact
for kind in "np":
    for name in gate_order[kind]:
        constraints.at_least(name, pad[kind][name], -pad_jog)
    for left, right in zip(gate_order[kind], gate_order[kind][1:]):
        constraints.at_least(pad[kind][left], pad[kind][right], cell.poly_pad + nm("Gat_b"))
        constraints.at_least(left, pad[kind][right], half_gate + nm("Gat_b") + pad_half)
        constraints.at_least(pad[kind][left], right, pad_half + nm("Gat_b") + half_gate)
for n_gate, p_gate in ALIGNED_PADS:
    constraints.equal(pad["n"][n_gate], pad["p"][p_gate])

# Node drains stand above one another, and the drains of x0 and x2 are held
# redundant_node_space apart across the write line's diffusion and the reset
# devices' source.
for role in LATCHES.values():
    for n_gate, p_gate in (("n_x1", "p_x1"), ("n_x0", "p_x0"), ("pass_x0", "reset_x0"), ("pass_x2", "reset_x2"),
                           ("n_x2", "p_x2"), ("n_x3", "p_x3")):
        constraints.equal(role[n_gate], role[p_gate])
    for first, second in (("pass_x0", "pass_x2"), ("reset_x0", "reset_x2")):
        constraints.at_least(role[first], role[second], space - gate_length)

straps = {}
strap_contacts = set()
for net, n_after, p_after in STRAPS:
    n_region, p_region = region_of("n", net, n_after), region_of("p", net, p_after)
    constraints.equal(n_region.contact, p_region.contact)
    straps[net] = n_region.contact
    strap_contacts |= {n_region.contact, p_region.contact}

# straps kept clear of the poly contacts on either side
first = constraints.solve(origin)
for contact_name in straps.values():
    for kind in "np":
        for name in gate_order[kind]:
            if first[pad[kind][name]] < first[contact_name]:
                constraints.at_least(pad[kind][name], contact_name, strap_to_pad)
            else:
                constraints.at_least(contact_name, pad[kind][name], strap_to_pad)
position = constraints.solve(origin)

# The least solution pushes every poly contact as far left as it may go; each
# contact now moves back towards its gate within the room that the fixed
# gates, diffusions and its neighbours leave it.
pads_all = [pad[kind][name] for kind in "np" for name in gate_order[kind]]
is_pad = set(pads_all)
latest = dict.fromkeys(pads_all, math.inf)
for _ in range(len(pads_all) + 1):
    changed = False
    for low, high, gap in constraints.edges:
        if low in is_pad:
            bound = (latest[high] if high in is_pad else position[high]) - gap
            if bound < latest[low]:
                latest[low] = bound
                changed = True
    if not changed:
        break
target = {pad[kind][name]: position[name] for kind in "np" for name in gate_order[kind]}
for n_gate, p_gate in ALIGNED_PADS:
    middle = (position[n_gate] + position[p_gate]) // 2 // grid * grid
    target[pad["n"][n_gate]] = target[pad["p"][p_gate]] = middle
settled = {}
for name in sorted(pads_all, key=lambda name: (position[name], name)):
    if name in settled:
        continue
    group = [name] + [other for low, other, gap in constraints.edges
                      if low == name and other in is_pad and gap == 0 and (other, name, 0) in constraints.edges]
    earliest = max(position[name], *(position.get(other, 0) for other in group))
    for low, high, gap in constraints.edges:
        if high in group and low not in group:
            earliest = max(earliest, (settled[low] if low in settled else position[low]) + gap)
    value = min(max(target[name], earliest), min(latest[other] for other in group))
    for other in group:
        settled[other] = value
position.update(settled)
broken = [(low, high, gap) for low, high, gap in constraints.edges if position[high] - position[low] < gap]
if broken:
    raise LayoutError(f"{NAME}: poly contacts break {broken[0]}")
right_end = max(position[end] for kind in "np" for end in chain_ends[kind])
inset = max(cell.nmos_activ_inset, cell.pmos_activ_inset)
if right_end > cell.width - inset:
    raise LayoutError(f"{NAME}: the strips end at {right_end}, past {cell.width - inset}")


# devices

n_row = cell.nmos_bottom + nm("Cnt_c") + contact_half
p_row = cell.pmos_top - nm("Cnt_c") - contact_half
pad_y = {"n": cell.n_pad_top - pad_half, "p": cell.p_pad_bottom + pad_half}


def region_bounds(region):
    left = position[region.left_gate] + half_gate if region.left_gate else position[region.start]
    right = position[region.right_gate] - half_gate if region.right_gate else position[region.end]
    return left, right


def region_parts(region):
    """Activ of a region as (left, right, width) parts, the wider part kept Gat_d from a narrower gate."""
    left, right = region_bounds(region)
    widths = [devices[gate]["width"] for gate in (region.left_gate, region.right_gate) if gate]
    low, high = min(widths), max(widths)
    parts = [(left, right, low)]
    if high > low:
        if region.left_gate and devices[region.left_gate]["width"] == low:
            left += nm("Gat_d")
        if region.right_gate and devices[region.right_gate]["width"] == low:
            right -= nm("Gat_d")
        parts.append((left, right, high))
    return parts


def activ(kind, left, right, width):
    if kind == "n":
        return cell.nmos_activ(left, right, width)
    return cell.pmos_activ(left, right, width)


fixed = []


def fix(layer, box, net):
    fixed.append((layer, box, net))
    return box


cell.pmos_implant()
contact_columns = {}
for kind in "np":
    for region in regions[kind]:
        parts = region_parts(region)
        for left, right, width in parts:
            activ(kind, left, right, width)
        if not region.contact:
            continue
        x = position[region.contact]
        enclosure = nm("Cnt_c")
        covering = [width for left, right, width in parts
                    if left + enclosure <= x - contact_half and x + contact_half <= right - enclosure]
        if not covering:
            raise LayoutError(f"{NAME}: contact of {region.net} at {x} outside its Activ")
        if region.contact in strap_contacts:
            height = max(covering)
            low, high = (cell.nmos_bottom, cell.nmos_bottom + height) if kind == "n" else \
                (cell.pmos_top - height, cell.pmos_top)
            landing = cell.contact_column(x, low + enclosure, high - enclosure)
            contact_columns[(kind, region.net, x)] = landing
            continue
        y = n_row if kind == "n" else p_row
        cell.contact(x, y)
        if region.net == RAILS[kind]:
            if kind == "n":
                fix("M1", (x - m1_half, 0, x + m1_half, y + m1_end), region.net)
            else:
                fix("M1", (x - m1_half, y - m1_end, x + m1_half, cell.height), region.net)
        else:
            fix("M1", (x - m1_half, y - m1_end, x + m1_half, y + m1_end), region.net)

for kind in "np":
    for name in gate_order[kind]:
        x, pad_x = position[name], position[pad[kind][name]]
        width = devices[name]["width"]
        if kind == "n":
            if x - half_gate < cell.ngate_inset or x + half_gate > cell.width - cell.ngate_inset:
                raise LayoutError(f"{NAME}: NMOS gate {name} at {x} too near a side strip")
            activ("n", x - half_gate, x + half_gate, width)
            cell.box("GatPoly", x - half_gate, cell.nmos_bottom - nm("Gat_c"), x + half_gate, cell.n_pad_top)
            band = (cell.n_pad_top - cell.poly_pad, cell.n_pad_top)
        else:
            if x - half_gate < cell.pgate_inset or x + half_gate > cell.width - cell.pgate_inset:
                raise LayoutError(f"{NAME}: PMOS gate {name} at {x} too near a side strip")
            activ("p", x - half_gate, x + half_gate, width)
            cell.box("GatPoly", x - half_gate, cell.p_pad_bottom, x + half_gate, cell.pmos_top + nm("Gat_c"))
            band = (cell.p_pad_bottom, cell.p_pad_bottom + cell.poly_pad)
        cell.box("GatPoly", min(x - half_gate, pad_x - pad_half), band[0], max(x + half_gate, pad_x + pad_half),
                 band[1])
        cell.contact(pad_x, pad_y[kind])
        fix("M1", (pad_x - m1_half, pad_y[kind] - m1_end, pad_x + m1_half, pad_y[kind] + m1_end),
            devices[name]["gate"])

# node straps
for net, contact_name in straps.items():
    x = position[contact_name]
    n_landing, p_landing = contact_columns[("n", net, x)], contact_columns[("p", net, x)]
    fix("M1", (x - m1_half, n_landing.bottom, x + m1_half, p_landing.top), net)

fix("M1", (0, cell.vss_rail.bottom, cell.width, cell.vss_rail.top), "VSS")
fix("M1", (0, cell.vdd_rail.bottom, cell.width, cell.vdd_rail.top), "VDD")


# pins

mid_low = cell.n_pad_top - pad_half + m1_end + m1_space
mid_high = cell.p_pad_bottom + pad_half - m1_end - m1_space
pin_half = nm("pin_width") // 2
pin_keepout = m2_space + m2_width // 2


def free_column(x, taken):
    """The nearest site column to x whose pin Metal1 keeps M1_b from every fixed shape."""
    order = sorted(range(SITES), key=lambda index: abs(cell.column(index) - x))
    for index in order:
        column = cell.column(index)
        box = (column - pin_half, mid_low, column + pin_half, mid_high)
        if index in taken or column - pin_half < m1_space // 2 or column + pin_half > cell.width - m1_space // 2:
            continue
        if all(box_gap(box, other) >= m1_space for layer, other, _ in fixed if layer == "M1"):
            return index
    raise LayoutError(f"{NAME}: no free column for a pin near {x}")


def box_gap(a, b):
    dx = max(b[0] - a[2], a[0] - b[2], 0)
    dy = max(b[1] - a[3], a[1] - b[3], 0)
    return math.hypot(dx, dy)


pin_columns = {}
pin_boxes = {}
for net, near in PIN_NEAR.items():
    x = cell.column(near) if isinstance(near, int) else position[straps[near]]
    index = free_column(x, set(pin_columns.values()))
    pin_columns[net] = index
    column = cell.column(index)
    pin_boxes[net] = fix("M1", (column - pin_half, mid_low, column + pin_half, mid_high), net)


# router
# Metal1 and Metal2 run both ways on a grid whose lines pass through every pad,
# contact, strap and pin. The nets negotiate for room until no two of them
# come nearer than the kit's spacing, footprints being checked exactly.

LAYERS = ("M1", "M2")
KINDS = ("wire", "via", "tall")
HALF = {("M1", "wire"): (m1_half, m1_half), ("M2", "wire"): (m2_half, m2_half),
        ("M1", "via"): m1_landing, ("M2", "via"): m2_landing}
MIN_AREA = {"M1": round(rules.M1_d * 1e6), "M2": round(rules.Mn_d * 1e6)}
# A via on or beside a small pad or contact gets a Metal1 landing tall enough
# for the least area by itself.
HALF[("M1", "tall")] = (m1_landing[0], math.ceil(MIN_AREA["M1"] / (4 * m1_landing[0]) / grid) * grid)
HALF[("M2", "tall")] = m2_landing
SPACING = {"M1": m1_space, "M2": m2_space}
LAYER_NAMES = {"M1": "Metal1", "M2": "Metal2", "Via1": "Via1"}
FILL = 85
VIA_COST = 600
PASSES = 60


def grid_lines(anchors, low, high):
    lines = sorted({value for value in anchors if low <= value <= high} | {low, high})
    filled = []
    for first_line, second_line in zip(lines, lines[1:]):
        filled.append(first_line)
        count = math.ceil((second_line - first_line) / FILL)
        for step in range(1, count):
            filled.append(first_line + round((second_line - first_line) * step / count / grid) * grid)
    filled.append(lines[-1])
    return sorted(set(filled))


def index_range(lines, low, high):
    """Indices of the lines strictly between low and high."""
    return range(bisect.bisect_right(lines, low), bisect.bisect_left(lines, high))


class NoRoom(LayoutError):
    """Metal that a net needs at box, which another net's route comes too near."""

    def __init__(self, what, net, layer, box):
        super().__init__(f"{NAME}: {what} in {layer} of {net} at {box}")
        self.net, self.layer, self.box = net, layer, box


class Router:
    def __init__(self, shapes, keepouts):
        self.fixed = shapes
        x_anchors = {(box[0] + box[2]) // 2 // grid * grid for layer, box, net in shapes}
        x_anchors |= {cell.column(index) for index in range(SITES)}
        y_anchors = {n_row, p_row, pad_y["n"], pad_y["p"]}
        self.xs = grid_lines(x_anchors, m1_space, cell.width - m1_space)
        self.ys = grid_lines(y_anchors, 0, cell.height)
        self.nx = len(self.xs)
        count = self.nx * len(self.ys)
        self.blocked = {(layer, kind): [0] * count for layer in LAYERS for kind in KINDS}
        self.blocked_own = {}
        self.pressure = {(layer, kind): [0] * count for layer in LAYERS for kind in KINDS}
        self.own_pressure = {}
        self.history = {(layer, kind): [0] * count for layer in LAYERS for kind in KINDS}
        self.routes = {}
        self.block_edges_and_pins(count)
        for layer, box, net in shapes + keepouts:
            for kind in KINDS:
                half_x, half_y = HALF[(layer, kind)]
                own = self.blocked_own.setdefault((net, layer, kind), {})
                for node in self.nodes_near(box, half_x + SPACING[layer], half_y + SPACING[layer]):
                    if box_gap(self.footprint(layer, kind, node), box) < SPACING[layer]:
                        self.blocked[(layer, kind)][node] += 1
                        own[node] = own.get(node, 0) + 1
        routed = sorted({net for layer, box, net in shapes if net not in RAILS.values()})
        self.groups = {net: self.terminal_groups(net) for net in routed}
        self.small = set()
        half_x, half_y = HALF[("M1", "via")]
        for layer, box, net in shapes:
            if layer == "M1" and (box[2] - box[0]) * (box[3] - box[1]) < MIN_AREA["M1"]:
                self.small |= {(net, node) for node in self.nodes_near(box, half_x + 1, half_y + 1)}
        self.nets = [net for net in routed if len(self.groups[net]) > 1]

    def xy(self, node):
        return self.xs[node % self.nx], self.ys[node // self.nx]

    def footprint(self, layer, kind, node):
        x, y = self.xy(node)
        half_x, half_y = HALF[(layer, kind)]
        return (x - half_x, y - half_y, x + half_x, y + half_y)

    def nodes_near(self, box, reach_x, reach_y):
        for iy in index_range(self.ys, box[1] - reach_y, box[3] + reach_y):
            for ix in index_range(self.xs, box[0] - reach_x, box[2] + reach_x):
                yield iy * self.nx + ix

    def block_edges_and_pins(self, count):
        """Keeps metal off the cell's edges, and Metal2 Mn_b clear of the pin columns."""
        columns = [cell.column(index) for index in pin_columns.values()]
        for (layer, kind), flags in self.blocked.items():
            margin = SPACING[layer] // 2
            for node in range(count):
                box = self.footprint(layer, kind, node)
                if box[0] < margin or box[2] > cell.width - margin or box[1] < margin - cell.tap_half or \
                        box[3] > cell.height + cell.tap_half - margin:
                    flags[node] += 1000
                elif layer == "M2" and any(box[2] > column - pin_keepout and box[0] < column + pin_keepout
                                           for column in columns):
                    flags[node] += 1000

    def hard_blocked(self, net, layer, kind, node):
        return self.blocked[(layer, kind)][node] > self.blocked_own.get((net, layer, kind), {}).get(node, 0)

    def terminal_groups(self, net):
        """The free nodes on each Metal1 shape of net, shapes that touch making one group."""
        groups = []
        for layer, box, owner in self.fixed:
            if owner != net or layer != "M1":
                continue
            nodes = {node for node in self.nodes_near(box, 1, 1)
                     if box[0] <= self.xy(node)[0] <= box[2] and box[1] <= self.xy(node)[1] <= box[3]
                     and not self.hard_blocked(net, "M1", "wire", node)}
            if not nodes:
                raise LayoutError(f"{NAME}: {net} shape {box} holds no free grid node")
            touching = [group for group in groups if any(box_gap(box, other) == 0 for other in group["boxes"])]
            merged = {"boxes": [box], "nodes": set(nodes)}
            for group in touching:
                merged["boxes"] += group["boxes"]
                merged["nodes"] |= group["nodes"]
                groups.remove(group)
            groups.append(merged)
        return groups

    def clash_region(self, layer, first, second, node):
        """Nodes where a second footprint would come nearer than the spacing to a first one at node."""
        x, y = self.xy(node)
        a_x, a_y = HALF[(layer, first)]
        b_x, b_y = HALF[(layer, second)]
        limit = SPACING[layer]
        if first != "wire" and second != "wire":
            limit = max(limit, nm("V1_b") + 2 * via_half - a_x - b_x)
        for ix in index_range(self.xs, x - a_x - b_x - limit, x + a_x + b_x + limit):
            gap_x = max(0, abs(self.xs[ix] - x) - a_x - b_x)
            reach_y = a_y + b_y + math.sqrt(limit * limit - gap_x * gap_x)
            for iy in index_range(self.ys, y - reach_y, y + reach_y):
                yield iy * self.nx + ix

    def mark(self, net, items, sign):
        for layer, kind, node in sorted(items):
            for target in KINDS:
                grid_pressure = self.pressure[(layer, target)]
                own = self.own_pressure.setdefault((net, layer, target), {})
                for other in self.clash_region(layer, kind, target, node):
                    grid_pressure[other] += sign
                    own[other] = own.get(other, 0) + sign

    def others(self, net, layer, kind, node):
        return self.pressure[(layer, kind)][node] - self.own_pressure.get((net, layer, kind), {}).get(node, 0)

    def route_net(self, net, present_factor, strict=False):
        """Joins the terminal groups of net by cheapest paths, Prim fashion; a strict
        route keeps clear of every other net."""
        groups = self.groups[net]
        tree = {("M1", node) for node in groups[0]["nodes"]}
        items = set()
        remaining = list(range(1, len(groups)))

        def node_cost(layer, kind, node):
            if self.hard_blocked(net, layer, kind, node):
                return None
            crowd = self.others(net, layer, kind, node)
            if strict and crowd:
                return None
            history = self.history[(layer, kind)][node]
            return FILL * (history + present_factor * crowd * (1 + history))

        while remaining:
            targets = {("M1", node): index for index in remaining for node in groups[index]["nodes"]}
            boxes = []
            for index in remaining:
                points = [self.xy(node) for node in groups[index]["nodes"]]
                boxes.append((min(p[0] for p in points), min(p[1] for p in points),
                              max(p[0] for p in points), max(p[1] for p in points)))

            def guess(node):
                x, y = self.xy(node)
                return min(max(b[0] - x, 0, x - b[2]) + max(b[1] - y, 0, y - b[3]) for b in boxes)

            best, parent, queue = {}, {}, []
            counter = 0
            for state in sorted(tree):
                start_cost = node_cost(state[0], "wire", state[1])
                if start_cost is not None:
                    best[state] = start_cost
                    heapq.heappush(queue, (start_cost + guess(state[1]), counter, start_cost, state))
                    counter += 1
            found = None
            while queue:
                _, _, cost, state = heapq.heappop(queue)
                if cost > best.get(state, math.inf):
                    continue
                if state in targets and state not in tree:
                    found = state
                    break
                layer, node = state
                ix, iy = node % self.nx, node // self.nx
                x, y = self.xs[ix], self.ys[iy]
                steps = []
                if ix + 1 < self.nx:
                    steps.append(((layer, node + 1), self.xs[ix + 1] - x, "wire"))
                if ix > 0:
                    steps.append(((layer, node - 1), x - self.xs[ix - 1], "wire"))
                if iy + 1 < len(self.ys):
                    steps.append(((layer, node + self.nx), self.ys[iy + 1] - y, "wire"))
                if iy > 0:
                    steps.append(((layer, node - self.nx), y - self.ys[iy - 1], "wire"))
                via_kind = "tall" if (net, node) in self.small else "via"
                steps.append((("M2" if layer == "M1" else "M1", node), VIA_COST, via_kind))
                for next_state, step, kind in steps:
                    if kind != "wire":
                        lower = node_cost("M1", kind, node)
                        upper = node_cost("M2", "via", node) if lower is not None else None
                        if upper is None:
                            continue
                        extra = lower + upper
                    else:
                        extra = node_cost(next_state[0], "wire", next_state[1])
                        if extra is None:
                            continue
                    total = cost + step + extra
                    if total < best.get(next_state, math.inf):
                        best[next_state] = total
                        parent[next_state] = (state, kind)
                        counter += 1
                        heapq.heappush(queue, (total + guess(next_state[1]), counter, total, next_state))
            if found is None:
                raise LayoutError(f"{NAME}: no path for {net} to {len(remaining)} more terminals")
            state = found
            while True:
                items.add((state[0], "wire", state[1]))
                if state not in parent:
                    break
                previous, kind = parent[state]
                if kind != "wire":
                    items.add(("M1", kind, state[1]))
                    items.add(("M2", "via", state[1]))
                tree.add(state)
                state = previous
            index = targets[found]
            remaining.remove(index)
            tree |= {("M1", node) for node in groups[index]["nodes"]}
        return items

    def clashes(self):
        found = {}
        for net, items in self.routes.items():
            for layer, kind, node in items:
                if self.others(net, layer, kind, node) > 0:
                    found.setdefault(net, set()).add((layer, kind, node))
        return found

    def reroute(self, net, present_factor, strict=False):
        if net in self.routes:
            self.mark(net, self.routes.pop(net), -1)
        self.routes[net] = self.route_net(net, present_factor, strict)
        self.mark(net, self.routes[net], 1)

    def replace(self, routes):
        for net in list(self.routes):
            self.mark(net, self.routes.pop(net), -1)
        for net, items in routes.items():
            self.routes[net] = items
            self.mark(net, items, 1)

    def negotiate(self, shuffler):
        """Routes every net again in each pass, crowding and history raising the price of
        contested nodes, and keeps the pass with the fewest clashes."""
        order = sorted(self.nets, key=lambda net: -len(self.groups[net]))
        present_factor = 1
        best, best_count = None, math.inf
        for _ in range(PASSES):
            for net in order:
                self.reroute(net, present_factor)
            found = self.clashes()
            count = sum(len(items) for items in found.values())
            if count < best_count:
                best, best_count = dict(self.routes), count
            if not found:
                return
            for items in found.values():
                for layer, kind, node in items:
                    self.history[(layer, kind)][node] += 1
            present_factor = min(present_factor * 1.3 + 0.5, 200)
            shuffler.shuffle(order)
        self.replace(best)

    def near_nets(self, items, margin):
        spots = [self.xy(node) for layer, kind, node in items]
        found = set()
        for other, other_items in self.routes.items():
            if any(abs(self.xy(node)[0] - x) <= margin and abs(self.xy(node)[1] - y) <= margin
                   for layer, kind, node in other_items for x, y in spots):
                found.add(other)
        return found

    def repair(self, shuffler):
        """Clears each clash left by negotiation by routing the nets around it again one by
        one, each kept clear of all others, in turn orders until one order succeeds."""
        for _ in range(30):
            found = self.clashes()
            if not found:
                return
            net = min(found)
            for margin in (600, 1200, 2400):
                group = sorted({net} | self.near_nets(found[net], margin))
                saved = dict(self.routes)
                for _ in range(20):
                    shuffler.shuffle(group)
                    try:
                        for member in group:
                            self.mark(member, self.routes.pop(member), -1)
                        for member in group:
                            self.reroute(member, 1, strict=True)
                        break
                    except LayoutError:
                        self.replace(saved)
                else:
                    continue
                break
            else:
                spots = sorted({self.xy(node) for layer, kind, node in found[net]})
                raise LayoutError(f"{NAME}: routing leaves {net} in a clash at {spots[:4]}")
        if self.clashes():
            raise LayoutError(f"{NAME}: routing leaves {', '.join(sorted(self.clashes()))} in clashes")

    def shapes(self, net):
        """Metal boxes and vias of a routed net: a box at each node, one along each
        step between neighbouring nodes, and the landings of each via."""
        items = self.routes.get(net, set())
        found = {"M1": [], "M2": [], "Via1": []}
        for layer in LAYERS:
            half = HALF[(layer, "wire")][0]
            nodes = {node for layer_, kind, node in items if layer_ == layer and kind == "wire"}
            for node in nodes:
                x, y = self.xy(node)
                found[layer].append((x - half, y - half, x + half, y + half))
                for neighbour in (node + 1, node + self.nx):
                    if neighbour in nodes and (neighbour == node + self.nx or neighbour % self.nx):
                        other_x, other_y = self.xy(neighbour)
                        found[layer].append((x - half, y - half, other_x + half, other_y + half))
        for layer, kind, node in items:
            if kind != "wire" and layer == "M1":
                x, y = self.xy(node)
                found["Via1"].append((x - via_half, y - via_half, x + via_half, y + via_half))
                found["M1"].append(self.footprint("M1", kind, node))
                found["M2"].append(self.footprint("M2", "via", node))
        return found


def snapped(box):
    """box grown outwards onto the kit's grid."""
    return db.Box(math.floor(box.left / grid) * grid, math.floor(box.bottom / grid) * grid,
                  math.ceil(box.right / grid) * grid, math.ceil(box.top / grid) * grid)


def widen_necks(net, layer, region, width, clear):
    """Removes the necks where two boxes of one net join in a step narrower than the
    width: the edge on one side of the step moves outwards until the two facing
    edges stand width apart, on whichever side keeps clear(box)."""
    for _ in range(6):
        pairs = [pair for pair in region.width_check(width, False, db.Metrics.Euclidian).each()]
        if not pairs:
            return True
        for pair in pairs:
            grown = None
            for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
                if edge.dx() == 0:
                    x, other_x = edge.p1.x, other.p1.x
                    low, high = sorted((edge.p1.y, edge.p2.y))
                    step = width - abs(other_x - x)
                    box = db.Box(x - step, low, x, high) if other_x > x else db.Box(x, low, x + step, high)
                else:
                    y, other_y = edge.p1.y, other.p1.y
                    low, high = sorted((edge.p1.x, edge.p2.x))
                    step = width - abs(other_y - y)
                    box = db.Box(low, y - step, high, y) if other_y > y else db.Box(low, y, high, y + step)
                box = snapped(box)
                if box.width() > 0 and box.height() > 0 and clear(box):
                    grown = box
                    break
            if grown is None:
                grown = snapped(pair.bbox())
                if not clear(grown):
                    raise NoRoom("a neck to widen", net, layer, (grown.left, grown.bottom, grown.right, grown.top))
            region.insert(grown)
        region.merge()
    return region.width_check(width, False, db.Metrics.Euclidian).is_empty()


def metal_of(router):
    """Merged metal of each net, gaps and notches within a net filled and necks
    widened, since the rules do not tell nets apart."""
    regions = {}
    for layer, box, net in router.fixed:
        regions.setdefault((net, layer), db.Region()).insert(db.Box(*box))
    for net in router.routes:
        for layer, boxes in router.shapes(net).items():
            region = regions.setdefault((net, layer), db.Region())
            for box in boxes:
                region.insert(db.Box(*box))
    width = {"M1": m1_width, "M2": nm("Mn_a")}
    for (net, layer), region in regions.items():
        region.merge()
        if layer not in SPACING:
            continue
        others = db.Region()
        for (other_net, other_layer), other in regions.items():
            if other_layer == layer and other_net != net:
                others += other

        def clear(box, others=others, layer=layer):
            probe = db.Region(box)
            return probe.separation_check(others, SPACING[layer]).is_empty() and (probe & others).is_empty()

        for _ in range(3):
            # facing edges where they face, then corners
            for metric in (db.Metrics.Projection, db.Metrics.Euclidian):
                for pair in region.space_check(SPACING[layer], False, metric).each():
                    box = snapped(pair.bbox())
                    if not clear(box):
                        raise NoRoom("a gap to fill", net, layer, (box.left, box.bottom, box.right, box.top))
                    region.insert(box)
                region.merge()
            if not widen_necks(net, layer, region, width[layer], clear):
                raise LayoutError(f"{NAME}: a neck in {layer} of {net} stays narrower than {width[layer]}")
            if region.space_check(SPACING[layer], False, db.Metrics.Euclidian).is_empty():
                break
    return regions


def grow_small_pieces(regions):
    """Grows each metal polygon below the least area along a side where it keeps the
    spacing from every other net."""
    for (net, layer), region in regions.items():
        if layer not in MIN_AREA:
            continue
        others = db.Region()
        for (other_net, other_layer), other in regions.items():
            if other_layer == layer and other_net != net:
                others += other
        for polygon in list(region.each()):
            if polygon.area() >= MIN_AREA[layer]:
                continue
            box = polygon.bbox()
            missing = MIN_AREA[layer] - polygon.area()
            down = math.ceil(missing / box.width() / grid) * grid
            across = math.ceil(missing / box.height() / grid) * grid
            candidates = [db.Box(box.left, box.bottom - down, box.right, box.top),
                          db.Box(box.left, box.bottom, box.right, box.top + down),
                          db.Box(box.left - across, box.bottom, box.right, box.top),
                          db.Box(box.left, box.bottom, box.right + across, box.top)]
            candidates.sort(key=lambda candidate: candidate.area())
            clear = [candidate for candidate in candidates
                     if db.Region(candidate).separation_check(others, SPACING[layer]).is_empty()
                     and (db.Region(candidate) & others).is_empty()]
            if not clear:
                grown = candidates[0]
                raise NoRoom("a small piece to grow", net, layer,
                             (grown.left, grown.bottom, grown.right, grown.top))
            region.insert(clear[0])
        region.merge()


# Where a net's gap cannot be filled or its small piece cannot grow, because
# another net's route comes too near, the box that the net needs is kept clear
# of other nets, and the cell is routed again.
shuffler = random.Random(1)
keepouts = []
for attempt in range(12):
    router = Router(fixed, keepouts)
    router.negotiate(shuffler)
    router.repair(shuffler)
    try:
        metal = metal_of(router)
        grow_small_pieces(metal)
        break
    except NoRoom as need:
        keepouts.append((need.layer, need.box, need.net))
else:
    raise LayoutError(f"{NAME}: no routing without crowded metal after {attempt + 1} attempts")

# output
for (net, layer), region in metal.items():
    cell.cell.shapes(cell.layer[LAYER_NAMES[layer]]).insert(region)
for net, box in pin_boxes.items():
    cell.pin(net, Box(*box))
for role in LATCHES.values():
    for node in ("x0", "x1", "x2", "x3"):
        x = position[straps[role[node]]]
        cell.label(role[node], Box(x - m1_half, n_row, x + m1_half, n_row))
cell.power_pins()
cell.write(sys.argv[1])
