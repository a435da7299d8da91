"""Every view of the design, written from one set of cell objects."""

from __future__ import annotations

import shutil
from pathlib import Path

from gyrator.cells import fbvdba, transconductor
from gyrator.design import Design
from gyrator.kit import Kit
from gyrator.layout.shapes import Layout
from gyrator.lef import write_lef
from gyrator.netlist import Subckt, write_spice

GENERATOR = "gyrator views (make views) from build/design"
VIEW_FOLDERS = ("spice", "gds", "lef")


def at_origin(layout: Layout) -> Layout:
    box = layout.bbox()
    moved = Layout(layout.name, layout.kit)
    moved.merge(layout, -box.x0, -box.y0)
    return moved


def directions(ports: list[str]) -> dict[str, str]:
    outputs = {"ZP", "ZN", "YP", "YN", "WP", "WN"}
    supplies = {"VDD", "VSS"}
    return {p: "OUTPUT" if p in outputs else "INOUT" if p in supplies else "INPUT" for p in ports}


def clear(build: Path) -> None:
    for folder in VIEW_FOLDERS:
        shutil.rmtree(build / folder, ignore_errors=True)


def signed_off(subckts: list[Subckt]) -> None:
    """Every cell written here is signed off, so none may hold an ideal element."""
    for subckt in subckts:
        if subckt.elements:
            raise ValueError(f"{subckt.name}: an ideal element is in a signed-off cell")


def write_views(design: Design, kit: Kit, build: Path) -> list[Path]:
    if design.kit != kit.name:
        raise ValueError(f"design {design.name} is for kit {design.kit}, not {kit.name}")
    clear(build)
    if design.transconductor.pair_device != "pfet":
        raise ValueError(f"design {design.name}: the layout primitives draw no {design.transconductor.pair_device} pair yet")
    cell = transconductor.build(kit, design.transconductor)
    signed_off([cell.subckt])
    layout = at_origin(cell.layout)
    name = cell.subckt.name
    paths = {
        "spice": build / "spice" / f"{name}.spice",
        "gds": build / "gds" / f"{name}.gds",
        "lef": build / "lef" / f"{name}.lef",
    }
    for path in paths.values():
        path.parent.mkdir(parents=True, exist_ok=True)
    paths["spice"].write_text(write_spice([cell.subckt], GENERATOR))
    layout.write_gds(str(paths["gds"]))
    paths["lef"].write_text(write_lef(layout, directions(cell.subckt.ports), GENERATOR))

    # the fbvdba has a netlist only until its output stages and buffers are drawn
    netlist = fbvdba.build(kit, design)
    signed_off(netlist)
    paths["fbvdba"] = build / "spice" / f"{fbvdba.NAME}.spice"
    paths["fbvdba"].write_text(write_spice(netlist, GENERATOR))
    return list(paths.values())
