# ============================================================================
# spacing.py                drain spacing of labelled nodes in a slice
# ============================================================================
"""python3 -m seu.spacing CELL [CELL ...] [--gds-dir DIR] [--nodes A,B,...]

Reads DIR/CELL.gds (default build/gds) and prints, for n+ and p+ apart, the
least edge-to-edge distance between the drain diffusions of every pair of the
cell's storage and clock nodes, marking the storage-node pairs that are struck
together.
"""

import argparse
import itertools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "pcells"))
from hvslice.layers import LAYERS                      # noqa: E402

from .qcrit import CLOCK_NODES, STORAGE_NODES          # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
GDS_DIR = str(ROOT / "build" / "gds")
IMPLANTS = ("n+", "p+")
RANK = 3
# equal gaps are drawn from whole database units, so this only absorbs rounding
TIE = 1e-9

CONDUCTORS = ("Diffusion", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
JOINS = (("Diffusion", "Cont"), ("GatPoly", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"),
         ("Via1", "Metal2"), ("Metal2", "Via2"), ("Via2", "Metal3"))
LABELS = "Metal1.text"


class SpacingError(RuntimeError):
    """A layout whose nodes or diffusions cannot be measured."""


@dataclass(frozen=True)
class Pair:
    implant: str        # n+ or p+
    first: str
    second: str
    distance: float     # um, edge to edge


# ---------------------------------------------------------------- geometry
def segment_gap(a, b, c, d):
    """Least distance between segments ab and cd that do not cross."""
    def to_segment(p, q, r):
        dx, dy = r[0] - q[0], r[1] - q[1]
        length = dx * dx + dy * dy
        t = 0.0 if length == 0 else max(0.0, min(1.0, ((p[0] - q[0]) * dx +
                                                       (p[1] - q[1]) * dy) / length))
        return math.hypot(p[0] - q[0] - t * dx, p[1] - q[1] - t * dy)

    return min(to_segment(a, c, d), to_segment(b, c, d), to_segment(c, a, b),
               to_segment(d, a, b))


def region_gap(first, second):
    """Least edge-to-edge distance between two regions in database units, 0 where
    they touch or overlap."""
    if not first.interacting(second).is_empty():
        return 0.0
    edges = [[((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)) for edge in region.edges().each()]
             for region in (first, second)]
    return min(segment_gap(*one, *other) for one in edges[0] for other in edges[1])


# ---------------------------------------------------------------- nets
def read_layout(gds, cell=None):
    layout = db.Layout()
    if not Path(gds).is_file():
        raise SpacingError(f"{gds}: no such file")
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise SpacingError(f"{gds}: cannot be read as GDS ({error})") from None
    if cell is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise SpacingError(f"{gds}: {len(tops)} top cells, name the one to measure")
        return layout, tops[0]
    top = layout.cell(cell)
    if top is None:
        raise SpacingError(f"{gds}: no cell {cell}")
    return layout, top


def check_layers(layout, top, gds):
    """Every layer holding shapes must be in the project's map, because an unknown
    via or metal would split nets without a trace."""
    known = set(LAYERS.values())
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in known and not top.bbox_per_layer(index).empty():
            raise SpacingError(f"{gds}: layer {info.layer}/{info.datatype} is not in "
                               "pcells/hvslice/layers.py")


def node_drains(gds, nodes, cell=None):
    """{node: {implant: Region of its drain diffusion}} and the database unit, with
    each node found by its Metal1 label in the top cell."""
    nodes = list(nodes)
    if len(set(nodes)) != len(nodes) or not nodes:
        raise SpacingError(f"the node list {nodes} is empty or names a node twice")
    layout, top = read_layout(gds, cell)
    check_layers(layout, top, gds)

    def index(name):
        found = layout.find_layer(*LAYERS[name])
        return layout.layer(*LAYERS[name]) if found is None else found

    if top.bbox_per_layer(index("Activ")).empty():
        raise SpacingError(f"{gds}: {top.name} has no Activ")

    # labels of the top cell alone, read before it is flattened
    texts = {}
    for shape in top.shapes(index(LABELS)).each():
        if shape.is_text():
            texts.setdefault(shape.text.string, []).append(db.Point(shape.text.x, shape.text.y))
    missing = [node for node in nodes if node not in texts]
    if missing:
        raise SpacingError(f"{gds}: no Metal1 label for {', '.join(missing)}")

    # flat, so that every net and its probe live in the top circuit
    top.flatten(-1, True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_polygon_layer(index(name), name)
              for name in ("Activ", "pSD") + CONDUCTORS[1:]}
    layers["Diffusion"] = layers["Activ"] - layers["GatPoly"]
    extractor.register(layers["Diffusion"], "Diffusion")
    for name in CONDUCTORS:
        extractor.connect(layers[name])
    for lower, upper in JOINS:
        extractor.connect(layers[lower], layers[upper])
    extractor.extract_netlist()

    nets = {}
    for node in nodes:
        found = set()
        for point in texts[node]:
            net = extractor.probe_net(layers["Metal1"], point)
            if net is None:
                raise SpacingError(f"{gds}: label {node} at {point.to_dtype(layout.dbu)} "
                                   "lies on no Metal1")
            found.add(net.cluster_id)
            nets[node] = net
        if len(found) > 1:
            raise SpacingError(f"{gds}: the labels {node} lie on {len(found)} nets")
    for first, second in itertools.combinations(nodes, 2):
        if nets[first].cluster_id == nets[second].cluster_id:
            raise SpacingError(f"{gds}: {first} and {second} are one net")

    drains = {}
    for node in nodes:
        diffusion = extractor.shapes_of_net(nets[node], layers["Diffusion"], True).merged()
        if diffusion.is_empty():
            raise SpacingError(f"{gds}: {node} reaches no drain diffusion")
        drains[node] = {"n+": diffusion - layers["pSD"], "p+": diffusion & layers["pSD"]}
    return drains, layout.dbu


# ---------------------------------------------------------------- pairs
def pair_table(gds, nodes, cell=None):
    """[Pair] of every two nodes with drains of one implant, by implant and distance."""
    drains, unit = node_drains(gds, nodes, cell)
    pairs = []
    for implant in IMPLANTS:
        for first, second in itertools.combinations(nodes, 2):
            one, other = drains[first][implant], drains[second][implant]
            if not one.is_empty() and not other.is_empty():
                pairs.append(Pair(implant, first, second, region_gap(one, other) * unit))
    return sorted(pairs, key=lambda pair: (IMPLANTS.index(pair.implant), pair.distance))


def nearest(pairs, rank=RANK):
    """Pairs of each implant at or below its rank-th smallest spacing, ties included."""
    picked = []
    for implant in IMPLANTS:
        own = sorted((pair for pair in pairs if pair.implant == implant),
                     key=lambda pair: pair.distance)
        if own:
            limit = own[min(rank, len(own)) - 1].distance
            picked += [pair for pair in own if pair.distance <= limit + TIE]
    return picked


def cell_nodes(cell):
    if cell not in STORAGE_NODES:
        raise SpacingError(f"{cell} has no storage-node list in seu/qcrit.py")
    return list(STORAGE_NODES[cell]) + list(CLOCK_NODES)


# ---------------------------------------------------------------- output
def table(cell, gds, pairs, picked):
    lines = [f"{cell} ({gds})"]
    for implant in IMPLANTS:
        own = [pair for pair in pairs if pair.implant == implant]
        chosen = [pair for pair in picked if pair.implant == implant]
        lines.append("")
        if not own:
            lines.append(f"  {implant}: no pair has drains of this implant")
            continue
        lines.append(f"  {implant} pair{'um':>13}   struck")
        for pair in own:
            mark = "yes" if pair in chosen else ""
            lines.append(f"  {pair.first:>4} {pair.second:<4}  {pair.distance:9.3f}   {mark}")
        lines.append(f"  {len(chosen)} {implant} pairs at or below {chosen[-1].distance:.3f} um")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m seu.spacing")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--gds-dir", default=GDS_DIR)
    parser.add_argument("--nodes", help="comma-separated nodes instead of the cell's own")
    options = parser.parse_args(argv[1:])

    for cell in options.cells:
        nodes = options.nodes.split(",") if options.nodes else cell_nodes(cell)
        gds = Path(options.gds_dir) / f"{cell}.gds"
        pairs = pair_table(gds, nodes, cell)
        # the pairs struck at once are those of the storage nodes
        storage = nodes if options.nodes else STORAGE_NODES[cell]
        print(table(cell, gds, pairs, nearest([pair for pair in pairs if pair.first in storage
                                               and pair.second in storage])))
        print()


if __name__ == "__main__":
    try:
        main(sys.argv)
    except SpacingError as error:
        sys.exit(f"seu.spacing: {error}")
