"""A cell drawn as groups stacked upward, each one row in its own guard ring, joined by metal-3 risers."""

from __future__ import annotations

from dataclasses import dataclass

from gyrator.layout.arrays import RING_CLEAR_Y_NM, Group, Row, draw_row, draw_tracks, ring_inner, tie_ring
from gyrator.layout.primitives import guard_ring, tap_width, via
from gyrator.layout.resistor import ResRow, draw_resistor_row
from gyrator.layout.shapes import Layout, LayoutError, Rect

GROUP_GAP_NM = 2000
M3_WIDTH_NM = 340
M3_SPACE_NM = 300
PIN_LENGTH_NM = 1000
PIN_HALF_NM = 150


@dataclass(frozen=True)
class Tracks:
    """Track order of one row: source, drain and segment-top nets above, gate and segment-bottom nets below."""

    above: list[str]
    below: list[str]


def draw_any(layout: Layout, row: Row | ResRow, tracks: Tracks) -> None:
    if isinstance(row, ResRow):
        draw_resistor_row(layout, row, 0, 0, tracks.above, tracks.below)
    else:
        draw_row(layout, row, 0, 0, tracks.above, tracks.below)


def stack(layout: Layout, plan: list[Group], tracks: dict[str, Tracks], ports: list[str]) -> None:
    """Every group of the plan from the bottom up, centred on the widest row, then tracks, risers and pins."""
    kit = layout.kit
    for group in plan:
        if len(group.rows) != 1:
            raise LayoutError(f"group {group.name} has {len(group.rows)} rows; a group is drawn as one row")
        if group.name not in tracks:
            raise LayoutError(f"group {group.name} has no track order")
    widest = max(group.rows[0].width(kit) for group in plan)
    ring = tap_width(kit)
    y = 0
    for group in plan:
        row = group.rows[0]
        part = Layout(group.name, kit)
        draw_any(part, row, tracks[group.name])
        assert row.content is not None
        dx = kit.snap((widest - row.width(kit)) / 2)
        dy = y + ring - (row.content.y0 - RING_CLEAR_Y_NM)
        dy -= dy % kit.grid_nm
        layout.merge(part, dx, dy)
        row.content = row.content.moved(dx, dy)
        row.above = {net: v + dy for net, v in row.above.items()}
        row.below = {net: v + dy for net, v in row.below.items()}
        group.ring = guard_ring(layout, group.ring_kind, group.ring_net, ring_inner(row.content, 0, widest))
        y = group.ring.outer.y1 + GROUP_GAP_NM

    first = plan[0].ring
    assert first is not None
    x0, x1 = first.outer.x0, first.outer.x1
    rows = [group.rows[0] for group in plan]
    draw_tracks(layout, rows, x0, x1)
    for group in plan:
        tie_ring(layout, group)

    # metal-3 risers join each net's tracks across rows
    spans: dict[str, list[int]] = {}
    for row in rows:
        for net, ys in row.tracks().items():
            spans.setdefault(net, []).extend(ys)
    slot = x0 + ring + 2 * M3_WIDTH_NM
    for net in sorted(net for net, ys in spans.items() if len(ys) > 1):
        ys = spans[net]
        if slot + M3_WIDTH_NM > x1 - PIN_LENGTH_NM - M3_SPACE_NM:
            raise LayoutError(f"{layout.name}: no room for the riser of {net} in {x1 - x0} nm")
        layout.add("met3.drawing", Rect(slot, min(ys) - 400, slot + M3_WIDTH_NM, max(ys) + 400))
        for cy in ys:
            via(layout, slot + M3_WIDTH_NM // 2, cy, "met3", (True, False))
        slot += M3_WIDTH_NM + M3_SPACE_NM

    # pins at the right-hand end of one track of each port
    for net in ports:
        if net not in spans:
            raise LayoutError(f"{layout.name}: port {net} has no track")
        cy = spans[net][0]
        layout.pin(net, "met2", Rect(x1 - PIN_LENGTH_NM, cy - PIN_HALF_NM, x1, cy + PIN_HALF_NM))
