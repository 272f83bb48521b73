import argparse
import sys
from pathlib import Path

from ibdual.rules import ROOT
from ibdual.slice import CORNERS, FIXED_BIT, IBDUAL_LIB, VARIANTS, SliceError, load, variant_name
from ibdual.slice import cycle
from ibdual.slice.cells import check_voter_cells, rtl_states
from ibdual.slice.compare import commit, compare, measure, render, write
from ibdual.slice.flow import check
from ibdual.slice.paths import run_voter_path, voter_path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ibdual.slice")
    commands = parser.add_subparsers(dest="command", required=True)
    checking = commands.add_parser("check")
    checking.add_argument("--variant", required=True)
    checking.add_argument("--synthesised", required=True)
    checking.add_argument("--def", dest="def_path", required=True)
    checking.add_argument("--lef", nargs="*", default=[])
    checking.add_argument("--copies", required=True)
    path = commands.add_parser("path")
    path.add_argument("--variant", required=True)
    timing = commands.add_parser("cycle")
    timing.add_argument("--variant", required=True)
    commands.add_parser("cells")
    comparing = commands.add_parser("compare")
    comparing.add_argument("--write", metavar="RST")
    options = parser.parse_args(argv)

    try:
        if options.command == "check":
            errors = check(options.variant, options.synthesised, options.def_path, options.lef, options.copies)
            for error in errors:
                print(f"dmr_reg16-{options.variant}: {error}", file=sys.stderr)
            if errors:
                return 1
            print(f"dmr_reg16-{options.variant}: voters kept as mapped, no tap cell, every cell in its copy's band")
        elif options.command == "path":
            report = run_voter_path(variant_name(options.variant))
            delays = voter_path(report.read_text(), options.variant, source=str(report))
            print(f"dmr_reg16-{options.variant}: bit {FIXED_BIT}, MAJ3 {delays['maj3']:.4f} ns, "
                  f"self-voter {delays['sv']:.4f} ns, slack {delays['slack']:.4f} ns")
        elif options.command == "cycle":
            for corner in CORNERS:
                report = cycle.run(variant_name(options.variant), corner)
                found = cycle.read_report(report.read_text(), str(report))
                voter, worst = found["voter"], found["worst"]
                print(f"dmr_reg16-{options.variant} {corner}: voter path {voter['start']} to {voter['end']}, "
                      f"{voter['terms']['period'] - voter['terms']['slack']:.4f} ns; T_min {found['t_min']:.4f} ns "
                      f"from {worst['start']} to {worst['end']}; copy C lag {found['lag']:.4f} ns")
        elif options.command == "cells":
            root = Path(ROOT)
            states = rtl_states(root / "rtl" / "dmr_reg16.v")
            mapping = load(root / "rtl" / "dmr_voters_ibdual.v", "mapping")
            errors = []
            for corner in CORNERS:
                library = load(root / IBDUAL_LIB.format(corner=corner), "Liberty")
                errors += [f"{corner}: {error}" for error in check_voter_cells(states, mapping, library)]
            for error in errors:
                print(f"ibdual.slice: {error}", file=sys.stderr)
            if errors:
                return 1
            print("dmr_reg16-ibdual: ibdual_maj3_1 and ibdual_sv_1 take every state that the RTL's "
                  "dmr_maj3 and dmr_selfvoter allow, and no other, at every corner")
        else:
            generated = render(compare({variant: measure(variant) for variant in VARIANTS}), commit())
            print(generated)
            if options.write:
                write(options.write, generated)
    except SliceError as error:
        print(f"ibdual.slice: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
