"""The technology module agrees with the kit: rule values with the DRC deck's table, layers with the .lyp."""
import json
import re

import pytest

from ogris import tech


def _kit_table():
    return tech.kit_rules()


def test_rules_match_kit_deck():
    assert tech.RULES
    assert tech.kit_rule_problems(_kit_table()) == []


def _table_file(tmp_path, text):
    """A rule table file holding text."""
    out = tmp_path / "sg13g2_tech_default.json"
    out.write_text(text)
    return out


def test_a_rule_table_without_its_file_section_or_value_fails(tmp_path):
    """The kit's table missing, its "drc_rules" section missing, or one rule missing from it: a
    failure with one line naming the file, the section or the rule (never a pass)."""
    with pytest.raises(FileNotFoundError, match="no kit rule table .*missing.json"):
        tech.kit_rules(tmp_path / "missing.json")

    data = json.loads((tech.techdir() / "klayout/tech/drc/rule_decks/sg13g2_tech_default.json").read_text())
    del data["drc_rules"]
    with pytest.raises(ValueError, match='has no "drc_rules" section'):
        tech.kit_rules(_table_file(tmp_path, json.dumps(data)))
    table = dict(_kit_table())
    del table["Mn_b"]
    assert tech.kit_rule_problems(table) == ["M2_b: ours 210, kit None: Mn_b is no number in the kit's table"]


@pytest.mark.parametrize("text", ["", '{"drc_rules": {"M1_a": 0.16,', "drc_rules = 0.16\n"])
def test_a_garbled_rule_table_fails(tmp_path, text):
    """An empty, truncated or non-JSON table file raises one line naming it; a rule value that is
    not a number (text, null, NaN) is one problem naming the rule."""
    with pytest.raises(ValueError, match="kit rule table .* is no JSON"):
        tech.kit_rules(_table_file(tmp_path, text))
    for bad in ("0.18", None, float("nan"), True):
        problems = tech.kit_rule_problems({**_kit_table(), "M1_b": bad})
        assert problems == [f"M1_b: ours 180, kit {bad!r}: M1_b is no number in the kit's table"], problems


@pytest.mark.parametrize("key", ["M1_b", "Gat_b", "M2_a", "M1_d"])
@pytest.mark.parametrize("step", [1, -1])
def test_a_rule_one_nm_off_fails(monkeypatch, key, step):
    """A rule value 1 nm (1 nm^2 for an area rule) off the kit's is one problem naming it."""
    table = _kit_table()
    monkeypatch.setitem(tech.RULES, key, tech.RULES[key] + step)
    problems = tech.kit_rule_problems(table)
    assert len(problems) == 1 and problems[0].startswith(f"{key}: ours {tech.RULES[key]}"), problems


def test_layers_match_kit_lyp():
    text = (tech.techdir() / "klayout/tech/sg13g2.lyp").read_text()
    kit = dict(re.findall(r"<name>([\w.]+)</name>\s*<source>(\d+/\d+)", text))
    assert tech.LAYERS and kit
    for name, (ln, dt) in tech.LAYERS.items():
        assert kit.get(name) == f"{ln}/{dt}", name


def test_row_is_twelve_tracks_of_sites():
    assert tech.ROW_H == 12 * tech.M1_PITCH
    assert tech.ROW_H % 5 == 0 and tech.SITE_W == 480
