from __future__ import annotations

from gyrator.cells import bias_mirrors, fbvdba, gm_reference
from gyrator.design import SLICES, Design, PassiveSizes
from gyrator.kit import Kit
from gyrator.netlist import Cap, Instance, Res, Subckt

NAME = "grounded_inductor"
PORTS = ["IN", "REF", "EN", "CODE1", "CODE0", "VDD", "VSS"]


def r2(kit: Kit, passives: PassiveSizes, name: str, top: str, bottom: str, body: str) -> list[Res]:
    return [Res(f"{name}_{k}", kit.device("r2"), top, bottom, body, passives.r2_w_nm, passives.r2_l_nm) for k in range(1, passives.r2_segments + 1)]


def c2(kit: Kit, passives: PassiveSizes, name: str, top: str, bottom: str) -> Cap:
    return Cap(name, kit.device("mim"), top, bottom, passives.c2_side_nm, passives.c2_side_nm)


def build(kit: Kit, design: Design) -> Subckt:
    """The block, its cells by name: the z+ half of the fbvdba is held off by ties (VCNP, ZP and WP
    to VSS, VCPP and VBWP to VDD), R2 runs from W to IN and C2 from Z to VSS."""
    gates = [f"VB{k}" for k in range(1, SLICES + 1)]
    top = Subckt(NAME, list(PORTS))
    top.instances += [
        Instance("REFERENCE", gm_reference.NAME, ("EN", "PG", "NG", "SU", "VDD", "VSS")),
        Instance(
            "BIAS", bias_mirrors.NAME,
            ("EN", "CODE1", "CODE0", "PG", "NG", "SU", "REF", "Z", "W", *gates, "VBW", "VCN", "VCP", "VDD", "VSS"),
        ),
        Instance(
            "CELL", fbvdba.NAME,
            ("IN", "REF", *gates, "VSS", "VDD", "VDD", "VCN", "VCP", "VBW", "VSS", "Z", "VSS", "W", "VDD", "VSS"),
        ),
    ]
    top.resistors += r2(kit, design.passives, "R2", "W", "IN", "VSS")
    top.capacitors.append(c2(kit, design.passives, "C2", "Z", "VSS"))
    return top
