"""Copies of the reference for the fbvdba: the tail line with its four slice switches, the W buffer's
source line, and the two cascode gate levels, with the decoder of CODE1 and CODE0, and the holds.

CODE = c turns on c + 1 slices. A slice that is off has its tail gate pulled to VDD. VBW is the
tail line itself, so the buffer's source runs at the tails' current density. VCN and VCP come
from self-cascodes: a diode of the cascode's own finger over a stack of long devices that share
its gate, which sets the mirror's drain about one saturation voltage above its rail. With EN low
every line is pulled to the rail that turns its devices off.

The holds: with EN low, WHOLD ties W to REF and ZUP pulls Z to VDD. Z must stay a threshold above
W, or X of the W buffer floats up and its shunt device draws from REF through WHOLD. After EN, W
stays held and the diode PRE brings Z down to about one follower VGS above REF until the reference
runs (SU low) and VBW and VCP are near their levels (CB high, VCP below the inverter's threshold).
"""

from __future__ import annotations

from gyrator.cells.drawn import CellView, devices_of
from gyrator.design import FINGER_NM, SLICES, Design, Size
from gyrator.kit import Kit
from gyrator.layout.arrays import Group, Row, Unit
from gyrator.layout.shapes import Layout
from gyrator.layout.stack import Tracks, stack
from gyrator.netlist import Subckt

NAME = "bias_mirrors"
SLICE_GATES = [f"VB{k}" for k in range(1, SLICES + 1)]
PORTS = ["EN", "CODE1", "CODE0", "PG", "NG", "SU", "REF", "Z", "W", *SLICE_GATES, "VBW", "VCN", "VCP", "VDD", "VSS"]

# each slice's switch is on when its line is high; the complement drives the p side of the switch
ON = ["EN", "O2", "O3", "O4"]
ON_BAR = ["ENB", "B2", "B3", "B4"]


def named(prefix: str, count: int, drain: str, gate: str, source: str) -> list[Unit]:
    return [Unit(f"{prefix}{chr(ord('A') + k)}", drain, gate, source) for k in range(count)]


def interleaved(first: list[Unit], second: list[Unit]) -> list[Unit]:
    """Half of `first`, then `second`, then the other half of `first`: centred on the smaller device."""
    half = len(first) // 2
    return [*first[:half], *second, *first[half:]]


def chain(prefix: str, count: int, top: str, bottom: str, gate: str) -> list[Unit]:
    nets = [top, *(f"{prefix}{k}" for k in range(1, count)), bottom]
    return [Unit(f"{prefix}{k + 1}", nets[k], gate, nets[k + 1]) for k in range(count)]


def logic_n() -> list[Unit]:
    units = [
        Unit("INVN", "ENB", "EN", "VSS"),
        Unit("NOR1N", "N0", "CODE1", "VSS"),
        Unit("NOR0N", "N0", "CODE0", "VSS"),
        Unit("T1N", "T1", "N0", "VSS"),
        Unit("NAND2A", "B2", "EN", "A2"),
        Unit("NAND2B", "A2", "T1", "VSS"),
        Unit("O2N", "O2", "B2", "VSS"),
        Unit("NAND3A", "B3", "EN", "A3"),
        Unit("NAND3B", "A3", "CODE1", "VSS"),
        Unit("O3N", "O3", "B3", "VSS"),
        Unit("NAND4A", "B4", "EN", "A4"),
        Unit("NAND4B", "A4", "CODE1", "A5"),
        Unit("NAND4C", "A5", "CODE0", "VSS"),
        Unit("O4N", "O4", "B4", "VSS"),
    ]
    units += [Unit(f"PASS{k + 1}N", "VBW", ON[k], SLICE_GATES[k]) for k in range(SLICES)]
    units += [Unit("OFFCN", "VCN", "ENB", "VSS")]
    # hold = not (EN and SU low and VBW and VCP both near their levels)
    units += [
        Unit("SUBN", "SUB", "SU", "VSS"),
        Unit("VOKN", "VOK", "VCP", "VSS"),
        Unit("FARA", "FAR", "CB", "FX"),
        Unit("FARB", "FX", "VOK", "VSS"),
        Unit("NEARN", "NEAR", "FAR", "VSS"),
        Unit("HWA", "HW", "EN", "HX1"),
        Unit("HWB", "HX1", "SUB", "HX2"),
        Unit("HWC", "HX2", "NEAR", "VSS"),
        Unit("HWBN", "HWB", "HW", "VSS"),
        Unit("HZA", "HZ", "ENB", "VSS"),
        Unit("HZB", "HZ", "HWB", "VSS"),
        Unit("WHOLD", "W", "HW", "REF"),
    ]
    return units


def logic_p() -> list[Unit]:
    units = [
        Unit("INVP", "ENB", "EN", "VDD"),
        Unit("NOR1P", "NR", "CODE1", "VDD"),
        Unit("NOR0P", "N0", "CODE0", "NR"),
        Unit("T1P", "T1", "N0", "VDD"),
        Unit("NAND2P", "B2", "EN", "VDD"),
        Unit("NAND2Q", "B2", "T1", "VDD"),
        Unit("O2P", "O2", "B2", "VDD"),
        Unit("NAND3P", "B3", "EN", "VDD"),
        Unit("NAND3Q", "B3", "CODE1", "VDD"),
        Unit("O3P", "O3", "B3", "VDD"),
        Unit("NAND4P", "B4", "EN", "VDD"),
        Unit("NAND4Q", "B4", "CODE1", "VDD"),
        Unit("NAND4R", "B4", "CODE0", "VDD"),
        Unit("O4P", "O4", "B4", "VDD"),
    ]
    units += [Unit(f"PASS{k + 1}P", "VBW", ON_BAR[k], SLICE_GATES[k]) for k in range(SLICES)]
    units += [Unit(f"UP{k + 1}", SLICE_GATES[k], ON[k], "VDD") for k in range(SLICES)]
    units += [Unit("OFFT", "VBW", "EN", "VDD"), Unit("OFFCP", "VCP", "EN", "VDD")]
    units += [
        Unit("SUBP", "SUB", "SU", "VDD"),
        Unit("VOKP", "VOK", "VCP", "VDD"),
        Unit("FARP", "FAR", "CB", "VDD"),
        Unit("FARQ", "FAR", "VOK", "VDD"),
        Unit("NEARP", "NEAR", "FAR", "VDD"),
        Unit("HWP", "HW", "EN", "VDD"),
        Unit("HWQ", "HW", "SUB", "VDD"),
        Unit("HWR", "HW", "NEAR", "VDD"),
        Unit("HWBP", "HWB", "HW", "VDD"),
        Unit("HZP", "HZX", "ENB", "VDD"),
        Unit("HZQ", "HZ", "HWB", "HZX"),
        Unit("ZUP", "Z", "EN", "VDD"),
    ]
    return units


def vcp_diode(design: Design) -> Size:
    """One finger of the p cascode."""
    cascode = design.output_stage.pcascode
    return Size(FINGER_NM, cascode.l_nm, 1)


def rows(design: Design) -> dict[str, Row]:
    ref, mirrors, stage = design.reference, design.mirrors, design.output_stage
    tail = design.transconductor.tail
    pdummy, ndummy = Unit(None, "VDD", "VDD", "VDD"), Unit(None, "VSS", "VSS", "VSS")
    tails = named("TAILN", mirrors.tail_copies, "VBW", "NG", "VSS")
    # the VCP generator's copies hang on NL, a local diode fed by one p copy of PG, which keeps their
    # gate off NG; CBN sinks one unit from CB, and CBP, a tail unit on VBW, outruns it once VBW is near
    vcps = named("VCPN", mirrors.vcp_copies, "VCP", "NL", "VSS")
    local = [Unit("NLA", "NL", "NL", "VSS"), Unit("CBN", "CB", "NL", "VSS"), Unit("NLB", "NL", "NL", "VSS")]
    pcopy = interleaved(named("VCNP", mirrors.vcn_copies, "VCN", "PG", "VDD"), [Unit("VCPP", "NL", "PG", "VDD")])
    diode_p = vcp_diode(design)
    stack = mirrors.stack
    columns = mirrors.vcp_columns
    # the columns share their inner nodes, so each place of the stack is `columns` devices in parallel
    p_stack = [Unit(f"{u.name}{chr(ord('A') + k)}", u.drain, u.gate, u.source) for u in reversed(chain("SP", mirrors.vcp_stack, "QP", "VDD", "VCP")) for k in range(columns)]
    precharge = mirrors.precharge
    return {
        "ncopy": Row("nfet", ref.nfet.w_nm, ref.nfet.l_nm, ref.nfet.nf, [ndummy, *tails, ndummy]),
        "ncopy_local": Row("nfet", ref.unit_n.w_nm, ref.unit_n.l_nm, ref.unit_n.nf, [ndummy, *interleaved(vcps, local), ndummy]),
        "vcn_diode": Row("nfet", stage.ncascode.w_nm, stage.ncascode.l_nm, stage.ncascode.nf, [ndummy, Unit("VCND", "VCN", "VCN", "QN"), ndummy]),
        "vcn_stack": Row("nfet", stack.w_nm, stack.l_nm, stack.nf, [ndummy, *chain("SN", mirrors.vcn_stack, "QN", "VSS", "VCN"), ndummy]),
        "logic_n": Row("nfet", ref.switch_n.w_nm, ref.switch_n.l_nm, ref.switch_n.nf, [ndummy, *logic_n(), ndummy]),
        "precharge": Row("nfet", precharge.w_nm, precharge.l_nm, precharge.nf, [ndummy, Unit("PRE", "Z", "Z", "ZS"), Unit("PRES", "ZS", "HZ", "REF"), ndummy]),
        "pcopy": Row("pfet", ref.pfet.w_nm, ref.pfet.l_nm, ref.pfet.nf, [pdummy, *pcopy, pdummy]),
        "tail_line": Row("pfet", tail.w_nm, tail.l_nm, tail.nf, [pdummy, Unit("TAILP", "VBW", "VBW", "VDD"), Unit("CBP", "CB", "VBW", "VDD"), pdummy]),
        "vcp_diode": Row("pfet", diode_p.w_nm, diode_p.l_nm, diode_p.nf, [pdummy, *named("VCPD", columns, "VCP", "VCP", "QP"), pdummy]),
        "vcp_stack": Row("pfet", stack.w_nm, stack.l_nm, stack.nf, [pdummy, *p_stack, pdummy]),
        "logic_p": Row("pfet", ref.switch_p.w_nm, ref.switch_p.l_nm, ref.switch_p.nf, [pdummy, *logic_p(), pdummy]),
        "keeper": Row("pfet", ref.keeper.w_nm, ref.keeper.l_nm, ref.keeper.nf, [pdummy, Unit("CBK", "CB", "NG", "VDD"), pdummy]),
    }


def track_order(row: Row, rail: str) -> Tracks:
    """The rail first, then every other net in the order the units name it."""
    above, below = [rail], []
    for unit in row.units:
        for net in (unit.source, unit.drain):
            if net not in above:
                above.append(net)
        if unit.gate not in below:
            below.append(unit.gate)
    if rail not in below:
        below.append(rail)
    return Tracks(above, below)


def build(kit: Kit, design: Design) -> CellView:
    drawn = rows(design)
    plan = []
    tracks = {}
    for name, row in drawn.items():
        ring, rail = ("ptap", "VSS") if row.kind == "nfet" else ("ntap", "VDD")
        plan.append(Group(name, ring, rail, [row]))
        tracks[name] = track_order(row, rail)
    layout = Layout(NAME, kit)
    stack(layout, plan, tracks, PORTS)
    subckt = Subckt(NAME, list(PORTS))
    dummies = devices_of(kit, subckt, list(drawn.values()))
    return CellView(subckt, layout, dummies, plan)
