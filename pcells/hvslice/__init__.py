# ============================================================================
# __init__.py               hvslice PCell library, registered on import
# ============================================================================

import klayout.db as db

from . import devices
from .layers import LAYERS

LIBRARY_NAME = "hvslice"


def draw(cell, drawing):
    """Insert a Drawing into a cell, in database units."""
    layout = cell.layout()
    unit = layout.dbu
    for name, left, bottom, right, top in drawing.boxes:
        index = layout.layer(*LAYERS[name])
        cell.shapes(index).insert(db.Box(round(left / unit), round(bottom / unit),
                                         round(right / unit), round(top / unit)))


class _Device(db.PCellDeclarationHelper):
    """Shared parameter handling: each subclass names its drawing function."""

    def display_text_impl(self):
        names = [name for name in self.parameter_names()]
        return self.__class__.__name__.lower() + "(" + ",".join(
            f"{name}={getattr(self, name)}" for name in names) + ")"

    def parameter_names(self):
        return [declaration.name for declaration in self.get_parameters()]

    def produce_impl(self):
        draw(self.cell, self.drawing())


class HvMosStack(_Device):
    def __init__(self):
        super().__init__()
        self.param("type", self.TypeString, "n or p", default="n", choices=[["n", "n"], ["p", "p"]])
        self.param("w", self.TypeDouble, "W (um)", default=0.74)
        self.param("l", self.TypeDouble, "L (um)", default=0.45)
        self.param("fingers", self.TypeInt, "Fingers", default=1)
        self.param("stack", self.TypeInt, "Gates in series", default=1)

    def drawing(self):
        return devices.mos_stack(self.type, self.w, self.l, self.fingers, self.stack)


class HvInverter(_Device):
    def __init__(self):
        super().__init__()
        self.param("wn", self.TypeDouble, "Wn (um)", default=0.74)
        self.param("wp", self.TypeDouble, "Wp (um)", default=1.80)
        self.param("l", self.TypeDouble, "L (um)", default=0.45)
        self.param("fingers", self.TypeInt, "Fingers", default=1)
        self.param("gap", self.TypeDouble, "Activ gap (um)", default=0.80)
        self.param("digital", self.TypeBoolean, "Inside DigiBnd", default=True)

    def drawing(self):
        return devices.inverter(self.wn, self.wp, self.l, self.fingers, self.gap, self.digital)


class HvTgate(_Device):
    def __init__(self):
        super().__init__()
        self.param("wn", self.TypeDouble, "Wn (um)", default=0.74)
        self.param("wp", self.TypeDouble, "Wp (um)", default=1.00)
        self.param("l", self.TypeDouble, "L (um)", default=0.45)
        self.param("gap", self.TypeDouble, "Activ gap (um)", default=0.80)
        self.param("digital", self.TypeBoolean, "Inside DigiBnd", default=True)

    def drawing(self):
        return devices.tgate(self.wn, self.wp, self.l, self.gap, self.digital)


class HvGuardGate(_Device):
    def __init__(self):
        super().__init__()
        self.param("wn", self.TypeDouble, "Wn (um)", default=0.74)
        self.param("wp", self.TypeDouble, "Wp (um)", default=1.80)
        self.param("l", self.TypeDouble, "L (um)", default=0.45)
        self.param("fingers", self.TypeInt, "Fingers", default=1)
        self.param("gap", self.TypeDouble, "Activ gap (um)", default=0.80)
        self.param("digital", self.TypeBoolean, "Inside DigiBnd", default=True)

    def drawing(self):
        return devices.guard_gate(self.wn, self.wp, self.l, self.fingers, self.gap, self.digital)


class HvsliceLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "upset-hardened 3.3 V register slices"
        self.layout().dbu = 0.001
        self.layout().register_pcell("hv_mos_stack", HvMosStack())
        self.layout().register_pcell("hv_inverter", HvInverter())
        self.layout().register_pcell("hv_tgate", HvTgate())
        self.layout().register_pcell("hv_guard_gate", HvGuardGate())
        self.register(LIBRARY_NAME)


LIBRARY = HvsliceLibrary()
