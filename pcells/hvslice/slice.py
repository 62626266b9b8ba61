# ============================================================================
# slice.py                  slice frame and wiring for cell scripts
# ============================================================================

import sys
from pathlib import Path

import klayout.db as db

from . import LIBRARY_NAME, devices, draw
from .layers import LAYERS
from .rules import rule, snap
from .template import load

DRAWINGS = {
    "hv_mos_stack":  lambda p: devices.mos_stack(p["type"], p["w"], p["l"],
                                                 p.get("fingers", 1), p.get("stack", 1)),
    "hv_inverter":   lambda p: devices.inverter(p["wn"], p["wp"], p["l"],
                                                p.get("fingers", 1), p.get("gap", 0.80),
                                                p.get("digital", True)),
    "hv_tgate":      lambda p: devices.tgate(p["wn"], p["wp"], p["l"], p.get("gap", 0.80),
                                             p.get("digital", True)),
    "hv_guard_gate": lambda p: devices.guard_gate(p["wn"], p["wp"], p["l"],
                                                  p.get("fingers", 1), p.get("gap", 0.80),
                                                  p.get("digital", True)),
}


class Slice:
    """One slice: the frame from the template, PCell instances and wires."""

    def __init__(self, name, sites, template=None):
        self.template = template or load()
        self.name = name
        self.width = round(sites * self.template.site_width, 6)
        self.height = self.template.height
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.frame()

    # ---------------------------------------------------------------- shapes
    def box(self, layer, left, bottom, right, top):
        unit = self.layout.dbu
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(round(snap(left) / unit), round(snap(bottom) / unit),
                                              round(snap(right) / unit), round(snap(top) / unit)))

    def label(self, layer, text, x, y):
        unit = self.layout.dbu
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(round(x / unit), round(y / unit))))

    # ---------------------------------------------------------------- frame
    def frame(self):
        t, w, h = self.template, self.width, self.height
        rail = t["rails.width"] / 2
        tap = t["taps.activ_height"] / 2
        size = rule("Cnt.a")

        self.box("prBoundary", 0, 0, w, h)
        for net, y in (("VSS", 0.0), ("VDD", h)):
            self.box("Metal1", 0, y - rail, w, y + rail)
            self.box("Metal1.pin", 0, y - rail, w, y + rail)
            self.label("Metal1.text", net, w / 2, y)
            self.box("Activ", 0, y - tap, w, y + tap)
            for x in t.tap_contacts(w):
                self.box("Cont", x - size / 2, y - size / 2, x + size / 2, y + size / 2)

        # implants and wells
        side = t["psd.side_overhang"]
        grow = t["psd.tap_grow"]
        self.box("pSD", -side, -tap - grow, w + side, tap + grow)
        self.box("pSD", -side, t["pmos.gate_bottom"] - t["psd.pmos_gate_grow"],
                 w + side, t["pmos.gate_top"] + t["psd.pmos_gate_grow"])
        nwell = t["nwell.side_overhang"]
        self.box("NWell", -nwell, t["nwell.bottom"], w + nwell, h + t["nwell.top_over_vdd"])
        for layer, key in (("ThickGateOx", "thickgateox.grow"), ("DigiBnd", "digibnd.grow")):
            grow = t[key]
            self.box(layer, -grow, -grow, w + grow, h + grow)

    # ---------------------------------------------------------------- devices
    @staticmethod
    def drawing(pcell, **parameters):
        """The geometry a PCell will draw, without placing it."""
        return DRAWINGS[pcell](parameters)

    def device(self, pcell, x, y, **parameters):
        """Place a PCell with its Activ's lower-left corner at (x, y); returns its Drawing."""
        drawing = DRAWINGS[pcell](parameters)
        variant = self.layout.create_cell(pcell, LIBRARY_NAME, parameters)
        if variant is None or variant.bbox().empty():
            raise ValueError(f"{self.name}: PCell {pcell} {parameters} drew nothing")
        unit = self.layout.dbu
        self.cell.insert(db.CellInstArray(variant.cell_index(),
                                          db.Trans(round(x / unit), round(y / unit))))
        return drawing.moved(x, y)

    # ---------------------------------------------------------------- wiring
    def metal1(self, left, bottom, right, top):
        self.box("Metal1", left, bottom, right, top)

    def wire(self, points, width=None):
        """Metal1 path through axis-parallel points, square ends of half the width."""
        half = (width or self.template["metal1.width"]) / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.metal1(min(x1, x2) - half, min(y1, y2) - half,
                        max(x1, x2) + half, max(y1, y2) + half)

    def via1(self, x, y, along=None):
        """Via1 with a Metal2 pad as wide as a track and a Metal1 pad that is
        square, or as narrow as V1.c allows across a wire running `along` x."""
        cut = rule("V1.a") / 2
        end1 = cut + rule("V1.c1")
        side1 = cut + rule("V1.c") if along == "x" else end1
        side2 = self.template["metal2.width"] / 2
        end2 = cut + rule("M2.c1")
        self.box("Via1", x - cut, y - cut, x + cut, y + cut)
        self.metal1(x - end1, y - side1, x + end1, y + side1)
        self.box("Metal2", x - side2, y - end2, x + side2, y + end2)

    def pin(self, name, track, via_y=(), along=None):
        """A Metal2 pin on a template track, with vias down to Metal1 at via_y."""
        x = self.template.metal2_track(track, self.width)
        half = self.template["metal2.width"] / 2
        bottom, top = self.template.pin_span()
        self.box("Metal2", x - half, bottom, x + half, top)
        self.box("Metal2.pin", x - half, bottom, x + half, top)
        self.label("Metal2.text", name, x, (bottom + top) / 2)
        for y in via_y:
            self.via1(x, y, along)
        return x

    def node(self, name, x, y):
        """A Metal1 text label on an inner net, for probes on extracted layouts."""
        self.label("Metal1.text", name, x, y)

    # ---------------------------------------------------------------- output
    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def output_path(default):
    """GDS path from the command line, else the default."""
    return Path(sys.argv[1]) if len(sys.argv) > 1 else Path(default)
