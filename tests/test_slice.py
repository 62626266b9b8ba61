# ============================================================================
# test_slice.py             slice frame drawn from the template
# ============================================================================

import klayout.db as db
import pytest

from hvslice.layers import LAYERS
from hvslice.slice import Slice
from hvslice.template import load


def region(cell, name):
    layout = cell.layout()
    index = layout.find_layer(*LAYERS[name])
    return db.Region(cell.begin_shapes_rec(index)).merged()


def microns(box, unit=0.001):
    return [round(value * unit, 6) for value in (box.left, box.bottom, box.right, box.top)]


@pytest.fixture(scope="module")
def frame():
    return Slice("frame_test", sites=3)


def test_markers_cover_the_outline_grown(frame):
    grow = load()["digibnd.grow"]
    for name in ("DigiBnd", "ThickGateOx"):
        expected = [-grow, -grow, round(1.44 + grow, 6), round(5.46 + grow, 6)]
        assert microns(region(frame.cell, name).bbox()) == expected


def test_rails_are_centred_on_the_edges(frame):
    rails = sorted(microns(box.bbox()) for box in region(frame.cell, "Metal1").each())
    assert rails == [[0.0, -0.22, 1.44, 0.22], [0.0, 5.24, 1.44, 5.68]]


def test_tap_contacts_sit_on_site_centres(frame):
    contacts = sorted((round(box.bbox().center().x * 0.001, 6), round(box.bbox().center().y * 0.001, 6))
                      for box in region(frame.cell, "Cont").each())
    assert contacts == [(x, y) for x in (0.24, 0.72, 1.2) for y in (0.0, 5.46)]


def test_nwell_and_psd_bands(frame):
    assert microns(region(frame.cell, "NWell").bbox()) == [-0.24, 1.67, 1.68, 5.85]
    bands = sorted(microns(box.bbox()) for box in region(frame.cell, "pSD").each())
    assert bands == [[-0.11, -0.18, 1.55, 0.18], [-0.11, 1.76, 1.55, 5.28]]


def test_pin_ends_inside_the_edges(frame):
    frame.pin("X", 1)
    pins = [microns(box.bbox()) for box in region(frame.cell, "Metal2.pin").each()]
    assert pins == [[0.62, 0.36, 0.82, 5.1]]


def test_pin_off_the_cell_is_refused(frame):
    with pytest.raises(ValueError, match="outside"):
        frame.pin("X", 3)


def test_a_pcell_that_draws_nothing_is_refused(frame):
    with pytest.raises(ValueError, match="Gat.a3"):
        frame.device("hv_mos_stack", 0, 0, type="n", w=0.74, l=0.44)
