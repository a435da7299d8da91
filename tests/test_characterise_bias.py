from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from gyrator.characterise import bias as bench
from gyrator.design import Design
from gyrator.sizing import bias

EN = bench.EN_DELAY_S


LEVELS = {"vcp": 0.29, "vcn": 1.03, "vbw": 0.66}


def corner(start: float | None, off: float = 1e-9, gm: float = 54.6e-6, rb: float = 36.63e3, line: float | None = 1e-6) -> bench.BiasRun:
    code = bench.Code(1.9e-6, rb, gm, 7.5e-6, off, LEVELS)
    return bench.BiasRun({c: code for c in range(4)}, start, {name: line for name in LEVELS}, start)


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
    judged = bench.limits({"tt": corner(None, off=201e-9, line=2.01e-6)}, 2e-6)
    failed = {j.figure for j in judged if not j.passed}
    assert failed == {"start-up", "start-up on a supply ramp", "VCP settled", "VCN settled", "VBW settled", "off current"}
    judged = bench.limits({"tt": corner(100e-9, off=199e-9, line=1.99e-6)}, 2e-6)
    assert all(j.passed for j in judged)
    judged = bench.limits({"tt": corner(100e-9, line=None)}, 2e-6)
    assert {j.figure for j in judged if not j.passed} == {"VCP settled", "VCN settled", "VBW settled"}


def test_garbled_or_missing_corner_output_fails(tmp_path: Path) -> None:
    lines = [f"code{c} {name} 1.0" for c in range(4) for name in bench.FIGURES]
    waveform = " 0 0 0 1.8 0 0 0 1.8\n 1e-7 1.0 1e-7 1.0 1e-7 1.0 1e-7 1.0\n 2e-7 1.0 2e-7 1.0 2e-7 1.0 2e-7 1.0\n"
    (tmp_path / "start.txt").write_text(waveform)
    (tmp_path / "ramp.txt").write_text(" 0 0\n 1e-5 1.0\n 1.1e-5 1.0\n")
    found = bench.read_corner(tmp_path, "\n".join(lines), "tt")
    assert found.codes[3].gm == pytest.approx(0.25) and found.start_s == 0.0 and found.ramp_s == 0.0
    with pytest.raises(bench.CharacteriseBiasError, match="not a number"):
        bench.read_corner(tmp_path, "\n".join(lines).replace("code2 rb 1.0", "code2 rb x"), "tt")
    with pytest.raises(bench.CharacteriseBiasError):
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
    held = {"tt": bench.Held(0.5, 0.8, 1.0, 0.7, 5e-12)}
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
