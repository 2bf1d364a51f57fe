"""The technology module agrees with the kit: rule values with the DRC deck's table, layers with the .lyp."""
import json
import re

import pytest

from ogris import tech


def _kit_table():
    return json.loads((tech.techdir() / "klayout/tech/drc/rule_decks/sg13g2_tech_default.json").read_text())["drc_rules"]


def test_rules_match_kit_deck():
    assert tech.RULES
    assert tech.kit_rule_problems(_kit_table()) == []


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
