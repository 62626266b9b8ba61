# ============================================================================
# spacing_cases.py          drawn layouts for the drain-spacing tests
# ============================================================================
"""Draws the small layouts that tests/test_spacing.py measures: Activ strips
cut by gates of known lengths, with contacted and labelled columns, written
to GDS in the test's own folder."""

import klayout.db as db

from hvslice.layers import LAYERS

UNIT = 0.001

# test strips: contacted columns 0.38 um wide on Activ 0.45 um high
COLUMN, HEIGHT, OVERHANG = 0.38, 0.45, 0.18


class Drawing:
    """A small layout of Activ strips with contacted and labelled columns."""

    def __init__(self, name="case"):
        self.layout = db.Layout()
        self.layout.dbu = UNIT
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def label(self, text, x, y):
        index = self.layout.layer(*LAYERS["Metal1.text"])
        self.cell.shapes(index).insert(db.DText(text, x, y))

    def strip(self, left, bottom, nodes, gates=()):
        """Columns from left with a gate of each length between them, labelled
        unless the node is None; returns the column centres."""
        x, centres = left, []
        middle = bottom + HEIGHT / 2
        for index, node in enumerate(nodes):
            centre = round(x + COLUMN / 2, 3)
            self.box("Cont", centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
            self.box("Metal1", centre - 0.15, middle - 0.15, centre + 0.15, middle + 0.15)
            if node:
                self.label(node, centre, middle)
            centres.append(centre)
            x = round(x + COLUMN, 3)
            if index < len(gates):
                self.box("GatPoly", x, bottom - OVERHANG, x + gates[index],
                         bottom + HEIGHT + OVERHANG)
                x = round(x + gates[index], 3)
        self.box("Activ", left, bottom, x, bottom + HEIGHT)
        return centres

    def via(self, x, y):
        self.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def write(self, path):
        self.layout.write(str(path))
        return path
