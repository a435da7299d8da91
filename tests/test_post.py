from __future__ import annotations

import math
from collections.abc import Callable
from pathlib import Path

import numpy as np
import numpy.typing as npt
import pytest

from gyrator import cli
from gyrator.kit import Kit
from gyrator.measure import sliding_impedance, wake_time
from gyrator.post import (
    WAKE_EN_S, WAKE_FLOOR_A, WAKE_HZ, WAKE_RUN_S, WAKE_SLIDE_S, PostError, ac_figures, dc_figures, wake_figures, wake_mid_figures,
    wake_trace,
)
from gyrator.spice import read_wrdata, run

CASES = Path(__file__).parent / "cases"

# as ngspice sweeps dec 20 from 10 kHz to 20 MHz, the end point added
FREQ = np.append(1e4 * 10 ** (np.arange(0, 66) / 20), 20e6)
LEQ = (400e-6, 200e-6, 133e-6, 100e-6)


def port(folder: Path, code: int, leq_h: float, edge_hz: float) -> None:
    """A lossy inductor whose Leq rises 10% by edge_hz, from a shunt C at IN: Leq/(1 - w^2 L C)."""
    shunt = (1 - 1 / 1.1) / ((2 * math.pi * edge_hz) ** 2 * leq_h)
    omega = 2 * math.pi * FREQ
    voltage = 1 / (1 / 5e3 + 1 / (0.4 + 1j * omega * leq_h) + 1j * omega * shunt)
    rows = np.column_stack([FREQ, voltage.real, voltage.imag])
    (folder / f"ac_c{code}.txt").write_text("".join(f" {f:.10e} {re:.10e} {im:.10e}\n" for f, re, im in rows))


def ac_run(folder: Path, edges: tuple[float, ...], leq: tuple[float, ...] = LEQ) -> dict[str, float]:
    for code, (value, edge) in enumerate(zip(leq, edges)):
        port(folder, code, value, edge)
    return ac_figures(folder)


@pytest.mark.parametrize("narrow", [0, 3])
def test_band_is_the_least_over_codes_just_past_and_inside(tmp_path: Path, narrow: int) -> None:
    edges = tuple(1.9e6 if code == narrow else 2.1e6 for code in range(4))
    # the series loss moves each edge by a few per cent from where the shunt alone puts it
    assert 1.85 < ac_run(tmp_path, edges)["leq_band_mhz"] < 2.0
    assert 2.0 < ac_run(tmp_path, (2.1e6,) * 4)["leq_band_mhz"] < 2.15


def test_leq_against_the_model(tmp_path: Path) -> None:
    found = ac_run(tmp_path, (20e6,) * 4)
    assert found["leq_mid_uh"] == pytest.approx(200, rel=0.01)
    assert found["req_kohm"] == pytest.approx(5, rel=0.01)
    assert [found[f"leq_c{code}_uh"] for code in range(4)] == pytest.approx([1e6 * value for value in LEQ], rel=0.01)


@pytest.mark.parametrize("leq", [LEQ, tuple(reversed(LEQ))])
def test_ratio_is_largest_over_least_in_either_order(tmp_path: Path, leq: tuple[float, ...]) -> None:
    assert ac_run(tmp_path, (20e6,) * 4, leq)["leq_ratio"] == pytest.approx(4.0, rel=0.01)


def test_ac_output_missing_or_garbled_fails(tmp_path: Path) -> None:
    ac_run(tmp_path, (20e6,) * 4)
    (tmp_path / "ac_c2.txt").unlink()
    with pytest.raises(PostError, match="code 2: .*missing"):
        ac_figures(tmp_path)
    port(tmp_path, 2, LEQ[2], 20e6)
    text = (tmp_path / "ac_c3.txt").read_text().splitlines()
    (tmp_path / "ac_c3.txt").write_text("\n".join(text[:5] + [" 1.0e+05 nan 2.0"] + text[6:]) + "\n")
    with pytest.raises(PostError, match="code 3"):
        ac_figures(tmp_path)


def test_a_port_that_is_no_inductor_voids_the_run(tmp_path: Path) -> None:
    ac_run(tmp_path, (20e6,) * 4)
    rows = np.column_stack([FREQ, np.full(len(FREQ), 1e3), np.zeros(len(FREQ))])
    (tmp_path / "ac_c1.txt").write_text("".join(f" {a:.6e} {b:.6e} {c:.6e}\n" for a, b, c in rows))
    with pytest.raises(PostError, match="code 1"):
        ac_figures(tmp_path)


def dc_run(folder: Path, on: tuple[float, ...], off: tuple[float, ...], ref: tuple[float, ...] = (0.0,) * 4) -> dict[str, float]:
    """Supply currents with EN high, and with EN low the VDD current, REF's share and a tenth of the VDD
    current on each logic pin, signed as ngspice prints the currents of the sources."""
    for code, idd in enumerate(on):
        (folder / f"dc_on_c{code}.txt").write_text(
            " v(vdd)          idd             v(in)           v(xdut.z)       v(xdut.w)\n"
            f" 1.8e+00 {idd:.6e} 2.65e-01 9.8e-01 2.66e-01\n"
        )
    for code, (vdd, from_ref) in enumerate(zip(off, ref)):
        (folder / f"dc_off_c{code}.txt").write_text(
            " vdd i(vdd) i(vref) i(ven) i(vc1) i(vc0) v(in)\n"
            f" 1.8e+00 {-vdd:.6e} {-from_ref:.6e} {0.1 * vdd:.6e} {-0.1 * vdd:.6e} {0.1 * vdd:.6e} 2.649e-01\n"
        )
    return dc_figures(folder)


@pytest.mark.parametrize("order", [1, -1])
def test_supply_currents_are_the_largest_over_codes_in_either_order(tmp_path: Path, order: int) -> None:
    on = (40e-6, 60e-6, 149e-6, 151e-6)[::order]
    off = (1e-9, 152e-9, 154e-9, 2e-9)[::order]
    found = dc_run(tmp_path, on, off)
    assert found["idd_ua"] == pytest.approx(151)
    assert found["ioff_na"] == pytest.approx(1.3 * 154)
    assert found["ioff_vdd_na"] == pytest.approx(154)
    assert (found["in_v"], found["z_v"], found["w_v"], found["in_off_v"]) == pytest.approx((0.265, 0.98, 0.266, 0.2649))


@pytest.mark.parametrize("order", [1, -1])
def test_off_current_counts_ref_and_the_logic_pins(tmp_path: Path, order: int) -> None:
    # the code with the most from VDD is not the one with the most in all
    off = (100e-9, 20e-9, 30e-9, 40e-9)[::order]
    ref = (10e-9, 120e-9, 5e-9, 0.0)[::order]
    found = dc_run(tmp_path, (1e-4,) * 4, off, ref)
    assert found["ioff_na"] == pytest.approx(1.3 * 20 + 120)
    assert found["ioff_ref_na"] == pytest.approx(120)
    assert found["ioff_vdd_na"] == pytest.approx(100)


@pytest.mark.parametrize(("share", "passes"), [(0.999, True), (1.001, False)])
def test_off_current_just_inside_and_past_the_row(tmp_path: Path, share: float, passes: bool) -> None:
    # REF's share alone takes the sum past 200 nA
    found = dc_run(tmp_path, (1e-4,) * 4, (10e-9,) * 4, (share * 187e-9,) * 4)
    assert (found["ioff_na"] <= 200) is passes


def test_dc_output_missing_or_garbled_fails(tmp_path: Path) -> None:
    dc_run(tmp_path, (1e-5,) * 4, (1e-10,) * 4)
    path = tmp_path / "dc_off_c3.txt"
    path.write_text(path.read_text().replace("2.649e-01", "0.26x"))
    with pytest.raises(PostError, match="EN off, code 3: .*not a number"):
        dc_figures(tmp_path)
    path.unlink()
    with pytest.raises(PostError, match="EN off, code 3: .*missing"):
        dc_figures(tmp_path)
    # the off files of the bench before REF and the logic pins were counted
    dc_run(tmp_path, (1e-5,) * 4, (1e-10,) * 4)
    path.write_text(" v(vdd) idd v(in) v(xdut.z) v(xdut.w)\n 1.8e+00 2.4e-10 2.65e-01 1.8e+00 2.65e-01\n")
    with pytest.raises(PostError, match="EN off, code 3: .*5 columns named, expected 7"):
        dc_figures(tmp_path)


def test_post_command_prints_name_value_lines_or_fails(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    dc_run(tmp_path, (1e-5,) * 4, (1e-10,) * 4)
    assert cli.main(["post", "dc", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "idd_ua = 10" and lines[1] == "ioff_na = 0.13"
    assert cli.main(["post", "ac", str(tmp_path)]) == 2
    assert "ac, code 0" in capsys.readouterr().err
    assert cli.main(["post", "dc", str(tmp_path / "none")]) == 2


def test_a_sweep_short_of_its_end_voids_the_run(tmp_path: Path) -> None:
    ac_run(tmp_path, (20e6,) * 4)
    path = tmp_path / "ac_c0.txt"
    kept = [line for line in path.read_text().splitlines() if float(line.split()[0]) <= 1.5e6]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(PostError, match="code 0: the sweep ends at"):
        ac_figures(tmp_path)


def test_post_without_a_folder_fails(monkeypatch: pytest.MonkeyPatch, tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    dc_run(tmp_path, (1e-5,) * 4, (1e-10,) * 4)
    assert cli.main(["post", "dc"]) == 2
    assert "give one or set SIGNOFF_DIR" in capsys.readouterr().err


# wake-up

SETTLED = 2.2e3
PHASE = 1.1
Envelope = Callable[[npt.NDArray[np.float64]], npt.NDArray[np.float64]]


def settles(after_s: float) -> Envelope:
    """|Z| 5.2% high until after_s from EN and settled from then on."""
    return lambda s: np.where(s < after_s, 1.052, 1.0)


def decays(crossing_s: float, tau_s: float = 100e-9) -> Envelope:
    """|Z| high by 5% times exp(-(s - crossing_s)/tau_s), so it enters the 5% band at crossing_s."""
    return lambda s: 1 + 0.05 * np.exp(-(s - crossing_s) / tau_s)


def rings(s: npt.NDArray[np.float64]) -> npt.NDArray[np.float64]:
    return 1 + 0.4 * np.exp(-s / 0.6e-6) * np.cos(2 * np.pi * s / 1.6e-6)


def still(s: npt.NDArray[np.float64]) -> npt.NDArray[np.float64]:
    return np.zeros(len(s))


def wake_bench(
    folder: Path, code: int, envelope: Envelope, supply_a: float = 75e-6, offset_v: float = 3e-3, drift: Envelope = still
) -> None:
    """The four files of one code: 1 uA at 2 MHz into IN from EN in each sense, |Z| times the envelope of
    the time after EN, and IN's own drift in volts after EN, the same in both runs."""
    (folder / f"wake_op_c{code}.txt").write_text(f" vdd idd v(in,ref)\n 1.8e+00 {supply_a:.8e} {offset_v:.8e}\n")
    (folder / f"wake_ac_c{code}.txt").write_text(
        f" frequency v(in,ref) v(in,ref)\n 2.0e+06 {SETTLED * math.cos(PHASE):.8e} {SETTLED * math.sin(PHASE):.8e}\n"
    )
    stop = WAKE_EN_S + WAKE_RUN_S
    time = np.linspace(0, stop, round(stop / 2e-9) + 1)
    after = np.maximum(time - WAKE_EN_S, 0)
    on = time > WAKE_EN_S
    for name, sense in (("wake", 1), ("wake_minus", -1)):
        current = np.where(on, sense * 1e-6 * np.sin(2 * np.pi * WAKE_HZ * after), 0)
        voltage = np.where(on, sense * SETTLED * envelope(after) * 1e-6 * np.sin(2 * np.pi * WAKE_HZ * after + PHASE) + drift(after), 0)
        rows = "".join(f" {t:.10e} {v:.10e} {i:.10e}\n" for t, v, i in zip(time, voltage, current))
        (folder / f"{name}_c{code}.txt").write_text(" time v(in,ref) i(vsense)\n" + rows)


def drifts(volts: float, tau_s: float) -> Envelope:
    return lambda s: volts * np.exp(-s / tau_s)


def single_run_wake(folder: Path, settled: float = SETTLED) -> float:
    """wake_us of the middle code read from the +1 uA run alone, as the bench once did."""
    data = read_wrdata(folder / "wake_c1.txt", 3, header=True)
    ends, zmag = sliding_impedance(
        data[:, 0], data[:, 1], data[:, 2], WAKE_HZ, WAKE_EN_S + 1 / WAKE_HZ, WAKE_EN_S + WAKE_RUN_S, WAKE_SLIDE_S
    )
    return 1e6 * wake_time(ends, zmag, settled, 75e-6, WAKE_FLOOR_A, WAKE_EN_S, WAKE_RUN_S).wake_s


def wake_run(folder: Path, envelopes: tuple[Envelope, ...]) -> dict[str, float]:
    for code, envelope in enumerate(envelopes):
        wake_bench(folder, code, envelope)
    return wake_figures(folder)


@pytest.mark.parametrize(("after_s", "meets"), [(1.9e-6, True), (2.1e-6, False)])
def test_wake_of_a_step_either_side_of_two_microseconds(tmp_path: Path, after_s: float, meets: bool) -> None:
    wake_bench(tmp_path, 1, settles(after_s))
    found = wake_mid_figures(tmp_path)["wake_us"]
    # never early, and late by less than one period
    assert after_s * 1e6 <= found < after_s * 1e6 + 0.5
    assert (found <= 2.0) is meets


def test_decays_crossing_at_1_9_and_2_1_us_read_apart_by_their_gap(tmp_path: Path) -> None:
    wake_bench(tmp_path, 1, decays(1.9e-6))
    early = wake_mid_figures(tmp_path)["wake_us"]
    wake_bench(tmp_path, 1, decays(2.1e-6))
    late = wake_mid_figures(tmp_path)["wake_us"]
    assert 1.9 <= early < 2.4 and 2.1 <= late < 2.6
    assert late - early == pytest.approx(0.2, abs=1e-3 + 1e6 * WAKE_SLIDE_S)
    assert late > 2.0


def test_a_block_13_6_percent_off_at_two_microseconds_fails(tmp_path: Path) -> None:
    # a whole-period grid read this one 2.0 us
    wake_bench(tmp_path, 1, lambda s: 1 + 0.136 * np.exp(-(s - 2e-6) / 100e-9))
    assert wake_mid_figures(tmp_path)["wake_us"] > 2.0


def test_a_ring_that_decays_is_awake_only_after_its_last_swing_out(tmp_path: Path) -> None:
    wake_bench(tmp_path, 1, rings)
    after = np.linspace(0, WAKE_RUN_S, 500001)
    last_out = after[np.flatnonzero(np.abs(rings(after) - 1) > 0.05)[-1]] * 1e6
    found = wake_mid_figures(tmp_path)["wake_us"]
    # the ring passes through the band near 0.4 us, long before it stays there
    assert 0.9 < last_out <= found < last_out + 0.5


def test_in_settling_by_itself_is_not_read_as_z(tmp_path: Path) -> None:
    # |Z| is settled from the first window while IN settles by 10 mV with a 700 ns time constant
    wake_bench(tmp_path, 1, settles(0.0), drift=drifts(-10e-3, 700e-9))
    assert single_run_wake(tmp_path) > 2.0
    assert wake_mid_figures(tmp_path)["wake_us"] == pytest.approx(0.5)


@pytest.mark.parametrize("envelope", [settles(1.5e-6), decays(1.9e-6), rings])
def test_a_drift_of_in_leaves_the_figure_as_it_is(tmp_path: Path, envelope: Envelope) -> None:
    wake_bench(tmp_path, 1, envelope)
    alone = wake_mid_figures(tmp_path)["wake_us"]
    wake_bench(tmp_path, 1, envelope, drift=drifts(-60e-3, 300e-9))
    assert wake_mid_figures(tmp_path)["wake_us"] == alone


def test_a_block_that_never_settles_or_is_dead_reads_the_run_length(tmp_path: Path) -> None:
    wake_bench(tmp_path, 1, lambda s: np.full(len(s), 1.3))
    assert wake_mid_figures(tmp_path)["wake_us"] == pytest.approx(1e6 * WAKE_RUN_S)
    # a dead reference: the EN-high point draws nothing, whatever the transient shows, and its IN is not checked
    wake_bench(tmp_path, 1, settles(0.0), supply_a=50e-9, offset_v=0.4)
    assert wake_mid_figures(tmp_path)["wake_us"] == pytest.approx(1e6 * WAKE_RUN_S)


@pytest.mark.parametrize(("share", "dead"), [(0.99, True), (1.01, False)])
def test_liveness_floor_just_past_and_inside(tmp_path: Path, share: float, dead: bool) -> None:
    wake_bench(tmp_path, 1, settles(1e-6), supply_a=share * WAKE_FLOOR_A)
    found = wake_mid_figures(tmp_path)["wake_us"]
    assert found == (pytest.approx(1e6 * WAKE_RUN_S) if dead else pytest.approx(1.0, abs=0.1))


@pytest.mark.parametrize("order", [1, -1])
def test_wake_is_the_largest_over_codes_in_either_order(tmp_path: Path, order: int) -> None:
    times = (1.2e-6, 1.8e-6, 1.4e-6, 1.5e-6)[::order]
    found = wake_run(tmp_path, tuple(settles(t) for t in times))
    codes = [found[f"wake_c{code}_us"] for code in range(4)]
    assert [round(1e6 * t, 1) <= figure < 1e6 * t + 0.1 for t, figure in zip(times, codes)] == [True] * 4
    assert found["wake_us"] == max(codes) == codes[times.index(1.8e-6)]
    assert list(found)[0] == "wake_us"


@pytest.mark.parametrize(("offset_v", "void"), [(0.049, False), (0.051, True), (-0.051, True)])
def test_a_live_point_with_in_far_from_ref_voids_the_run(tmp_path: Path, offset_v: float, void: bool) -> None:
    wake_bench(tmp_path, 1, settles(1e-6), offset_v=offset_v)
    if void:
        with pytest.raises(PostError, match="code 1: the EN-high point has IN"):
            wake_mid_figures(tmp_path)
    else:
        assert wake_mid_figures(tmp_path)["wake_us"] < 1.2


def test_wake_output_missing_or_garbled_fails(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    wake_run(tmp_path, (settles(1e-6),) * 4)
    (tmp_path / "wake_c2.txt").unlink()
    with pytest.raises(PostError, match="wake, code 2: .*missing"):
        wake_figures(tmp_path)
    assert cli.main(["post", "wake", str(tmp_path)]) == 2
    assert "wake, code 2" in capsys.readouterr().err

    wake_bench(tmp_path, 2, settles(1e-6))
    path = tmp_path / "wake_op_c0.txt"
    path.write_text(path.read_text().replace("7.5", "7,5"))
    with pytest.raises(PostError, match="wake, code 0: .*not a number"):
        wake_figures(tmp_path)

    wake_bench(tmp_path, 0, settles(1e-6))
    path = tmp_path / "wake_c3.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1000]) + "\n")
    with pytest.raises(PostError, match="wake, code 3: the record .* does not hold windows"):
        wake_figures(tmp_path)
    path.write_text("\n".join(lines[:1000] + [" 2.0e-06 nan 1.0e-07"] + lines[1001:]) + "\n")
    with pytest.raises(PostError, match="wake, code 3"):
        wake_figures(tmp_path)

    wake_bench(tmp_path, 3, settles(1e-6))
    (tmp_path / "wake_minus_c0.txt").unlink()
    with pytest.raises(PostError, match="wake, code 0: .*wake_minus_c0.txt: missing"):
        wake_figures(tmp_path)
    wake_bench(tmp_path, 0, settles(1e-6))
    path = tmp_path / "wake_minus_c2.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1000]) + "\n")
    with pytest.raises(PostError, match="wake, code 2: the record .* does not hold windows"):
        wake_figures(tmp_path)
    path.write_text("\n".join(lines[:1000] + [" 2.0e-06 1.0e-03 1.0e-07 4.0"] + lines[1001:]) + "\n")
    with pytest.raises(PostError, match="wake, code 2: .*wake_minus_c2.txt: line 1001: 4 fields"):
        wake_figures(tmp_path)
    # a second run that repeats the first, as when the sense of the drive was never flipped
    path.write_text((tmp_path / "wake_c2.txt").read_text())
    with pytest.raises(PostError, match="wake, code 2: no port voltage"):
        wake_figures(tmp_path)

    wake_bench(tmp_path, 2, settles(1e-6))
    path = tmp_path / "wake_ac_c1.txt"
    path.write_text(path.read_text().replace("2.0e+06", "1.0e+06"))
    with pytest.raises(PostError, match="wake, code 1: the .ac point is at 1e\\+06 Hz"):
        wake_figures(tmp_path)


def test_wake_post_command_prints_every_code(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    wake_run(tmp_path, (settles(1e-6), settles(1.5e-6), settles(1e-6), settles(1e-6)))
    assert cli.main(["post", "wake", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed)[:5] == ["wake_us", "wake_c0_us", "wake_c1_us", "wake_c2_us", "wake_c3_us"]
    assert [float(printed[f"zset_c{code}_kohm"]) for code in range(4)] == pytest.approx([1e-3 * SETTLED] * 4)
    assert cli.main(["post", "wake_mid", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["wake_us = 1.525", f"zset_kohm = {1e-3 * SETTLED:g}"]


# the wake post on an ngspice port against a hand calculation

R0, RD, TAU = 10.0, 2e3, 0.5e-6
RP, RS, L = 5e3, 2.0, 200e-6
DRIFT_V, DRIFT_TAU = -10e-3, 700e-9


def window_impedance(end_s: float) -> complex:
    """Z over the window ending end_s: the port plus the mean over the window of the decaying series
    resistance, less its part at twice the drive frequency."""
    omega = 2 * math.pi * WAKE_HZ
    port = R0 + 1 / (1 / RP + 1 / (RS + 1j * omega * L))
    b = end_s - WAKE_EN_S
    a = b - 1 / WAKE_HZ
    k = 1 / TAU + 2j * omega
    decay = TAU * (math.exp(-a / TAU) - math.exp(-b / TAU)) - (np.exp(-k * a) - np.exp(-k * b)) / k
    return complex(port + RD * WAKE_HZ * decay)


def test_wake_of_an_ngspice_port_against_the_hand_calculation(kit: Kit, tmp_path: Path) -> None:
    stop = WAKE_EN_S + WAKE_RUN_S
    deck = (CASES / "wake_port_pair.cir").read_text().format(
        r0=R0, rd=RD, tau=TAU, vd=DRIFT_V, taud=DRIFT_TAU, rp=RP, rs=RS, l=L, en=WAKE_EN_S, stop=stop
    )
    run(kit, tmp_path, deck, "wake_port_pair.cir")

    ends, zmag = wake_trace(tmp_path, 1)
    hand = np.array([abs(window_impedance(end)) for end in ends])
    settled = abs(window_impedance(stop))
    # the inductor's own start-up (L/(RS + RP) = 40 ns) is left out of the hand value, so the
    # comparison starts with the windows that begin 0.4 us after EN
    late = ends - 1 / WAKE_HZ >= WAKE_EN_S + 0.4e-6
    print(f"lock-in against the hand |Z|: {100 * np.max(np.abs(zmag[late] / hand[late] - 1)):.3f}% at worst; settled {settled:.1f} ohm")
    assert zmag[late] == pytest.approx(hand[late], rel=0.005)
    assert np.all(np.abs(zmag[~late] / settled - 1) > 0.05)

    outside = np.flatnonzero(np.abs(hand / settled - 1) > 0.05)
    expected = ends[outside[-1] + 1] - WAKE_EN_S
    found = wake_mid_figures(tmp_path)["wake_us"]
    alone = single_run_wake(tmp_path, settled)
    print(f"wake: {found:.3f} us against {1e6 * expected:.3f} us by hand, {alone:.3f} us from the +1 uA run alone")
    assert 1.0 < 1e6 * expected < 2.0
    assert found == pytest.approx(1e6 * expected, abs=1e6 * WAKE_SLIDE_S)
    assert alone > found + 0.1
