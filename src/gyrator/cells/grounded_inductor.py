from __future__ import annotations

from gyrator.cells import bias_mirrors, fbvdba, gm_reference
from gyrator.design import SLICES, Design
from gyrator.kit import Kit
from gyrator.netlist import Cap, Instance, Res, Subckt

NAME = "grounded_inductor"
PORTS = ["IN", "REF", "EN", "CODE1", "CODE0", "VDD", "VSS"]


def build(kit: Kit, design: Design) -> Subckt:
    """The block, its cells by name: the z+ half of the fbvdba is held off by ties (VCNP, ZP and WP
    to VSS, VCPP and VBWP to VDD), R2 runs from W to IN and C2 from Z to VSS."""
    gates = [f"VB{k}" for k in range(1, SLICES + 1)]
    top = Subckt(NAME, list(PORTS))
    top.instances += [
        Instance("REFERENCE", gm_reference.NAME, ("EN", "PG", "NG", "VDD", "VSS")),
        Instance(
            "BIAS", bias_mirrors.NAME,
            ("EN", "CODE1", "CODE0", "PG", "NG", "REF", "Z", *gates, "VBW", "VCN", "VCP", "VDD", "VSS"),
        ),
        Instance(
            "CELL", fbvdba.NAME,
            ("IN", "REF", *gates, "VSS", "VDD", "VDD", "VCN", "VCP", "VBW", "VSS", "Z", "VSS", "W", "VDD", "VSS"),
        ),
    ]
    passives = design.passives
    r2 = kit.device("r2")
    top.resistors += [Res(f"R2_{k}", r2, "W", "IN", "VSS", passives.r2_w_nm, passives.r2_l_nm) for k in range(1, passives.r2_segments + 1)]
    top.capacitors.append(Cap("C2", kit.device("mim"), "Z", "VSS", passives.c2_side_nm, passives.c2_side_nm))
    return top
