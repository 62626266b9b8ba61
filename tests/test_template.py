# ============================================================================
# test_template.py          template loader and its rule checks
# ============================================================================

import re
from pathlib import Path

import pytest

from hvslice.template import DEFAULT_PATH, TemplateError, load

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
# Each failing value lies one step past the rule it names.  Lowering
# pmos.gate_bottom breaks pSD.j1 of its implant band first, NW.c1 only 0.18 um
# further down.
JUST_PAST = [
    ("metal1.first_track",  "1",     ["metal1.first_track", "M1.b"]),
    ("metal1.last_track",   "12",    ["metal1.last_track", "M1.b"]),
    ("nmos.gate_bottom",    "0.575", ["nmos.gate_bottom", "pSD.j1"]),
    ("nwell.bottom",        "1.665", ["nwell.bottom", "NW.d1"]),
    ("nwell.bottom",        "1.855", ["pmos.gate_bottom", "NW.c1"]),
    ("pmos.gate_bottom",    "2.155", ["psd.pmos_gate_grow", "pSD.j1"]),
    ("pmos.gate_bottom",    "1.975", ["pmos.gate_bottom", "NW.c1"]),
    ("psd.pmos_gate_grow",  "0.395", ["psd.pmos_gate_grow", "pSD.i1"]),
    ("psd.side_overhang",   "0.105", ["psd.side_overhang", "pSD.k"]),
    ("metal2.pin_inset",    "0.35",  ["metal2.pin_inset", "M2.b"]),
    ("nwell.top_over_vdd",  "0.385", ["nwell.top_over_vdd", "NW.e1"]),
    ("thickgateox.grow",    "0.415", ["thickgateox.grow", "TGO.a"]),
    ("taps.contact_offset", "0.25",  ["taps.contact_offset", "half site width"]),
]

AT_LIMIT = [
    ("nmos.gate_bottom",    "0.58"),
    ("nwell.bottom",        "1.67"),
    ("nwell.bottom",        "1.85"),
    ("pmos.gate_bottom",    "2.16"),
    ("psd.pmos_gate_grow",  "0.40"),
    ("psd.side_overhang",   "0.11"),
    ("metal2.pin_inset",    "0.355"),
    ("nwell.top_over_vdd",  "0.39"),
    ("thickgateox.grow",    "0.42"),
]


@pytest.mark.parametrize("key, value, words", JUST_PAST)
def test_value_past_limit_is_refused(tmp_path, key, value, words):
    message = refusal(edited(tmp_path, key, value))
    for word in words:
        assert word in message


@pytest.mark.parametrize("key, value", AT_LIMIT)
def test_value_at_limit_loads(tmp_path, key, value):
    assert load(edited(tmp_path, key, value))[key] == pytest.approx(float(value))
