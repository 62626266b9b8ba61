# ============================================================================
# channel.py                strips of devices wired through a channel
# ============================================================================
"""A slice built as diffusion strips with a Metal1 channel between the bands.

Each strip is one hv_mos_stack of NMOS under one of PMOS with the same
columns.  Gates shared by n and p (inverters) are bridged in poly across the
channel; split gates (transmission gates) reach their own rows from below and
above.  Columns that are not supplies are joined n to p by a Metal2 strap.
Every other net runs on a Metal1 row of the channel.
"""

import itertools
import math
from dataclasses import dataclass

from . import devices
from .rules import GRID, rule, snap

SUPPLY = "supply"


@dataclass
class Strip:
    columns: list           # net of each contacted column, SUPPLY for VSS below and VDD above
    gates: list             # (n gate net, p gate net) between consecutive columns
    lengths: dict = None    # gate index: L where it differs from the channel's


class ChannelError(ValueError):
    """A floor plan whose wiring would break a rule or short two nets."""


def strip_lengths(strip, l):
    lengths = [l] * len(strip.gates)
    for index, length in (strip.lengths or {}).items():
        if not 0 <= index < len(lengths):
            raise ChannelError(f"a strip has no gate {index} to lengthen")
        lengths[index] = length
    return lengths


def runs(x, lengths, w):
    """(x, L, fingers) of the stacks of a strip whose gates have these lengths: one
    for each run of equal lengths, each starting on the last column of the one
    before."""
    found = []
    for length in lengths:
        if found and abs(found[-1][1] - length) < 1e-9:
            found[-1][2] += 1
        else:
            found.append([None, length, 1])
    shared = 2 * rule("Cnt.c") + rule("Cnt.a")
    for index, run in enumerate(found):
        run[0] = snap(x - shared) if index else x
        x = snap(run[0] + devices.mos_stack("n", w, run[1], run[2]).width)
    return [tuple(run) for run in found]


def positions(strips, left, w, l):
    """(columns [(x, net)], gates [(x centre, n net, p net)]) of strips placed from
    left, as Channel.place draws them."""
    columns, gates, x = [], [], left
    for strip in strips:
        xs, centres = [], []
        for start, length, fingers in runs(x, strip_lengths(strip, l), w):
            stack = devices.mos_stack("n", w, length, fingers).moved(start, 0)
            xs += stack.columns[1:] if xs else stack.columns
            centres += [snap(gate + length / 2) for gate in stack.gates]
            x = snap(start + stack.width)
        columns += list(zip(xs, strip.columns))
        gates += [(centre, n_net, p_net) for centre, (n_net, p_net) in zip(centres, strip.gates)]
        x = snap(x + rule("Act.b"))
    return columns, gates


def assign_rows(strips, left, w, l, count, row_pitch, pins=(), doubled=()):
    """{net: [rows]} of every net that joins two or more points in the channel, found
    by search: nets on one row keep M1.b between their pieces, each split gate finds
    its n net's lowest row far enough under its p net's highest for Gat.b
    at row_pitch, and each net
    of doubled takes two rows.  pins are (net, x) of the Metal2 pins, which join a
    net's lowest row."""
    columns, gates = positions(strips, left, w, l)
    every, low, high = {}, {}, {}
    for x, net in columns:
        if net != SUPPLY and not isinstance(net, tuple):
            every.setdefault(net, []).append(x)
    for x, n_net, p_net in gates:
        if n_net == p_net:
            every.setdefault(n_net, []).append(x)
        else:
            low.setdefault(n_net, []).append(x)
            high.setdefault(p_net, []).append(x)
    for net, x in pins:
        low.setdefault(net, []).append(x)
    nets = [net for net in set(every) | set(low) | set(high)
            if len(set(every.get(net, []) + low.get(net, []) + high.get(net, []))) > 1
            or net in high or net in low]
    splits = [(n_net, p_net) for _, n_net, p_net in gates if n_net != p_net]
    end = max(rule("Cnt.a") / 2 + rule("M1.c1"), rule("V1.a") / 2 + rule("V1.c1"))
    reach = rule("Cnt.a") / 2 + rule("Cnt.d")
    pitch_rows = math.ceil((rule("Gat.b") + 2 * reach) / row_pitch - 1e-9)

    def spans(net, rows):
        """{row: (left, right)} of a net on its rows."""
        found = {}
        for row in rows:
            xs = list(every.get(net, []))
            if row == min(rows):
                xs += low.get(net, [])
            if row == max(rows):
                xs += high.get(net, [])
            if xs:
                left_x, right_x = min(xs) - end, max(xs) + end
                short = rule("M1.d") / rule("M1.a") - (right_x - left_x)
                if short > 0:
                    left_x, right_x = left_x - short / 2, right_x + short / 2
                found[row] = (left_x, right_x)
        return found

    def free(taken, piece):
        return all(piece[0] - other[1] >= rule("M1.b") - 1e-9 or
                   other[0] - piece[1] >= rule("M1.b") - 1e-9 for other in taken)

    def splits_hold(assigned):
        for n_net, p_net in splits:
            if n_net in assigned and p_net in assigned and \
                    max(assigned[p_net]) - min(assigned[n_net]) < pitch_rows:
                return False
        return True

    order = sorted(nets, key=lambda net: -(max(every.get(net, []) + low.get(net, []) +
                                               high.get(net, [])) -
                                           min(every.get(net, []) + low.get(net, []) +
                                               high.get(net, []))))
    choices = {net: list(itertools.combinations(range(1, count + 1),
                                                2 if net in doubled else 1)) for net in nets}

    def search(index, assigned, taken):
        if index == len(order):
            return dict(assigned)
        net = order[index]
        for rows in choices[net]:
            pieces = spans(net, rows)
            if not all(free(taken.get(row, []), piece) for row, piece in pieces.items()):
                continue
            assigned[net] = list(rows)
            if splits_hold(assigned):
                for row, piece in pieces.items():
                    taken.setdefault(row, []).append(piece)
                found = search(index + 1, assigned, taken)
                if found:
                    return found
                for row, piece in pieces.items():
                    taken[row].remove(piece)
            del assigned[net]
        return None

    found = search(0, {}, {})
    if found is None:
        raise ChannelError(f"no assignment of {len(nets)} nets to {count} rows")
    return found


class Channel:
    def __init__(self, cell, wn, wp, l, rows, row_pitch, left, pin_tracks=(), shifts=None):
        self.cell = cell
        self.t = cell.template
        self.wn, self.wp, self.l = wn, wp, l
        self.n_bottom = self.t["nmos.gate_bottom"]
        self.p_bottom = snap(self.t["pmos.gate_top"] - wp)
        self.rows = rows                        # net -> list of row numbers, 1 at the bottom
        self.first_row = snap(self.n_bottom + wn + self.row_clearance())
        self.row_pitch = row_pitch
        self.left = left
        self.points = {}                        # (net, row) -> x of each connection
        self.columns = []                       # (x, net)
        self.gates = []                         # (x centre, n net, p net)
        self.straps = []                        # x of each Metal2 strap
        self.pin_xs = [cell.template.metal2_track(track, cell.width) for track in pin_tracks]
        self.shifts = shifts or {}                # net -> x offset of its straps in the pads
        self.inner = []                           # (x, (n net, p net)) of unjoined columns
        self.check_rows()

    # ---------------------------------------------------------------- rows
    @staticmethod
    def row_clearance():
        """From an Activ edge to the centre of the nearest row."""
        column_top = -rule("Cnt.c") + rule("M1.c1")
        return snap(max(column_top + rule("M1.b") + rule("M1.a") / 2,
                        rule("Cnt.e") + rule("Cnt.a") / 2))

    def row_y(self, row):
        return snap(self.first_row + (row - 1) * self.row_pitch)

    def check_rows(self):
        count = max(row for rows in self.rows.values() for row in rows)
        top = self.row_y(count)
        if top > self.p_bottom - self.row_clearance() + 1e-9:
            raise ChannelError(f"{count} rows at {self.row_pitch} um reach {top} um, "
                               f"too close to the PMOS band at {self.p_bottom} um")
        via = rule("V1.a") / 2 + rule("V1.c")
        if self.row_pitch - rule("M1.a") / 2 - via < rule("M1.b") - 1e-9:
            raise ChannelError(f"row pitch {self.row_pitch} um breaks M1.b beside a via pad")

    def connect(self, net, row, x):
        if row not in self.rows.get(net, []):
            raise ChannelError(f"net {net} has no row {row}")
        self.points.setdefault((net, row), []).append(snap(x))

    # ---------------------------------------------------------------- strips
    def place(self, strips):
        x = self.left
        for strip in strips:
            if len(strip.columns) != len(strip.gates) + 1:
                raise ChannelError("a strip needs one more column than gates")
            lengths = [self.l] * len(strip.gates)
            for index, length in (strip.lengths or {}).items():
                if not 0 <= index < len(lengths):
                    raise ChannelError(f"a strip has no gate {index} to lengthen")
                lengths[index] = length
            columns, gates, x = self.stacks(x, lengths)
            for column, net in zip(columns, strip.columns):
                self.column(column, net)
            for (gate, length), (n_net, p_net) in zip(gates, strip.gates):
                self.gate(gate, n_net, p_net, length)
            x = snap(x + rule("Act.b"))
        return snap(x - rule("Act.b"))

    def stacks(self, x, lengths):
        """One n and one p hv_mos_stack for each run of equal gate lengths, each run
        starting on the last column of the one before; (columns, (gate, L), right edge)."""
        columns, gates = [], []
        for start, length, fingers in runs(x, lengths, self.wn):
            n = self.cell.device("hv_mos_stack", start, self.n_bottom, type="n", w=self.wn,
                                 l=length, fingers=fingers)
            self.cell.device("hv_mos_stack", start, self.p_bottom, type="p", w=self.wp,
                             l=length, fingers=fingers)
            columns += n.columns[1:] if columns else n.columns
            gates += [(gate, length) for gate in n.gates]
            x = snap(start + n.width)
        return columns, gates, x

    def column(self, x, net):
        half = rule("M1.a") / 2
        n_middle = snap(self.n_bottom + self.wn / 2)
        p_middle = snap(self.p_bottom + self.wp / 2)
        self.columns.append((x, net))
        if isinstance(net, tuple):
            # a column whose n and p sides are different nets stays unjoined
            self.inner.append((x, net))
            return
        if net == SUPPLY:
            self.cell.metal1(x - half, 0, x + half, n_middle)
            self.cell.metal1(x - half, p_middle, x + half, self.cell.height)
            return
        width = self.t["metal2.width"] / 2
        x = self.strap_x(x, self.shifts.get(net, 0.0))
        self.cell.via1(x, n_middle)
        self.cell.via1(x, p_middle)
        self.cell.box("Metal2", x - width, n_middle, x + width, p_middle)
        self.straps.append(x)
        for row in self.rows.get(net, []):
            self.cell.via1(x, self.row_y(row), along="x")
            self.connect(net, row, x)

    def strap_x(self, x, shift=0.0):
        """The column's x, moved by shift and off a pin track, within the pad's slack."""
        column = x
        x = snap(x + shift)
        clear = self.t["metal2.width"] + rule("M2.b")
        slack = (rule("M1.a") + 2 * rule("Cnt.f")) / 2 - rule("V1.a") / 2 - rule("V1.c")
        if abs(shift) > slack + 1e-9:
            raise ChannelError(f"a strap at x = {column} cannot move {shift:.3f} um within its pad")
        for pin in self.pin_xs:
            away = clear - abs(x - pin)
            if away > 1e-9:
                x = snap(x + away if x > pin else x - away)
                if abs(x - column) > slack + 1e-9:
                    raise ChannelError(f"a strap at x = {column} cannot clear the pin at {pin}")
        return x

    def gate(self, left, n_net, p_net, l=None):
        l = self.l if l is None else l
        centre = snap(left + l / 2)
        self.gates.append((centre, n_net, p_net))
        reach = rule("Cnt.a") / 2 + rule("Cnt.d")
        if n_net == p_net:
            self.cell.box("GatPoly", left, self.n_bottom + self.wn, left + l, self.p_bottom)
            for row in self.rows[n_net]:
                self.contact(centre, self.row_y(row))
                self.connect(n_net, row, centre)
            return
        low, high = min(self.rows[n_net]), max(self.rows[p_net])
        n_top, p_bottom = self.row_y(low) + reach, self.row_y(high) - reach
        if p_bottom - n_top < rule("Gat.b") - 1e-9:
            raise ChannelError(f"gates {n_net} and {p_net} at x = {centre} meet: rows {low} "
                               f"and {high} leave {p_bottom - n_top:.3f} um of Gat.b")
        self.cell.box("GatPoly", left, self.n_bottom + self.wn, left + l, n_top)
        self.cell.box("GatPoly", left, p_bottom, left + l, self.p_bottom)
        self.contact(centre, self.row_y(low))
        self.connect(n_net, low, centre)
        self.contact(centre, self.row_y(high))
        self.connect(p_net, high, centre)

    def contact(self, x, y):
        half = rule("Cnt.a") / 2
        self.cell.box("Cont", x - half, y - half, x + half, y + half)

    # ---------------------------------------------------------------- pins and rows
    def pin(self, name, track, net):
        """A Metal2 pin joined to the net's lowest row."""
        row = min(self.rows[net])
        x = self.cell.pin(name, track, via_y=[self.row_y(row)], along="x")
        for strap in self.straps:
            if abs(strap - x) < self.t["metal2.width"] + rule("M2.b") - 1e-9:
                raise ChannelError(f"pin {name} at x = {x} is within M2.b of a strap at {strap}")
        self.connect(net, row, x)

    def route(self):
        """Draw each row's Metal1 and check that no two nets on a row come too close."""
        half = rule("M1.a") / 2
        end = max(rule("Cnt.a") / 2 + rule("M1.c1"), rule("V1.a") / 2 + rule("V1.c1"))
        spans = {}
        for (net, row), xs in self.points.items():
            left, right = min(xs) - end, max(xs) + end
            # a short row piece grows evenly to the least Metal1 area
            short = rule("M1.d") / rule("M1.a") - (right - left)
            if short > 1e-9:
                grow = math.ceil(short / 2 / GRID - 1e-9) * GRID
                left, right = snap(left - grow), snap(right + grow)
            y = self.row_y(row)
            self.cell.metal1(left, y - half, right, y + half)
            spans.setdefault(row, []).append((left, right, net))
        for row, pieces in spans.items():
            pieces.sort()
            for (_, right, net), (left, _, other) in zip(pieces, pieces[1:]):
                if left - right < rule("M1.b") - 1e-9:
                    raise ChannelError(f"row {row}: {net} and {other} are {left - right:.3f} um apart")

    def join_inner(self):
        """Join the columns of one inner net, such as both fingers of a guard-gate
        stack, by Metal2 across the middle of their Activ; only supply columns,
        which carry no Metal2, may stand between them."""
        half = self.t["metal2.width"] / 2
        clear = half + rule("M2.b") + rule("V1.a") / 2 + rule("M2.c1")
        for side, middle in ((0, snap(self.n_bottom + self.wn / 2)),
                             (1, snap(self.p_bottom + self.wp / 2))):
            found = {}
            for x, nets in self.inner:
                found.setdefault(nets[side], []).append(x)
            for net, xs in found.items():
                xs.sort()
                for left, right in zip(xs, xs[1:]):
                    between = [x for x, other in self.columns if left < x < right
                               and other != SUPPLY]
                    metal2 = [x for x in self.straps + self.pin_xs
                              if left - clear < x < right + clear]
                    if between or metal2:
                        raise ChannelError(f"inner net {net} at x = {left} and {right} has "
                                           "Metal2 or a signal column between its columns")
                    self.cell.via1(left, middle)
                    self.cell.via1(right, middle)
                    self.cell.box("Metal2", left, middle - half, right, middle + half)

    def label(self, net):
        """A Metal1 label on the net's first row, else on its first column or
        on its side of an unjoined column."""
        for (name, row), xs in sorted(self.points.items()):
            if name == net:
                self.cell.node(net, min(xs), self.row_y(row))
                return
        for x, name in self.columns:
            if name == net:
                self.cell.node(net, x, snap(self.n_bottom + self.wn / 2))
                return
        for x, (n_net, p_net) in self.inner:
            if net == n_net:
                self.cell.node(net, x, snap(self.n_bottom + self.wn / 2))
                return
            if net == p_net:
                self.cell.node(net, x, snap(self.p_bottom + self.wp / 2))
                return
        raise ChannelError(f"no wire of net {net} to label")
