"""Every view of the design, written from one set of cell objects."""

from __future__ import annotations

import json
from pathlib import Path, PurePosixPath

from gyrator.cells import bias_mirrors, fbvdba, gm_reference, grounded_inductor, transconductor
from gyrator.cells.drawn import CellView, device_kind
from gyrator.design import Design
from gyrator.kit import Kit
from gyrator.layout.shapes import Layout
from gyrator.lef import write_lef
from gyrator.netlist import Subckt, write_spice

GENERATOR = "gyrator views (make views) from build/design"
VIEW_ENDINGS = {"spice": (".spice",), "gds": (".gds", ".groups.json"), "lef": (".lef",), "benches": (".sp",)}
# the design the views were written from, and the files written
STAMP = "views.json"


def at_origin(layout: Layout) -> Layout:
    box = layout.bbox()
    moved = Layout(layout.name, layout.kit)
    moved.merge(layout, -box.x0, -box.y0)
    return moved


OUTPUTS = {
    transconductor.NAME: {"ZP", "ZN", "YP", "YN"},
    gm_reference.NAME: {"PG", "NG", "SU"},
    bias_mirrors.NAME: {"VBW", "VCN", "VCP", *bias_mirrors.SLICE_GATES},
}
# bias_mirrors holds Z and W while the block is off or waking
INOUTS = {"VDD", "VSS", "Z", "W"}


def directions(cell: str, ports: list[str]) -> dict[str, str]:
    outputs = OUTPUTS[cell]
    return {p: "OUTPUT" if p in outputs else "INOUT" if p in INOUTS else "INPUT" for p in ports}


def view_files(build: Path) -> list[Path]:
    """Every file in the view folders that the view writer could have written."""
    return [
        path for folder, endings in VIEW_ENDINGS.items() if (build / folder).is_dir()
        for path in sorted((build / folder).iterdir()) if path.is_file() and path.name.endswith(endings)
    ]


def clear(build: Path) -> None:
    for path in view_files(build):
        path.unlink()
    (build / STAMP).unlink(missing_ok=True)


def written_from(build: Path) -> tuple[str, list[Path]] | None:
    """The design named by the stamp and the files it lists; None when the stamp is missing or garbled."""
    try:
        stamp = json.loads((build / STAMP).read_text())
        name, files = stamp["design"], stamp["files"]
    except (OSError, ValueError, KeyError, TypeError):
        return None
    if not isinstance(name, str) or not isinstance(files, list) or not all(isinstance(f, str) and in_view_folder(f) for f in files):
        return None
    return name, [build / f for f in files]


def in_view_folder(name: str) -> bool:
    parts = PurePosixPath(name).parts
    return len(parts) == 2 and parts[0] in VIEW_ENDINGS and parts[1].endswith(VIEW_ENDINGS[parts[0]])


def clear_views_of(build: Path, design: str | None) -> None:
    """The views written from the named design; views of unknown origin go too, those of another design stay."""
    found = written_from(build)
    if found is None:
        clear(build)
        return
    name, files = found
    if name != design:
        return
    for path in files:
        if path.is_file():
            path.unlink()
    (build / STAMP).unlink(missing_ok=True)


def signed_off(subckts: list[Subckt]) -> None:
    """Every cell written here is signed off, so none may hold an ideal element."""
    for subckt in subckts:
        if subckt.elements:
            raise ValueError(f"{subckt.name}: an ideal element is in a signed-off cell")


def groups_of(cell: CellView, dx: int, dy: int) -> str:
    """Each guard-ringed group with the box inside its ring, in um, for the guard-ring check."""
    groups = []
    for group in cell.groups:
        if group.ring is None:
            raise ValueError(f"{cell.subckt.name}: group {group.name} has no ring")
        inner = group.ring.inner.moved(dx, dy)
        box = [inner.x0 / 1000, inner.y0 / 1000, inner.x1 / 1000, inner.y1 / 1000]
        groups.append({"name": group.name, "devices": device_kind(group.rows[0]), "ring": group.ring_kind, "net": group.ring_net, "box": box})
    return json.dumps({"cell": cell.subckt.name, "units": "um", "groups": groups}, indent=1) + "\n"


def write_cell(cell: CellView, build: Path) -> list[Path]:
    """The netlist, GDS, LEF and groups file of one drawn cell, all from the same objects."""
    signed_off([cell.subckt])
    box = cell.layout.bbox()
    layout = at_origin(cell.layout)
    name = cell.subckt.name
    paths = [build / "spice" / f"{name}.spice", build / "gds" / f"{name}.gds", build / "lef" / f"{name}.lef", build / "gds" / f"{name}.groups.json"]
    for path in paths:
        path.parent.mkdir(parents=True, exist_ok=True)
    paths[0].write_text(write_spice([cell.subckt], GENERATOR))
    layout.write_gds(str(paths[1]))
    paths[2].write_text(write_lef(layout, directions(name, cell.subckt.ports), GENERATOR))
    paths[3].write_text(groups_of(cell, -box.x0, -box.y0))
    return paths


def write_levels(design: Design, build: Path) -> Path:
    """The levels the benches drive the block with."""
    path = build / "benches" / "levels.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* written by {GENERATOR}\n.param ref_v={design.bias[0].ref_v:g}\n")
    return path


def write_views(design: Design, kit: Kit, build: Path) -> list[Path]:
    if design.kit != kit.name:
        raise ValueError(f"design {design.name} is for kit {design.kit}, not {kit.name}")
    clear(build)
    if design.transconductor.pair_device != "pfet":
        raise ValueError(f"design {design.name}: the layout primitives draw no {design.transconductor.pair_device} pair yet")
    paths = write_cell(transconductor.build(kit, design.transconductor), build)
    paths += write_cell(gm_reference.build(kit, design), build)
    paths += write_cell(bias_mirrors.build(kit, design), build)

    # the fbvdba and the block have netlists only until they are drawn; the block's holds the fbvdba's
    # subcircuits, and takes the drawn cells from their own files
    netlist = fbvdba.build(kit, design)
    block = [*netlist[1:], grounded_inductor.build(kit, design)]
    written = list(paths)
    for name, subckts in ((fbvdba.NAME, netlist), (grounded_inductor.NAME, block)):
        signed_off(subckts)
        path = build / "spice" / f"{name}.spice"
        path.write_text(write_spice(subckts, GENERATOR))
        written.append(path)
    written.append(write_levels(design, build))
    stamp = {"design": design.name, "files": [str(p.relative_to(build)) for p in written]}
    (build / STAMP).write_text(json.dumps(stamp, indent=1) + "\n")
    return written
