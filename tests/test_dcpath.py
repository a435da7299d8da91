from __future__ import annotations

from pathlib import Path

import pytest

from gyrator.characterise import dcpath
from gyrator.characterise.dcpath import DcPathError, Floating, Point
from gyrator.kit import Kit
from gyrator.netlist import Element, Instance, Mos, Res, Subckt, write_spice
from gyrator.spice import run

FBVDBA = Path(__file__).parent.parent / "spice" / "fbvdba.spice"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"
VTH = {"n": 0.5, "p": -0.5}


def mos(name: str, model: str, drain: str, gate: str, source: str) -> Mos:
    body = "VDD" if model == PFET else "VSS"
    return Mos(name, model, drain, gate, source, body, 1000, 500, 1)


def point(flat: dcpath.Flat, volts: dict[str, float]) -> Point:
    return Point(dict(volts, **{"0": 0.0}), {c.path: VTH[c.polarity] for c in flat.channels})


def floating_names(flat: dcpath.Flat, volts: dict[str, float], driven: list[str]) -> list[str]:
    return [f.net for f in dcpath.floating(flat, driven, point(flat, volts))]


# synthetic cases


@pytest.fixture
def chain(kit: Kit) -> dcpath.Flat:
    """MID between a p device from VDD and an n device to VSS, inside one more level of hierarchy."""
    inner = Subckt("half", ["VDD", "VSS", "GP", "GN"], devices=[mos("MP", PFET, "MID", "GP", "VDD"), mos("MN", NFET, "MID", "GN", "VSS")])
    outer = Subckt("whole", ["VDD", "VSS", "GP", "GN"], instances=[Instance("H", "half", ("VDD", "VSS", "GP", "GN"))])
    return dcpath.flatten(kit, [inner, outer], [Instance("1", "whole", ("vdd", "0", "gp", "gn"))])


def test_names_follow_ngspice(chain: dcpath.Flat) -> None:
    assert [c.path for c in chain.channels] == [f"m.x1.xh.xmp.m{PFET}", f"m.x1.xh.xmn.m{NFET}"]
    assert chain.nets == ("0", "gn", "gp", "vdd", "x1.xh.mid")
    assert [(c.polarity, c.drain, c.gate, c.source) for c in chain.channels] == [
        ("p", "x1.xh.mid", "gp", "vdd"), ("n", "x1.xh.mid", "gn", "0"),
    ]


def test_net_between_two_off_devices_floats(chain: dcpath.Flat) -> None:
    volts = {"vdd": 1.8, "gp": 1.8, "gn": 0.0, "x1.xh.mid": 0.9}
    found = dcpath.floating(chain, ["vdd", "gp", "gn"], point(chain, volts))
    assert found == [Floating("x1.xh.mid", 0.9)]


@pytest.mark.parametrize("gates", [{"gp": 1.8, "gn": 0.6}, {"gp": 1.2, "gn": 0.0}])
def test_one_device_on_reaches_the_net(chain: dcpath.Flat, gates: dict[str, float]) -> None:
    volts = {"vdd": 1.8, "x1.xh.mid": 0.9, **gates}
    assert floating_names(chain, volts, ["vdd", "gp", "gn"]) == []


def test_margin_below_threshold(chain: dcpath.Flat) -> None:
    driven = ["vdd", "gp", "gn"]
    assert floating_names(chain, {"vdd": 1.8, "gp": 1.8, "gn": 0.41, "x1.xh.mid": 0.9}, driven) == []
    assert floating_names(chain, {"vdd": 1.8, "gp": 1.8, "gn": 0.39, "x1.xh.mid": 0.9}, driven) == ["x1.xh.mid"]
    # against the lower end: the source at 0 V, not the drain at 0.9 V
    assert floating_names(chain, {"vdd": 1.8, "gp": 1.8, "gn": 0.45, "x1.xh.mid": 0.9}, driven) == []


@pytest.mark.parametrize("low, floating", [(1.0, ["x1.free"]), (1.6, ["x1.free", "x1.low"])])
def test_diode_on_leakage_floats_and_tied_gate_is_off(kit: Kit, low: float, floating: list[str]) -> None:
    cell = Subckt(
        "diodes", ["VDD", "VSS"],
        devices=[mos("MD", NFET, "VDD", "VDD", "LOW"), mos("MT", NFET, "FREE", "VSS", "VSS")],
    )
    flat = dcpath.flatten(kit, [cell], [Instance("1", "diodes", ("vdd", "0"))])

    # LOW 0.8 V under the diode's gate conducts; 0.2 V under it, short of its threshold, is leakage.
    # FREE sits above a gate tied to its source.
    volts = {"vdd": 1.8, "x1.low": low, "x1.free": 0.7}
    assert floating_names(flat, volts, ["vdd"]) == floating


@pytest.mark.parametrize("value, link", [("10k", True), ("1e9", True), ("1.1g", False), ("1e12", False)])
def test_a_teraohm_is_no_path(kit: Kit, value: str, link: bool) -> None:
    cell = Subckt("keep", ["A", "B"], elements=[Element("R1", ("A", "B"), value)])
    flat = dcpath.flatten(kit, [cell], [Instance("1", "keep", ("a", "b"))])
    assert bool(flat.links) is link


def test_garbled_resistance_fails(kit: Kit) -> None:
    cell = Subckt("keep", ["A", "B"], elements=[Element("R1", ("A", "B"), "{rload}")])
    with pytest.raises(dcpath.DcPathError, match="not a number"):
        dcpath.flatten(kit, [cell], [Instance("1", "keep", ("a", "b"))])


def test_resistor_path(kit: Kit) -> None:
    cell = Subckt(
        "load", ["VDD", "VSS", "G"],
        devices=[mos("MN", NFET, "OUT", "G", "VSS")],
        resistors=[Res("R", RESISTOR, "VDD", "MID", "VSS", 350, 2000)],
        elements=[Element("R1", ("MID", "OUT"), "10k"), Element("C1", ("OUT", "TAP"), "1p")],
    )
    flat = dcpath.flatten(kit, [cell], [Instance("1", "load", ("vdd", "0", "g"))])
    assert [link.path for link in flat.links] == ["x1.xr", "r.x1.r1"]
    volts = {"vdd": 1.8, "g": 0.0, "x1.mid": 1.8, "x1.out": 1.8, "x1.tap": 0.3}
    assert floating_names(flat, volts, ["vdd", "g"]) == ["x1.tap"]


def test_missing_threshold_fails(chain: dcpath.Flat) -> None:
    found = point(chain, {"vdd": 1.8, "gp": 1.8, "gn": 0.0, "x1.xh.mid": 0.9})
    del found.vth[chain.channels[1].path]
    with pytest.raises(DcPathError, match="no threshold"):
        dcpath.floating(chain, ["vdd"], found)
    del found.volts["x1.xh.mid"]
    with pytest.raises(DcPathError, match="no voltage"):
        dcpath.floating(chain, ["vdd"], found)


def printed(flat: dcpath.Flat, volts: dict[str, float]) -> list[str]:
    lines = [f"dcnet {net} {volts[net]:e}" for net in flat.nets if net != "0"]
    return lines + [f"dcvth {c.path} {VTH[c.polarity]:e}" for c in flat.channels]


def test_printed_point_is_read_back(chain: dcpath.Flat) -> None:
    volts = {"vdd": 1.8, "gp": 1.8, "gn": 0.0, "x1.xh.mid": 0.9}
    found = dcpath.read_point("\n".join(["ngspice chatter", *printed(chain, volts)]), chain, "case")
    assert found == point(chain, volts)

    lets = [line.split()[1] for line in dcpath.probes(chain) if line.startswith("let ")]
    assert len(lets) == len(chain.nets) - 1 + len(chain.channels)
    assert not any("." in name for name in lets)


@pytest.mark.parametrize(
    "fault, message",
    [("drop_vth", "printed no"), ("drop_net", "printed no"), ("garble", "garbled line"), ("word", "not a number")],
)
def test_bad_print_fails(chain: dcpath.Flat, fault: str, message: str) -> None:
    lines = printed(chain, {"vdd": 1.8, "gp": 1.8, "gn": 0.0, "x1.xh.mid": 0.9})
    if fault == "drop_vth":
        lines = lines[:-1]
    elif fault == "drop_net":
        lines = [line for line in lines if " x1.xh.mid " not in line]
    elif fault == "garble":
        lines[0] = "dcnet gn = 0"
    else:
        lines[-1] = lines[-1].rsplit(" ", 1)[0] + " 0.5V?"
    with pytest.raises(DcPathError, match=message):
        dcpath.read_point("\n".join(lines), chain, "case")


def test_device_outside_the_kit_fails(kit: Kit) -> None:
    cell = Subckt("odd", ["A", "B"], devices=[Mos("M1", "sky130_fd_pr__nfet_g5v0d10v5", "A", "B", "A", "A", 1000, 500, 1)])
    with pytest.raises(DcPathError, match="no MOS of kit"):
        dcpath.flatten(kit, [cell], [Instance("1", "odd", ("a", "b"))])
    with pytest.raises(DcPathError, match="unknown cell"):
        dcpath.flatten(kit, [cell], [Instance("1", "other", ("a", "b"))])


def test_committed_netlist_reads_back(kit: Kit) -> None:
    text = FBVDBA.read_text()
    cells = dcpath.read_spice(text, kit)
    generator = text.splitlines()[0].removeprefix("* generated by ").removesuffix("; do not edit")
    assert write_spice(cells, generator) == text


# the grounded block in ngspice


def grounded(kit: Kit, folder: Path, path_at_x: bool) -> list[Floating]:
    """The fbvdba at tt with its z- half biased as in the grounded block of gyrator characterise.
    Diode replicas set the tail gates (7.5 uA a slice) and the buffer's source gate (22.5 uA).
    The z+ half is tied off, or with path_at_x its buffer's source device is on and ZP held at 1 V."""
    text = FBVDBA.read_text()
    cells = dcpath.read_spice(text, kit)
    zp, vbwp = ("zp", "vbw") if path_at_x else ("0", "vdd")
    top: list[dcpath.Part] = [
        Mos("MTAIL", PFET, "vb", "vb", "vdd", "vdd", 10000, 1000, 2),
        Mos("MSOURCE", PFET, "vbw", "vbw", "vdd", "vdd", 30000, 1000, 6),
        Instance("1", "fbvdba", ("in", "ref", "vb", "vb", "vb", "vb", "0", "vdd", vbwp, "vcn", "vcp", "vbw", zp, "z", "0", "w", "vdd", "0")),
        # R2 of about 5.6 kohm, and the teraohm to REF that characterise adds at IN
        Res("R2", RESISTOR, "w", "in", "0", 350, 800),
        Element("Rkeep", ("in", "ref"), "1e12"),
    ]
    flat = dcpath.flatten(kit, cells, top)
    sources = {"vdd": 1.8, "ref": 0.265, "vcn": 1.0201, "vcp": 0.2841, **({"zp": 1.0} if path_at_x else {})}
    deck = [
        "* fbvdba in the grounded block at tt, z+ half " + ("with a path at X" if path_at_x else "tied off"),
        f".lib {kit.models} tt",
        text,
        *(part.line() for part in top),
        "XC2 z 0 sky130_fd_pr__cap_mim_m3_1 w=39 l=39",
        *(f"V{net} {net} 0 {volts:g}" for net, volts in sources.items()),
        "Itail vb 0 7.5u",
        "Isource vbw 0 22.5u",
        ".nodeset v(in)=0.265 v(w)=0.265",
        ".control",
        "op",
        *dcpath.probes(flat),
        "quit",
        ".endc",
        ".end",
        "",
    ]
    result = run(kit, folder, "\n".join(deck))
    return dcpath.floating(flat, sources, dcpath.read_point(result.stdout, flat, str(folder)))


def test_tied_off_buffer_x_floats_in_ngspice(kit: Kit, tmp_path: Path) -> None:
    found = grounded(kit, tmp_path / "tied", path_at_x=False)
    assert [f.net for f in found] == ["x1.xbufferp.x"]
    assert 0.1 < found[0].volts < 1.7
    assert grounded(kit, tmp_path / "path", path_at_x=True) == []


def test_committed_bias_cells_carry_the_hold_nets(kit: Kit) -> None:
    spice = FBVDBA.parent
    cells = dcpath.read_spice((spice / "gm_reference.spice").read_text() + (spice / "bias_mirrors.spice").read_text(), kit)
    names = {c.name: c for c in cells}
    ports = ["en", "c1", "c0", "pg", "ng", "su", "ref", "z", "w", "vb1", "vb2", "vb3", "vb4", "vbw", "vcn", "vcp", "vdd", "0"]
    top: list[dcpath.Part] = [
        Instance("ref", "gm_reference", ("en", "pg", "ng", "su", "vdd", "0")),
        Instance("bias", "bias_mirrors", tuple(ports)),
    ]
    flat = dcpath.flatten(kit, list(names.values()), top)
    assert {"xbias.zs", "xbias.nl", "xbias.hx1", "xbias.hx2", "xbias.fx", "xbias.hzx", "xbias.hw", "xbias.hz", "xref.sx"} <= set(flat.nets)
    assert "su" in flat.nets and "w" in flat.nets


@pytest.mark.parametrize("hz, floating", [(0.0, ["x1.zs"]), (1.8, [])])
def test_precharge_node_floats_while_its_switch_is_off(kit: Kit, hz: float, floating: list[str]) -> None:
    # with PRES off, ZS rises to within a threshold of Z, where PRE holds it on leakage alone
    cell = Subckt("pre", ["Z", "HZ", "REF", "VSS"], devices=[mos("MPRE", NFET, "Z", "Z", "ZS"), mos("MPRES", NFET, "ZS", "HZ", "REF")])
    flat = dcpath.flatten(kit, [cell], [Instance("1", "pre", ("z", "hz", "ref", "0"))])
    volts = {"z": 1.8, "hz": hz, "ref": 0.265, "x1.zs": 1.5 if hz == 0 else 0.3}
    assert floating_names(flat, volts, ["z", "hz", "ref"]) == floating
