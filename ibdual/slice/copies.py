import argparse
import re
import sys
from pathlib import Path

from ibdual.slice import FILL, TAP, SliceError, load, plain

COPIES = ("A", "B", "C")

# the flip-flops and voters of each copy, by the names that the RTL gives them
NAMED = (
    (re.compile(r"^slice\[\d+\]\.(copy_a|vote_a)\b"), "A"),
    (re.compile(r"^slice\[\d+\]\.(copy_b|vote_b)\b"), "B"),
    (re.compile(r"^slice\[\d+\]\.(copy_c|data_vote)\b"), "C"),
    (re.compile(r"^(clock_vote|reset_vote)\."), "C"),
)
PORT = re.compile(r"^(clk|rst_n|we|d)_([ab])$")

NAME = r"(?:\\\S+|[A-Za-z_][\w$]*)"
INSTANCE = re.compile(rf"^\s*([A-Za-z_]\w*)\s+({NAME})\s*\((.*?)\)\s*;", re.M | re.S)
CONNECTION = re.compile(rf"\.(\w+)\s*\(\s*({NAME}(?:\s*\[\d+\])?|\d+'[bh][\dxzXZ]+)?\s*\)")
DECLARATION = re.compile(rf"^\s*(input|output|inout)\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s*)?({NAME})\s*;", re.M)
PIN = re.compile(r"(?:^|[\s,])\.\w+\s*\(")
ASSIGN = re.compile(rf"^\s*assign\s+({NAME}(?:\s*\[\d+\])?)\s*=\s*({NAME}(?:\s*\[\d+\])?|\d+'[bh][\dxzXZ]+)\s*;", re.M)
STATEMENT_KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule"}


def net_name(text):
    text = text.strip()
    bit = re.match(r"^(.*?)\s*(\[\d+\])$", text)
    if bit and not text.startswith("\\"):
        return plain(bit.group(1)) + bit.group(2)
    return plain(text)


def lef_pins(paths):
    """{master: {pin: direction}} for the signal pins of every LEF macro."""
    pins = {}
    for path in paths:
        text = load(path, "LEF")
        macros = re.findall(r"^MACRO\s+(\S+)(.*?)^END\s+\1\b", text, re.M | re.S)
        if not macros:
            raise SliceError(f"{path}: no MACRO in the LEF")
        for master, body in macros:
            found = {}
            for pin, pin_body in re.findall(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", body, re.M | re.S):
                if re.search(r"\bUSE\s+(POWER|GROUND)\b", pin_body):
                    continue
                direction = re.search(r"\bDIRECTION\s+(INPUT|OUTPUT|INOUT)\b", pin_body)
                if not direction:
                    raise SliceError(f"{path}: pin {pin} of {master} has no DIRECTION")
                found[pin] = direction.group(1).lower()
            pins[master] = found
    return pins


def read_netlist(text, source):
    """(ports {bit: direction}, instances {name: (master, {pin: net})}, aliases {net: net})."""
    modules = re.findall(r"^\s*module\b", text, re.M)
    if len(modules) != 1 or not re.search(r"^\s*endmodule\b", text, re.M):
        raise SliceError(f"{source}: not a flat Verilog netlist of one module")
    body = re.sub(r"//[^\n]*", "", text)
    ports = {}
    for direction, high, low, name in DECLARATION.findall(body):
        name = plain(name)
        if high:
            for bit in range(min(int(high), int(low)), max(int(high), int(low)) + 1):
                ports[f"{name}[{bit}]"] = direction
        else:
            ports[name] = direction
    aliases = {net_name(left): net_name(right) for left, right in ASSIGN.findall(body)}
    instances = {}
    for master, name, connections in INSTANCE.findall(body):
        if master in STATEMENT_KEYWORDS:
            continue
        pins = {}
        for pin, net in CONNECTION.findall(connections):
            pins[pin] = net_name(net) if net else None
        if "{" in connections or len(pins) != len(PIN.findall(connections)):
            raise SliceError(f"{source}: unread connections of {plain(name)}")
        instances[plain(name)] = (master, pins)
    if not instances:
        raise SliceError(f"{source}: no instance in the netlist")
    return ports, instances, aliases


def assign(text, lef_paths, source="netlist"):
    """{instance: copy} for every instance other than fill and tap, or SliceError naming those no rule covers."""
    ports, instances, aliases = read_netlist(text, source)
    directions = lef_pins(lef_paths)
    drivers = {}
    for name, (master, pins) in instances.items():
        if master not in directions:
            raise SliceError(f"{source}: {name} is a {master}, which no LEF given describes")
        for pin, net in pins.items():
            if pin not in directions[master]:
                raise SliceError(f"{source}: {name} connects pin {pin}, which {master} does not have")
            if net is not None and directions[master][pin] == "output":
                drivers[net] = name

    copies, errors, visiting = {}, [], set()

    def copy_of_net(net):
        while net in aliases:
            net = aliases[net]
        if net in drivers:
            return copy_of(drivers[net])
        if net in ports and ports[net] == "input":
            port = PORT.match(re.sub(r"\[\d+\]$", "", net))
            if not port:
                raise SliceError(f"input port {net} belongs to no copy")
            return port.group(2).upper()
        raise SliceError(f"net {net} has no driver")

    def copy_of(name):
        if name in copies:
            return copies[name]
        for pattern, copy in NAMED:
            if pattern.match(name):
                copies[name] = copy
                return copy
        if name in visiting:
            raise SliceError(f"{name} is on a loop of cells that no name rule covers")
        visiting.add(name)
        master, pins = instances[name]
        found = {copy_of_net(net) for pin, net in pins.items()
                 if net is not None and directions[master][pin] == "input"}
        visiting.discard(name)
        if len(found) != 1:
            reason = "no input net" if not found else "inputs from copies " + " and ".join(sorted(found))
            raise SliceError(f"{name} ({master}): no rule gives its copy, {reason}")
        copies[name] = found.pop()
        return copies[name]

    for name, (master, _) in sorted(instances.items()):
        if FILL.match(master) or master == TAP:
            continue
        visiting.clear()
        try:
            copy_of(name)
        except SliceError as error:
            errors.append(str(error))
    if errors:
        raise SliceError(f"{source}: " + "; ".join(sorted(set(errors))))
    return {name: copy for name, copy in copies.items()
            if not (FILL.match(instances[name][0]) or instances[name][0] == TAP)}


def write(copies, path):
    Path(path).write_text("".join(f"{name} {copy}\n" for name, copy in sorted(copies.items())))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ibdual.slice.copies")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--out", required=True)
    options = parser.parse_args(argv)
    try:
        copies = assign(load(options.netlist, "netlist"), options.lef, options.netlist)
    except SliceError as error:
        print(f"ibdual.slice.copies: {error}", file=sys.stderr)
        return 1
    write(copies, options.out)
    counts = {copy: sum(1 for value in copies.values() if value == copy) for copy in COPIES}
    print("copies: " + ", ".join(f"{copy} {count}" for copy, count in counts.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
