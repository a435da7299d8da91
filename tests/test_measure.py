from __future__ import annotations

import math
from collections.abc import Callable, Mapping
from pathlib import Path

import numpy as np
import numpy.typing as npt
import pytest

from gyrator.kit import Kit
from gyrator.measure import (
    MeasureError, Wake, fit_admittance, largest, least, leq_band, leq_pointwise, record_difference, sliding_impedance, thd_pct,
    transient_admittance, transient_leq, wake_time,
)
from gyrator.spice import read_wrdata, run

CASES = Path(__file__).parent / "cases"

RP = 10e3
RS = 2.0
L = 200e-6


def port(freq: npt.NDArray[np.float64], rp: float = RP, rs: float = RS, inductance: float = L) -> npt.NDArray[np.complex128]:
    return np.asarray(1 / rp + 1 / (rs + 2j * np.pi * freq * inductance), dtype=np.complex128)


def hand_leq(freq_hz: float) -> float:
    omega = 2 * math.pi * freq_hz
    return L + RS**2 / (omega**2 * L)


def decade(points: int) -> npt.NDArray[np.float64]:
    return np.asarray(np.geomspace(10e3, 2e6, points), dtype=np.float64)


# admittance fit

def test_fit_recovers_an_ideal_port() -> None:
    freq = decade(41)
    fit = fit_admittance(freq, port(freq))
    assert fit.rp_ohm == pytest.approx(RP, rel=1e-6)
    assert fit.rs_ohm == pytest.approx(RS, rel=1e-6)
    assert fit.l_h == pytest.approx(L, rel=1e-6)


def test_fit_ignores_points_outside_the_band() -> None:
    inside = decade(21)
    freq = np.concatenate([[1e3, 5e3], inside, [5e6, 20e6]])
    y = port(freq)
    y[:2] = 1.0
    y[-2:] = 1j
    fit = fit_admittance(freq, y)
    assert fit.l_h == pytest.approx(L, rel=1e-6)
    assert fit.rs_ohm == pytest.approx(RS, rel=1e-6)


def test_fit_needs_ten_points_in_the_band() -> None:
    freq = np.concatenate([decade(9), [3e6, 4e6, 5e6]])
    with pytest.raises(MeasureError, match="9 points"):
        fit_admittance(freq, port(freq))
    assert fit_admittance(decade(10), port(decade(10))).l_h == pytest.approx(L, rel=1e-6)


@pytest.mark.parametrize(
    ("freq", "y", "message"),
    [
        (decade(21), np.where(np.arange(21) == 4, np.nan, port(decade(21))), "not finite"),
        (decade(21), port(decade(20)), "unequal length"),
        (decade(21)[::-1], port(decade(21)[::-1]), "not strictly increasing"),
        (decade(21), 1 / RP + 2j * np.pi * decade(21) * 1e-9, "not inductive"),
        (decade(21), "garbled", "not a complex vector"),
    ],
)
def test_fit_refuses_bad_input(freq: npt.ArrayLike, y: npt.ArrayLike, message: str) -> None:
    with pytest.raises(MeasureError, match=message):
        fit_admittance(freq, y)


# pointwise Leq and band

def test_pointwise_leq_of_an_ideal_port() -> None:
    freq = decade(5)
    expected = [hand_leq(f) for f in freq]
    assert leq_pointwise(freq, port(freq)) == pytest.approx(expected, rel=1e-12)


def test_pointwise_leq_refuses_zero_imaginary_part() -> None:
    with pytest.raises(MeasureError, match="Im Y is zero"):
        leq_pointwise([10e3, 20e3], [1e-3 - 1e-3j, 1e-3 + 0j])


def rising(peak: float, sign: float = 1.0) -> tuple[npt.NDArray[np.float64], npt.NDArray[np.float64]]:
    freq = decade(41)
    return freq, L * (1 + sign * peak * (freq / freq[-1]) ** 2)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_band_ends_just_past_the_tolerance(sign: float) -> None:
    freq, inside = rising(0.099, sign)
    assert leq_band(freq, inside) == freq[-1]
    freq, outside = rising(0.101, sign)
    edge = leq_band(freq, outside)
    assert freq[-2] < edge < freq[-1]


def test_band_edge_is_interpolated_in_log_frequency() -> None:
    freq = np.asarray(np.geomspace(10e3, 1e6, 6), dtype=np.float64)
    leq = L * (1 + 0.2 * np.log10(freq / 10e3) / 2)
    assert leq_band(freq, leq) == pytest.approx(100e3, rel=1e-9)


def test_band_starts_at_the_reference() -> None:
    freq = np.concatenate([[1e3, 5e3], decade(21)])
    leq = np.concatenate([[5 * L, 0.1 * L], np.full(21, L)])
    assert leq_band(freq, leq) == freq[-1]


@pytest.mark.parametrize(
    ("freq", "leq", "reference", "message"),
    [
        (decade(21)[1:], np.full(20, L), 10e3, "not in the data"),
        (decade(21), np.full(21, L), 12e3, "not in the data"),
        (decade(21), np.where(np.arange(21) == 3, np.nan, L), 10e3, "not finite"),
        (decade(21), np.full(21, -L), 10e3, "not an inductor"),
        (decade(21), np.full(20, L), 10e3, "unequal length"),
    ],
)
def test_band_refuses_bad_input(freq: npt.ArrayLike, leq: npt.ArrayLike, reference: float, message: str) -> None:
    with pytest.raises(MeasureError, match=message):
        leq_band(freq, leq, reference_hz=reference)


# transient admittance

def sine_record(
    freq_hz: float, periods: float, y: complex, step: float = 1e-9
) -> tuple[npt.NDArray[np.float64], npt.NDArray[np.float64], npt.NDArray[np.float64]]:
    rng = np.random.default_rng(7)
    count = round(periods / freq_hz / step) + 1
    time = np.linspace(0, periods / freq_hz, count)
    time[1:-1] += rng.uniform(-0.3, 0.3, count - 2) * step
    omega = 2 * np.pi * freq_hz
    voltage = 0.1 * np.sin(omega * time + 0.4)
    current = 0.1 * abs(y) * np.sin(omega * time + 0.4 + np.angle(y))
    return time, voltage, current


def test_transient_admittance_of_a_known_port() -> None:
    y = complex(port(np.array([1e6]))[0])
    time, voltage, current = sine_record(1e6, 8, y)
    assert transient_admittance(time, voltage, current, 1e6, 5) == pytest.approx(y, rel=1e-4)
    assert transient_leq(time, voltage, current, 1e6, 5) == pytest.approx(hand_leq(1e6), rel=1e-4)


def test_transient_uses_only_the_last_periods() -> None:
    y = complex(port(np.array([1e6]))[0])
    time, voltage, current = sine_record(1e6, 8, y)
    current[time < 2.9e-6] += 1.0
    assert transient_leq(time, voltage, current, 1e6, 5) == pytest.approx(hand_leq(1e6), rel=1e-4)
    assert transient_leq(time, voltage, current, 1e6, 6) != pytest.approx(hand_leq(1e6), rel=0.01)


def test_capacitive_port_gives_negative_leq() -> None:
    y = 1e-4 + 1e-3j
    time, voltage, current = sine_record(1e6, 3, y)
    assert transient_leq(time, voltage, current, 1e6, 2) == pytest.approx(-1 / (2 * math.pi * 1e6 * 1e-3), rel=1e-4)


def test_transient_refuses_a_short_or_sparse_record() -> None:
    time, voltage, current = sine_record(1e6, 5, 1e-3j)
    assert transient_leq(time, voltage, current, 1e6, 5) < 0
    with pytest.raises(MeasureError, match="shorter than 6 periods"):
        transient_leq(time, voltage, current, 1e6, 6)
    time, voltage, current = sine_record(1e6, 5, 1e-3j, step=1e-7)
    with pytest.raises(MeasureError, match="samples in the last"):
        transient_leq(time, voltage, current, 1e6, 5)


@pytest.mark.parametrize("case", ["nan", "length", "periods", "silent"])
def test_transient_refuses_bad_input(case: str) -> None:
    time, voltage, current = sine_record(1e6, 3, 1e-3j)
    periods = 2
    if case == "nan":
        current[-10] = np.nan
    elif case == "length":
        current = current[:-1]
    elif case == "periods":
        periods = 0
    else:
        voltage[:] = 0.0
    with pytest.raises(MeasureError):
        transient_admittance(time, voltage, current, 1e6, periods)


# sliding lock-in

def test_sliding_impedance_of_a_known_port() -> None:
    y = complex(port(np.array([2e6]))[0])
    time, voltage, current = sine_record(2e6, 6, y)
    ends, zmag = sliding_impedance(time, voltage, current, 2e6, 0.5e-6, 3e-6, 25e-9)
    assert len(ends) == 101 and ends[0] == 0.5e-6 and ends[-1] == pytest.approx(3e-6)
    assert zmag == pytest.approx(np.full(101, 1 / abs(y)), rel=1e-4)


def test_sliding_impedance_follows_a_step_in_the_port() -> None:
    time, voltage, current = sine_record(2e6, 6, 1e-3)
    voltage[time > 1.2e-6] *= 2
    ends, zmag = sliding_impedance(time, voltage, current, 2e6, 0.5e-6, 3e-6, 25e-9)
    before, after = ends <= 1.2e-6, ends - 0.5e-6 >= 1.2e-6
    assert zmag[before] == pytest.approx(np.full(np.count_nonzero(before), 1e3), rel=1e-3)
    assert zmag[after] == pytest.approx(np.full(np.count_nonzero(after), 2e3), rel=1e-3)
    assert np.all((zmag[~before & ~after] > 1e3) & (zmag[~before & ~after] < 2e3))


@pytest.mark.parametrize(("first", "last", "step", "message"), [
    (0.4e-6, 3e-6, 25e-9, "does not hold windows"),
    (0.5e-6, 3.1e-6, 25e-9, "does not hold windows"),
    (0.5e-6, 3e-6, 0.0, "step_s must be positive"),
    (3e-6, 0.5e-6, 25e-9, "no window ends"),
])
def test_sliding_impedance_refuses_windows_outside_the_record(first: float, last: float, step: float, message: str) -> None:
    time, voltage, current = sine_record(2e6, 6, 1e-3)
    with pytest.raises(MeasureError, match=message):
        sliding_impedance(time, voltage, current, 2e6, first, last, step)


# difference of two runs

def paired_runs(
    y: complex, drift: Callable[[npt.NDArray[np.float64]], npt.NDArray[np.float64]]
) -> tuple[tuple[npt.NDArray[np.float64], ...], tuple[npt.NDArray[np.float64], ...]]:
    """The port driven at 2 MHz in each sense on grids of their own, with the same drift added to both."""
    runs = []
    for sense, step in ((1, 1e-9), (-1, 1.3e-9)):
        time, voltage, current = sine_record(2e6, 6, y, step)
        runs.append((time, sense * voltage + drift(time), sense * current))
    return runs[0], runs[1]


def test_difference_of_two_runs_cancels_what_they_share() -> None:
    y = complex(port(np.array([2e6]))[0])
    first, second = paired_runs(y, lambda t: 0.05 * np.exp(-t / 0.7e-6))
    time, voltage, current = record_difference(first, second)
    assert set(first[0]) | set(second[0]) == set(time)
    ends, zmag = sliding_impedance(time, voltage, current, 2e6, 0.5e-6, 3e-6, 25e-9)
    assert zmag == pytest.approx(np.full(len(ends), 1 / abs(y)), rel=1e-3)
    # the first run alone reads the drift as |Z|, past the wake row's band
    ends, alone = sliding_impedance(*first, 2e6, 0.5e-6, 3e-6, 25e-9)
    assert np.max(np.abs(alone * abs(y) - 1)) > 0.05


def test_difference_holds_only_the_shared_span() -> None:
    first, second = paired_runs(1e-3, lambda t: 0 * t)
    short = tuple(values[second[0] < 2.5e-6] for values in second)
    time, _, _ = record_difference(first, short)
    assert time[0] == 0 and time[-1] == short[0][-1]
    with pytest.raises(MeasureError, match="does not hold windows"):
        sliding_impedance(*record_difference(first, short), 2e6, 0.5e-6, 3e-6, 25e-9)
    later = (second[0] + 3.1e-6, *second[1:])
    with pytest.raises(MeasureError, match="share no time"):
        record_difference(first, later)


@pytest.mark.parametrize(("case", "message"), [
    ("nan", "second v: a value is not finite"),
    ("length", "unequal length"),
    ("order", "second time_s: not strictly increasing"),
    ("text", "second i: not a real vector"),
])
def test_difference_refuses_a_garbled_run(case: str, message: str) -> None:
    first, (time, voltage, current) = paired_runs(1e-3, lambda t: 0 * t)
    second: tuple[npt.ArrayLike, npt.ArrayLike, npt.ArrayLike] = (time, voltage, current)
    if case == "nan":
        voltage[50] = np.nan
    elif case == "length":
        second = (time, voltage[:-1], current)
    elif case == "order":
        time[[50, 51]] = time[[51, 50]]
    else:
        second = (time, voltage, "garbled")
    with pytest.raises(MeasureError, match=message):
        record_difference(first, second)


# wake-up

RUN = 4e-6
EN = 0.5e-6
PERIOD = 0.5e-6
ZFINAL = 1e3


def settling(at_s: float) -> tuple[npt.NDArray[np.float64], npt.NDArray[np.float64]]:
    """|Z| per period, 30% high until at_s after EN and exactly settled after."""
    ends = np.arange(EN + PERIOD, RUN + 1e-12, 10e-9)
    zmag = np.where(ends - EN < at_s, 1.3 * ZFINAL, ZFINAL)
    return ends, zmag


def wake(ends: npt.ArrayLike, zmag: npt.ArrayLike, supply_a: float = 1e-4) -> Wake:
    return wake_time(ends, zmag, ZFINAL, supply_a, 1e-6, EN, RUN)


def test_constant_impedance_never_wakes() -> None:
    ends, _ = settling(0)
    result = wake(ends, np.full(len(ends), 3 * ZFINAL))
    assert not result.arrived and result.wake_s == RUN and result.reason


def test_settling_either_side_of_two_microseconds() -> None:
    late = wake(*settling(2.1e-6))
    early = wake(*settling(1.9e-6))
    assert late.arrived and late.wake_s > 2e-6
    assert early.arrived and early.wake_s < 2e-6


def test_last_period_out_is_not_awake() -> None:
    ends, zmag = settling(1e-6)
    zmag[-1] = 1.06 * ZFINAL
    result = wake(ends, zmag)
    assert not result.arrived and result.wake_s == RUN and "last period" in result.reason


def test_wake_tolerance_just_past_the_limit() -> None:
    ends, zmag = settling(1e-6)
    zmag[len(zmag) // 2] = 1.051 * ZFINAL
    assert wake(ends, zmag).wake_s == pytest.approx(ends[len(zmag) // 2 + 1] - EN)
    zmag[len(zmag) // 2] = 0.949 * ZFINAL
    assert wake(ends, zmag).wake_s == pytest.approx(ends[len(zmag) // 2 + 1] - EN)
    zmag[len(zmag) // 2] = 1.049 * ZFINAL
    assert wake(ends, zmag).wake_s == pytest.approx(1e-6, abs=10e-9)


def test_supply_below_the_floor_is_not_awake() -> None:
    ends, zmag = settling(1e-6)
    below = wake(ends, zmag, supply_a=0.99e-6)
    assert not below.arrived and below.wake_s == RUN and "floor" in below.reason
    assert wake(ends, zmag, supply_a=1.01e-6).arrived


def test_wake_refuses_bad_input() -> None:
    ends, zmag = settling(1e-6)
    with pytest.raises(MeasureError, match="unequal length"):
        wake(ends, zmag[:-1])
    zmag[3] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        wake(ends, zmag)
    with pytest.raises(MeasureError, match="no period ends after EN"):
        wake([0.2e-6, 0.4e-6], [ZFINAL, ZFINAL])
    with pytest.raises(MeasureError, match="settled"):
        wake_time(ends, np.full(len(ends), ZFINAL), math.nan, 1e-4, 1e-6, EN, RUN)


# THD

def test_thd_of_known_harmonics() -> None:
    time = np.arange(0, 6e-6, 1e-9)
    omega = 2 * np.pi * 1e6
    v = 0.3 + np.sin(omega * time) + 0.02 * np.sin(2 * omega * time + 1) + 0.01 * np.cos(5 * omega * time)
    assert thd_pct(time, v, 1e6, 4) == pytest.approx(100 * math.hypot(0.02, 0.01), rel=1e-3)
    assert thd_pct(time, np.sin(omega * time), 1e6, 4) < 1e-4


def test_thd_counts_only_the_harmonics_asked() -> None:
    time = np.arange(0, 3e-6, 1e-9)
    omega = 2 * np.pi * 1e6
    v = np.sin(omega * time) + 0.01 * np.sin(3 * omega * time) + 0.01 * np.sin(4 * omega * time)
    assert thd_pct(time, v, 1e6, 2, harmonics=3) == pytest.approx(1.0, rel=1e-3)
    assert thd_pct(time, v, 1e6, 2, harmonics=4) == pytest.approx(100 * math.hypot(0.01, 0.01), rel=1e-3)


def test_thd_refuses_bad_input() -> None:
    time = np.arange(0, 3e-6, 1e-9)
    v = np.sin(2 * np.pi * 1e6 * time)
    with pytest.raises(MeasureError, match="shorter than 4 periods"):
        thd_pct(time, v, 1e6, 4)
    with pytest.raises(MeasureError, match="no fundamental"):
        thd_pct(time, np.zeros_like(time), 1e6, 2)
    v[100] = np.inf
    with pytest.raises(MeasureError, match="not finite"):
        thd_pct(time, v, 1e6, 2)


# worst over codes

def test_largest_and_least_in_both_orders() -> None:
    assert largest({"code0": 1.9, "code1": 2.1}) == ("code1", 2.1)
    assert largest({"code0": 2.1, "code1": 1.9}) == ("code0", 2.1)
    assert least({"code0": 1.9, "code1": 2.1}) == ("code0", 1.9)
    assert least({"code0": 2.1, "code1": 1.9}) == ("code1", 1.9)


@pytest.mark.parametrize("pick", [largest, least])
def test_largest_and_least_refuse_empty_or_nan(pick: Callable[[Mapping[str, float]], tuple[str, float]]) -> None:
    with pytest.raises(MeasureError, match="no values"):
        pick({})
    with pytest.raises(MeasureError, match="code2 is NaN"):
        pick({"code1": 1.0, "code2": math.nan, "code3": 3.0})


# hand calculations in ngspice

@pytest.fixture(scope="module")
def passive(kit: Kit, tmp_path_factory: pytest.TempPathFactory) -> Path:
    folder = tmp_path_factory.mktemp("passive")
    deck = (CASES / "measure_passive.cir").read_text().format(rp=RP, rs=RS, l=L)
    run(kit, folder, deck, "measure_passive.cir")
    return folder


def test_fit_of_the_passive_port_in_ngspice(passive: Path) -> None:
    data = read_wrdata(passive / "ac.txt", 5, header=True)
    y = (data[:, 3] + 1j * data[:, 4]) / (data[:, 1] + 1j * data[:, 2])
    fit = fit_admittance(data[:, 0], y)
    print(f"fit: Rp {fit.rp_ohm / RP - 1:+.2e}, Rs {fit.rs_ohm / RS - 1:+.2e}, L {fit.l_h / L - 1:+.2e} of the hand values")
    assert fit.rp_ohm == pytest.approx(RP, rel=0.01)
    assert fit.rs_ohm == pytest.approx(RS, rel=0.01)
    assert fit.l_h == pytest.approx(L, rel=0.01)


def test_transient_leq_of_the_passive_port_in_ngspice(passive: Path) -> None:
    data = read_wrdata(passive / "tran.txt", 3, header=True)
    leq = transient_leq(data[:, 0], data[:, 1], data[:, 2], 1e6, 5)
    print(f"transient Leq: {leq * 1e6:.4f} uH against {hand_leq(1e6) * 1e6:.4f} uH")
    assert leq == pytest.approx(hand_leq(1e6), rel=0.01)


def test_wake_of_an_exponential_port_in_ngspice(kit: Kit, tmp_path: Path) -> None:
    tau, stop = 0.5e-6, 4e-6
    # |Z| is 5% above its final value exactly three time constants after EN
    deck = (CASES / "measure_wake.cir").read_text().format(tau=tau, en=EN, decay=0.05 * math.exp(3), stop=stop)
    run(kit, tmp_path, deck, "measure_wake.cir")

    settled_data = read_wrdata(tmp_path / "settled.txt", 5, header=True)
    settled = abs(complex(*settled_data[0, 1:3]) / complex(*settled_data[0, 3:5]))
    data = read_wrdata(tmp_path / "wake.txt", 3, header=True)
    time = data[:, 0]
    ends, zmag = [], []
    for end in np.arange(EN + 0.5e-6, stop, 10e-9):
        count = int(np.searchsorted(time, end, side="right"))
        y = transient_admittance(time[:count], data[:count, 1], data[:count, 2], 2e6, 1)
        ends.append(time[count - 1])
        zmag.append(1 / abs(y))

    result = wake_time(ends, zmag, settled, 1e-4, 1e-6, EN, stop)
    print(f"wake: {result.wake_s * 1e6:.3f} us against {3 * tau * 1e6:.3f} us")
    assert result.arrived
    assert result.wake_s == pytest.approx(3 * tau, abs=0.5e-6)


def test_thd_of_known_harmonics_in_ngspice(kit: Kit, tmp_path: Path) -> None:
    h2, h3 = 0.01, 0.005
    run(kit, tmp_path, (CASES / "measure_thd.cir").read_text().format(h2=h2, h3=h3), "measure_thd.cir")
    data = read_wrdata(tmp_path / "thd.txt", 2, header=True)
    print(f"THD: {thd_pct(data[:, 0], data[:, 1], 1e6, 5):.4f}% against {100 * math.hypot(h2, h3):.4f}%")
    assert thd_pct(data[:, 0], data[:, 1], 1e6, 5) == pytest.approx(100 * math.hypot(h2, h3), abs=0.1)


def test_fit_refuses_a_port_that_is_not_a_lossy_inductor() -> None:
    freq = np.logspace(4, np.log10(2e6), 60)
    s = 2j * np.pi * freq
    # a tank resonating at about 356 kHz inside the band
    tank = 1 / 10e3 + 1 / (2 + s * 200e-6) + s * 1e-9
    with pytest.raises(MeasureError, match="not Rp parallel"):
        fit_admittance(freq, tank)
    slight = 1 / 10e3 + 1 / (2 + s * 200e-6) + s * 1e-14
    assert fit_admittance(freq, slight).l_h == pytest.approx(200e-6, rel=0.01)


@pytest.mark.parametrize("share", [0.999, 1.001])
def test_fit_misfit_just_inside_and_past(share: float, monkeypatch: pytest.MonkeyPatch) -> None:
    from gyrator import measure

    # a shunt C at the port bends Leq(f), so the parallel RL fits with a known misfit
    freq = decade(41)
    omega = 2 * np.pi * freq
    y = port(freq) + 1j * omega * 2e-12
    fit = fit_admittance(freq, y)
    residual = (measure.model(np.log([fit.rp_ohm, fit.rs_ohm, fit.l_h]), omega) - y) / np.abs(y)
    misfit = float(np.sqrt(np.mean(np.concatenate([residual.real, residual.imag]) ** 2)))
    monkeypatch.setattr(measure, "FIT_MAX_MISFIT", misfit / share)
    if share < 1:
        assert fit_admittance(freq, y).l_h == pytest.approx(fit.l_h)
    else:
        with pytest.raises(MeasureError, match="rms misfit"):
            fit_admittance(freq, y)
