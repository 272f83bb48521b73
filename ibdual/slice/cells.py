import re
import subprocess
from itertools import product

from ibdual.rules import ROOT
from ibdual.slice import SliceError

VOTER_MODULES = {"dmr_maj3": ("a", "b", "c"), "dmr_selfvoter": ("a", "b")}


def rtl_states(rtl, root=ROOT):
    """{module: set of input and output values that the RTL allows}, one Yosys sat a case."""
    script = [f"read_verilog {rtl}"]
    cases = []
    for module, inputs in VOTER_MODULES.items():
        script += ["design -save rtl", f"hierarchy -top {module}", "proc"]
        for values in product((0, 1), repeat=len(inputs) + 1):
            sets = " ".join(f"-set {name} {value}" for name, value in zip(inputs + ("z",), values))
            script += [f"log CASE {len(cases)}", f"sat {sets}"]
            cases.append((module, values))
        script.append("design -load rtl")
    result = subprocess.run(["yosys", "-p", "; ".join(script)], capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise SliceError(f"yosys on {rtl} failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    answers = re.findall(r"^CASE (\d+)$.*?SAT solving finished - (model found|no model found)", result.stdout, re.M | re.S)
    if [int(case) for case, _ in answers] != list(range(len(cases))):
        raise SliceError(f"yosys on {rtl}: unread sat answers")
    states = {module: set() for module in VOTER_MODULES}
    for (module, values), (_, answer) in zip(cases, answers):
        if answer == "model found":
            states[module].add(values)
    return states


def liberty_states(text, cell, inputs):
    """The same for a Liberty cell: its function, or the fixed points of its statetable."""
    start = re.search(rf"^\s*cell\s*\(\s*\"?{cell}\"?\s*\)\s*\{{", text, re.M)
    if not start:
        raise SliceError(f"the Liberty has no cell {cell}")
    following = re.search(r"^\s*cell\s*\(", text[start.end():], re.M)
    body = text[start.end():start.end() + following.start()] if following else text[start.end():]
    states = set()
    table = re.search(r"statetable\s*\(\s*\"([\w ]+)\"\s*,\s*\"(\w+)\"\s*\)\s*\{\s*table\s*:\s*\"(.*?)\"\s*;", body, re.S)
    if table:
        names = table.group(1).split()
        rows = [row.replace("\\", " ").split(":") for row in table.group(3).split(",")]
        for values in product((0, 1), repeat=len(inputs) + 1):
            given = dict(zip(inputs, values))
            for row in rows:
                if len(row) != 3:
                    raise SliceError(f"{cell}: unread statetable row {':'.join(row)!r}")
                levels = row[0].split()
                if len(levels) != len(names):
                    raise SliceError(f"{cell}: unread statetable row {':'.join(row)!r}")
                current = row[1].strip()
                if current not in ("-", "L", "H"):
                    raise SliceError(f"{cell}: unread statetable row {':'.join(row)!r}")
                if all(level == "-" or (level == "H") == bool(given[name]) for name, level in zip(names, levels)) \
                        and current in ("-", "H" if values[-1] else "L"):
                    after = row[2].strip()
                    if after == "N" or after == ("H" if values[-1] else "L"):
                        states.add(values)
                    break
            else:
                raise SliceError(f"{cell}: no statetable row for {given}")
        return states
    function = re.search(r"\bfunction\s*:\s*\"([^\"]+)\"", body)
    if not function:
        raise SliceError(f"{cell}: neither a function nor a statetable")
    expression = function.group(1).replace("!", " not ").replace("&", " and ").replace("|", " or ")
    for values in product((0, 1), repeat=len(inputs) + 1):
        try:
            result = eval(expression, {"__builtins__": {}}, dict(zip(inputs, map(bool, values))))
        except (NameError, SyntaxError):
            raise SliceError(f"{cell}: unread function {function.group(1)!r}") from None
        if bool(result) == bool(values[-1]):
            states.add(values)
    return states


def mapping_pins(text, module):
    """{cell pin: module port} of the one cell that a mapping module instantiates."""
    body = re.search(rf"^\s*module\s+{module}\b(.*?)^\s*endmodule", text, re.M | re.S)
    if not body:
        raise SliceError(f"the mapping has no module {module}")
    cells = re.findall(r"^\s*(\w+)\s+\w+\s*\((.*?)\);", body.group(1), re.M | re.S)
    if len(cells) != 1:
        raise SliceError(f"{module}: the mapping holds {len(cells)} cells, not one")
    master, connections = cells[0]
    return master, dict(re.findall(r"\.(\w+)\s*\(\s*(\w+)\s*\)", connections))


def check_voter_cells(rtl_states_found, mapping_text, liberty_text):
    errors = []
    for module, inputs in VOTER_MODULES.items():
        master, pins = mapping_pins(mapping_text, module)
        ports = {port: pin for pin, port in pins.items()}
        if set(ports) != set(inputs) | {"z"}:
            errors.append(f"{module}: {master} is connected to {sorted(ports)}")
            continue
        cell = liberty_states(liberty_text, master, tuple(ports[name] for name in inputs))
        if cell != rtl_states_found[module]:
            differ = sorted(cell ^ rtl_states_found[module])
            errors.append(f"{module}: {master} differs from the RTL at {', '.join(map(str, differ))} "
                          f"({', '.join(inputs)}, z)")
    return errors
