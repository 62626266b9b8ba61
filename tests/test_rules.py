# ============================================================================
# test_rules.py             rule table against the kit's rule values
# ============================================================================

import json
import os
import re
from functools import cache
from pathlib import Path

import pytest

from hvslice.rules import RULES, on_grid, rule

DECKS = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks")


def kit_file(name):
    """A file of the kit's rule decks; without the kit the calling test fails."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / DECKS / name
    assert path.is_file(), f"{path} is missing"
    return path


def json_name(name):
    """Key of a rule in the kit's technology JSON."""
    if name.startswith(("M2.", "M3.")):
        name = "Mn." + name[3:]
    elif name.startswith("V2."):
        name = "Vn." + name[3:]
    return name.replace(".digibnd", "_digibnd").replace(".", "_")


@cache
def deck_values():
    """Values the full rule deck states in its messages, by rule name."""
    text = kit_file("sg13g2_maximal.drc").read_text()
    found = re.findall(r'\.output\("([^"]+)",\s*"[^"]*=\s*([0-9.]+)"\)', text)
    return {re.sub(r"\.dig$", ".digibnd", name): float(value) for name, value in found}


@cache
def json_values():
    return json.loads(kit_file("sg13g2_tech_default.json").read_text())["drc_rules"]


# ---------------------------------------------------------------- kit values
# The JSON holds no value for a few rules (NW.c1, NW.d1 and NW.e1 inside
# DigiBnd, M2.c1 and M3.c1), so those are read from the messages of the full deck.
@pytest.mark.parametrize("name", sorted(RULES))
def test_rule_matches_kit(name):
    key = json_name(name)
    kit = json_values()[key] if key in json_values() else deck_values()[name]
    assert RULES[name] == pytest.approx(kit, abs=1e-9)


def test_json_lacks_only_known_rules():
    missing = {name for name in RULES if json_name(name) not in json_values()}
    assert missing <= {"M2.c1", "M3.c1", "NW.c1.digibnd", "NW.d1.digibnd", "NW.e1.digibnd"}


# ---------------------------------------------------------------- lookup and grid
def test_unknown_rule_raises_key_error():
    with pytest.raises(KeyError, match="nosuch"):
        rule("nosuch")


def test_grid_point_is_on_grid():
    assert on_grid(0.005)


def test_value_between_grid_points_is_off_grid():
    assert not on_grid(0.0051)
