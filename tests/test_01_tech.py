"""The technology module agrees with the kit: rule values with the DRC deck's table, layers with the .lyp."""
import json
import re

from ogris import tech


def test_rules_match_kit_deck():
    table = json.loads((tech.techdir() / "klayout/tech/drc/rule_decks/sg13g2_tech_default.json").read_text())["drc_rules"]
    for key, nm in tech.RULES.items():
        kit_key = tech.KIT_KEY.get(key, key)
        assert kit_key in table, key
        scale = 1e6 if key in tech.AREA_RULES else 1e3
        assert round(table[kit_key] * scale) == nm, f"{key}: ours {nm}, kit {table[kit_key]}"


def test_layers_match_kit_lyp():
    text = (tech.techdir() / "klayout/tech/sg13g2.lyp").read_text()
    kit = dict(re.findall(r"<name>([\w.]+)</name>\s*<source>(\d+/\d+)", text))
    for name, (ln, dt) in tech.LAYERS.items():
        assert kit.get(name) == f"{ln}/{dt}", name


def test_row_is_twelve_tracks_of_sites():
    assert tech.ROW_H == 12 * tech.M1_PITCH
    assert tech.ROW_H % 5 == 0 and tech.SITE_W == 480
