from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from gyrator.characterise import bias as bench
from gyrator.design import Design
from gyrator.kit import Kit
from gyrator.sizing import bias

EN = bench.EN_DELAY_S


LEVELS = {"pg": 0.95, "ng": 0.62, "vbw": 0.66, "vcn": 1.03, "vcp": 0.29}
REF = 0.265
ON = bench.Holds(0.0, 0.0, 0.27, 0.98, 1e-12, 1e-12)
OFF = bench.Holds(1.8, 0.0, REF, 1.8, 1e-10, 1e-12)


def corner(
    start: float | None, off: float = 1e-9, gm: float = 54.6e-6, rb: float = 36.63e3, line: float | None = 1e-6,
    on_holds: bench.Holds = ON, off_holds: bench.Holds = OFF, ref_off: float = 0.0, release: float | None = 0.4e-6,
) -> bench.BiasRun:
    code = bench.Code(1.9e-6, rb, gm, 7.5e-6, off, LEVELS, ref_off, 0.0, on_holds, off_holds)
    return bench.BiasRun({c: code for c in range(4)}, start, {name: line for name in LEVELS}, start, release)


def test_settle_time_by_hand() -> None:
    time = np.array([0, EN, EN + 50e-9, EN + 100e-9, EN + 150e-9, EN + 200e-9])
    current = np.array([0, 0, 1.5e-6, 2.2e-6, 2.04e-6, 1.99e-6])
    # 2.2 uA is 10% over 2 uA and 2.04 uA is inside 5%, so it settles at the fifth point
    assert bench.settle_time(time, current, 2e-6, 0.05 * 2e-6, EN) == pytest.approx(150e-9)
    assert bench.settle_time(time, current, 2e-6, 0.01 * 2e-6, EN) == pytest.approx(200e-9)
    # a line that falls from VDD: within 10 mV of 0.29 V only at the last point
    line = np.array([1.8, 1.8, 1.0, 0.5, 0.301, 0.295])
    assert bench.settle_time(time, line, 0.29, 0.01, EN) == pytest.approx(200e-9)


def test_settle_time_of_a_dead_reference_is_none() -> None:
    time = np.linspace(0, 4e-6, 50)
    assert bench.settle_time(time, np.full(50, 1e-12), 2e-6, 1e-7, EN) is None


def test_settle_time_refuses_no_waveform_or_no_band() -> None:
    with pytest.raises(bench.CharacteriseBiasError, match="a band of 0"):
        bench.settle_time(np.array([0.0, 1e-6]), np.array([0.0, 1e-6]), 0.0, 0.0, EN)
    with pytest.raises(bench.CharacteriseBiasError, match="no waveform"):
        bench.settle_time(np.array([]), np.array([]), 2e-6, 1e-7, EN)


def test_slowest_start_in_both_orders() -> None:
    assert bench.slowest({"tt": corner(80e-9), "ss_cold": corner(150e-9)}) == ("ss_cold", pytest.approx(150e-9))
    assert bench.slowest({"ss_cold": corner(150e-9), "tt": corner(80e-9)}) == ("ss_cold", pytest.approx(150e-9))
    # a reference that never starts is the slowest of all
    assert bench.slowest({"tt": corner(80e-9), "ff_hot": corner(None)}) == ("ff_hot", None)
    assert bench.slowest({"ff_hot": corner(None), "tt": corner(80e-9)}) == ("ff_hot", None)
    with pytest.raises(bench.CharacteriseBiasError):
        bench.slowest({})


def test_largest_off_in_both_orders() -> None:
    assert bench.largest_off({"tt": corner(1e-7, 1e-10), "ff_hot": corner(1e-7, 7e-10)})[0] == "ff_hot"
    assert bench.largest_off({"ff_hot": corner(1e-7, 7e-10), "tt": corner(1e-7, 1e-10)})[0] == "ff_hot"


def test_law_either_side_of_its_bound() -> None:
    rb = 36.63e3
    inside = bench.checks({"tt": corner(1e-7, gm=2 / rb * 1.149, rb=rb)}, None)
    outside = bench.checks({"tt": corner(1e-7, gm=2 / rb * 0.849, rb=rb)}, None)
    assert all(c.passed for c in inside) and not any(c.passed for c in outside)


def test_off_current_against_the_tools_sum() -> None:
    found = {bench.OFF_CORNER: corner(1e-7, off=1.0e-9)}
    near = {c: [bias.Leak("gm_reference", "M", 1.8, 0.75e-9)] for c in range(4)}
    halved = {c: [bias.Leak("gm_reference", "M", 1.8, 0.5e-9)] for c in range(4)}
    assert all(c.passed for c in bench.checks(found, near) if c.figure == "off current")
    assert not any(c.passed for c in bench.checks(found, halved) if c.figure == "off current")
    with pytest.raises(bench.CharacteriseBiasError, match="no summed off current"):
        bench.checks(found, None)


def test_limits_fail_a_dead_start_a_slow_line_and_a_leaky_code() -> None:
    judged = bench.limits({"tt": corner(None, off=201e-9, line=2.01e-6, release=None)}, 2e-6, REF)
    failed = {j.figure for j in judged if not j.passed}
    lines = {f"{name.upper()} settled" for name in LEVELS}
    assert failed == {"start-up", "start-up on a supply ramp", "holds released", "off current budget", *lines}
    judged = bench.limits({"tt": corner(100e-9, off=199e-9, line=1.99e-6, release=1.99e-6)}, 2e-6, REF)
    assert all(j.passed for j in judged)
    judged = bench.limits({"tt": corner(100e-9, line=None, release=2.01e-6)}, 2e-6, REF)
    assert {j.figure for j in judged if not j.passed} == {"holds released", *lines}


def test_off_current_counts_ref() -> None:
    # 150 nA from VDD passes alone, and fails with 51 nA more from REF
    inside = bench.limits({"tt": corner(1e-7, off=150e-9, ref_off=49e-9)}, 2e-6, REF)
    outside = bench.limits({"tt": corner(1e-7, off=150e-9, ref_off=51e-9)}, 2e-6, REF)
    assert all(j.passed for j in inside if j.figure == "off current budget")
    assert not any(j.passed for j in outside if j.figure == "off current budget")
    # 0.5 nA from VDD alone is 33% under the tool's 0.75 nA, and with 1 nA from REF twice it
    near = {c: [bias.Leak("gm_reference", "M", 1.8, 0.75e-9)] for c in range(4)}
    assert all(c.passed for c in bench.checks({bench.OFF_CORNER: corner(1e-7, off=0.5e-9)}, near) if c.figure == "off current")
    found = {bench.OFF_CORNER: corner(1e-7, off=0.5e-9, ref_off=1e-9)}
    assert not any(c.passed for c in bench.checks(found, near) if c.figure == "off current")


def holds(hw: float = 0.0, hz: float = 0.0, w: float = REF, z: float = 1.8, whold: float = 0.0, pres: float = 0.0) -> bench.Holds:
    return bench.Holds(hw, hz, w, z, whold, pres)


HOLD_CASES = [
    ("HW with EN high", {"on_holds": holds(hw=0.099)}, {"on_holds": holds(hw=0.101)}),
    ("HZ with EN high", {"on_holds": holds(hz=0.099)}, {"on_holds": holds(hz=0.101)}),
    ("WHOLD current with EN high", {"on_holds": holds(whold=-0.99e-9)}, {"on_holds": holds(whold=-1.01e-9)}),
    ("PRES current with EN high", {"on_holds": holds(pres=0.99e-9)}, {"on_holds": holds(pres=1.01e-9)}),
    ("HW below VDD with EN low", {"off_holds": holds(hw=1.701)}, {"off_holds": holds(hw=1.699)}),
    ("HZ with EN low", {"off_holds": holds(hw=1.8, hz=0.099)}, {"off_holds": holds(hw=1.8, hz=0.101)}),
    ("W off REF with EN low", {"off_holds": holds(hw=1.8, w=REF - 0.0099)}, {"off_holds": holds(hw=1.8, w=REF + 0.0101)}),
    ("Z below VDD with EN low", {"off_holds": holds(hw=1.8, z=1.7901)}, {"off_holds": holds(hw=1.8, z=1.7899)}),
]


@pytest.mark.parametrize("figure, inside, outside", HOLD_CASES)
def test_each_hold_either_side_of_its_bound(figure: str, inside: dict[str, bench.Holds], outside: dict[str, bench.Holds]) -> None:
    def verdicts(case: dict[str, bench.Holds]) -> dict[str, bool]:
        return {j.figure: j.passed for j in bench.limits({"tt": corner(1e-7, **case)}, 2e-6, REF) if j.code == 0}

    assert all(verdicts(inside).values())
    told = verdicts(outside)
    assert not told[figure] and all(passed for name, passed in told.items() if name != figure)


def test_a_code_without_hold_levels_fails() -> None:
    run = corner(1e-7)
    bare = bench.BiasRun({0: bench.Code(1.9e-6, 36e3, 54e-6, 7.5e-6, 1e-9, LEVELS)}, 1e-7, run.lines_s, 1e-7, 1e-7)
    with pytest.raises(bench.CharacteriseBiasError, match="no hold levels"):
        bench.limits({"tt": bare}, 2e-6, REF)


@pytest.mark.parametrize("order", [("vbw", "vcn"), ("vcn", "vbw")])
def test_slowest_line_in_both_orders(order: tuple[str, str]) -> None:
    times = {"vbw": 0.9e-6, "vcn": 1.2e-6}
    run = bench.BiasRun({}, 1e-7, {name: times[name] for name in order}, 0.0)
    assert bench.slowest_line(run) == ("vcn", pytest.approx(1.2e-6))
    dead = bench.BiasRun({}, 1e-7, {order[0]: 1e-6, order[1]: None}, 0.0)
    assert bench.slowest_line(dead) == (order[1], None)
    with pytest.raises(bench.CharacteriseBiasError):
        bench.slowest_line(bench.BiasRun({}, 1e-7, {}, 0.0))


@pytest.mark.parametrize("first, second", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_bindings_pick_the_worst_in_both_orders(first: str, second: str) -> None:
    law = {"tt": 2 / 36.63e3, "ss_cold": 2 / 36.63e3 * 0.9}
    started = {"tt": 100e-9, "ss_cold": 900e-9}
    found = {name: corner(started[name], gm=law[name]) for name in (first, second)}
    chosen = {b.check: b for b in bench.bindings(bench.checks(found, None), bench.limits(found, 2e-6, REF))}
    assert chosen["gm Rb/2"].corner == "ss_cold" and chosen["start-up"].corner == "ss_cold"
    assert chosen["gm Rb/2"].figure == "-10.0% against 15%"
    # a start-up that never happens binds before any slow one
    dead = {name: corner(None if name == "tt" else 900e-9) for name in (first, second)}
    chosen = {b.check: b for b in bench.bindings([], bench.limits(dead, 2e-6, REF))}
    assert chosen["start-up"].corner == "tt" and chosen["start-up"].figure == "never"


def test_deck_frees_z_and_leaves_w_to_the_buffer(kit: Kit, design: Design) -> None:
    text = bench.deck(kit, design, "tt", bench.Held(0.5, 0.8, 1.0, 5e-12))
    control = text.split(".control", 1)[1].splitlines()
    assert not any(line.lower().startswith("vw ") for line in text.splitlines())
    assert "Xbuffer z w vbw vddc 0 wbuffer" in text
    low = control.index("alter ven dc = 0")
    assert control[low + 1] == "alter rzhold = 1e15" and control[low + 2] == "op"
    assert control[control.index("alter ven dc = 1.8") + 1] == "alter rzhold = 1"
    tran = next(k for k, line in enumerate(control) if line.startswith("tran"))
    assert "alter rzhold = 1e15" in control[tran - 3 : tran]


def test_garbled_or_missing_corner_output_fails(tmp_path: Path) -> None:
    lines = [f"code{c} {name} 1.0" for c in range(4) for name in bench.FIGURES]
    columns = 2 + len(bench.LINES)
    rows = [[0.0, 0.0] + [1.8] * (columns - 1)] + [[t, 1.0] + [1.0] * (columns - 2) + [0.0] for t in (1e-7, 2e-7)]
    (tmp_path / "start.txt").write_text("".join(" ".join(f"{row[0]} {v}" for v in row[1:]) + "\n" for row in rows))
    (tmp_path / "ramp.txt").write_text(" 0 0\n 1e-5 1.0\n 1.1e-5 1.0\n")
    found = bench.read_corner(tmp_path, "\n".join(lines), "tt")
    assert found.codes[3].gm == pytest.approx(0.25) and found.start_s == 0.0 and found.ramp_s == 0.0
    assert found.release_s == 0.0 and found.codes[2].idle_a == pytest.approx(3.0)
    assert found.codes[2].off == bench.Holds(1.0, 1.0, 1.0, 1.0, 1.0, 1.0)
    with pytest.raises(bench.CharacteriseBiasError, match="not a number"):
        bench.read_corner(tmp_path, "\n".join(lines).replace("code2 rb 1.0", "code2 rb x"), "tt")
    with pytest.raises(bench.CharacteriseBiasError, match="printed no low_pres"):
        bench.read_corner(tmp_path, "\n".join(lines[:-1]), "tt")
    (tmp_path / "ramp.txt").unlink()
    with pytest.raises(Exception, match="ramp.txt"):
        bench.read_corner(tmp_path, "\n".join(lines), "tt")
    (tmp_path / "start.txt").write_text(" 0 0\n 1e-7 1.0\n")
    with pytest.raises(Exception, match="start.txt"):
        bench.read_corner(tmp_path, "\n".join(lines), "tt")


def test_vcp_settling_against_its_slew_by_hand(design: Design) -> None:
    # 5 pF from 1.8 V down to 0.3 V by eight copies of 1 uA each: 0.9375 us
    assert bench.slew_time(5e-12, 0.3, 8, 2e-6) == pytest.approx(0.9375e-6)
    held = {"tt": bench.Held(0.5, 0.8, 1.0, 5e-12)}
    expected = bench.slew_time(5e-12, LEVELS["vcp"], design.mirrors.vcp_copies, 1.9e-6)

    def vcp(settled: float | None) -> bench.Check:
        found = {"tt": corner(1e-7, line=settled)}
        return next(c for c in bench.checks(found, None, design, held) if c.figure == "VCP settling")

    assert vcp(1.49 * expected).passed and vcp(0.51 * expected).passed
    assert not vcp(1.51 * expected).passed and not vcp(0.49 * expected).passed
    assert not vcp(None).passed


def test_gm_against_the_tool_either_side_of_its_bound() -> None:
    found = {"tt": corner(1e-7, gm=54.6e-6)}

    def against(tool: float) -> bench.Check:
        return next(c for c in bench.checks(found, None, tool_gm={"tt": tool}) if c.figure == "gm against the tool")

    assert against(54.6e-6 / 1.099).passed and against(54.6e-6 / 0.901).passed
    assert not against(54.6e-6 / 1.101).passed and not against(54.6e-6 / 0.899).passed
    with pytest.raises(bench.CharacteriseBiasError, match="no gm from the tool at tt"):
        bench.checks(found, None, tool_gm={"ff_hot": 54.6e-6})


def test_a_miss_counts_as_listed_only_while_pending_holds_its_row(tmp_path: Path) -> None:
    pending = tmp_path / "pending"
    pending.write_text("miss:other_row    text\nmiss:vcp_settling_law    VCP settles late\n")
    assert bench.listed("VCP settling", pending)
    assert not bench.listed("off current", pending)
    pending.write_text("miss:vcp_settling_law_old    text\n")
    assert not bench.listed("VCP settling", pending)
    with pytest.raises(bench.CharacteriseBiasError, match="cannot read"):
        bench.listed("VCP settling", tmp_path / "none")
    assert bench.listed("VCP settling")
