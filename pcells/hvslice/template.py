# ============================================================================
# template.py               slice template loader and rule check
# ============================================================================

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .rules import on_grid, rule

DEFAULT_PATH = Path(__file__).resolve().parents[2] / "template" / "slice.toml"

SCHEMA = {
    "site":        {"name": str, "width": float, "tracks": int, "track_pitch": float,
                    "class": str, "symmetry": str},
    "rails":       {"width": float},
    "metal1":      {"width": float, "first_track": int, "last_track": int},
    "metal2":      {"offset": float, "pitch": float, "width": float, "pin_inset": float,
                    "d_track": int, "clk_track": int, "q_track": int},
    "nmos":        {"gate_bottom": float, "gate_top": float},
    "pmos":        {"gate_bottom": float, "gate_top": float},
    "nwell":       {"bottom": float, "top_over_vdd": float, "side_overhang": float},
    "psd":         {"pmos_gate_grow": float, "tap_grow": float, "side_overhang": float},
    "thickgateox": {"grow": float},
    "digibnd":     {"grow": float},
    "taps":        {"activ_height": float, "contact_offset": float, "contact_pitch": float},
}


class TemplateError(ValueError):
    """A template that is missing, garbled or breaks a rule."""

    def __init__(self, message, breaks=()):
        super().__init__(message)
        self.breaks = list(breaks)


@dataclass(frozen=True)
class Template:
    values: dict

    def __getitem__(self, key):
        section, name = key.split(".")
        return self.values[section][name]

    # ---------------------------------------------------------------- derived
    @property
    def height(self):
        return round(self["site.tracks"] * self["site.track_pitch"], 6)

    @property
    def site_width(self):
        return self["site.width"]

    def metal1_tracks(self):
        pitch = self["site.track_pitch"]
        return [round(pitch * k, 6) for k in range(self["metal1.first_track"],
                                                    self["metal1.last_track"] + 1)]

    def metal2_track(self, index, width):
        """x of Metal2 track index in a cell of this width (negative: from the right)."""
        count = self.sites(width)
        if index < 0:
            index += count
        if not 0 <= index < count:
            raise TemplateError(f"Metal2 track {index} is outside a {width} um cell")
        return round(self["metal2.offset"] + self["metal2.pitch"] * index, 6)

    def sites(self, width):
        count = width / self.site_width
        if abs(count - round(count)) > 1e-6 or round(count) < 1:
            raise TemplateError(f"cell width {width} um is no whole number of sites")
        return int(round(count))

    def pin_span(self):
        inset = self["metal2.pin_inset"]
        return inset, round(self.height - inset, 6)

    def tap_contacts(self, width):
        offset, pitch = self["taps.contact_offset"], self["taps.contact_pitch"]
        return [round(offset + pitch * k, 6) for k in range(self.sites(width))]


def load(path=DEFAULT_PATH):
    """Read, type-check and rule-check a template file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TemplateError(f"template {path}: cannot be read ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"template {path}: garbled TOML ({error})") from None

    values = {}
    for section, fields in SCHEMA.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise TemplateError(f"template {path}: section [{section}] is missing")
        values[section] = {}
        for name, kind in fields.items():
            key = f"{section}.{name}"
            if name not in table:
                raise TemplateError(f"template {path}: {key} is missing")
            value = table[name]
            if kind is float and isinstance(value, int) and not isinstance(value, bool):
                value = float(value)
            if not isinstance(value, kind) or isinstance(value, bool):
                raise TemplateError(f"template {path}: {key} must be {kind.__name__}, "
                                    f"not {value!r}")
            if kind is float and not on_grid(value):
                raise TemplateError(f"template {path}: {key} = {value} is off the 5 nm grid")
            values[section][name] = value
        unknown = set(table) - set(fields)
        if unknown:
            raise TemplateError(f"template {path}: unknown key {section}.{sorted(unknown)[0]}")
    unknown = set(data) - set(SCHEMA)
    if unknown:
        raise TemplateError(f"template {path}: unknown section [{sorted(unknown)[0]}]")

    template = Template(values)
    breaks = list(broken_rules(template))
    if breaks:
        lines = "\n".join(f"  {text}" for _, _, text in breaks)
        raise TemplateError(f"template {path}: {len(breaks)} rule(s) broken\n{lines}",
                            [(key, name) for key, name, _ in breaks])
    return template


def broken_rules(template):
    """(key, rule, text) for every equality and rule the template breaks."""
    for key, what, expected, have in equal_checks(template):
        if abs(have - expected) > 1e-9:
            yield key, what, f"{key} = {have} must equal the {what}, {expected}"
    for key, need, have in rule_checks(template):
        if have < need - 1e-9:
            yield key, need.rule, f"{key} breaks {need.rule}: {have:.4f} where {need:.4f} is needed"


class Need(float):
    """A lower bound that remembers the rule setting it."""

    def __new__(cls, value, name):
        bound = super().__new__(cls, value)
        bound.rule = name
        return bound


def need(name, value=None):
    return Need(rule(name) if value is None else value, name)


def rule_checks(t):
    """(key, least value, value) for each rule that the template must keep."""
    height = t.height
    rail = t["rails.width"] / 2
    wire = t["metal1.width"] / 2
    pitch = t["site.track_pitch"]
    tap = t["taps.activ_height"] / 2
    tap_psd = tap + t["psd.tap_grow"]
    band_bottom = t["pmos.gate_bottom"] - t["psd.pmos_gate_grow"]
    band_top = t["pmos.gate_top"] + t["psd.pmos_gate_grow"]
    ntap_bottom = height - tap
    via_pad = rule("V1.a") / 2 + rule("M2.c1")
    one_site_psd = (t.site_width + 2 * t["psd.side_overhang"]) * 2 * tap_psd
    outline = max(t["nwell.side_overhang"], t["nwell.top_over_vdd"],
                  t["psd.side_overhang"], rail, t["thickgateox.grow"])

    # ------------------------------------------------------------ site and grid
    yield "metal1.first_track", need("M1.b"), pitch * t["metal1.first_track"] - wire - rail
    yield "metal1.last_track", need("M1.b"), height - rail - pitch * t["metal1.last_track"] - wire
    yield "site.tracks", Need(t["metal1.last_track"] + 2, "a track below the rail"), t["site.tracks"]
    yield "metal1.width", need("M1.a"), t["metal1.width"]
    yield "metal2.width", need("M2.a"), t["metal2.width"]
    yield "metal2.pitch", need("M2.b"), t["metal2.pitch"] - t["metal2.width"]
    yield "metal2.pin_inset", need("M2.b", via_pad + rule("M2.b")), t["metal2.pin_inset"]
    yield "metal2.q_track", Need(0, "non-negative index"), t["metal2.q_track"]
    yield "metal2.clk_track", Need(t["metal2.d_track"] + 1, "a track right of D"), t["metal2.clk_track"]

    # ------------------------------------------------------------ device bands
    yield "nmos.gate_bottom", need("pSD.j1"), t["nmos.gate_bottom"] - tap_psd
    yield "nmos.gate_bottom", need("Gat.d", rule("Gat.d") + rule("Gat.c")), t["nmos.gate_bottom"] - tap
    yield "nmos.gate_top", need("Act.a", t["nmos.gate_bottom"] + rule("Act.a")), t["nmos.gate_top"]
    yield "nwell.bottom", need("NW.d1.digibnd"), t["nwell.bottom"] - t["nmos.gate_top"]
    yield "pmos.gate_bottom", need("NW.c1.digibnd"), t["pmos.gate_bottom"] - t["nwell.bottom"]
    yield "pmos.gate_bottom", need("Cnt.e", 2 * rule("Cnt.e") + rule("Cnt.a")), \
        t["pmos.gate_bottom"] - t["nmos.gate_top"]
    yield "pmos.gate_top", need("Act.a", t["pmos.gate_bottom"] + rule("Act.a")), t["pmos.gate_top"]
    yield "pmos.gate_top", need("Gat.d", rule("Gat.d") + rule("Gat.c")), ntap_bottom - t["pmos.gate_top"]

    # ------------------------------------------------------------ implants
    yield "psd.pmos_gate_grow", need("pSD.i1"), t["psd.pmos_gate_grow"]
    yield "psd.pmos_gate_grow", need("pSD.j1"), band_bottom - t["nmos.gate_top"]
    yield "psd.pmos_gate_grow", need("pSD.b"), band_bottom - tap_psd
    yield "psd.pmos_gate_grow", need("pSD.d1"), ntap_bottom - band_top
    yield "psd.tap_grow", need("pSD.c1"), t["psd.tap_grow"]
    yield "psd.side_overhang", need("pSD.c1"), t["psd.side_overhang"]
    yield "psd.side_overhang", need("pSD.k", math.sqrt(rule("pSD.k"))), math.sqrt(max(one_site_psd, 0.0))

    # ------------------------------------------------------------ wells and markers
    yield "nwell.top_over_vdd", need("NW.e1.digibnd"), t["nwell.top_over_vdd"] - tap
    yield "nwell.side_overhang", need("NW.e1.digibnd"), t["nwell.side_overhang"]
    yield "nwell.bottom", need("NW.f1.digibnd"), t["nwell.bottom"] - tap
    yield "nwell.bottom", need("NW.a"), height + t["nwell.top_over_vdd"] - t["nwell.bottom"]
    yield "thickgateox.grow", need("TGO.a", rule("TGO.a") + tap), t["thickgateox.grow"]
    yield "digibnd.grow", Need(outline, "DigiBnd around the whole slice"), t["digibnd.grow"]

    # ------------------------------------------------------------ taps
    yield "taps.activ_height", need("Cnt.c.digibnd", rule("Cnt.a") + 2 * rule("Cnt.c.digibnd")), \
        t["taps.activ_height"]
    yield "taps.activ_height", need("Act.d", rule("Act.d") / t.site_width), t["taps.activ_height"]


def equal_checks(t):
    """(key, what it must equal, that value, value) for the site grid."""
    half = t.site_width / 2
    yield "metal2.pitch", "site width", t.site_width, t["metal2.pitch"]
    yield "metal2.offset", "half site width", half, t["metal2.offset"]
    yield "taps.contact_pitch", "site width", t.site_width, t["taps.contact_pitch"]
    yield "taps.contact_offset", "half site width", half, t["taps.contact_offset"]
