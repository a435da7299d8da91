"""The transconductor core of the FB-VDBA: switched PMOS slices over one NMOS mirror load."""

from __future__ import annotations

from dataclasses import dataclass

from gyrator.design import Size, TransconductorSizes
from gyrator.kit import Kit
from gyrator.layout.arrays import RING_CLEAR_Y_NM, Group, Row, Unit, draw_row, draw_tracks, ring_inner, tie_ring
from gyrator.layout.primitives import guard_ring, tap_width, via
from gyrator.layout.shapes import Layout, Rect
from gyrator.netlist import Mos, Subckt

NAME = "transconductor"
GROUP_GAP_NM = 2000
M3_WIDTH_NM = 340
M3_SPACE_NM = 300


@dataclass(frozen=True)
class Role:
    """One matched device before it is split into units."""

    name: str
    drain: str
    gate: str
    source: str


@dataclass
class CellView:
    subckt: Subckt
    layout: Layout
    dummies: list[tuple[str, Size]]


def ports(slices: int) -> list[str]:
    return ["INP", "INN", *(f"VB{k}" for k in range(1, slices + 1)), "ZP", "ZN", "YP", "YN", "VDD", "VSS"]


def roles(slices: int) -> dict[str, list[Role]]:
    tail = [Role(f"T{k}", f"S{k}", f"VB{k}", "VDD") for k in range(1, slices + 1)]
    pair: list[Role] = []
    for k in range(1, slices + 1):
        pair += [Role(f"A{k}", "XA", "INP", f"S{k}"), Role(f"B{k}", "XB", "INN", f"S{k}")]
    mirror = [
        Role("ZP", "ZP", "XA", "VSS"),
        Role("ZN", "ZN", "XB", "VSS"),
        Role("NA", "XA", "XA", "VSS"),
        Role("NB", "XB", "XB", "VSS"),
        Role("YN", "YN", "XA", "VSS"),
        Role("YP", "YP", "XB", "VSS"),
    ]
    return {"tail": tail, "pair": pair, "mirror": mirror}


def mirrored(group: list[Role], rail: str) -> list[Unit]:
    """Each device as two units placed symmetrically about the middle, with a dummy at each end."""
    dummy = Unit(None, rail, rail, rail)
    first = [Unit(f"{r.name}A", r.drain, r.gate, r.source) for r in group]
    second = [Unit(f"{r.name}B", r.drain, r.gate, r.source) for r in reversed(group)]
    return [dummy, *first, *second, dummy]


def build(kit: Kit, sizes: TransconductorSizes) -> CellView:
    slices = sizes.slices
    groups = roles(slices)
    nfet, pfet = kit.device("nfet"), kit.device("pfet")
    rows = {
        "mirror": Row("nfet", sizes.mirror.w_nm, sizes.mirror.l_nm, sizes.mirror.nf, mirrored(groups["mirror"], "VSS")),
        "pair": Row("pfet", sizes.pair.w_nm, sizes.pair.l_nm, sizes.pair.nf, mirrored(groups["pair"], "VDD")),
        "tail": Row("pfet", sizes.tail.w_nm, sizes.tail.l_nm, sizes.tail.nf, mirrored(groups["tail"], "VDD")),
    }
    sources = [f"S{k}" for k in range(1, slices + 1)]
    tracks = {
        "mirror": (["VSS", "ZP", "ZN", "YP", "YN", "XA", "XB"], ["XA", "XB", "VSS"]),
        "pair": ([*sources, "XA", "XB", "VDD"], ["INP", "INN", "VDD"]),
        "tail": (["VDD", *sources], [f"VB{k}" for k in range(1, slices + 1)] + ["VDD"]),
    }
    plan = [
        Group("mirror", "ptap", "VSS", [rows["mirror"]]),
        Group("pair", "ntap", "VDD", [rows["pair"]]),
        Group("tail", "ntap", "VDD", [rows["tail"]]),
    ]

    layout = Layout(NAME, kit)
    widest = max(row.width(kit) for row in rows.values())
    ring = tap_width(kit)
    y = 0
    for group in plan:
        row = group.rows[0]
        part = Layout(group.name, kit)
        draw_row(part, row, 0, 0, *tracks[group.name])
        assert row.content is not None
        dx = kit.snap((widest - row.width(kit)) / 2)
        dy = y + ring - (row.content.y0 - RING_CLEAR_Y_NM)
        dy -= dy % kit.grid_nm
        layout.merge(part, dx, dy)
        row.content = row.content.moved(dx, dy)
        row.above = {net: v + dy for net, v in row.above.items()}
        row.below = {net: v + dy for net, v in row.below.items()}
        inner = ring_inner(row.content, 0, widest)
        group.ring = guard_ring(layout, group.ring_kind, group.ring_net, inner)
        y = group.ring.outer.y1 + GROUP_GAP_NM

    outer = plan[0].ring
    assert outer is not None
    x0, x1 = outer.outer.x0, outer.outer.x1
    all_rows = [row for group in plan for row in group.rows]
    draw_tracks(layout, all_rows, x0, x1)
    for group in plan:
        tie_ring(layout, group)

    # metal-3 risers join each net's tracks across rows
    spans: dict[str, list[int]] = {}
    for row in all_rows:
        for net, ys in row.tracks().items():
            spans.setdefault(net, []).extend(ys)
    risers = sorted(net for net, ys in spans.items() if len(ys) > 1)
    slot = x0 + ring + 2 * M3_WIDTH_NM
    for net in risers:
        ys = spans[net]
        cx = slot + M3_WIDTH_NM // 2
        layout.add("met3.drawing", Rect(slot, min(ys) - 400, slot + M3_WIDTH_NM, max(ys) + 400))
        for cy in ys:
            via(layout, cx, cy, "met3", (True, False))
        slot += M3_WIDTH_NM + M3_SPACE_NM

    # pins at the right-hand end of one track of each port
    half = 150
    for net in ports(slices):
        cy = spans[net][0]
        layout.pin(net, "met2", Rect(x1 - 1000, cy - half, x1, cy + half))

    subckt = Subckt(NAME, ports(slices))
    models = {"nfet": nfet, "pfet": pfet}
    bodies = {"nfet": "VSS", "pfet": "VDD"}
    dummies: list[tuple[str, Size]] = []
    for row in all_rows:
        size = Size(row.w, row.l, row.nf)
        for unit in row.units:
            if unit.name is None:
                dummies.append((row.kind, size))
                continue
            subckt.devices.append(
                Mos(f"M{unit.name}", models[row.kind], unit.drain, unit.gate, unit.source, bodies[row.kind], row.w, row.l, row.nf)
            )
    return CellView(subckt, layout, dummies)

