"""The routing channel: horizontal Metal2 straps into vertical Metal3 trunks, one trunk per net, ports labelled on top."""

import math
from collections import defaultdict

import numpy as np

from . import tech
from .tech import LayoutError, rule, up


class Channel:
    """Trunks start at x, one Metal3 pitch apart. Rows lie left of x and strap rightward, passives right of the trunks."""

    def __init__(self, cell):
        self.cell = cell
        self.grid = tech.channel_grid()
        self.x = None
        self.straps = defaultdict(list)  # track y and start x, by net
        self.over = defaultdict(list)  # Metal4 straps, track y and start x, by net
        self.busy = defaultdict(list)  # taken spans, by track
        self.trunk_x = {}
        self.planned = {}  # trunk x by net, where the order is known before the straps
        self.apart = set()  # nets whose straps keep the tracks beside them from other leads

    def plan(self, order):
        """Trunk places ahead of the straps, so that a strap books its track only as far as its own trunk."""
        first = up(self.x, self.cell.p3) // self.cell.p3
        self.planned = {net: (first + k) * self.cell.p3 for k, net in enumerate(order) if net is not None}

    def strap(self, net, y, x, side):
        """A Metal2 strap on a track from x to the net's trunk, coming from the rows (side -1) or the passives (1)."""
        self.straps[net].append((y, x))
        if net in self.planned:
            span = (x, self.planned[net] + 145) if side < 0 else (self.planned[net] - 145, x)
        else:
            span = (x, math.inf) if side < 0 else (self.x, x)
        self.busy[self.cell.track(y)].append((*span, net))
        if net in self.apart:
            for side in (-1, 1):
                self.busy[self.cell.track(y) + side].append((*span, f"{net} apart"))

    def strap_over(self, net, y, x):
        """A Metal4 strap on a track from x to the net's trunk, for a cell whose ports pass over other cells."""
        self.over[net].append((y, x))

    def free(self, y, x0, x1, net):
        gap = rule("M2.b") + 290
        return all(other == net or x1 + gap <= a or b + gap <= x0 for a, b, other in self.busy[self.cell.track(y)])

    def block(self, y, x):
        """The tracks beside a 2x2 stack at (x, y)."""
        for side in (-1, 1):
            self.busy[self.cell.track(y) + side].append((x - 400, x + 400, "stack"))

    def free_track(self, y, direction, x, net):
        """The first track from y on, stepping by direction, that is free from the trunks to x."""
        p2 = self.cell.p2
        for _ in range(200):
            # a 2x2 stack's Metal2 reaches into the tracks beside its own
            start = self.planned.get(net, self.x)
            if self.free(y, min(start, x), max(start, x), net) and all(
                    self.free(y + side * p2, x - 400, x + 400, "stack") for side in (-1, 1)):
                return y
            y += direction * p2
        raise LayoutError(f"no free Metal2 track for {net}")

    def trunks(self, order):
        """One trunk per net in order, a Via2 on each of its straps; a port's trunk runs to the top and carries its label.

        None in order leaves a pitch empty, as a space between groups of trunks."""
        from laygo2.object.physical import Pin
        cell = self.cell
        p2, p3 = cell.p2, cell.p3
        first = up(self.x, p3) // p3
        top = max(y for pieces in [*self.straps.values(), *self.over.values()] for y, _ in pieces)
        self.trunk_x = {}
        for k, net in enumerate(order):
            if net is None:
                continue
            pieces, over = self.straps.get(net, []), self.over.get(net, [])
            if not pieces and not over:
                raise LayoutError(f"net {net} has nothing to connect")
            m = first + k
            x = m * p3
            self.trunk_x[net] = x
            # a Metal4 strap may lie between tracks; the trunk then reaches the track beyond it
            ys = [y for y, _ in [*pieces, *over]]
            high = up(top + 2 * p2 if net in cell.circuit.ports else max(ys), p2)
            if len(ys) > 1 or net in cell.circuit.ports:
                wire = self.grid.route(mn=[[m, cell.track(min(ys))], [m, cell.track(high)]])
                cell.design.append(wire)
            for y, _ in pieces:
                cell.design.append(self.grid.via(mn=[m, cell.track(y)]))
            for y, _ in over:
                cell.via("Metal3", "Metal4", x, y)
            if net in cell.circuit.ports:
                half = tech.m3_width() // 2
                cell.design.append(Pin(xy=np.array([[x - half, high - 500], [x + half, high]]),
                                       layer=["Metal3", "pin"], netname=net))
        half = tech.m2_width() // 2
        for layer, straps in (("Metal2", self.straps), ("Metal4", self.over)):
            for net, pieces in straps.items():
                x = self.trunk_x[net]
                for y, start in pieces:
                    cell.rect(layer, (min(start, x) - 145, y - half, max(start, x) + 145, y + half))
