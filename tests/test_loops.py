from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import numpy.typing as npt
import pytest

from gyrator.characterise import loops
from gyrator.characterise.loops import KICK_LIMIT_V, Kick, Loop, LoopError, Margin, margins, read_kick, read_loop, ringing
from gyrator.kit import Kit
from gyrator.sizing.stability import PM_LIMIT_DEG
from gyrator.spice import run

# 20 points a decade, as in the benches
FREQ = np.geomspace(1e3, 1e10, 141)
GM, R1, C1, R2, C2 = 1e-3, 10e3, 1e-12, 20e3, 2e-12


def two_pole(gain: float, f1: float, f2: float) -> Loop:
    return Loop("two_pole", FREQ, gain / ((1 + 1j * FREQ / f1) * (1 + 1j * FREQ / f2)))


def two_pole_answer(gain: float, f1: float, f2: float) -> tuple[float, float]:
    # (1 + u/f1^2)(1 + u/f2^2) = gain^2 with u = f^2
    roots = np.roots([1 / (f1 * f2) ** 2, 1 / f1**2 + 1 / f2**2, 1 - gain**2])
    unity = math.sqrt(max(r.real for r in roots if abs(r.imag) <= 1e-9 * abs(r)))
    return unity, 180 - math.degrees(math.atan(unity / f1) + math.atan(unity / f2))


def with_margin(pm_deg: float, f1: float = 1e5, unity: float = 3e7) -> Loop:
    """A two-pole loop built backwards from its unity-gain frequency and phase margin."""
    f2 = unity / math.tan(math.radians(180 - pm_deg) - math.atan(unity / f1))
    gain = math.sqrt((1 + (unity / f1) ** 2) * (1 + (unity / f2) ** 2))
    return two_pole(gain, f1, f2)


def hand_t(freq: npt.NDArray[np.float64]) -> npt.NDArray[np.complex128]:
    admittance = 1 / R1 + 1 / R2 + 2j * np.pi * freq * (C1 + C2)
    return np.asarray(GM / admittance, dtype=np.complex128)


# margins of synthetic loops

def test_two_pole_against_closed_form() -> None:
    found = margins(two_pole(100, 1e5, 3e7))
    unity, pm = two_pole_answer(100, 1e5, 3e7)
    assert found.ugf_hz == pytest.approx(unity, rel=0.01)
    assert found.pm_deg == pytest.approx(pm, rel=0.01)
    assert found.gain == pytest.approx(100, rel=1e-3)
    assert found.passed


def test_phase_past_minus_180_is_unwrapped() -> None:
    loop = Loop("three_pole", FREQ, 100 / (1 + 1j * FREQ / 1e5) ** 3)
    ratio = math.sqrt(100 ** (2 / 3) - 1)
    found = margins(loop)
    assert found.ugf_hz == pytest.approx(1e5 * ratio, rel=0.01)
    assert found.pm_deg == pytest.approx(180 - 3 * math.degrees(math.atan(ratio)), rel=0.01)
    assert not found.passed


def test_margin_just_under_and_over_the_limit() -> None:
    under, over = margins(with_margin(PM_LIMIT_DEG - 0.5)), margins(with_margin(PM_LIMIT_DEG + 0.5))
    assert under.pm_deg == pytest.approx(PM_LIMIT_DEG - 0.5, abs=0.1)
    assert over.pm_deg == pytest.approx(PM_LIMIT_DEG + 0.5, abs=0.1)
    assert not under.passed
    assert over.passed


def test_worst_in_both_orders() -> None:
    wide, narrow = margins(with_margin(70)), margins(with_margin(50))
    assert loops.worst([wide, narrow]) is narrow
    assert loops.worst([narrow, wide]) is narrow
    twin = Margin("twin", narrow.gain, narrow.peak, narrow.ugf_hz, narrow.pm_deg, "")
    assert loops.worst([narrow, twin]) is narrow
    with pytest.raises(LoopError, match="no loop margin"):
        loops.worst([])


def test_loop_under_one_has_no_crossing() -> None:
    found = margins(two_pole(0.5, 1e5, 1e7))
    assert found.ugf_hz is None
    assert found.pm_deg == math.inf
    assert found.peak == pytest.approx(0.5, rel=1e-3)
    assert "no unity crossing" in found.note
    assert found.passed


def test_loop_above_one_at_the_top_of_the_sweep_fails() -> None:
    found = margins(two_pole(1e9, 1e3, 1e12))
    assert found.ugf_hz is None
    assert "top of the sweep" in found.note
    assert not found.passed


@pytest.mark.parametrize("gain, passed", [(2.0, False), (0.5, True)])
def test_positive_feedback(gain: float, passed: bool) -> None:
    found = margins(Loop("positive", FREQ, -gain / (1 + 1j * FREQ / 1e6)))
    assert found.gain == pytest.approx(-gain, rel=1e-3)
    assert found.ugf_hz is None
    assert found.passed is passed


def test_resonant_rise_past_the_first_crossing_fails() -> None:
    # T = 10/(1 + s/w1) w0^2/(s^2 + s w0/Q + w0^2): the first fall through 1 has 95 degrees, but
    # |T| rises to 8 again near 50 MHz with the phase past -180, and 1 + T has roots at 4.2 +- j50.7 MHz
    s = 2j * np.pi * FREQ
    w1, w0, q = 2 * np.pi * 1e6, 2 * np.pi * 50e6, 40.0
    t = 10 / (1 + s / w1) * w0**2 / (s**2 + s * w0 / q + w0**2)
    found = margins(Loop("resonant", FREQ, t))
    assert not found.passed
    assert "crossings" in found.note


def test_phase_lead_at_the_bottom_of_the_sweep_is_no_latch() -> None:
    # T = 20 s^2/((s + w1)^2 (1 + s/w2)) starts near -0.002 at 1 kHz and is stable
    s = 2j * np.pi * FREQ
    w1, w2 = 2 * np.pi * 1e3, 2 * np.pi * 1e8
    t = 20 * s**2 / ((s + w1) ** 2 * (1 + s / w2))
    found = margins(Loop("lead", FREQ, t))
    assert found.passed
    assert "positive feedback" not in found.note


# probe files

def write_probe(folder: Path, name: str, freq: npt.NDArray[np.float64]) -> None:
    """The files of both runs for the G loop of the ngspice test, solved by hand."""
    yx, yy = 1 / R2 + 2j * np.pi * freq * C2, 1 / R1 + 2j * np.pi * freq * C1
    total = GM + yx + yy
    vx = -yy / total
    vy = vx + 1
    iy = -(GM + yy) / total
    voltage = np.column_stack([freq, vy.real, freq, vy.imag, freq, vx.real, freq, vx.imag])
    current = np.column_stack([freq, iy.real, freq, iy.imag])
    np.savetxt(folder / f"loop_{name}_v.txt", voltage, fmt="%.8e")
    np.savetxt(folder / f"loop_{name}_i.txt", current, fmt="%.8e")


def test_probe_files_give_the_hand_loop(tmp_path: Path) -> None:
    write_probe(tmp_path, "core", FREQ)
    loop = read_loop(tmp_path, "core")
    assert np.allclose(loop.t, hand_t(FREQ), rtol=1e-6)


def spoil(path: Path, fault: str) -> None:
    lines = path.read_text().splitlines()
    if fault == "missing":
        path.unlink()
    elif fault == "garbled":
        lines[5] = lines[5].replace("e", "x", 1)
    elif fault == "truncated":
        lines = lines[:-1]
    elif fault == "not finite":
        words = lines[5].split()
        lines[5] = " ".join([words[0], "nan", *words[2:]])
    elif fault == "frequency":
        words = lines[5].split()
        lines[5] = " ".join([words[0], words[1], f"{1.01 * float(words[2]):.8e}", *words[3:]])
    if path.exists():
        path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize(
    "fault, file, message",
    [
        ("missing", "v", "missing"),
        ("garbled", "v", "not a number"),
        ("truncated", "i", "points in the voltage run"),
        ("not finite", "i", "not finite"),
        ("frequency", "i", "frequency columns"),
    ],
)
def test_bad_probe_files_fail(tmp_path: Path, fault: str, file: str, message: str) -> None:
    write_probe(tmp_path, "core", FREQ)
    spoil(tmp_path / f"loop_core_{file}.txt", fault)
    with pytest.raises(LoopError, match=message):
        read_loop(tmp_path, "core")


def test_probe_refuses_names_ngspice_would_fold_or_split() -> None:
    assert loops.probe_elements("core", "y", "x") == ["Vcore y x dc 0 ac 0", "Icore 0 x dc 0 ac 0"]
    with pytest.raises(LoopError, match="lower-case"):
        loops.probe_elements("Core", "y", "x")
    with pytest.raises(LoopError, match="two nodes"):
        loops.probe_elements("core", "x", "x")
    with pytest.raises(LoopError, match="cannot be written"):
        loops.probe_lines("core", "v(y)", "x", "dec 20 1e4 1e10")


# probe and kick in ngspice

def test_probe_against_hand_calculation_in_ngspice(kit: Kit, tmp_path: Path) -> None:
    # G pulls current out of y as x rises, so the loop is negative feedback
    deck = "\n".join(
        [
            "* double injection around a transconductance loaded on both sides",
            f"G1 y 0 x 0 {GM:g}",
            f"R1 y 0 {R1:g}",
            f"C1 y 0 {C1:g}",
            f"R2 x 0 {R2:g}",
            f"C2 x 0 {C2:g}",
            *loops.probe_elements("core", "y", "x"),
            loops.kick_element("kick", "y", 10e-6, 10e-9, 10e-9),
            ".control",
            *loops.probe_lines("core", "y", "x", "dec 20 1e5 1e10"),
            *loops.kick_lines("core", ["y", "x"], 1e-9, 2e-6, 1e-9),
            "quit",
            ".endc",
            ".end",
            "",
        ]
    )
    run(kit, tmp_path, deck, "loops_probe.cir")

    loop = read_loop(tmp_path, "core")
    hand = hand_t(loop.freq_hz)
    assert np.allclose(np.abs(loop.t) / np.abs(hand), 1, atol=0.01)
    assert np.allclose(np.degrees(np.angle(loop.t / hand)), 0, atol=1)
    found = margins(loop)
    conductance, capacitance = 1 / R1 + 1 / R2, C1 + C2
    omega = math.sqrt(GM**2 - conductance**2) / capacitance
    assert found.ugf_hz == pytest.approx(omega / (2 * math.pi), rel=0.01)
    assert found.pm_deg == pytest.approx(180 - math.degrees(math.atan(omega * capacitance / conductance)), rel=0.01)

    kicks = read_kick(tmp_path / "kick_core.txt", ["y", "x"])
    assert [k.node for k in kicks] == ["y", "x"]
    assert all(k.passed for k in kicks)
    data = np.loadtxt(tmp_path / "kick_core.txt")
    assert ringing(data[:, 0], data[:, 1], 2e-6) > 5e-3


# ringing after a kick

def sine(length_s: float, decay_s: float | None) -> tuple[npt.NDArray[np.float64], npt.NDArray[np.float64]]:
    time = np.arange(0, length_s + 0.5e-9, 1e-9)
    envelope = np.exp(-time / decay_s) if decay_s else np.ones_like(time)
    return time, 0.9 + 0.1 * envelope * np.sin(2 * np.pi * 17e6 * time)


def test_decaying_ring_passes_and_sustained_fails() -> None:
    assert ringing(*sine(3e-6, 100e-9)) <= KICK_LIMIT_V
    assert ringing(*sine(3e-6, None)) > KICK_LIMIT_V


def test_ringing_takes_a_repeated_time_point() -> None:
    time, value = sine(3e-6, 100e-9)
    time, value = np.insert(time, 1000, time[1000]), np.insert(value, 1000, value[1000])
    assert ringing(time, value) <= KICK_LIMIT_V
    with pytest.raises(LoopError, match="backward"):
        ringing(time[::-1], value)


def test_run_shorter_than_the_window_fails() -> None:
    with pytest.raises(LoopError, match="shorter than the window"):
        ringing(*sine(0.5e-6, 100e-9))


def test_kick_bound_just_inside_and_past() -> None:
    assert Kick("y", KICK_LIMIT_V * 0.999).passed
    assert not Kick("y", KICK_LIMIT_V * 1.001).passed


def test_kick_file_read_and_garbled_line_fails(tmp_path: Path) -> None:
    time, settled = sine(3e-6, 100e-9)
    _, held = sine(3e-6, None)
    path = tmp_path / "kick_core.txt"
    np.savetxt(path, np.column_stack([time, settled, time, held]), fmt="%.8e")
    assert [k.passed for k in read_kick(path, ["y", "x"])] == [True, False]
    lines = path.read_text().splitlines()
    lines[100] = lines[100][:20]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LoopError, match="line 101"):
        read_kick(path, ["y", "x"])
