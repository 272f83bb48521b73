import os
import re
from collections import Counter
from pathlib import Path

from ibdual.block import INSTANCE, KEYWORDS, BlockError, parse_def, read
from ibdual.rules import ROOT

VARIANTS = ("kit", "ibdual")
BITS = 16
FIXED_BIT = 5
CORNERS = ("slow_1p08V_125C", "typ_1p20V_25C", "fast_1p32V_m40C")
SLOW = "slow_1p08V_125C"
KIT_LIB = "$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_{corner}.lib"
IBDUAL_LIB = "lib/ibdual_{corner}.lib"
KIT_LEF = "$FLOW_HOME/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef"

VOTER = re.compile(r"^(clock_vote|reset_vote|slice\[\d+\]\.(data_vote|vote_a|vote_b))\.")
FILL = re.compile(r"^(sg13g2|ibdual)_fill_\d+$")
TAP = "ibdual_tap_1"

# voters of the RTL: two MAJ3 a bit, a self-voter a bit, and those of copy C's clock and reset
MAJ3_VOTERS = 2 * BITS
SELF_VOTERS = BITS + 2
VOTER_MASTERS = {
    "kit": Counter({"sg13g2_o21ai_1": MAJ3_VOTERS + SELF_VOTERS, "sg13g2_nand2_1": 2 * (MAJ3_VOTERS + SELF_VOTERS)}),
    "ibdual": Counter({"ibdual_maj3_1": MAJ3_VOTERS, "ibdual_sv_1": SELF_VOTERS}),
}
# the output pin of each voter on the fixed bit's path
VOTER_OUTPUTS = {"kit": ("out/Y", "out/Y"), "ibdual": ("vote/Z", "vote/Z")}


class SliceError(Exception):
    pass


def variant_name(name):
    if name not in VARIANTS:
        raise SliceError(f"unknown variant {name!r}; it must be kit or ibdual")
    return name


def expand(path, root=ROOT):
    text = str(path).replace("$FLOW_HOME", os.environ.get("FLOW_HOME", "$FLOW_HOME"))
    if "$FLOW_HOME" in text:
        raise SliceError("FLOW_HOME is not set")
    return Path(root) / text


def plain(name):
    return name.strip().lstrip("\\").replace("\\", "")


def load(path, what):
    try:
        return read(path, what)
    except BlockError as error:
        raise SliceError(str(error)) from None


# instances

def netlist_instances(text, source):
    if not re.search(r"^\s*module\s", text, re.M) or not re.search(r"^\s*endmodule\b", text, re.M):
        raise SliceError(f"{source}: not a Verilog netlist")
    return {plain(name): master for master, name in INSTANCE.findall(text) if master not in KEYWORDS}


def def_instances(def_text, source):
    try:
        _, _, components = parse_def(def_text)
    except BlockError as error:
        raise SliceError(f"{source}: {error}") from None
    return {plain(component["name"]): component for component in components}
