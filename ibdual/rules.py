import json
import math
import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "rules" / "sg13g2.toml"
DECK = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

TEMPLATE_ROWS = {
    "row_height", "site_width", "rail_width", "rail_tap_width", "tap_contact_pitch",
    "side_strip_width", "side_strip_psd", "mid_strip_width", "vss_tap_to_nmos",
    "nmos_to_mid_ptap", "mid_ptap_to_nwell", "nwell_to_mid_ntap", "mid_ntap_to_pmos",
    "pmos_to_vdd_tap", "nwell_edge", "nwell_past_vdd", "psd_past_rail_tap", "pin_width",
    "redundant_node_space",
}

# sizes that the kit fixes, not bounds
EXACT = {"Cnt_a", "V1_a"}

# areas in um2, which the length grid does not hold
AREAS = {"M1_d", "Mn_d"}


class RulesError(Exception):
    pass


class Rules:
    """Rule table values in um, by kit deck key or template row name."""

    def __init__(self, values, grid):
        self._values = dict(values)
        self.grid = grid

    def __getattr__(self, name):
        try:
            return self._values[name]
        except KeyError:
            raise AttributeError(name) from None

    def __getitem__(self, name):
        return self._values[name]

    def __contains__(self, name):
        return name in self._values

    def names(self):
        return sorted(self._values)

    def nm(self, name):
        return round(self._values[name] * 1000)


def deck_path(kit, pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RulesError("PDK_ROOT is not set, so the kit's rule deck values cannot be read")
    return Path(pdk_root) / kit / DECK


def read_deck(path):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: the kit's rule deck values are missing")
    try:
        data = json.loads(path.read_text())
        return data["drc_rules"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RulesError(f"{path}: cannot read drc_rules ({error})") from None


def on_grid(value, grid):
    steps = value / grid
    return math.isclose(steps, round(steps), abs_tol=1e-6)


def load(table=TABLE, pdk_root=None, deck=None):
    table = Path(table)
    if not table.is_file():
        raise RulesError(f"{table}: the rule table is missing")
    try:
        data = tomllib.loads(table.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RulesError(f"{table}: {error}") from None

    unknown = set(data) - {"kit", "kit_rules", "template"}
    if unknown:
        raise RulesError(f"{table}: unknown section or key {sorted(unknown)[0]}")
    kit = data.get("kit")
    if not isinstance(kit, str):
        raise RulesError(f"{table}: no kit named")
    kit_rows = data.get("kit_rules")
    template_rows = data.get("template")
    if not isinstance(kit_rows, dict) or not isinstance(template_rows, dict):
        raise RulesError(f"{table}: needs [kit_rules] and [template]")

    if deck:
        deck_file = Path(deck)
    else:
        deck_file = deck_path(kit, pdk_root)
        kit_folder = deck_file.parents[len(Path(DECK).parts) - 1]
        if not kit_folder.is_dir():
            raise RulesError(f"{kit_folder}: the kit {kit} is not installed")
    deck_values = read_deck(deck_file)
    grid = deck_values.get("grid")
    if not isinstance(grid, (int, float)):
        raise RulesError(f"{deck_file}: no grid value")

    values = {}
    for key, value in kit_rows.items():
        where = f"{table}: [kit_rules] {key}"
        if key not in deck_values:
            raise RulesError(f"{where}: unknown key, not in the kit's deck")
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise RulesError(f"{where}: not a number")
        if key not in AREAS and not on_grid(value, grid):
            raise RulesError(f"{where} = {value}: off the {grid} um grid")
        limit = deck_values[key]
        if key in EXACT and not math.isclose(value, limit):
            raise RulesError(f"{where} = {value}: the deck fixes it at {limit}")
        if value < limit - 1e-9:
            raise RulesError(f"{where} = {value}: below the deck's {limit}")
        values[key] = float(value)

    for key, row in template_rows.items():
        where = f"{table}: [template.{key}]"
        if key not in TEMPLATE_ROWS:
            raise RulesError(f"{where}: unknown key")
        if not isinstance(row, dict) or set(row) - {"value", "reason", "at_least"}:
            raise RulesError(f"{where}: a row holds value, reason and at_least only")
        value = row.get("value")
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise RulesError(f"{where}: not a number")
        if not row.get("reason"):
            raise RulesError(f"{where}: no reason")
        if not on_grid(value, grid):
            raise RulesError(f"{where} = {value}: off the {grid} um grid")
        parts = row.get("at_least", [])
        for part in parts:
            if part not in deck_values:
                raise RulesError(f"{where}: at_least names {part}, not in the kit's deck")
        limit = sum(deck_values[part] for part in parts)
        if value < limit - 1e-9:
            raise RulesError(f"{where} = {value}: below {' + '.join(parts)} = {limit:.3f}")
        values[key] = float(value)

    missing = TEMPLATE_ROWS - set(template_rows)
    if missing:
        raise RulesError(f"{table}: no row {sorted(missing)[0]}")
    return Rules(values, grid)


if __name__ == "__main__":
    rules = load()
    for name in rules.names():
        print(f"{name} = {rules[name]}")
