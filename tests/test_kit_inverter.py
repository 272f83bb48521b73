import os
import re
from pathlib import Path

import pytest

from ibdual import char, liberty

CORNER = "fast_1p32V_m40C"
SLEW, LOAD = 1, 6
DELAY_TOLERANCE = 0.10
SKEW_TOLERANCE = 0.05


def kit_liberty():
    flow = os.environ.get("FLOW_HOME")
    assert flow, "FLOW_HOME is not set, so the kit's Liberty cannot be found"
    return Path(flow) / "platforms" / "ihp-sg13g2" / "lib" / f"sg13g2_stdcell_{CORNER}.lib"


def kit_delays(path, cell):
    text = Path(path).read_text()
    start = text.index(f"  cell ({cell}) {{")
    end = text.find("\n  cell (", start + 1)
    body = text[start:end if end >= 0 else len(text)]
    delays = []
    for kind in ("cell_rise", "cell_fall"):
        found = re.search(rf"{kind} \(\w+\) \{{.*?values \((.*?)\);", body, re.DOTALL)
        if not found:
            raise ValueError(f"{path}: {cell} has no {kind}")
        rows = re.findall(r'"([^"]*)"', found.group(1))
        delays.append(float(rows[SLEW].split(",")[LOAD]))
    return delays


def conditions(text):
    return [float(re.search(rf"^  nom_{name} : (\S+);", text, re.MULTILINE).group(1))
            for name in ("voltage", "temperature")]


def disagreements(rise, fall, kit_rise, kit_fall):
    found = [f"{edge} {ours:.4f} ns against {theirs:.4f} ns" for edge, ours, theirs in
             (("rise", rise, kit_rise), ("fall", fall, kit_fall)) if abs(ours / theirs - 1) > DELAY_TOLERANCE]
    skew = (rise / fall) / (kit_rise / kit_fall)
    if abs(skew - 1) > SKEW_TOLERANCE:
        found.append(f"rise over fall is {skew:.3f} times the kit's")
    return found


# The two inverters have the same devices (0.74/0.13 and 1.12/0.13). At 0.3 pF the load
# sets both delays and the rise is about 16% slower than the fall, so a swapped edge shows.
def test_fast_inverter_agrees_with_the_kit():
    ours = (char.ROOT / "lib" / f"ibdual_{CORNER}.lib").read_text()
    kit = kit_liberty()
    assert conditions(ours) == conditions(kit.read_text()) == [1.32, -40]
    tables = liberty.read_tables(ours, "ibdual_inv_1")[("A", None)]
    rise, fall = tables["cell_rise"][SLEW][LOAD], tables["cell_fall"][SLEW][LOAD]
    assert disagreements(rise, fall, *kit_delays(kit, "sg13g2_inv_1")) == []


KIT_RISE, KIT_FALL = 0.58, 0.5


@pytest.mark.parametrize("rise, fall", [
    (KIT_FALL, KIT_RISE),
    (2 * KIT_RISE, 2 * KIT_FALL),
    (KIT_RISE * 1.101, KIT_FALL * 1.05),
    (KIT_RISE * 0.93, KIT_FALL * 0.899),
    (KIT_RISE * 1.03, KIT_FALL / 1.021),
], ids=["swapped", "doubled", "rise_high", "fall_low", "skewed"])
def test_past_a_limit_disagrees(rise, fall):
    assert disagreements(rise, fall, KIT_RISE, KIT_FALL)


@pytest.mark.parametrize("rise, fall", [(KIT_RISE * 1.09, KIT_FALL * 1.04), (KIT_RISE * 0.91, KIT_FALL * 0.94)])
def test_within_the_limits_agrees(rise, fall):
    assert disagreements(rise, fall, KIT_RISE, KIT_FALL) == []


def test_missing_kit_liberty_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        kit_delays(tmp_path / f"sg13g2_stdcell_{CORNER}.lib", "sg13g2_inv_1")


def test_kit_cell_without_tables_fails(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text("library (kit) {\n  cell (sg13g2_inv_1) {\n    area : 5.4432;\n  }\n}\n")
    with pytest.raises(ValueError, match="no cell_rise"):
        kit_delays(path, "sg13g2_inv_1")
    with pytest.raises(ValueError):
        kit_delays(path, "sg13g2_buf_1")
