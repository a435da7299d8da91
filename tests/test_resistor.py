from __future__ import annotations

from pathlib import Path

import gdstk
import pytest

from gyrator.kit import Kit
from gyrator.layout.resistor import ResRow, Segment, diffusion_resistor, draw_resistor_row
from gyrator.layout.shapes import Layout, LayoutError, Rect

DUMMY = Segment(None, "VSS", "VSS")


def boxes(path: Path, kit: Kit, layer: str) -> list[tuple[int, int, int, int]]:
    number, datatype = kit.layer(layer)
    cell = gdstk.read_gds(str(path)).top_level()[0]
    found = []
    for polygon in gdstk.boolean([p for p in cell.polygons if (p.layer, p.datatype) == (number, datatype)], [], "or"):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
    return found


def riser_reaches(layout: Layout, x: int, y0: int, y1: int) -> bool:
    return any(r.x0 <= x <= r.x1 and r.y0 <= y0 and r.y1 >= y1 for r in layout.shapes["met1.drawing"])


def via_over(layout: Layout, bar: Rect, y: int) -> bool:
    return any(r.cy == y and bar.x0 <= r.x0 and r.x1 <= bar.x1 for r in layout.shapes["via.drawing"])


@pytest.mark.parametrize(("w", "l"), [(1000, 25000), (500, 4000)])
def test_body_has_asked_size(kit: Kit, tmp_path: Path, w: int, l: int) -> None:
    layout = Layout("segment", kit)
    unit = diffusion_resistor(layout, w, l, 0, 0)
    layout.write_gds(str(tmp_path / "segment.gds"))
    [body] = boxes(tmp_path / "segment.gds", kit, "diff.res")
    assert (body[2] - body[0], body[3] - body[1]) == (w, l)
    [diff] = boxes(tmp_path / "segment.gds", kit, "diff.drawing")
    assert diff[0] == body[0] and diff[2] == body[2]
    assert diff[1] < body[1] and diff[3] > body[3]
    assert unit.bottom.y1 < unit.body.y0 and unit.top.y0 > unit.body.y1


def test_narrow_segment_refused(kit: Kit) -> None:
    w = kit.rule("difftap.1") - kit.grid_nm
    with pytest.raises(LayoutError, match="difftap.1"):
        diffusion_resistor(Layout("narrow", kit), w, 25000, 0, 0)


def test_row_without_track_refused(kit: Kit) -> None:
    row = ResRow(1000, 25000, [DUMMY, Segment("R1", "A", "B"), DUMMY])
    with pytest.raises(LayoutError, match="no track below for net B"):
        draw_resistor_row(Layout("row", kit), row, 0, 0, ["A", "VSS"], ["VSS"])


def test_dummies_end_on_rail_tracks(kit: Kit) -> None:
    layout = Layout("row", kit)
    units = [DUMMY, Segment("R1", "A", "N"), Segment("R2", "B", "N"), DUMMY]
    row = ResRow(1000, 25000, units)
    draw_resistor_row(layout, row, 0, 0, ["A", "B", "VSS"], ["N", "VSS"])
    assert isinstance(row.content, Rect)
    dummies = [drawn for unit, drawn in zip(row.units, row.placed) if unit.name is None]
    assert len(dummies) == 2
    for drawn in dummies:
        top, bottom = row.above["VSS"], row.below["VSS"]
        assert via_over(layout, drawn.top, top) and riser_reaches(layout, drawn.top.cx, drawn.top.y0, top)
        assert via_over(layout, drawn.bottom, bottom) and riser_reaches(layout, drawn.bottom.cx, bottom, drawn.bottom.y1)
    assert [r.line() for r in row.devices("VSS")] == [
        "XRDUMMY0 VSS VSS VSS sky130_fd_pr__res_generic_nd w=1 l=25",
        "XRR1 A N VSS sky130_fd_pr__res_generic_nd w=1 l=25",
        "XRR2 B N VSS sky130_fd_pr__res_generic_nd w=1 l=25",
        "XRDUMMY3 VSS VSS VSS sky130_fd_pr__res_generic_nd w=1 l=25",
    ]
