import argparse
import math
import os
import re
import sys
from pathlib import Path

# the decks' measures; other "name = value" lines of ngspice are not read
FIGURE = re.compile(r"^\s*((?:high|low|rise|fall)_\w+)\s*=\s*(\S+)")

# sv_set cases: input hit, agreed state, load
SET_CASES = [f"{pin}{state}{load}" for pin in "ab" for state in "01" for load in ("min", "max")]
HOLD_STATES = ["0", "1"]
MAJ3_CASES = [f"{pin}{side}" for pin in "abc" for side in ("10", "01")]
SV_CASES = ["a", "b"]


class BenchError(Exception):
    pass


def read_figures(text):
    """The measures of an ngspice log by name; a name printed twice or a value that is no number fails."""
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if not found:
            continue
        name, value = found.groups()
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value}: not a number") from None
        if not math.isfinite(number):
            raise BenchError(f"{name} = {value}: not a finite number")
        if name in figures:
            raise BenchError(f"{name} is printed twice")
        figures[name] = number
    return figures


def need(figures, name):
    if name not in figures:
        raise BenchError(f"the run printed no {name}")
    return figures[name]


def deviation_mv(figures, case, level):
    """Largest distance of an output from its level, in mV, from the run's high_ and low_ measures."""
    high, low = need(figures, f"high_{case}"), need(figures, f"low_{case}")
    if high < low:
        raise BenchError(f"high_{case} = {high} lies below low_{case} = {low}")
    return 1000 * max(high - level, level - low)


def sv_set(figures, vdd):
    cases = {case: deviation_mv(figures, case, vdd * int(case[1])) for case in SET_CASES}
    worst = max(cases, key=cases.get)
    return {"out_dev_mv": cases[worst], "held_dev_mv": deviation_mv(figures, "held", 0.0),
            **{f"dev_{case}_mv": value for case, value in cases.items()}}


def sv_hold(figures, vdd):
    end = {state: deviation_mv(figures, f"end{state}", vdd * int(state)) for state in HOLD_STATES}
    peak = {state: deviation_mv(figures, f"peak{state}", vdd * int(state)) for state in HOLD_STATES}
    return {"out_dev_mv": max(end.values()), "peak_dev_mv": max(peak.values())}


def worst_delay(figures, prefix, cases):
    delays = [need(figures, f"{edge}_{prefix}_{case}") for case in cases for edge in ("rise", "fall")]
    if min(delays) <= 0:
        raise BenchError(f"a delay of {prefix} is not positive")
    return max(delays)


def voter_speed(figures):
    result = {"maj3_ps": worst_delay(figures, "m", MAJ3_CASES), "kit_maj3_ps": worst_delay(figures, "k", MAJ3_CASES),
              "sv_ps": worst_delay(figures, "s", SV_CASES), "kit_sv_ps": worst_delay(figures, "t", SV_CASES)}
    result = {name: value * 1e12 for name, value in result.items()}
    result["maj3_ratio"] = result["maj3_ps"] / result["kit_maj3_ps"]
    result["sv_ratio"] = result["sv_ps"] / result["kit_sv_ps"]
    return result


BENCHES = {"sv_set": sv_set, "sv_hold": sv_hold, "voter_speed": lambda figures, vdd: voter_speed(figures)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ibdual.seu")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--log", help="the run's log (default: run.log in $SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    try:
        if options.log:
            log = Path(options.log)
        elif os.environ.get("SIGNOFF_DIR"):
            log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        else:
            raise BenchError("SIGNOFF_DIR is not set and no --log is given")
        if not log.is_file():
            raise BenchError(f"{log}: the run's log is missing")
        vdd = os.environ.get("SIGNOFF_VDD")
        if vdd is None:
            raise BenchError("SIGNOFF_VDD is not set")
        results = BENCHES[options.bench](read_figures(log.read_text(errors="replace")), float(vdd))
    except (BenchError, ValueError) as error:
        print(f"ibdual.seu {options.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
