"""The rule table holds the kit's values under the kit's names; the layer map is the kit's."""
import json
import xml.etree.ElementTree as ET

import pytest

from qs import paths, rules


def kit_rules():
    return json.loads(paths.RULE_JSON.read_text())["drc_rules"]


def kit_layers():
    out = {}
    for p in ET.parse(paths.LAYER_PROPS).getroot().iter("properties"):
        name, src = p.findtext("name"), p.findtext("source")
        if name and src and "/" in src:
            lay, dt = src.split("@")[0].split("/")
            out[name] = (int(lay), int(dt))
    return out


@pytest.mark.parametrize("name", sorted(rules.RULES))
def test_rule_value_is_the_kits(kit, name):
    assert name in kit_rules(), f"{name} is not a rule of the kit"
    assert rules.RULES[name] == pytest.approx(kit_rules()[name], abs=1e-9)


@pytest.mark.parametrize("name", sorted(rules.LAYERS))
def test_layer_is_the_kits(kit, name):
    assert kit_layers().get(name) == rules.LAYERS[name]


def test_slice_grid():
    assert rules.SLICE_H == pytest.approx(7.56)
    on_grid = lambda v: abs(v / rules.RULES["grid"] - round(v / rules.RULES["grid"])) < 1e-6
    assert on_grid(rules.TRACK) and on_grid(rules.SITE)
