"""Rows of matched transistors with their metal-2 tracks, and groups of rows in guard rings."""

from __future__ import annotations

from dataclasses import dataclass, field

from gyrator.kit import Kit
from gyrator.layout.primitives import (
    TRACK_CLEAR_NM, TRACK_WIDTH_NM, MosUnit, Ring, guard_ring, implant_around, mos_width, mosfet, pad_size, track_pitch, tracks_of, via,
)
from gyrator.layout.resistor import ResRow
from gyrator.layout.shapes import Layout, LayoutError, Rect

RING_CLEAR_X_NM = 500
RING_CLEAR_Y_NM = 300


@dataclass(frozen=True)
class Unit:
    """One drawn transistor of a row. A dummy has no name and every terminal on one rail."""

    name: str | None
    drain: str
    gate: str
    source: str


@dataclass
class Row:
    kind: str
    w: int
    l: int
    nf: int
    units: list[Unit]
    placed: list[MosUnit] = field(default_factory=list)
    above: dict[str, int] = field(default_factory=dict)
    below: dict[str, int] = field(default_factory=dict)
    content: Rect | None = None

    def finger_w(self, kit: Kit) -> int:
        """w is the total width, as the models take it; each finger gets w/nf."""
        finger, rest = divmod(self.w, self.nf)
        if rest or finger % kit.grid_nm:
            raise LayoutError(f"W {self.w} nm does not split into {self.nf} fingers on the {kit.grid_nm} nm grid")
        return finger

    def width(self, kit: Kit) -> int:
        return len(self.units) * mos_width(kit, self.l, self.nf) + (len(self.units) - 1) * kit.rule("difftap.3")

    def tracks(self) -> dict[str, list[int]]:
        return tracks_of(self.above, self.below)


def draw_row(layout: Layout, row: Row, x: int, y: int, above: list[str], below: list[str]) -> None:
    """Units left to right from (x, y), source/drain tracks above and gate tracks below.

    Every column runs up in metal 1 to its net's track and every gate down to its own.
    The tracks themselves are drawn later, once the group's width is known.
    """
    kit = layout.kit
    sd_nets = {n for u in row.units for n in (u.drain, u.source)}
    gate_nets = {u.gate for u in row.units}
    for missing in sorted(sd_nets - set(above)) + sorted(gate_nets - set(below)):
        raise LayoutError(f"row has no track for net {missing}")
    step = mos_width(kit, row.l, row.nf) + kit.rule("difftap.3")
    finger = row.finger_w(kit)
    for i, unit in enumerate(row.units):
        row.placed.append(mosfet(layout, row.kind, finger, row.l, row.nf, x + i * step, y, implant=False))
    diffs = row.placed[0].diff.union(row.placed[-1].diff)
    implant_around(layout, row.kind, diffs)

    top = max(max(c.y1 for c in m.columns) for m in row.placed)
    top = max(top, y + finger + kit.rule("poly.8"))
    bottom = min(min(m.gate.y0, m.bar.y0) for m in row.placed)
    pitch = track_pitch()
    first_above = kit.snap(top + TRACK_CLEAR_NM)
    first_below = kit.snap(bottom - TRACK_CLEAR_NM)
    first_below -= first_below % kit.grid_nm
    row.above = {net: first_above + i * pitch for i, net in enumerate(above)}
    row.below = {net: first_below - i * pitch for i, net in enumerate(below)}

    _, pad = pad_size(kit, "met1", horizontal=False)
    for unit, mos in zip(row.units, row.placed):
        for index, column in enumerate(mos.columns):
            net = unit.source if index % 2 == 0 else unit.drain
            cy = row.above[net]
            layout.add("met1.drawing", Rect(column.x0, column.y0, column.x1, cy + pad // 2))
            via(layout, column.cx, cy, "met2", (False, True))
        cy = row.below[unit.gate]
        gate = mos.gate
        layout.add("met1.drawing", Rect(gate.x0, cy - pad // 2, gate.x1, gate.y1))
        via(layout, gate.cx, cy, "met2", (False, True))

    half = TRACK_WIDTH_NM // 2
    ys = [*row.above.values(), *row.below.values()]
    row.content = Rect(diffs.x0, min(ys) - half, diffs.x1, max(ys) + half)


@dataclass
class Group:
    """Rows of one matched group inside one guard ring."""

    name: str
    ring_kind: str
    ring_net: str
    rows: list[Row | ResRow]
    ring: Ring | None = None


def ring_inner(content: Rect, left: int, right: int) -> Rect:
    return Rect(left - RING_CLEAR_X_NM, content.y0 - RING_CLEAR_Y_NM, right + RING_CLEAR_X_NM, content.y1 + RING_CLEAR_Y_NM)


def draw_tracks(layout: Layout, rows: list[Row | ResRow], x0: int, x1: int) -> None:
    half = TRACK_WIDTH_NM // 2
    for row in rows:
        for y in [*row.above.values(), *row.below.values()]:
            layout.add("met2.drawing", Rect(x0, y - half, x1, y + half))


def tie_ring(layout: Layout, group: Group) -> None:
    """Vias from the ring's sides to every track of the ring's own net."""
    if group.ring is None:
        raise LayoutError(f"group {group.name} has no ring yet")
    left, right = group.ring.metal[2], group.ring.metal[3]
    for row in group.rows:
        for y in row.tracks().get(group.ring_net, []):
            for side in (left, right):
                via(layout, side.cx, y, "met2", (False, True))
