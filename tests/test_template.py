# ============================================================================
# test_template.py          template loader and its rule checks
# ============================================================================

import re
from pathlib import Path

import pytest

from hvslice.template import (DEFAULT_PATH, TemplateError, broken_rules, equal_checks, load,
                              rule_checks)

CASES = Path(__file__).resolve().parent / "cases"


def edited(tmp_path, key, value):
    """Copy of the committed template with one value replaced."""
    text = DEFAULT_PATH.read_text()
    section, name = key.split(".")
    start = text.index(f"[{section}]")
    match = re.compile(rf"^{name}\s*=\s*(\S+)", re.M).search(text, start)
    path = tmp_path / "slice.toml"
    path.write_text(text[:match.start(1)] + value + text[match.end(1):])
    return path


def refusal(path):
    with pytest.raises(TemplateError) as caught:
        load(path)
    return str(caught.value)


# ---------------------------------------------------------------- default template
def test_default_template_height():
    assert load().height == pytest.approx(5.46)


def test_default_template_metal1_tracks():
    tracks = load().metal1_tracks()
    assert tracks == pytest.approx([0.84 + 0.42 * k for k in range(10)])
    assert (tracks[0], tracks[-1]) == (0.84, 4.62)


def test_default_template_tap_contacts():
    assert load().tap_contacts(1.44) == pytest.approx([0.24, 0.72, 1.20])


def test_default_template_pin_span():
    assert load().pin_span() == pytest.approx((0.36, 5.10))


# ---------------------------------------------------------------- unreadable files
def test_missing_file_is_refused(tmp_path):
    missing = tmp_path / "absent.toml"
    assert "absent.toml" in refusal(missing)


def test_garbled_toml_is_refused():
    assert "garbled TOML" in refusal(CASES / "template_garbled.toml")


def test_missing_key_is_named():
    message = refusal(CASES / "template_missing_key.toml")
    assert "rails.width" in message and "missing" in message


def test_string_for_number_is_refused(tmp_path):
    message = refusal(edited(tmp_path, "rails.width", '"0.44"'))
    assert "rails.width" in message and "float" in message


def test_off_grid_value_is_refused(tmp_path):
    message = refusal(edited(tmp_path, "nmos.gate_bottom", "0.583"))
    assert "nmos.gate_bottom" in message and "grid" in message


def test_unknown_key_is_refused(tmp_path):
    path = tmp_path / "slice.toml"
    path.write_text(DEFAULT_PATH.read_text().replace("[rails]\n", "[rails]\ncolour = 1\n"))
    assert "rails.colour" in refusal(path)


def test_unknown_section_is_refused(tmp_path):
    path = tmp_path / "slice.toml"
    path.write_text(DEFAULT_PATH.read_text() + "\n[metal3]\nwidth = 0.20\n")
    assert "metal3" in refusal(path)


# ---------------------------------------------------------------- rule limits
def broken(path):
    """(key, rule) of every break in a refused template, with its message line."""
    with pytest.raises(TemplateError) as caught:
        load(path)
    lines = str(caught.value).splitlines()[1:]
    return caught.value.breaks, lines


def every_check():
    template = load()
    checks = {(key, what) for key, what, _, _ in equal_checks(template)}
    return checks | {(key, need.rule) for key, need, _ in rule_checks(template)}


# Each case moves one value a grid step past the limit of the check it names
# (an index by one), so that check must be among the breaks.  Several checks
# are implied by others (Cnt.e between the bands by NW.d1 and NW.c1, Gat.d at
# the tap by pSD.j1), so their cases break those too.
JUST_PAST = [
    ("metal1.first_track",  "1",     "metal1.first_track",  "M1.b"),
    ("metal1.last_track",   "12",    "metal1.last_track",   "M1.b"),
    ("site.tracks",         "12",    "site.tracks",         "a track below the rail"),
    ("metal1.width",        "0.155", "metal1.width",        "M1.a"),
    ("metal2.width",        "0.195", "metal2.width",        "M2.a"),
    ("metal2.width",        "0.275", "metal2.pitch",        "M2.b"),
    ("metal2.pin_inset",    "0.35",  "metal2.pin_inset",    "M2.b"),
    ("metal2.q_track",      "-1",    "metal2.q_track",      "non-negative index"),
    ("metal2.clk_track",    "0",     "metal2.clk_track",    "a track right of D"),
    ("nmos.gate_bottom",    "0.575", "nmos.gate_bottom",    "pSD.j1"),
    ("nmos.gate_bottom",    "0.395", "nmos.gate_bottom",    "Gat.d"),
    ("nmos.gate_top",       "0.725", "nmos.gate_top",       "Act.a"),
    ("nwell.bottom",        "1.665", "nwell.bottom",        "NW.d1.digibnd"),
    ("nwell.bottom",        "1.855", "pmos.gate_bottom",    "NW.c1.digibnd"),
    ("pmos.gate_bottom",    "1.975", "pmos.gate_bottom",    "NW.c1.digibnd"),
    ("pmos.gate_bottom",    "1.795", "pmos.gate_bottom",    "Cnt.e"),
    ("pmos.gate_top",       "2.305", "pmos.gate_top",       "Act.a"),
    ("pmos.gate_top",       "5.065", "pmos.gate_top",       "Gat.d"),
    ("psd.pmos_gate_grow",  "0.395", "psd.pmos_gate_grow",  "pSD.i1"),
    ("pmos.gate_bottom",    "2.155", "psd.pmos_gate_grow",  "pSD.j1"),
    ("psd.pmos_gate_grow",  "1.675", "psd.pmos_gate_grow",  "pSD.b"),
    ("psd.pmos_gate_grow",  "0.405", "psd.pmos_gate_grow",  "pSD.d1"),
    ("psd.tap_grow",        "0.025", "psd.tap_grow",        "pSD.c1"),
    ("psd.side_overhang",   "0.025", "psd.side_overhang",   "pSD.c1"),
    ("psd.side_overhang",   "0.105", "psd.side_overhang",   "pSD.k"),
    ("nwell.top_over_vdd",  "0.385", "nwell.top_over_vdd",  "NW.e1.digibnd"),
    ("nwell.side_overhang", "0.235", "nwell.side_overhang", "NW.e1.digibnd"),
    ("nwell.bottom",        "0.385", "nwell.bottom",        "NW.f1.digibnd"),
    ("nwell.bottom",        "5.235", "nwell.bottom",        "NW.a"),
    ("thickgateox.grow",    "0.415", "thickgateox.grow",    "TGO.a"),
    ("digibnd.grow",        "0.415", "digibnd.grow",        "DigiBnd around the whole slice"),
    ("taps.activ_height",   "0.255", "taps.activ_height",   "Cnt.c.digibnd"),
    ("taps.activ_height",   "0.25",  "taps.activ_height",   "Act.d"),
    ("metal2.pitch",        "0.485", "metal2.pitch",        "site width"),
    ("metal2.offset",       "0.245", "metal2.offset",       "half site width"),
    ("taps.contact_pitch",  "0.485", "taps.contact_pitch",  "site width"),
    ("taps.contact_offset", "0.25",  "taps.contact_offset", "half site width"),
]

# The same checks at their limits, where the committed template does not sit
# there already.  A value at the limit of an implied check breaks the check
# that implies it, so only the named check must hold.
AT_LIMIT = [
    ("metal2.width",        "0.27",  "metal2.pitch",        "M2.b"),
    ("metal2.pin_inset",    "0.355", "metal2.pin_inset",    "M2.b"),
    ("nmos.gate_bottom",    "0.40",  "nmos.gate_bottom",    "Gat.d"),
    ("nmos.gate_top",       "0.73",  "nmos.gate_top",       "Act.a"),
    ("nwell.bottom",        "1.85",  "pmos.gate_bottom",    "NW.c1.digibnd"),
    ("pmos.gate_bottom",    "1.98",  "pmos.gate_bottom",    "NW.c1.digibnd"),
    ("pmos.gate_bottom",    "1.80",  "pmos.gate_bottom",    "Cnt.e"),
    ("pmos.gate_top",       "2.31",  "pmos.gate_top",       "Act.a"),
    ("pmos.gate_top",       "5.06",  "pmos.gate_top",       "Gat.d"),
    ("psd.pmos_gate_grow",  "1.67",  "psd.pmos_gate_grow",  "pSD.b"),
    ("psd.side_overhang",   "0.03",  "psd.side_overhang",   "pSD.c1"),
    ("nwell.bottom",        "0.39",  "nwell.bottom",        "NW.f1.digibnd"),
    ("nwell.bottom",        "5.23",  "nwell.bottom",        "NW.a"),
    ("taps.activ_height",   "0.26",  "taps.activ_height",   "Cnt.c.digibnd"),
    ("taps.activ_height",   "0.255", "taps.activ_height",   "Act.d"),
]


def test_every_check_has_a_case_just_past():
    assert every_check() == {(key, name) for _, _, key, name in JUST_PAST}


def test_limit_cases_name_real_checks():
    assert {(key, name) for _, _, key, name in AT_LIMIT} <= every_check()


@pytest.mark.parametrize("edit, value, key, name", JUST_PAST)
def test_value_past_limit_is_refused(tmp_path, edit, value, key, name):
    breaks, lines = broken(edited(tmp_path, edit, value))
    assert (key, name) in breaks
    assert any(key in line and name in line for line in lines)


@pytest.mark.parametrize("edit, value, key, name", AT_LIMIT)
def test_value_at_limit_keeps_its_check(tmp_path, edit, value, key, name):
    path = edited(tmp_path, edit, value)
    try:
        assert load(path)[edit] == pytest.approx(float(value))
    except TemplateError as error:
        assert error.breaks and (key, name) not in error.breaks


def test_every_break_is_listed(tmp_path):
    path = edited(tmp_path, "metal1.width", "0.155")
    path.write_text(path.read_text().replace("pin_inset   = 0.36", "pin_inset   = 0.35"))
    breaks, lines = broken(path)
    assert breaks == [("metal1.width", "M1.a"), ("metal2.pin_inset", "M2.b")]
    assert len(lines) == 2


def test_committed_template_breaks_nothing():
    assert not list(broken_rules(load()))
