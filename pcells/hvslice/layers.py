# ============================================================================
# layers.py                 SG13G2 GDS layer numbers by kit name
# ============================================================================

LAYERS = {
    "Activ":        (1, 0),
    "GatPoly":      (5, 0),
    "Cont":         (6, 0),
    "Metal1":       (8, 0),
    "Metal1.pin":   (8, 2),
    "Metal1.text":  (8, 25),
    "Metal2":       (10, 0),
    "Metal2.pin":   (10, 2),
    "Metal2.text":  (10, 25),
    "pSD":          (14, 0),
    "DigiBnd":      (16, 0),
    "Via1":         (19, 0),
    "Via2":         (29, 0),
    "Metal3":       (30, 0),
    "Metal3.pin":   (30, 2),
    "Metal3.text":  (30, 25),
    "NWell":        (31, 0),
    "ThickGateOx":  (44, 0),
    "prBoundary":   (189, 4),
}


def layer(layout, name):
    """Index of the kit layer called name in layout, created when missing."""
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)
