from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from gyrator.characterise import dcpath, loop_bench, loops
from gyrator.characterise.loop_bench import Code, Estimated, LoopBenchError, LoopRun
from gyrator.characterise.loops import KICK_LIMIT_V, Kick, Margin
from gyrator.characterise.short import Binding
from gyrator.design import load
from gyrator.kit import Kit
from gyrator.netlist import Mos
from gyrator.sizing.stability import PM_LIMIT_DEG
from gyrator.spice import run

CASES = Path(__file__).parent / "cases"


def margin(name: str, pm_deg: float) -> Margin:
    return Margin(name, 100.0, 100.0, 1e7, pm_deg, "")


def code(number: int, diode: float = 60.0, port: float = 60.0, ringing_v: float = 0.0, buffer: float = 60.0) -> Code:
    margins = {"reference": margin("reference", math.inf), "diode": margin("diode", diode), "buffer": margin("buffer", buffer), "port": margin("port", port)}
    return Code("tt", number, margins, [Kick(node, ringing_v) for node in ("y", "z", "w", "in")])


def test_committed_oscillating_design_fails_both_checks(kit: Kit, tmp_path: Path) -> None:
    design = load(CASES / "design_oscillating.json")
    found = loop_bench.characterise(kit, design, tmp_path, ("tt",), (1,))
    probed = found["tt"].codes[0]
    assert not probed.margins["diode"].passed
    assert not all(k.passed for k in probed.kicks)
    told = loop_bench.failures(found)
    assert any(line.startswith("diode loop at tt, code 1") for line in told)
    assert any(line.startswith("kick at tt, code 1") for line in told)


def test_margin_just_under_the_limit_fails_the_code() -> None:
    assert not code(0, diode=PM_LIMIT_DEG - 0.01).passed
    assert code(0, diode=PM_LIMIT_DEG).passed


def test_kick_just_past_the_bound_fails_the_code() -> None:
    assert not code(0, ringing_v=KICK_LIMIT_V * 1.01).passed
    assert code(0, ringing_v=KICK_LIMIT_V * 0.99).passed


def test_port_loop_not_judged_while_an_inner_loop_fails() -> None:
    found = {"tt": LoopRun([code(0, buffer=30.0, port=10.0)], [], [])}
    told = loop_bench.failures(found)
    assert any(line.startswith("buffer loop") for line in told)
    assert any("not judged" in line for line in told)
    assert not any(line.startswith("port loop at tt, code 0: 10") for line in told)
    # once the inner loops pass, the port loop's own margin fails it
    told = loop_bench.failures({"tt": LoopRun([code(0, port=10.0)], [], [])})
    assert told == ["port loop at tt, code 0: 10.0 deg"]


@pytest.mark.parametrize("first, second", [(50.0, 40.0), (40.0, 50.0)])
def test_worst_margin_in_both_orders(first: float, second: float) -> None:
    found = {"tt": LoopRun([code(0, diode=first), code(1, diode=second)], [], [])}
    _, number, least = loop_bench.worst(found, "diode")
    assert least.pm_deg == 40.0
    assert number == (1 if second < first else 0)


@pytest.mark.parametrize("first, second", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_largest_kick_in_both_orders(first: float, second: float) -> None:
    found = {"tt": LoopRun([code(0, ringing_v=first)], [], []), "ss_hot": LoopRun([code(0, ringing_v=second)], [], [])}
    corner, _, kick = loop_bench.largest_kick(found)
    assert kick.ringing_v == 3e-3
    assert corner == ("ss_hot" if second > first else "tt")


def test_no_margin_to_pick_fails() -> None:
    with pytest.raises(LoopBenchError):
        loop_bench.worst({}, "diode")
    with pytest.raises(LoopBenchError):
        loop_bench.largest_kick({})


def write_loop(folder: Path, name: str, t: complex) -> None:
    """Probe files of a flat loop T: v(x) = 1 and v(y) = -T in the voltage run, i = 0 in the current run."""
    freq = np.geomspace(10, 1e10, 5)
    folder.mkdir(parents=True, exist_ok=True)
    rows = [f"{f} {-t.real} {f} {-t.imag} {f} 1 {f} 0" for f in freq]
    (folder / f"loop_{name}_v.txt").write_text("\n".join(rows) + "\n")
    # Ti = 0 makes T = -1 / (Tv + 2); the file is only read here, not judged
    (folder / f"loop_{name}_i.txt").write_text("\n".join(f"{f} 0 {f} 0" for f in freq) + "\n")


def paths_text(flat: dcpath.Flat) -> str:
    nets = [n for n in flat.nets if n != "0"]
    lines = [f"dcnet {n} 1.0" for n in nets] + [f"dcvth {c.path} 0.4" for c in flat.channels]
    return "\n".join([loop_bench.HIGH_MARK, *lines, loop_bench.LOW_MARK, *lines])


@pytest.mark.parametrize("fault", ["missing", "garbled", "kick", "paths"])
def test_missing_or_garbled_probe_output_fails(tmp_path: Path, fault: str) -> None:
    for name in loop_bench.LOOPS:
        write_loop(tmp_path / "c0", name, 0.5 + 0j)
    kick = "\n".join(f"{t} 1 {t} 1 {t} 1 {t} 1" for t in np.linspace(0, 3e-6, 50))
    (tmp_path / "kicks" / "c0").mkdir(parents=True)
    (tmp_path / "kicks" / "c0" / "kick_block.txt").write_text(kick + "\n")
    flat = dcpath.Flat((), (dcpath.Link("r1", ("vdd", "a")),))
    loop_bench.read_corner(tmp_path, paths_text(flat), "tt", flat, (0,))
    target = tmp_path / "c0" / "loop_diode_i.txt"
    text = paths_text(flat)
    if fault == "missing":
        target.unlink()
    elif fault == "garbled":
        target.write_text(target.read_text().replace(" 0 ", " x ", 1))
    elif fault == "kick":
        kicked = tmp_path / "kicks" / "c0" / "kick_block.txt"
        kicked.write_text(kicked.read_text().replace(" 1 ", " one ", 1))
    else:
        text = text.replace("dcnet a 1.0", "dcnet a one")
    with pytest.raises(LoopBenchError, match="tt"):
        loop_bench.read_corner(tmp_path, text, "tt", flat, (0,))


def test_paths_run_without_its_section_fails() -> None:
    flat = dcpath.Flat((), (dcpath.Link("r1", ("vdd", "a")),))
    with pytest.raises(LoopBenchError, match="no operating point"):
        loop_bench.paths(paths_text(flat).split(loop_bench.LOW_MARK)[0], flat, "tt", loop_bench.LOW_MARK, None)


def test_a_probe_that_breaks_nothing_fails() -> None:
    parts = [Mos("x1_a", "m", "d", "g", "s", "b", 1000, 1000, 1)]
    with pytest.raises(LoopBenchError, match="no gate"):
        loop_bench.regated(list(parts), "x1_b", "g", "cut")


@pytest.mark.parametrize(
    "tool_ugf, tool_pm, passed",
    [
        (1.0e8, 60.0, True),
        (1.29e8, 60.0 + loop_bench.PM_BOUND_DEG, True),
        (2.0e8, 60.0, False),
        (0.5e8, 60.0, False),
        (1.0e8, 60.0 + loop_bench.PM_BOUND_DEG + 0.1, False),
        (1.0e8, -60.0, False),
    ],
)
def test_estimate_bounds(tool_ugf: float, tool_pm: float, passed: bool) -> None:
    assert Estimated("diode", tool_ugf, 1.0e8, tool_pm, 60.0).passed is passed


def test_estimate_against_a_loop_without_crossing_fails() -> None:
    assert not Estimated("diode", 1.0e8, None, 60.0, math.inf).passed


@pytest.mark.parametrize("damping, passed", [(-0.0023, False), (-0.023, False), (0.01, True)])
def test_kicked_run_catches_a_slowly_growing_ring(kit: Kit, tmp_path: Path, damping: float, passed: bool) -> None:
    # an LC tank at 700 MHz, the buffer loop's range, with a conductance that makes it grow or decay
    c = 100e-15
    omega = 2 * math.pi * 700e6
    deck = "\n".join([
        "* tank kicked as the block is",
        f"C1 a 0 {c:g}",
        f"L1 a 0 {1 / (omega**2 * c):g}",
        f"R1 a 0 {1 / (2 * c * damping * omega):g}",
        loops.kick_element("kick", "a", 10e-6, loop_bench.KICK_START_S, loop_bench.KICK_WIDTH_S),
        f".option method={loop_bench.KICK_METHOD}",
        ".control",
        *loops.kick_lines("tank", ["a"], loop_bench.KICK_STEP_S, loop_bench.KICK_STOP_S, loop_bench.KICK_LARGEST_S),
        "quit",
        ".endc",
        ".end",
        "",
    ])
    run(kit, tmp_path, deck, "tank.cir")
    assert loops.read_kick(tmp_path / "kick_tank.txt", ["a"])[0].passed is passed


def test_an_unlisted_floating_net_fails_and_a_listed_one_does_not() -> None:
    listed = dcpath.Floating("x1_bufferp_x", 0.72)
    found = {"tt": LoopRun([code(0)], [listed], [listed])}
    assert loop_bench.failures(found) == []
    found = {"tt": LoopRun([code(0)], [listed, dcpath.Floating("x1_buffern_x", 0.7)], [listed])}
    assert loop_bench.failures(found) == ["x1_buffern_x at tt has no DC path at code 0 with EN high"]


@pytest.mark.parametrize("tool, probe, passed", [(0.48, -0.47, True), (0.48, -0.58, False), (0.48, -0.38, False), (0.48, 0.47, False)])
def test_reference_gain_against_the_tool(tool: float, probe: float, passed: bool) -> None:
    assert loop_bench.ReferenceGain(tool, probe).passed is passed


def test_tool_without_its_probe_point_fails() -> None:
    with pytest.raises(LoopBenchError, match="which was not run"):
        loop_bench.reference_against_tool({"ss_hot": LoopRun([code(1)], [], [])}, 0.5)
    with pytest.raises(LoopBenchError, match="no probe at tt, code 1"):
        loop_bench.reference_against_tool({"tt": LoopRun([code(0)], [], [])}, 0.5)


def test_every_listed_net_has_its_reason() -> None:
    assert all(reason.strip() for reason in {**loop_bench.FLOATING_ON, **loop_bench.FLOATING_OFF}.values())
    # the precharge node floats in both states, and the hold logic's stacks and NL only with EN low
    assert "xbias_zs" in loop_bench.FLOATING_ON and "xbias_nl" not in loop_bench.FLOATING_ON
    assert {"xbias_fx", "xbias_hx1", "xbias_hx2", "xbias_hzx", "xbias_nl"} <= set(loop_bench.FLOATING_OFF)


@pytest.mark.parametrize("net", ["w", "in", "x1_buffern_x", "xbias_su"])
def test_a_held_net_that_floats_with_en_low_fails(net: str) -> None:
    found = {"tt": LoopRun([code(0)], [], [dcpath.Floating(net, 0.3)])}
    assert loop_bench.failures(found) == [f"{net} at tt has no DC path with EN low"]
    assert "NOT LISTED" in loop_bench.report(found, "a test")


def reference(name: str, peak: float) -> Margin:
    return Margin(name, -peak, peak, None, math.inf, "")


@pytest.mark.parametrize("swap", [False, True])
def test_bindings_pick_each_worst_in_both_orders(swap: bool) -> None:
    tight = code(3, diode=70.0, port=55.0, ringing_v=0.5e-3, buffer=50.0)
    loose = code(0, diode=52.0, port=80.0, ringing_v=0.1e-3, buffer=62.0)
    tight.margins["reference"] = reference("reference", 0.51)
    loose.margins["reference"] = reference("reference", 0.3)
    runs = [("ss_cold", LoopRun([tight], [], [])), ("sf_cold", LoopRun([loose], [], []))]
    found = dict(reversed(runs) if swap else runs)
    home = code(1)
    home.margins["reference"] = reference("reference", 0.1)
    found["tt"] = LoopRun([home], [], [])
    chosen = {b.check: (b.corner, b.code) for b in loop_bench.bindings(found)}
    assert chosen == {
        "diode loop margin": ("sf_cold", 0), "buffer loop margin": ("ss_cold", 3), "port loop margin": ("ss_cold", 3),
        "reference loop gain": ("ss_cold", 3), "kicks": ("ss_cold", 3), "DC paths": ("tt", 0),
    }


def test_dc_paths_bind_at_each_corner_whose_nets_differ_from_tt() -> None:
    listed = dcpath.Floating("x1_bufferp_x", 0.7)
    found = {
        "tt": LoopRun([code(1)], [listed], [listed]),
        "ff_hot": LoopRun([code(0)], [listed], [listed, dcpath.Floating("xbias_nl", 0.1)]),
        "ss_cold": LoopRun([code(0)], [listed], [listed]),
    }
    assert [b.corner for b in loop_bench.bindings(found) if b.check == "DC paths"] == ["ff_hot"]


BINDINGS = (
    Binding("gm against the tool", "sf_hot", 3, ""),
    Binding("diode loop margin", "sf_cold", 0, ""),
    Binding("buffer loop margin", "ss_cold", 0, ""),
    Binding("port loop margin", "ss_cold", 3, ""),
    Binding("reference loop gain", "ss_cold", 0, ""),
    Binding("kicks", "ff_hot", 0, ""),
    Binding("DC paths", "tt", 0, ""),
)


@pytest.mark.parametrize("reverse", [False, True])
def test_short_plan_runs_each_part_where_it_binds(reverse: bool) -> None:
    plan = loop_bench.planned(tuple(reversed(BINDINGS)) if reverse else BINDINGS)
    assert plan == {
        "tt": loop_bench.EVERYTHING,
        "ss_cold": loop_bench.Planned((0, 3), (), False),
        "ff_hot": loop_bench.Planned((0,), (0,), False),
        "sf_cold": loop_bench.Planned((0,), (), False),
    }
    told = loop_bench.described(plan)
    assert told["kicks"] == "tt at codes 0, 1, 2, 3; ff_hot at code 0" and told["DC paths"] == "tt, code 0"
    assert not loop_bench.owns("gm against the tool") and loop_bench.owns("reference loop gain")


def test_dc_paths_that_bind_elsewhere_run_there_alone() -> None:
    plan = loop_bench.planned((Binding("DC paths", "ff_hot", 0, ""),))
    assert plan["ff_hot"] == loop_bench.Planned((), (), True)


def test_a_corner_without_kicks_or_paths_reads_and_reports(tmp_path: Path) -> None:
    for name in loop_bench.LOOPS:
        write_loop(tmp_path / "c3", name, 0.5 + 0j)
    flat = dcpath.Flat((), (dcpath.Link("r1", ("vdd", "a")),))
    found = loop_bench.read_corner(tmp_path, None, "ss_cold", flat, (3,), ())
    assert found.floating_on is None and found.codes[0].kicks == []
    # a kicked code whose record is missing fails
    with pytest.raises(LoopBenchError, match="ss_cold, code 3"):
        loop_bench.read_corner(tmp_path, None, "ss_cold", flat, (3,), (3,))
    listed = dcpath.Floating("x1_bufferp_x", 0.7)
    runs = {"tt": LoopRun([code(1)], [listed], [listed]), "ss_cold": LoopRun([code(3, ringing_v=0.0)], None, None)}
    runs["ss_cold"].codes[0].kicks.clear()
    text = loop_bench.report(runs, "a test")
    assert "| ss_cold | 3 |" in text and "| - | - | - | - | passes |" in text
    assert "| high | x1_bufferp_x | tt |" in text
    assert loop_bench.largest_kick(runs)[0] == "tt"
    assert loop_bench.failures(runs) == []
