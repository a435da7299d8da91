"""The constant-gm reference: a p beta multiplier with Rb in n+ diffusion, its start-up leg and power-down.

P1 is a diode of one pair finger and P2 is `ratio` such fingers with Rb in their sources, so the
gm of P2 is near 2/Rb for a ratio of 4 and that of P1 tracks the pair's. The start-up node SU is
charged to VDD while EN is low and held up by KEEP, a long pfet on NG, while the reference is dead.
ST and SE then pull current from PG into NG until NG rises far enough for K to pull SU down against
KEEP. SU is high exactly while the reference is starting, and bias_mirrors reads it.
"""

from __future__ import annotations

from gyrator.cells.drawn import CellView, devices_of
from gyrator.design import Design
from gyrator.kit import Kit
from gyrator.layout.arrays import Group, Row, Unit
from gyrator.layout.resistor import ResRow, Segment
from gyrator.layout.shapes import Layout
from gyrator.layout.stack import Tracks, stack
from gyrator.netlist import Subckt

NAME = "gm_reference"
PORTS = ["EN", "PG", "NG", "SU", "VDD", "VSS"]


def rb_chain(segments: int) -> tuple[list[Segment], list[str], list[str]]:
    """Segments from VDD to RS, each turning back at alternate ends, with a dummy on VSS at each end."""
    nets = ["VDD", *(f"R{k}" for k in range(1, segments)), "RS"]
    chain = []
    for k in range(segments):
        first, second = nets[k], nets[k + 1]
        chain.append(Segment(f"B{k + 1}", first, second) if k % 2 == 0 else Segment(f"B{k + 1}", second, first))
    dummy = Segment(None, "VSS", "VSS")
    above = sorted({s.top for s in chain}, key=nets.index) + ["VSS"]
    below = sorted({s.bottom for s in chain}, key=nets.index) + ["VSS"]
    return [dummy, *chain, dummy], above, below


def rows(design: Design) -> dict[str, Row | ResRow]:
    ref = design.reference
    pdummy, ndummy = Unit(None, "VDD", "VDD", "VDD"), Unit(None, "VSS", "VSS", "VSS")
    half = ref.ratio // 2
    wide = [Unit(f"P2{chr(ord('A') + k)}", "NG", "PG", "RS") for k in range(ref.ratio)]
    pair = [pdummy, *wide[:half], Unit("P1", "PG", "PG", "VDD"), *wide[half:], pdummy]
    mirror = [ndummy, Unit("N1A", "PG", "NG", "VSS"), Unit("N2A", "NG", "NG", "VSS"), Unit("N2B", "NG", "NG", "VSS"), Unit("N1B", "PG", "NG", "VSS"), ndummy]
    # K is a long n unit, whose threshold sits below NG at every corner; a switch-sized K was 0.1 V
    # short of turning on at ss and fs at -40 C
    sense = [ndummy, Unit("K", "SU", "NG", "VSS"), ndummy]
    keeper = [pdummy, Unit("KEEP", "SU", "NG", "VDD"), pdummy]
    switches_n = [
        ndummy,
        Unit("SE", "PG", "EN", "SX"),
        Unit("ST", "SX", "SU", "NG"),
        Unit("OFFN", "NG", "ENB", "VSS"),
        Unit("INVN", "ENB", "EN", "VSS"),
        ndummy,
    ]
    switches_p = [
        pdummy,
        Unit("CHARGE", "SU", "EN", "VDD"),
        Unit("OFFP", "PG", "EN", "VDD"),
        Unit("INVP", "ENB", "EN", "VDD"),
        pdummy,
    ]
    segments, _, _ = rb_chain(ref.rb_segments)
    return {
        "mirror": Row("nfet", ref.nfet.w_nm, ref.nfet.l_nm, ref.nfet.nf, mirror),
        "sense": Row("nfet", ref.unit_n.w_nm, ref.unit_n.l_nm, ref.unit_n.nf, sense),
        "switch_n": Row("nfet", ref.switch_n.w_nm, ref.switch_n.l_nm, ref.switch_n.nf, switches_n),
        "rb": ResRow(ref.rb_w_nm, ref.rb_l_nm, segments),
        "pair": Row("pfet", ref.pfet.w_nm, ref.pfet.l_nm, ref.pfet.nf, pair),
        "switch_p": Row("pfet", ref.switch_p.w_nm, ref.switch_p.l_nm, ref.switch_p.nf, switches_p),
        "keeper": Row("pfet", ref.keeper.w_nm, ref.keeper.l_nm, ref.keeper.nf, keeper),
    }


def build(kit: Kit, design: Design) -> CellView:
    drawn = rows(design)
    _, rb_above, rb_below = rb_chain(design.reference.rb_segments)
    tracks = {
        "mirror": Tracks(["VSS", "PG", "NG"], ["NG", "VSS"]),
        "sense": Tracks(["VSS", "SU"], ["NG", "VSS"]),
        "switch_n": Tracks(["VSS", "PG", "SX", "NG", "ENB"], ["EN", "SU", "ENB", "VSS"]),
        "rb": Tracks(rb_above, rb_below),
        "pair": Tracks(["VDD", "RS", "NG", "PG"], ["PG", "VDD"]),
        "switch_p": Tracks(["VDD", "SU", "PG", "ENB"], ["EN", "VDD"]),
        "keeper": Tracks(["VDD", "SU"], ["NG", "VDD"]),
    }
    rings = {
        "mirror": ("ptap", "VSS"), "sense": ("ptap", "VSS"), "switch_n": ("ptap", "VSS"), "rb": ("ptap", "VSS"),
        "pair": ("ntap", "VDD"), "switch_p": ("ntap", "VDD"), "keeper": ("ntap", "VDD"),
    }
    plan = [Group(name, *rings[name], [row]) for name, row in drawn.items()]
    layout = Layout(NAME, kit)
    stack(layout, plan, tracks, PORTS)
    subckt = Subckt(NAME, list(PORTS))
    dummies = devices_of(kit, subckt, list(drawn.values()))
    return CellView(subckt, layout, dummies, plan)
