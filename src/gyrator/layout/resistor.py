"""n+ diffusion resistor segments, and rows of them with their metal-2 tracks."""

from __future__ import annotations

from dataclasses import dataclass, field

from gyrator.kit import Kit
from gyrator.layout.primitives import TRACK_CLEAR_NM, TRACK_WIDTH_NM, contact_row, implant_around, pad_size, track_pitch, tracks_of, via
from gyrator.layout.shapes import Layout, LayoutError, Rect, centred
from gyrator.netlist import Res

MODEL = "sky130_fd_pr__res_generic_nd"

# 25 squares, about 2.95 kohm at tt and 27 C
UNIT_W_NM = 1000
UNIT_L_NM = 25000


@dataclass(frozen=True)
class ResUnit:
    """One drawn segment, in the layout's own coordinates. body is the diff.res marker."""

    w: int
    l: int
    diff: Rect
    body: Rect
    top: Rect
    bottom: Rect


@dataclass(frozen=True)
class Head:
    licon: list[int]
    li: Rect
    mcon: list[int]
    met1: Rect


def head_length(kit: Kit) -> int:
    """Diffusion beyond each end of the body, holding one row of contacts."""
    return kit.snap(kit.rule("licon.1") + 2 * kit.rule("licon.5c"))


def contact_head(kit: Kit, x0: int, x1: int, cy: int) -> Head:
    """Contacts, li and the metal-1 bar of one head across the diffusion from x0 to x1."""
    licon, mcon = kit.rule("licon.1"), kit.rule("ct.1")
    enclose = kit.rule("licon.5")
    licons = contact_row(kit, x0 + enclose, x1 - enclose, "licon.1", "licon.2")
    over = kit.rule("li.5")
    li = Rect(licons[0] - licon // 2 - over, cy - licon // 2, licons[-1] + licon - licon // 2 + over, cy - licon // 2 + licon)
    mcons = contact_row(kit, li.x0, li.x1, "ct.1", "ct.2")
    _, height = pad_size(kit, "met1", horizontal=True)
    end = kit.rule("m1.5")
    length = mcons[-1] - mcons[0] + mcon + 2 * end
    length = max(length, 2 * kit.snap(kit.rule("m1.6") / height / 2))
    cx = (mcons[0] + mcons[-1]) // 2
    cx -= cx % kit.grid_nm
    return Head(licons, li, mcons, centred(cx, cy, length, height))


def least_width(kit: Kit) -> int:
    return max(kit.rule("difftap.1"), kit.rule("licon.1") + 2 * kit.rule("licon.5"))


def diffusion_resistor(layout: Layout, w: int, l: int, x: int, y: int, implant: bool = True) -> ResUnit:
    """One vertical segment of n+ diffusion, diffusion lower left at (x, y).

    The body of w by l lies between two heads, each contacted up to a metal-1 bar. Magic
    takes diff.res under nsdm as the resistor whether or not diffusion is drawn there,
    so the marker covers the body exactly and never the heads.
    """
    kit = layout.kit
    if w < kit.rule("difftap.1"):
        raise LayoutError(f"W of {w} nm is below the {kit.rule('difftap.1')} nm of difftap.1")
    if w < least_width(kit):
        raise LayoutError(f"W of {w} nm is below the {least_width(kit)} nm that a head contact needs")
    if l <= 0:
        raise LayoutError(f"L of {l} nm is not positive")
    for value in (w, l):
        if value % kit.grid_nm:
            raise LayoutError(f"size {value} nm is off the {kit.grid_nm} nm grid")
    head = head_length(kit)
    diff = layout.add("diff.drawing", Rect(x, y, x + w, y + l + 2 * head))
    body = layout.add("diff.res", Rect(x, y + head, x + w, y + head + l))

    # contacted heads
    licon, mcon = kit.rule("licon.1"), kit.rule("ct.1")
    offset = kit.rule("licon.5c") + licon // 2
    bars = []
    for cy in (diff.y0 + offset, diff.y1 - licon - kit.rule("licon.5c") + licon // 2):
        parts = contact_head(kit, diff.x0, diff.x1, cy)
        for cx in parts.licon:
            layout.add("licon1.drawing", centred(cx, cy, licon, licon))
        layout.add("li1.drawing", parts.li)
        for cx in parts.mcon:
            layout.add("mcon.drawing", centred(cx, cy, mcon, mcon))
        bars.append(layout.add("met1.drawing", parts.met1))

    if implant:
        implant_around(layout, "nfet", diff)
    return ResUnit(w, l, diff, body, top=bars[1], bottom=bars[0])


def resistor_pitch(kit: Kit, w: int) -> int:
    """Distance between neighbouring segments: diffusion, li or metal 1, whichever needs most."""
    parts = contact_head(kit, 0, w, 0)
    return kit.snap(
        max(
            w + kit.rule("difftap.3"),
            parts.li.width + kit.rule("li.3"),
            parts.met1.width + kit.rule("m1.2"),
        )
    )


@dataclass(frozen=True)
class Segment:
    """One segment of a row. A dummy has no name and both ends on one rail."""

    name: str | None
    top: str
    bottom: str


@dataclass
class ResRow:
    w: int
    l: int
    units: list[Segment]
    placed: list[ResUnit] = field(default_factory=list)
    above: dict[str, int] = field(default_factory=dict)
    below: dict[str, int] = field(default_factory=dict)
    content: Rect | None = None

    def width(self, kit: Kit) -> int:
        return (len(self.units) - 1) * resistor_pitch(kit, self.w) + self.w

    def tracks(self) -> dict[str, list[int]]:
        return tracks_of(self.above, self.below)

    def devices(self, body: str) -> list[Res]:
        """Every segment of the row, dummies too: netgen keeps a shorted resistor, so the netlist must list it."""
        found = []
        for index, unit in enumerate(self.units):
            name = f"R{unit.name}" if unit.name is not None else f"RDUMMY{index}"
            found.append(Res(name, MODEL, unit.top, unit.bottom, body, self.w, self.l))
        return found


def draw_resistor_row(layout: Layout, row: ResRow, x: int, y: int, above: list[str], below: list[str]) -> None:
    """Segments left to right from (x, y), each top head run up to its net's track and each bottom head down.

    The tracks themselves are drawn later, once the group's width is known.
    """
    kit = layout.kit
    if not row.units:
        raise LayoutError("resistor row has no segments")
    for side, wanted, nets in (("above", {u.top for u in row.units}, above), ("below", {u.bottom for u in row.units}, below)):
        for missing in sorted(wanted - set(nets)):
            raise LayoutError(f"resistor row has no track {side} for net {missing}")
    step = resistor_pitch(kit, row.w)
    for i in range(len(row.units)):
        row.placed.append(diffusion_resistor(layout, row.w, row.l, x + i * step, y, implant=False))
    diffs = row.placed[0].diff.union(row.placed[-1].diff)
    implant_around(layout, "nfet", diffs)

    pitch = track_pitch()
    first_above = kit.snap(diffs.y1 + TRACK_CLEAR_NM)
    first_below = kit.snap(diffs.y0 - TRACK_CLEAR_NM)
    first_below -= first_below % kit.grid_nm
    row.above = {net: first_above + i * pitch for i, net in enumerate(above)}
    row.below = {net: first_below - i * pitch for i, net in enumerate(below)}

    # risers from the heads to the tracks
    width, pad = pad_size(kit, "met1", horizontal=False)
    for unit, drawn in zip(row.units, row.placed):
        for bar, cy in ((drawn.top, row.above[unit.top]), (drawn.bottom, row.below[unit.bottom])):
            cx = bar.cx - bar.cx % kit.grid_nm
            y0, y1 = (bar.y0, cy + pad // 2) if cy > bar.cy else (cy - pad // 2, bar.y1)
            layout.add("met1.drawing", Rect(cx - width // 2, y0, cx - width // 2 + width, y1))
            via(layout, cx, cy, "met2", (False, True))

    half = TRACK_WIDTH_NM // 2
    ys = [*row.above.values(), *row.below.values()]
    heads = [bar for drawn in row.placed for bar in (drawn.top, drawn.bottom)]
    left = min(diffs.x0, *(bar.x0 for bar in heads))
    right = max(diffs.x1, *(bar.x1 for bar in heads))
    row.content = Rect(left, min(ys) - half, right, max(ys) + half)
