"""Devices, taps, guard rings and vias drawn from the kit's rules."""

from __future__ import annotations

from dataclasses import dataclass

from gyrator.kit import Kit
from gyrator.layout.shapes import Layout, LayoutError, Rect, centred

METALS = ("li1", "met1", "met2", "met3", "met4")


@dataclass(frozen=True)
class Cut:
    layer: str
    size: str
    space: str
    below: str
    below_all: str
    below_two: str
    above: str
    above_all: str
    above_two: str


# one entry for each cut between neighbouring metals; enclosure rules as the KLayout deck names them
CUTS = {
    "met1": Cut("mcon.drawing", "ct.1", "ct.2", "li1", "", "", "met1", "m1.4", "m1.5"),
    "met2": Cut("via.drawing", "via.1a", "via.2", "met1", "via.4a", "via1.5a", "met2", "m2.4", "m2.5"),
    "met3": Cut("via2.drawing", "via2.1a", "via2.2", "met2", "via2.4", "via2.5", "met3", "m3.4", "m3.5"),
    "met4": Cut("via3.drawing", "via3.1a", "via3.2", "met3", "via3.4", "via3.5", "met4", "m4.3", "m4.5"),
}

METAL_WIDTH = {"li1": "li.1", "met1": "m1.1", "met2": "m2.1", "met3": "m3.1", "met4": "m4.1"}
METAL_SPACE = {"li1": "li.3", "met1": "m1.2", "met2": "m2.2", "met3": "m3.2", "met4": "m4.2"}
METAL_AREA = {"li1": "li.6", "met1": "m1.6", "met2": "m2.6", "met3": "m3.6", "met4": "m4.4"}
# metal-2 tracks above and below a row
TRACK_WIDTH_NM = 300
TRACK_SPACE_NM = 160
TRACK_CLEAR_NM = 400


def rule(kit: Kit, name: str) -> int:
    return kit.rule(name) if name else 0


def pad_size(kit: Kit, metal: str, horizontal: bool) -> tuple[int, int]:
    """Width and height of the least metal pad that lands on every cut touching it.

    The larger enclosure goes along the pad's long direction (x when horizontal).
    """
    across = along = 0
    for cut in CUTS.values():
        size = kit.rule(cut.size)
        if cut.below == metal:
            across = max(across, size + 2 * rule(kit, cut.below_all))
            along = max(along, size + 2 * max(rule(kit, cut.below_two), rule(kit, cut.below_all)))
        if cut.above == metal:
            across = max(across, size + 2 * rule(kit, cut.above_all))
            along = max(along, size + 2 * max(rule(kit, cut.above_two), rule(kit, cut.above_all)))
    across = max(across, kit.rule(METAL_WIDTH[metal]))
    return (along, across) if horizontal else (across, along)


def via(layout: Layout, cx: int, cy: int, top: str, horizontal: tuple[bool, bool] = (False, False)) -> None:
    """One cut up to metal `top`, with both its metals enclosing it.

    horizontal says, for the metal below and the metal above, whether the larger
    enclosure runs along x.
    """
    kit = layout.kit
    cut = CUTS[top]
    size = kit.rule(cut.size)
    layout.add(cut.layer, centred(cx, cy, size, size))
    pairs = ((cut.below, cut.below_all, cut.below_two), (cut.above, cut.above_all, cut.above_two))
    for (metal, all_sides, two_sides), along_x in zip(pairs, horizontal):
        across = max(size + 2 * rule(kit, all_sides), kit.rule(METAL_WIDTH[metal]))
        along = size + 2 * max(rule(kit, two_sides), rule(kit, all_sides))
        along = max(along, 2 * kit.snap(kit.rule(METAL_AREA[metal]) / across / 2))
        width, height = (along, across) if along_x else (across, along)
        layout.add(f"{metal}.drawing", centred(cx, cy, width, height))


def via_stack(layout: Layout, cx: int, cy: int, bottom: str, top: str) -> None:
    """Cuts from metal `bottom` up to metal `top` at one point."""
    start, stop = METALS.index(bottom), METALS.index(top)
    if stop <= start:
        raise LayoutError(f"via stack from {bottom} to {top} goes nowhere")
    for metal in METALS[start + 1 : stop + 1]:
        via(layout, cx, cy, metal)


def contact_row(kit: Kit, start: int, stop: int, size_rule: str, space_rule: str) -> list[int]:
    """Centres of as many cuts as fit between start and stop, centred."""
    size, space = kit.rule(size_rule), kit.rule(space_rule)
    count = (stop - start - size) // (size + space) + 1
    if count < 1:
        raise LayoutError(f"no room for a {size_rule} cut in {stop - start} nm")
    used = count * size + (count - 1) * space
    first = start + (stop - start - used) // 2
    first -= first % kit.grid_nm
    return [first + size // 2 + i * (size + space) for i in range(count)]


@dataclass(frozen=True)
class MosUnit:
    """Terminals of one drawn transistor, in the layout's own coordinates."""

    kind: str
    w: int
    l: int
    nf: int
    diff: Rect
    columns: list[Rect]
    gate: Rect
    bar: Rect

    @property
    def sources(self) -> list[Rect]:
        return self.columns[0::2]

    @property
    def drains(self) -> list[Rect]:
        return self.columns[1::2]


def mos_pitches(kit: Kit) -> tuple[int, int, int]:
    """End and middle source/drain lengths, and the gap from diffusion to the poly bar."""
    licon, to_gate = kit.rule("licon.1"), kit.rule("licon.11")
    end = kit.snap(max(to_gate + licon + kit.rule("licon.5c"), kit.rule("poly.7")))
    middle = kit.snap(licon + 2 * to_gate)
    m1_clear = kit.rule("m1.2") + 2 * kit.rule("m1.5") + kit.rule("li.5") - kit.rule("licon.5c") - kit.rule("licon.8a")
    bar_gap = kit.snap(
        max(
            kit.rule("poly.8"),
            kit.rule("licon.14") - kit.rule("licon.8a"),
            kit.rule("npc.4") + kit.rule("licon.15") - kit.rule("licon.8a"),
            m1_clear,
        )
    )
    return end, middle, bar_gap


def mos_width(kit: Kit, l: int, nf: int) -> int:
    end, middle, _ = mos_pitches(kit)
    return 2 * end + nf * l + (nf - 1) * middle


def mosfet(layout: Layout, kind: str, w: int, l: int, nf: int, x: int, y: int, implant: bool = True) -> MosUnit:
    """One transistor with nf vertical fingers, diffusion lower left at (x, y).

    Source and drain columns alternate from the left, starting with a source. The fingers
    are joined by a poly bar below the diffusion with one contact a finger.
    """
    kit = layout.kit
    if kind not in ("nfet", "pfet"):
        raise LayoutError(f"unknown transistor kind {kind!r}")
    if nf < 1:
        raise LayoutError(f"nf must be 1 or more, not {nf}")
    if w < kit.rule("difftap.2"):
        raise LayoutError(f"W of {w} nm is below the {kit.rule('difftap.2')} nm of difftap.2")
    if l < kit.rule("poly.1a"):
        raise LayoutError(f"L of {l} nm is below the {kit.rule('poly.1a')} nm of poly.1a")
    if kind == "pfet" and l < kit.extras["pfet_min_l_nm"]:
        raise LayoutError(f"pfet L of {l} nm is below the project's {kit.extras['pfet_min_l_nm']} nm")
    for value in (w, l):
        if value % kit.grid_nm:
            raise LayoutError(f"size {value} nm is off the {kit.grid_nm} nm grid")
    end, middle, bar_gap = mos_pitches(kit)
    licon = kit.rule("licon.1")
    diff = layout.add("diff.drawing", Rect(x, y, x + mos_width(kit, l, nf), y + w))

    # source and drain columns
    fingers = [x + end + i * (l + middle) for i in range(nf)]
    centres = [x + end - kit.rule("licon.11") - licon // 2]
    centres += [f + l + middle // 2 for f in fingers[:-1]]
    centres += [fingers[-1] + l + kit.rule("licon.11") + licon // 2]
    enclose = kit.rule("licon.5c")
    rows = contact_row(kit, y + enclose, y + w - enclose, "licon.1", "licon.2")
    columns = []
    for cx in centres:
        for cy in rows:
            layout.add("licon1.drawing", centred(cx, cy, licon, licon))
        li = Rect(cx - licon // 2, rows[0] - licon // 2 - kit.rule("li.5"), cx + licon - licon // 2, rows[-1] + licon - licon // 2 + kit.rule("li.5"))
        layout.add("li1.drawing", li)
        mcons = contact_row(kit, li.y0, li.y1, "ct.1", "ct.2")
        for cy in mcons:
            layout.add("mcon.drawing", centred(cx, cy, kit.rule("ct.1"), kit.rule("ct.1")))
        width, _ = pad_size(kit, "met1", horizontal=False)
        half = kit.rule("ct.1") // 2
        m1 = Rect(cx - width // 2, mcons[0] - half - kit.rule("m1.5"), cx - width // 2 + width, mcons[-1] + half + kit.rule("m1.5"))
        columns.append(layout.add("met1.drawing", m1))

    # fingers and the poly bar with its contacts
    bar_top = y - bar_gap
    bar_height = licon + 2 * kit.rule("licon.8a")
    for f in fingers:
        layout.add("poly.drawing", Rect(f, bar_top, f + l, y + w + kit.rule("poly.8")))
    spill = max(0, (licon + 2 * kit.rule("licon.8") - l) // 2)
    spill += spill % kit.grid_nm
    bar = layout.add("poly.drawing", Rect(fingers[0] - spill, bar_top - bar_height, fingers[-1] + l + spill, bar_top))
    cy = bar.cy
    for f in fingers:
        layout.add("licon1.drawing", centred(f + l // 2, cy, licon, licon))
    npc = kit.rule("licon.15")
    layout.add("npc.drawing", Rect(fingers[0] + l // 2 - licon // 2 - npc, cy - licon // 2 - npc, fingers[-1] + l // 2 + licon // 2 + npc, cy + licon // 2 + npc))
    li_over = kit.snap(kit.rule("li.5") + 5)
    gate_li = Rect(fingers[0] + l // 2 - licon // 2 - li_over, cy - licon // 2, fingers[-1] + l // 2 + licon // 2 + li_over, cy - licon // 2 + licon)
    layout.add("li1.drawing", gate_li)
    mx = gate_li.cx - gate_li.cx % kit.grid_nm
    layout.add("mcon.drawing", centred(mx, cy, kit.rule("ct.1"), kit.rule("ct.1")))
    width, _ = pad_size(kit, "met1", horizontal=False)
    top = cy + kit.rule("ct.1") // 2 + kit.rule("m1.5")
    height = kit.snap(max(kit.rule("ct.1") + 2 * kit.rule("m1.5"), kit.rule("m1.6") / width))
    gate = layout.add("met1.drawing", Rect(mx - width // 2, top - height, mx - width // 2 + width, top))

    if implant:
        implant_around(layout, kind, diff)
    return MosUnit(kind, w, l, nf, diff, columns, gate, bar)


def implant_around(layout: Layout, kind: str, diff: Rect) -> None:
    """Source/drain implant, and for a pfet its n-well, around the diffusion."""
    kit = layout.kit
    layer = "nsdm.drawing" if kind == "nfet" else "psdm.drawing"
    layout.add(layer, grow_to(kit, diff, kit.rule("n/psdm.5a"), kit.rule("nsdm.1")))
    if kind == "pfet":
        layout.add("nwell.drawing", grow_to(kit, diff, kit.rule("difftap.8"), kit.rule("nwell.1")))


def grow_to(kit: Kit, rect: Rect, margin: int, least: int) -> Rect:
    """The rectangle grown by margin, and further where it is narrower than least."""
    grown = rect.grow(margin)
    dx = max(0, kit.snap((least - grown.width) / 2))
    dy = max(0, kit.snap((least - grown.height) / 2))
    return grown.grow(dx, dy)


@dataclass(frozen=True)
class Ring:
    net: str
    kind: str
    outer: Rect
    inner: Rect
    metal: list[Rect]


def tap_width(kit: Kit) -> int:
    return kit.snap(kit.rule("licon.1") + 2 * kit.rule("licon.5c"))


def guard_ring(layout: Layout, kind: str, net: str, inner: Rect) -> Ring:
    """A closed ring of tap just outside `inner`, contacted up to metal 1 all round.

    kind "ntap" is n+ tap in an n-well that also covers the inside; "ptap" is p+ tap
    in the substrate.
    """
    kit = layout.kit
    if kind not in ("ntap", "ptap"):
        raise LayoutError(f"unknown ring kind {kind!r}")
    t = tap_width(kit)
    outer = inner.grow(t)
    sides = [
        Rect(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
    for side in sides:
        layout.add("tap.drawing", side)
    implant = "nsdm.drawing" if kind == "ntap" else "psdm.drawing"
    margin = kit.rule("n/psdm.5b")
    grown = outer.grow(margin)
    shrunk = inner.grow(-margin)
    for side in (
        Rect(grown.x0, grown.y0, grown.x1, shrunk.y0),
        Rect(grown.x0, shrunk.y1, grown.x1, grown.y1),
        Rect(grown.x0, shrunk.y0, shrunk.x0, shrunk.y1),
        Rect(shrunk.x1, shrunk.y0, grown.x1, shrunk.y1),
    ):
        layout.add(implant, side)
    if kind == "ntap":
        layout.add("nwell.drawing", outer.grow(kit.rule("difftap.10")))

    licon, mcon = kit.rule("licon.1"), kit.rule("ct.1")
    end = kit.rule("licon.7")
    metal: list[Rect] = []
    m1_width, _ = pad_size(kit, "met1", horizontal=False)
    m1_grow = (m1_width - t + 1) // 2
    m1_grow += m1_grow % kit.grid_nm
    for side, horizontal in zip(sides, (True, True, False, False)):
        if horizontal:
            cy = side.cy
            for cx in contact_row(kit, side.x0 + t + end, side.x1 - t - end, "licon.1", "licon.2"):
                layout.add("licon1.drawing", centred(cx, cy, licon, licon))
            for cx in contact_row(kit, side.x0 + t, side.x1 - t, "ct.1", "ct.2"):
                layout.add("mcon.drawing", centred(cx, cy, mcon, mcon))
        else:
            cx = side.cx
            for cy in contact_row(kit, side.y0 + end, side.y1 - end, "licon.1", "licon.2"):
                layout.add("licon1.drawing", centred(cx, cy, licon, licon))
            # keep clear of the corner mcons of the horizontal sides
            for cy in contact_row(kit, side.y0 + kit.rule("ct.2"), side.y1 - kit.rule("ct.2"), "ct.1", "ct.2"):
                layout.add("mcon.drawing", centred(cx, cy, mcon, mcon))
        layout.add("li1.drawing", side)
        metal.append(layout.add("met1.drawing", side.grow(m1_grow) if m1_grow > 0 else side))
    return Ring(net, kind, outer, inner, metal)


def tap(layout: Layout, kind: str, rect: Rect) -> Rect:
    """A lone tap strip, contacted to metal 1 along its length, with its implant."""
    kit = layout.kit
    layout.add("tap.drawing", rect)
    implant = "nsdm.drawing" if kind == "ntap" else "psdm.drawing"
    layout.add(implant, grow_to(kit, rect, kit.rule("n/psdm.5b"), kit.rule("nsdm.1")))
    if kind == "ntap":
        layout.add("nwell.drawing", grow_to(kit, rect, kit.rule("difftap.10"), kit.rule("nwell.1")))
    licon, mcon = kit.rule("licon.1"), kit.rule("ct.1")
    horizontal = rect.width >= rect.height
    end = kit.rule("licon.7")
    if horizontal:
        for cx in contact_row(kit, rect.x0 + end, rect.x1 - end, "licon.1", "licon.2"):
            layout.add("licon1.drawing", centred(cx, rect.cy, licon, licon))
        for cx in contact_row(kit, rect.x0, rect.x1, "ct.1", "ct.2"):
            layout.add("mcon.drawing", centred(cx, rect.cy, mcon, mcon))
    else:
        for cy in contact_row(kit, rect.y0 + end, rect.y1 - end, "licon.1", "licon.2"):
            layout.add("licon1.drawing", centred(rect.cx, cy, licon, licon))
        for cy in contact_row(kit, rect.y0, rect.y1, "ct.1", "ct.2"):
            layout.add("mcon.drawing", centred(rect.cx, cy, mcon, mcon))
    layout.add("li1.drawing", rect)
    return layout.add("met1.drawing", rect)


def tracks_of(above: dict[str, int], below: dict[str, int]) -> dict[str, list[int]]:
    """Every track of a row, net by net, above and below together."""
    found: dict[str, list[int]] = {}
    for net, y in [*above.items(), *below.items()]:
        found.setdefault(net, []).append(y)
    return found


def track_pitch() -> int:
    return TRACK_WIDTH_NM + TRACK_SPACE_NM
