import re
import subprocess
from pathlib import Path

from ibdual.rules import ROOT
from ibdual.slice import CORNERS, VOTER_OUTPUTS, SliceError, plain
from ibdual.slice.paths import sta_environment

TOLERANCE = 0.001
TERMS = ("clock_to_q", "maj3", "mux", "sv", "other", "wire", "setup", "w_set", "skew")
COPY = re.compile(r"^slice\[\d+\]\.copy_([abc])\b")
LINE = re.compile(r"^\s*(-?\d+\.\d+)?\s+(-?\d+\.\d+)\s+([v^])?\s*(.*?)\s*$")
PIN = re.compile(r"^(\S+)/(\w+) \((\w+)\)$")


def section(text, name, source):
    match = re.search(rf"^CYCLE {name}\n(.*?)^CYCLE ", text, re.M | re.S)
    if not match:
        raise SliceError(f"{source}: no {name} section")
    return match.group(1)


def path_blocks(text, source):
    blocks = ["Startpoint:" + block for block in re.split(r"^Startpoint:", text, flags=re.M)[1:]]
    if not blocks:
        raise SliceError(f"{source}: no path in the report")
    return blocks


def path_lines(lines, source):
    """[(delay, time, edge, text)] of the report lines between two markers."""
    found = []
    for line in lines:
        if not line.strip() or line.startswith("-"):
            continue
        match = LINE.match(line)
        if not match:
            raise SliceError(f"{source}: unread path line {line!r}")
        delay, time, edge, text = match.groups()
        found.append((float(delay) if delay is not None else None, float(time), edge, text))
    return found


def read_path(block, source):
    """The terms of one reported path, each summed from its arcs as reported."""
    start = re.search(r"^Startpoint: (\S+)", block, re.M)
    end = re.search(r"^Endpoint: (\S+)", block, re.M)
    slack = re.search(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)", block, re.M)
    if not start or not end or not slack:
        raise SliceError(f"{source}: a path without start, end or slack")
    startpoint, endpoint = plain(start.group(1)), plain(end.group(1))
    lines = block.splitlines()
    heading = next((index for index, line in enumerate(lines) if line.split()[:2] == ["Delay", "Time"]), None)
    arrival = next((index for index, line in enumerate(lines) if line.strip().endswith("data arrival time")), None)
    required = next((index for index, line in enumerate(lines) if line.strip().endswith("data required time")), None)
    if heading is None or arrival is None or required is None or required < arrival:
        raise SliceError(f"{source}: path {startpoint} to {endpoint} has no arrival or required time")
    launch = path_lines(lines[heading + 1:arrival], source)
    capture = path_lines(lines[arrival + 1:required], source)
    arrival_time = float(lines[arrival].split()[0])
    required_time = float(lines[required].split()[0])

    pins = [(delay, time, PIN.match(text)) for delay, time, _, text in launch]
    on_start = [index for index, (_, _, pin) in enumerate(pins) if pin and plain(pin.group(1)) == startpoint]
    if len(on_start) < 2:
        raise SliceError(f"{source}: path from {startpoint} shows no clock and output pin of it")
    clock_pin, output_pin = on_start[0], on_start[1]
    terms = dict.fromkeys(TERMS, 0.0)
    terms["launch"] = pins[clock_pin][1]
    terms["clock_to_q"] = pins[output_pin][0]
    arcs = [(f"{plain(pins[clock_pin][2].group(1))}/{pins[clock_pin][2].group(2)}",
             f"{plain(pins[output_pin][2].group(1))}/{pins[output_pin][2].group(2)}", pins[output_pin][0])]
    previous = plain(pins[output_pin][2].group(1))
    last_pin = None
    for delay, _, pin in pins[output_pin + 1:]:
        if pin is None or delay is None:
            raise SliceError(f"{source}: unread data path line in {startpoint} to {endpoint}")
        instance, name, master = plain(pin.group(1)), pin.group(2), pin.group(3)
        if instance != previous:
            terms["wire"] += delay
        else:
            kind = ("sv" if ".data_vote." in instance else "maj3" if re.search(r"\.vote_[ab]\.", instance)
                    else "mux" if master.startswith("sg13g2_mux2") else "other")
            terms[kind] += delay
            arcs.append((last_pin, f"{instance}/{name}", delay))
        previous, last_pin = instance, f"{instance}/{name}"
    if previous != endpoint:
        raise SliceError(f"{source}: path from {startpoint} ends at {previous}, not at {endpoint}")

    edge = capture[0]
    if not edge[3].startswith("clock ") or "rise edge" not in edge[3]:
        raise SliceError(f"{source}: path to {endpoint} has no capturing clock edge")
    at_endpoint = [time for _, time, _, text in capture if (PIN.match(text) and plain(PIN.match(text).group(1)) == endpoint)]
    named = {text: delay for delay, _, _, text in capture if text in
             ("clock uncertainty", "clock reconvergence pessimism", "library setup time")}
    if not at_endpoint or len(named) != 3:
        raise SliceError(f"{source}: path to {endpoint} lacks its clock pin, uncertainty, pessimism or setup")
    period = edge[1]
    terms["capture"] = at_endpoint[-1] - period
    terms["crpr"] = named["clock reconvergence pessimism"]
    terms["w_set"] = -named["clock uncertainty"]
    terms["setup"] = -named["library setup time"]
    terms["skew"] = terms["capture"] - terms["launch"] + terms["crpr"]
    terms["period"] = period
    terms["slack"] = float(slack.group(1))
    terms["arrival"] = arrival_time
    terms["required"] = required_time
    return {"start": startpoint, "end": endpoint, "terms": terms, "arcs": arcs,
            "clocks": (re.search(r"clocked by (\w+)", block).group(1), edge[3].split()[1])}


def check_sums(path, tolerance=TOLERANCE):
    """The terms add up to OpenSTA's own arrival, required time and slack."""
    terms, errors = path["terms"], []
    name = f"{path['start']} to {path['end']}"
    arrival = terms["launch"] + sum(terms[key] for key in ("clock_to_q", "maj3", "mux", "sv", "other", "wire"))
    required = terms["period"] + terms["capture"] + terms["crpr"] - terms["w_set"] - terms["setup"]
    cycle = sum(terms[key] for key in TERMS if key != "skew") - terms["skew"]
    for label, summed, reported in (("arrival", arrival, terms["arrival"]),
                                    ("required time", required, terms["required"]),
                                    ("cycle time", cycle, terms["period"] - terms["slack"])):
        if abs(summed - reported) > tolerance:
            errors.append(f"{name}: the terms give {label} {summed:.6f} ns, OpenSTA {reported:.6f} ns")
    return errors


def worst_path(blocks, source, through=None):
    """The path of least slack, read from every reported path group."""
    paths = [read_path(block, source) for block in blocks]
    if through:
        paths = [path for path in paths if any(re.search(through, end) for _, end, _ in path["arcs"])]
        if not paths:
            raise SliceError(f"{source}: no reported path passes {through}")
    return min(paths, key=lambda path: path["terms"]["slack"])


def latencies(text, source):
    """{copy: [clock arrival at each flip-flop]} in ns."""
    found = {"a": [], "b": [], "c": []}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"LATENCY (\S+) (-?\d+\.\d+)", line.strip())
        if not match:
            raise SliceError(f"{source}: unread latency line {line!r}")
        copy = COPY.match(plain(match.group(1)))
        if not copy:
            raise SliceError(f"{source}: {match.group(1)} is a flip-flop of no copy")
        found[copy.group(1)].append(float(match.group(2)))
    for copy, values in found.items():
        if not values:
            raise SliceError(f"{source}: no clock arrival at a flip-flop of copy {copy.upper()}")
    return found


def copy_c_lag(found):
    """Mean clock arrival at copy C's flip-flops less that at copies A and B."""
    others = found["a"] + found["b"]
    return sum(found["c"]) / len(found["c"]) - sum(others) / len(others)


def read_report(text, source="cycle-time report"):
    if "CYCLE end" not in text:
        raise SliceError(f"{source}: the report stops before its end")
    voter = worst_path(path_blocks(section(text, "voter path", source), source), source, through=r"\.data_vote\.")
    worst = worst_path(path_blocks(section(text, "worst path", source), source), source)
    found = latencies(section(text, "latency", source), source)
    errors = check_sums(voter) + check_sums(worst)
    if worst["terms"]["slack"] > voter["terms"]["slack"] + TOLERANCE:
        errors.append(f"the worst path has more slack than the voter path")
    if errors:
        raise SliceError(f"{source}: " + "; ".join(errors))
    return {"voter": voter, "worst": worst, "lag": copy_c_lag(found),
            "t_min": worst["terms"]["period"] - worst["terms"]["slack"]}


def run(variant, corner, root=ROOT):
    """OpenSTA on the routed slice that signoff extracted, at one corner; returns the report's path."""
    report = Path(root) / "build" / f"dmr_reg16-{variant}" / f"cycle_{corner}.rpt"
    environment = sta_environment(variant, corner, root, CYCLE_SV_OUTPUT=VOTER_OUTPUTS[variant][1])
    report.unlink(missing_ok=True)
    script = Path(root) / "flow" / "dmr_reg16" / "cycle_time.tcl"
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                            env=environment, capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "CYCLE end" not in result.stdout:
        raise SliceError(f"cycle time of dmr_reg16-{variant} at {corner}: openroad failed\n"
                         f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    report.write_text(result.stdout[result.stdout.index("CYCLE voter path"):])
    return report


def measure(variant, root=ROOT):
    found = {}
    for corner in CORNERS:
        report = Path(root) / "build" / f"dmr_reg16-{variant}" / f"cycle_{corner}.rpt"
        if not report.is_file():
            raise SliceError(f"{report}: missing; run python3 -m ibdual.slice cycle --variant {variant} first")
        found[corner] = read_report(report.read_text(), str(report))
    return found
