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

import math
from dataclasses import dataclass

from .rules import GRID, rule, snap

SUPPLY = "supply"


@dataclass
class Strip:
    columns: list           # net of each contacted column, SUPPLY for VSS below and VDD above
    gates: list             # (n gate net, p gate net) between consecutive columns


class ChannelError(ValueError):
    """A floor plan whose wiring would break a rule or short two nets."""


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
            fingers = len(strip.gates)
            n = self.cell.device("hv_mos_stack", x, self.n_bottom, type="n", w=self.wn,
                                 l=self.l, fingers=fingers)
            self.cell.device("hv_mos_stack", x, self.p_bottom, type="p", w=self.wp,
                             l=self.l, fingers=fingers)
            for column, net in zip(n.columns, strip.columns):
                self.column(column, net)
            for gate, (n_net, p_net) in zip(n.gates, strip.gates):
                self.gate(gate, n_net, p_net)
            x = snap(x + n.width + rule("Act.b"))
        return snap(x - rule("Act.b"))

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

    def gate(self, left, n_net, p_net):
        l = self.l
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
