import re
import shutil

import pytest

from ibdual import rules
from ibdual.rules import RulesError


def table_with(tmp_path, old, new):
    text = rules.TABLE.read_text()
    assert re.search(old, text, re.MULTILINE), old
    path = tmp_path / "sg13g2.toml"
    path.write_text(re.sub(old, new, text, count=1, flags=re.MULTILINE))
    return path


def test_table_loads():
    table = rules.load()
    assert table.row_height == 5.04
    assert table.nm("site_width") == 480
    assert table.Act_b == 0.21
    assert table.redundant_node_space == 2.0


def test_kit_row_at_the_deck_value_passes(tmp_path):
    assert rules.load(table_with(tmp_path, r"^Act_b = .*$", "Act_b = 0.210")).Act_b == 0.21


def test_kit_row_one_grid_step_below_the_deck_fails(tmp_path):
    with pytest.raises(RulesError, match="below the deck"):
        rules.load(table_with(tmp_path, r"^Act_b = .*$", "Act_b = 0.205"))


def test_template_row_one_grid_step_below_its_kit_rules_fails(tmp_path):
    path = table_with(tmp_path, r"(\[template.vss_tap_to_nmos\]\nvalue = )0.36", r"\g<1>0.355")
    with pytest.raises(RulesError, match="pSD_c"):
        rules.load(path)


def test_template_row_at_its_kit_rules_passes(tmp_path):
    path = table_with(tmp_path, r"(\[template.nmos_to_mid_ptap\]\nvalue = )0.44", r"\g<1>0.440")
    assert rules.load(path).nmos_to_mid_ptap == 0.44


def test_off_grid_value_fails(tmp_path):
    with pytest.raises(RulesError, match="off the"):
        rules.load(table_with(tmp_path, r"^Act_b = .*$", "Act_b = 0.2125"))


def test_off_grid_template_value_fails(tmp_path):
    with pytest.raises(RulesError, match="off the"):
        rules.load(table_with(tmp_path, r"(\[template.nwell_edge\]\nvalue = )2.28", r"\g<1>2.282"))


def test_area_row_off_the_length_grid_loads():
    assert rules.load().Mn_d == 0.144


def test_area_row_below_the_deck_fails(tmp_path):
    with pytest.raises(RulesError, match="below the deck"):
        rules.load(table_with(tmp_path, r"^Mn_d = .*$", "Mn_d = 0.143"))


def test_exact_kit_size_above_the_deck_fails(tmp_path):
    with pytest.raises(RulesError, match="fixes"):
        rules.load(table_with(tmp_path, r"^Cnt_a = .*$", "Cnt_a = 0.17"))


def test_unknown_kit_key_fails(tmp_path):
    with pytest.raises(RulesError, match="unknown key"):
        rules.load(table_with(tmp_path, r"^Act_b = .*$", "Act_b = 0.21\nAct_z = 0.3"))


def test_unknown_template_row_fails(tmp_path):
    path = table_with(tmp_path, r"^\[template.pin_width\]", "[template.pin_length]\nvalue = 1.0\nreason = \"x\"\n\n[template.pin_width]")
    with pytest.raises(RulesError, match="unknown key"):
        rules.load(path)


def test_missing_template_row_fails(tmp_path):
    path = table_with(tmp_path, r"^\[template.pin_width\]\n(.*\n){3}", "")
    with pytest.raises(RulesError, match="no row pin_width"):
        rules.load(path)


def test_template_row_without_reason_fails(tmp_path):
    path = table_with(tmp_path, r'(\[template.site_width\]\nvalue = 0.48\n)reason = .*\n', r"\g<1>")
    with pytest.raises(RulesError, match="no reason"):
        rules.load(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(RulesError, match="rule table is missing"):
        rules.load(tmp_path / "none.toml")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "sg13g2.toml"
    path.write_text(rules.TABLE.read_text() + "\nAct_b = = 0.21\n")
    with pytest.raises(RulesError):
        rules.load(path)


def test_missing_deck_file_fails(tmp_path):
    with pytest.raises(RulesError, match="deck values are missing"):
        rules.load(deck=tmp_path / "sg13g2_tech_default.json")


def test_garbled_deck_file_fails(tmp_path):
    deck = tmp_path / "sg13g2_tech_default.json"
    deck.write_text('{"drc_rules": ')
    with pytest.raises(RulesError, match="cannot read"):
        rules.load(deck=deck)


def test_kit_named_nokit_fails(tmp_path):
    with pytest.raises(RulesError, match="nokit is not installed"):
        rules.load(table_with(tmp_path, r'^kit = "ihp-sg13g2"', 'kit = "nokit"'))


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RulesError, match="PDK_ROOT"):
        rules.load()


def test_deck_of_a_copied_kit_is_read(tmp_path):
    deck = rules.deck_path("ihp-sg13g2")
    copy = tmp_path / "sg13g2_tech_default.json"
    shutil.copy(deck, copy)
    assert rules.load(deck=copy).Act_b == 0.21
