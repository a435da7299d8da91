"""Post-processing of the port admittance from ac and transient data."""

from __future__ import annotations

import math
from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np
import numpy.typing as npt
from scipy.optimize import least_squares

FIT_LOW_HZ = 10e3
FIT_HIGH_HZ = 2e6
# rms of the relative residual above which the port is not taken for a lossy inductor
FIT_MAX_MISFIT = 0.02
FIT_MIN_POINTS = 10
SAMPLES_PER_PERIOD = 512
MIN_RAW_PER_PERIOD = 20

# ngspice prints frequencies to nine digits, so band ends and the reference are matched this loosely
FREQ_MATCH = 1e-6


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Fit:
    rp_ohm: float
    rs_ohm: float
    l_h: float


@dataclass(frozen=True)
class Wake:
    wake_s: float
    arrived: bool
    reason: str


def vector(name: str, values: npt.ArrayLike, kind: type[np.float64] | type[np.complex128]) -> npt.NDArray[np.generic]:
    try:
        array = np.asarray(values, dtype=kind)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a {'real' if kind is np.float64 else 'complex'} vector") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name}: expected a non-empty vector, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: a value is not finite")
    return array


def real_vector(name: str, values: npt.ArrayLike) -> npt.NDArray[np.float64]:
    return np.asarray(vector(name, values, np.float64), dtype=np.float64)


def complex_vector(name: str, values: npt.ArrayLike) -> npt.NDArray[np.complex128]:
    return np.asarray(vector(name, values, np.complex128), dtype=np.complex128)


def same_length(**vectors: npt.NDArray[np.generic]) -> None:
    lengths = {name: len(vector) for name, vector in vectors.items()}
    if len(set(lengths.values())) != 1:
        raise MeasureError(f"vectors of unequal length: {lengths}")


def increasing(name: str, values: npt.NDArray[np.float64]) -> None:
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name}: not strictly increasing")


def positive(name: str, value: float) -> float:
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} must be positive and finite, got {value}")
    return value


def frequency_response(freq_hz: npt.ArrayLike, y: npt.ArrayLike) -> tuple[npt.NDArray[np.float64], npt.NDArray[np.complex128]]:
    freq = real_vector("freq_hz", freq_hz)
    admittance = complex_vector("y", y)
    same_length(freq_hz=freq, y=admittance)
    increasing("freq_hz", freq)
    if freq[0] <= 0:
        raise MeasureError("freq_hz: frequencies must be positive")
    return freq, admittance


def model(params: npt.NDArray[np.float64], omega: npt.NDArray[np.float64]) -> npt.NDArray[np.complex128]:
    rp, rs, inductance = np.exp(params)
    return np.asarray(1 / rp + 1 / (rs + 1j * omega * inductance), dtype=np.complex128)


def fit_admittance(freq_hz: npt.ArrayLike, y: npt.ArrayLike) -> Fit:
    """Fit Y = 1/Rp + 1/(Rs + jwL) to the points from 10 kHz to 2 MHz."""
    freq, admittance = frequency_response(freq_hz, y)
    inside = (freq >= FIT_LOW_HZ * (1 - FREQ_MATCH)) & (freq <= FIT_HIGH_HZ * (1 + FREQ_MATCH))
    if np.count_nonzero(inside) < FIT_MIN_POINTS:
        raise MeasureError(
            f"{np.count_nonzero(inside)} points from 10 kHz to 2 MHz, the fit needs {FIT_MIN_POINTS}"
        )
    freq, admittance = freq[inside], admittance[inside]
    omega = 2 * np.pi * freq

    # starting point
    if admittance[-1].real <= 0:
        raise MeasureError(f"Re Y at {freq[-1]:g} Hz is {admittance[-1].real:g}, not a lossy port")
    rp = 1 / admittance[-1].real
    if admittance[0].imag >= 0:
        raise MeasureError(f"Im Y at {freq[0]:g} Hz is {admittance[0].imag:g}, not inductive")
    inductance = -1 / (omega[0] * admittance[0].imag)
    branch = admittance[0] - 1 / rp
    rs = (1 / branch).real if branch != 0 else 0.0
    if not math.isfinite(rs) or rs <= 0:
        rs = 1e-3 * omega[0] * inductance

    # relative residuals keep the low-frequency points from swamping the rest
    scale = np.abs(admittance)

    def residuals(params: npt.NDArray[np.float64]) -> npt.NDArray[np.float64]:
        error = (model(params, omega) - admittance) / scale
        return np.concatenate([error.real, error.imag])

    start = np.log([rp, rs, inductance])
    result = least_squares(residuals, start, method="lm", xtol=1e-12, ftol=1e-12, gtol=1e-12)
    found = np.exp(result.x)
    if not result.success or not np.all(np.isfinite(found)):
        raise MeasureError(f"admittance fit did not converge: {result.message}")
    misfit = float(np.sqrt(np.mean(residuals(result.x) ** 2)))
    if misfit > FIT_MAX_MISFIT:
        raise MeasureError(f"the port is not Rp parallel to (Rs + sL): rms misfit {100 * misfit:.1f}%")
    return Fit(rp_ohm=float(found[0]), rs_ohm=float(found[1]), l_h=float(found[2]))


def leq_pointwise(freq_hz: npt.ArrayLike, y: npt.ArrayLike) -> npt.NDArray[np.float64]:
    freq, admittance = frequency_response(freq_hz, y)
    if np.any(admittance.imag == 0):
        at = freq[admittance.imag == 0][0]
        raise MeasureError(f"Im Y is zero at {at:g} Hz, Leq is undefined")
    return np.asarray(-1 / (2 * np.pi * freq * admittance.imag), dtype=np.float64)


def leq_band(
    freq_hz: npt.ArrayLike, leq: npt.ArrayLike, reference_hz: float = 10e3, tolerance: float = 0.10
) -> float:
    """Highest frequency up to which Leq stays within tolerance of its value at reference_hz."""
    freq = real_vector("freq_hz", freq_hz)
    values = real_vector("leq", leq)
    same_length(freq_hz=freq, leq=values)
    increasing("freq_hz", freq)
    positive("tolerance", tolerance)
    matches = np.flatnonzero(np.abs(freq / positive("reference_hz", reference_hz) - 1) <= FREQ_MATCH)
    if matches.size == 0:
        raise MeasureError(f"reference frequency {reference_hz:g} Hz is not in the data")
    start = int(matches[0])
    if values[start] <= 0:
        raise MeasureError(f"Leq at {reference_hz:g} Hz is {values[start]:g}, not an inductor")

    deviation = values / values[start] - 1
    outside = np.flatnonzero(np.abs(deviation[start:]) > tolerance)
    if outside.size == 0:
        return float(freq[-1])

    # the crossing lies between the last point inside and the first outside, linear in log f
    last = start + int(outside[0]) - 1
    first = last + 1
    limit = math.copysign(tolerance, deviation[first])
    share = (limit - deviation[last]) / (deviation[first] - deviation[last])
    log_edge = math.log(freq[last]) + share * (math.log(freq[first]) - math.log(freq[last]))
    return math.exp(log_edge)


def last_periods(
    time_s: npt.NDArray[np.float64], freq_hz: float, periods: int, minimum_raw: int
) -> npt.NDArray[np.float64]:
    """A uniform grid over the last whole periods of the record, end point excluded."""
    positive("freq_hz", freq_hz)
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 1:
        raise MeasureError(f"periods must be a positive whole number, got {periods!r}")
    increasing("time_s", time_s)
    span = periods / freq_hz
    end = float(time_s[-1])
    begin = end - span
    # allow for the rounding of the printed time points at the start of the record
    if begin < time_s[0] - 1e-9 * span:
        raise MeasureError(
            f"record of {end - time_s[0]:g} s is shorter than {periods} periods at {freq_hz:g} Hz ({span:g} s)"
        )
    raw = np.count_nonzero(time_s >= begin)
    if raw < minimum_raw * periods:
        raise MeasureError(f"{raw} samples in the last {periods} periods, at least {minimum_raw * periods} needed")
    count = SAMPLES_PER_PERIOD * periods
    return np.asarray(begin + span * np.arange(count) / count, dtype=np.float64)


def bins(
    time_s: npt.NDArray[np.float64], values: npt.NDArray[np.float64], grid: npt.NDArray[np.float64],
    freq_hz: float, harmonics: int,
) -> npt.NDArray[np.complex128]:
    """Complex peak amplitudes of harmonics 1 to harmonics, by a single-bin DFT on the grid."""
    samples = np.interp(grid, time_s, values)
    orders = np.arange(1, harmonics + 1)
    kernel = np.exp(-2j * np.pi * freq_hz * np.outer(orders, grid))
    return np.asarray(2 * kernel @ samples / len(grid), dtype=np.complex128)


def transient_admittance(
    time_s: npt.ArrayLike, v: npt.ArrayLike, i: npt.ArrayLike, freq_hz: float, periods: int
) -> complex:
    """Y = I/V at freq_hz, I into IN and V from IN to REF, over the last whole periods."""
    time = real_vector("time_s", time_s)
    voltage = real_vector("v", v)
    current = real_vector("i", i)
    same_length(time_s=time, v=voltage, i=current)
    grid = last_periods(time, freq_hz, periods, MIN_RAW_PER_PERIOD)
    v1 = complex(bins(time, voltage, grid, freq_hz, 1)[0])
    i1 = complex(bins(time, current, grid, freq_hz, 1)[0])
    if v1 == 0:
        raise MeasureError(f"no port voltage at {freq_hz:g} Hz")
    return i1 / v1


def transient_leq(
    time_s: npt.ArrayLike, v: npt.ArrayLike, i: npt.ArrayLike, freq_hz: float, periods: int
) -> float:
    admittance = transient_admittance(time_s, v, i, freq_hz, periods)
    if admittance.imag == 0:
        raise MeasureError(f"Im Y is zero at {freq_hz:g} Hz, Leq is undefined")
    return -1 / (2 * math.pi * freq_hz * admittance.imag)


def window(
    time: npt.NDArray[np.float64], vectors: tuple[npt.NDArray[np.float64], ...], begin: float, end: float
) -> list[npt.NDArray[np.float64]]:
    """The record from begin to end, both ends interpolated."""
    inside = (time > begin) & (time < end)
    cut = [np.concatenate([[begin], time[inside], [end]])]
    for values in vectors:
        cut.append(np.concatenate([[np.interp(begin, time, values)], values[inside], [np.interp(end, time, values)]]))
    return cut


Record = tuple[npt.NDArray[np.float64], npt.NDArray[np.float64], npt.NDArray[np.float64]]


def checked_record(name: str, time_s: npt.ArrayLike, v: npt.ArrayLike, i: npt.ArrayLike) -> Record:
    time = real_vector(f"{name} time_s", time_s)
    voltage = real_vector(f"{name} v", v)
    current = real_vector(f"{name} i", i)
    same_length(time_s=time, v=voltage, i=current)
    increasing(f"{name} time_s", time)
    return time, voltage, current


def record_difference(
    first: tuple[npt.ArrayLike, npt.ArrayLike, npt.ArrayLike], second: tuple[npt.ArrayLike, npt.ArrayLike, npt.ArrayLike]
) -> Record:
    """Time, v and i of the first record less those of the second, on the union of their time points over
    the span that both hold."""
    time_a, v_a, i_a = checked_record("first", *first)
    time_b, v_b, i_b = checked_record("second", *second)
    begin, end = max(time_a[0], time_b[0]), min(time_a[-1], time_b[-1])
    if end <= begin:
        raise MeasureError(f"the records share no time: {time_a[0]:g} to {time_a[-1]:g} s and {time_b[0]:g} to {time_b[-1]:g} s")
    time = np.union1d(time_a, time_b)
    time = time[(time >= begin) & (time <= end)]
    voltage = np.interp(time, time_a, v_a) - np.interp(time, time_b, v_b)
    current = np.interp(time, time_a, i_a) - np.interp(time, time_b, i_b)
    return np.asarray(time, dtype=np.float64), np.asarray(voltage, dtype=np.float64), np.asarray(current, dtype=np.float64)


def sliding_impedance(
    time_s: npt.ArrayLike, v: npt.ArrayLike, i: npt.ArrayLike, freq_hz: float,
    first_end_s: float, last_end_s: float, step_s: float,
) -> tuple[npt.NDArray[np.float64], npt.NDArray[np.float64]]:
    """|Z| from a one-period lock-in whose window ends at first_end_s and every step_s after, up to last_end_s."""
    time = real_vector("time_s", time_s)
    voltage = real_vector("v", v)
    current = real_vector("i", i)
    same_length(time_s=time, v=voltage, i=current)
    increasing("time_s", time)
    period = 1 / positive("freq_hz", freq_hz)
    positive("step_s", step_s)
    count = math.floor((last_end_s - first_end_s) / step_s + 1e-6) + 1
    if count < 1:
        raise MeasureError(f"no window ends between {first_end_s:g} s and {last_end_s:g} s")
    ends = first_end_s + step_s * np.arange(count)
    # the printed end of the record may fall a rounding short of the last window's end
    slack = 1e-6 * step_s
    if ends[0] - period < time[0] - slack or ends[-1] > time[-1] + slack:
        raise MeasureError(
            f"the record from {time[0]:g} s to {time[-1]:g} s does not hold windows from {ends[0] - period:g} s to {ends[-1]:g} s"
        )

    zmag = np.empty(count)
    for index, end in enumerate(ends):
        cut_time, cut_v, cut_i = window(time, (voltage, current), end - period, end)
        admittance = transient_admittance(cut_time, cut_v, cut_i, freq_hz, 1)
        if admittance == 0:
            raise MeasureError(f"no current into the port in the window ending at {end:g} s")
        zmag[index] = 1 / abs(admittance)
    return np.asarray(ends, dtype=np.float64), zmag


def wake_time(
    period_end_s: npt.ArrayLike,
    zmag: npt.ArrayLike,
    settled: float,
    supply_a: float,
    floor_a: float,
    en_time_s: float,
    run_length_s: float,
    tolerance: float = 0.05,
) -> Wake:
    """Time from EN to the end of the first period from which every later |Z| stays near settled."""
    ends = real_vector("period_end_s", period_end_s)
    magnitude = real_vector("zmag", zmag)
    same_length(period_end_s=ends, zmag=magnitude)
    increasing("period_end_s", ends)
    positive("settled", settled)
    positive("tolerance", tolerance)
    positive("run_length_s", run_length_s)
    for name, value in (("supply_a", supply_a), ("floor_a", floor_a), ("en_time_s", en_time_s)):
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")

    after = ends > en_time_s
    if not np.any(after):
        raise MeasureError(f"no period ends after EN at {en_time_s:g} s")
    ends, magnitude = ends[after], magnitude[after]

    if supply_a < floor_a:
        return Wake(run_length_s, False, f"supply current {supply_a:g} A is below the floor of {floor_a:g} A")
    outside = np.flatnonzero(np.abs(magnitude / settled - 1) > tolerance)
    if outside.size == 0:
        return Wake(float(ends[0] - en_time_s), True, "within tolerance from the first period")
    if outside[-1] == len(magnitude) - 1:
        return Wake(
            run_length_s, False,
            f"|Z| of the last period is {magnitude[-1]:g} ohm against {settled:g} ohm settled",
        )
    return Wake(float(ends[outside[-1] + 1] - en_time_s), True, "settled")


def thd_pct(time_s: npt.ArrayLike, v: npt.ArrayLike, freq_hz: float, periods: int, harmonics: int = 10) -> float:
    time = real_vector("time_s", time_s)
    values = real_vector("v", v)
    same_length(time_s=time, v=values)
    if isinstance(harmonics, bool) or not isinstance(harmonics, (int, np.integer)) or harmonics < 2:
        raise MeasureError(f"harmonics must be a whole number of at least 2, got {harmonics!r}")
    if 2 * harmonics >= SAMPLES_PER_PERIOD:
        raise MeasureError(f"{harmonics} harmonics are beyond the resampled grid")
    grid = last_periods(time, freq_hz, periods, max(MIN_RAW_PER_PERIOD, 4 * harmonics))
    amplitudes = np.abs(bins(time, values, grid, freq_hz, harmonics))
    if amplitudes[0] == 0:
        raise MeasureError(f"no fundamental at {freq_hz:g} Hz")
    return float(100 * np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def checked_items(values: Mapping[str, float]) -> list[tuple[str, float]]:
    items = [(code, float(value)) for code, value in values.items()]
    if not items:
        raise MeasureError("no values to compare")
    for code, value in items:
        if math.isnan(value):
            raise MeasureError(f"value of {code} is NaN")
    return items


def largest(values: Mapping[str, float]) -> tuple[str, float]:
    return max(checked_items(values), key=lambda item: item[1])


def least(values: Mapping[str, float]) -> tuple[str, float]:
    return min(checked_items(values), key=lambda item: item[1])
