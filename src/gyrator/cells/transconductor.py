"""The transconductor core of the FB-VDBA: switched PMOS slices over one NMOS mirror load."""

from __future__ import annotations

from dataclasses import dataclass

from gyrator.cells.drawn import CellView, devices_of
from gyrator.design import TransconductorSizes
from gyrator.kit import Kit
from gyrator.layout.arrays import Group, Row, Unit
from gyrator.layout.shapes import Layout
from gyrator.layout.stack import Tracks, stack
from gyrator.netlist import Subckt

NAME = "transconductor"


@dataclass(frozen=True)
class Role:
    """One matched device before it is split into units."""

    name: str
    drain: str
    gate: str
    source: str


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
    stack(layout, plan, {name: Tracks(*order) for name, order in tracks.items()}, ports(slices))

    subckt = Subckt(NAME, ports(slices))
    dummies = devices_of(kit, subckt, list(rows.values()))
    return CellView(subckt, layout, dummies, plan)
