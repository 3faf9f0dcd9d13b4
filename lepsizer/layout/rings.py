"""Tap rings of four abutting ptap1 or ntap1 pieces."""

import dataclasses
import math

from . import rows, tech
from .tech import rule

TAP_WIDTH = 1000  # NBL.a asks 1 um of nBuLay, and ntap1 draws its nBuLay over the whole tap
RING_MARGIN = 1000


@dataclasses.dataclass
class Ring:
    net: str
    outer: tuple
    inner: tuple

    @property
    def left_inner(self):
        return self.inner[0]

    @property
    def right_inner(self):
        return self.inner[2]

    @property
    def right_centre(self):
        return self.inner[2] + TAP_WIDTH // 2


def ring(cell, kind, box, net, name=None):
    """A tap ring of four PCell pieces around box (x0, y0, x1, y1), the inner opening."""
    pitch = rule("Cnt.a") + rule("Cnt.b")
    x0, y0, x1, y1 = box
    count = math.ceil((y1 - y0 - 20) / pitch)
    height = count * pitch + 20  # contacts of a side piece sit 0.1 um from its ends, 0.18 um from the crosspieces' ones
    x0, x1 = tech.snap(x0), tech.snap(x1)
    y0 = tech.snap(y0)
    y1 = y0 + height
    t = TAP_WIDTH
    width = x1 - x0 + 2 * t
    pieces = [(x0 - t, y0 - t, width, t), (x0 - t, y1, width, t), (x0 - t, y0, t, height), (x1, y0, t, height)]
    for k, (x, y, w, l) in enumerate(pieces):
        cell.place(kind, {"w": tech.microns(w), "l": tech.microns(l)}, x, y, f"{name or kind + '_' + net}_{k}")
    inset = 80
    for x in (x0 - t, x1):
        cell.rect("Metal1", (x + inset, y0 - t + 500, x + t - inset, y0 + 500))
        cell.rect("Metal1", (x + inset, y1 - 500, x + t - inset, y1 + t - 500))
    return Ring(net, (x0 - t, y0 - t, x1 + t, y1 + t), (x0, y0, x1, y1))


def region(cell, kind, net, placed, bottom, left, width, rungs=False):
    """Rows stacked upward from bottom, centred on width, and the ring around them.

    With rungs, a tap strip joins the two sides between every two rows, so that
    each row sits in an opening of its own."""
    spacing = 2 * RING_MARGIN + TAP_WIDTH if rungs else None
    top = rows.stack(cell, placed, bottom, left, width, spacing)
    box = (left - RING_MARGIN, bottom - RING_MARGIN, left + width + RING_MARGIN, top + RING_MARGIN)
    found = ring(cell, kind, box, net)
    if rungs:
        for k, row in enumerate(placed[:-1]):
            rung(cell, kind, found, tech.snap(row.top + RING_MARGIN), f"{kind}_{net}_rung{k}")
    return found


def rung(cell, kind, ring, y, name):
    """A tap strip across the opening of ring at y, its Metal1 joined to both sides."""
    x0, _, x1, _ = ring.inner
    t = TAP_WIDTH
    cell.place(kind, {"w": tech.microns(x1 - x0), "l": tech.microns(t)}, x0, y, name)
    inset, reach = 80, 300
    cell.rect("Metal1", (x0 - t + inset, y + inset, x0 + reach, y + t - inset))
    cell.rect("Metal1", (x1 - reach, y + inset, x1 + t - inset, y + t - inset))
