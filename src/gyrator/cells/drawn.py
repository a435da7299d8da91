"""What every drawn cell hands to the view writers, and its netlist taken from its rows."""

from __future__ import annotations

from dataclasses import dataclass, field

from gyrator.design import Size
from gyrator.kit import Kit
from gyrator.layout.arrays import Group, Row
from gyrator.layout.resistor import ResRow
from gyrator.layout.shapes import Layout
from gyrator.netlist import Mos, Subckt

BODIES = {"nfet": "VSS", "pfet": "VDD"}


@dataclass
class CellView:
    subckt: Subckt
    layout: Layout
    dummies: list[tuple[str, Size]]
    groups: list[Group] = field(default_factory=list)


def devices_of(kit: Kit, subckt: Subckt, rows: list[Row | ResRow]) -> list[tuple[str, Size]]:
    """Each named unit as a device of the subcircuit; transistor dummies are returned, resistor dummies listed."""
    models = {"nfet": kit.device("nfet"), "pfet": kit.device("pfet")}
    dummies: list[tuple[str, Size]] = []
    for row in rows:
        if isinstance(row, ResRow):
            subckt.resistors += row.devices("VSS")
            continue
        size = Size(row.w, row.l, row.nf)
        for unit in row.units:
            if unit.name is None:
                dummies.append((row.kind, size))
                continue
            subckt.devices.append(
                Mos(f"M{unit.name}", models[row.kind], unit.drain, unit.gate, unit.source, BODIES[row.kind], row.w, row.l, row.nf)
            )
    return dummies


def device_kind(row: Row | ResRow) -> str:
    return "res_nd" if isinstance(row, ResRow) else row.kind
