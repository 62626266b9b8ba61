# ============================================================================
# rules.py                  SG13G2 drawing rules used by the library
# ============================================================================
"""Rule values in um (areas in um2), keyed by the names of the layout rules.

The general rule set applies everywhere the PCells draw.  The entries with a
".digibnd" suffix hold inside DigiBnd (layout rules, section 8.1), where every
slice lies.
"""

GRID = 0.005

RULES = {
    # activ
    "Act.a":          0.15,
    "Act.b":          0.21,
    "Act.c":          0.23,
    "Act.d":          0.122,

    # thick gate oxide
    "TGO.a":          0.27,
    "TGO.c":          0.34,
    "TGO.e":          0.86,
    "TGO.f":          0.86,

    # gate poly
    "Gat.a3":         0.45,
    "Gat.a4":         0.40,
    "Gat.b":          0.18,
    "Gat.b1":         0.25,
    "Gat.c":          0.18,
    "Gat.d":          0.07,
    "Gat.e":          0.09,

    # implants
    "pSD.a":          0.31,
    "pSD.b":          0.31,
    "pSD.c":          0.18,
    "pSD.c1":         0.03,
    "pSD.d":          0.18,
    "pSD.d1":         0.03,
    "pSD.i1":         0.40,
    "pSD.j1":         0.40,
    "pSD.k":          0.25,

    # nwell
    "NW.a":           0.62,
    "NW.c1":          0.62,
    "NW.d1":          0.62,
    "NW.e1":          0.62,
    "NW.f1":          0.62,
    "NW.c1.digibnd":  0.31,
    "NW.d1.digibnd":  0.31,
    "NW.e1.digibnd":  0.24,
    "NW.f1.digibnd":  0.24,

    # contact
    "Cnt.a":          0.16,
    "Cnt.b":          0.18,
    "Cnt.c":          0.07,
    "Cnt.c.digibnd":  0.05,
    "Cnt.d":          0.07,
    "Cnt.e":          0.14,
    "Cnt.f":          0.11,
    "Cnt.g2":         0.09,

    # metal1 and via1
    "M1.a":           0.16,
    "M1.b":           0.18,
    "M1.c1":          0.05,
    "M1.d":           0.09,
    "M1.e":           0.22,
    "V1.a":           0.19,
    "V1.b":           0.22,
    "V1.c":           0.01,
    "V1.c1":          0.05,

    # metal2
    "M2.a":           0.20,
    "M2.b":           0.21,
    "M2.c":           0.005,
    "M2.c1":          0.05,
    "M2.d":           0.144,

    # via2 and metal3
    "V2.a":           0.19,
    "V2.c":           0.005,
    "V2.c1":          0.05,
    "M3.a":           0.20,
    "M3.c":           0.005,
    "M3.c1":          0.05,
    "M3.d":           0.144,
}


def rule(name):
    """Value of one rule, with a KeyError naming an unknown rule."""
    try:
        return RULES[name]
    except KeyError:
        raise KeyError(f"no rule {name} in the rule table") from None


def on_grid(value):
    """True when value (um) lies on the manufacturing grid."""
    steps = value / GRID
    return abs(steps - round(steps)) < 1e-6


def snap(value):
    """Nearest grid point to value (um)."""
    return round(value / GRID) * GRID
