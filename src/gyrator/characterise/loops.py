"""Loop gain by Middlebrook's double injection in ngspice, and the ringing left after a kick."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path, PurePosixPath

import numpy as np
import numpy.typing as npt

from gyrator import bench
from gyrator.sizing.stability import PM_LIMIT_DEG
from gyrator.spice import SpiceError, read_wrdata

# 2 mV is twice the 1 mV that reltol = 1e-3 allows on a node near 1 V, so the solver's own
# error cannot fail a settled node, and it is 2% of the 100 mV port swing of the THD run
KICK_LIMIT_V = 2e-3
RING_WINDOW_S = 1e-6
# ngspice prints frequencies to nine digits
FREQ_MATCH = 1e-6

NAME = re.compile(r"[a-z][a-z0-9_]*")
NODE = re.compile(r"[^\s(),=]+")


class LoopError(Exception):
    pass


# probe in the deck

def checked_name(name: str) -> str:
    # ngspice folds element names to lower case, and the file names must match
    if not NAME.fullmatch(name):
        raise LoopError(f"loop name {name!r}: lower-case letters, digits and underscores only")
    return name


def checked_node(node: str) -> str:
    if not NODE.fullmatch(node):
        raise LoopError(f"node {node!r} cannot be written into a deck")
    return node


def in_folder(folder_name: str, file_name: str) -> str:
    if not NODE.fullmatch(folder_name):
        raise LoopError(f"folder {folder_name!r} cannot be written into a deck")
    return str(PurePosixPath(folder_name) / file_name)


def probe_elements(name: str, y: str, x: str) -> list[str]:
    """The probe that breaks a loop between the return side y and the forward side x.
    It must be placed at the top level of the deck, where i(V<name>) is found by that name."""
    checked_name(name)
    if checked_node(y) == checked_node(x):
        raise LoopError(f"loop {name}: the probe needs two nodes, got {y} twice")
    return [f"V{name} {y} {x} dc 0 ac 0", f"I{name} 0 {x} dc 0 ac 0"]


def probe_lines(name: str, y: str, x: str, points: str, folder_name: str = ".") -> list[str]:
    """Control lines of the two injections. The folder is taken from the run's own folder and
    must exist before the run, because wrdata does not make it."""
    checked_name(name)
    checked_node(y)
    checked_node(x)
    return [
        f"alter v{name} acmag = 1",
        f"ac {points}",
        f"wrdata {in_folder(folder_name, f'loop_{name}_v.txt')} real(v({y})) imag(v({y})) real(v({x})) imag(v({x}))",
        f"alter v{name} acmag = 0",
        f"alter i{name} acmag = 1",
        f"ac {points}",
        f"wrdata {in_folder(folder_name, f'loop_{name}_i.txt')} real(i(v{name})) imag(i(v{name}))",
        f"alter i{name} acmag = 0",
    ]


# loop gain

@dataclass(frozen=True)
class Loop:
    name: str
    freq_hz: npt.NDArray[np.float64]
    t: npt.NDArray[np.complex128]


def table(path: Path, columns: int) -> npt.NDArray[np.float64]:
    try:
        return np.asarray(read_wrdata(path, columns), dtype=np.float64)
    except SpiceError as error:
        raise LoopError(str(error)) from None


def return_ratio(vy: npt.NDArray[np.complex128], vx: npt.NDArray[np.complex128], iy: npt.NDArray[np.complex128]) -> npt.NDArray[np.complex128]:
    """T = (Tv Ti - 1)/(Tv + Ti + 2) with Tv = -v(y)/v(x) from the voltage run and
    Ti = -iy/(iy + 1) from the current run, iy flowing from y to x through the probe."""
    with np.errstate(divide="ignore", invalid="ignore"):
        tv = -vy / vx
        ti = -iy / (iy + 1)
        return np.asarray((tv * ti - 1) / (tv + ti + 2), dtype=np.complex128)


def read_loop(folder: Path, name: str) -> Loop:
    """The loop from loop_<name>_v.txt (f, Re v(y), f, Im v(y), f, Re v(x), f, Im v(x))
    and loop_<name>_i.txt (f, Re iy, f, Im iy)."""
    checked_name(name)
    voltage = table(folder / f"loop_{name}_v.txt", 8)
    current = table(folder / f"loop_{name}_i.txt", 4)
    if len(voltage) != len(current):
        raise LoopError(f"loop {name}: {len(voltage)} points in the voltage run, {len(current)} in the current run")
    if len(voltage) < 2:
        raise LoopError(f"loop {name}: a sweep of {len(voltage)} point")

    freq = voltage[:, 0]
    scales = np.column_stack([voltage[:, 0::2], current[:, 0::2]])
    if np.any(np.abs(scales / freq[:, None] - 1) > FREQ_MATCH):
        raise LoopError(f"loop {name}: the frequency columns of the two runs differ")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise LoopError(f"loop {name}: frequencies are not positive and increasing")

    vy = voltage[:, 1] + 1j * voltage[:, 3]
    vx = voltage[:, 5] + 1j * voltage[:, 7]
    iy = current[:, 1] + 1j * current[:, 3]
    t = return_ratio(vy, vx, iy)
    if not np.all(np.isfinite(t)):
        at = freq[~np.isfinite(t)][0]
        raise LoopError(f"loop {name}: T is not finite at {at:g} Hz")
    return Loop(name, np.asarray(freq, dtype=np.float64), t)


# margins

@dataclass(frozen=True)
class Margin:
    """gain is |T| at the lowest frequency, negative where T is near -|T| there.
    pm_deg is inf for a loop that stays under 1 and -inf for one that fails without a crossing."""

    name: str
    gain: float
    peak: float
    ugf_hz: float | None
    pm_deg: float
    note: str

    @property
    def passed(self) -> bool:
        return self.pm_deg >= PM_LIMIT_DEG


def checked_loop(loop: Loop) -> tuple[npt.NDArray[np.float64], npt.NDArray[np.complex128]]:
    freq = np.asarray(loop.freq_hz, dtype=np.float64)
    t = np.asarray(loop.t, dtype=np.complex128)
    if freq.ndim != 1 or freq.shape != t.shape or len(freq) < 2:
        raise LoopError(f"loop {loop.name}: needs two or more points and one T a frequency")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(t))):
        raise LoopError(f"loop {loop.name}: a value is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise LoopError(f"loop {loop.name}: frequencies are not positive and increasing")
    return freq, t


def margins(loop: Loop) -> Margin:
    """The least phase margin over every crossing of |T| through 1, with the phase unwrapped from
    the lowest frequency. The sweep must start where T is still near its DC value: a loop whose
    lowest point has Re T < 0 and |T| of 1 or more latches (positive feedback at DC)."""
    freq, t = checked_loop(loop)
    magnitude = np.abs(t)
    peak = float(np.max(magnitude))
    gain = math.copysign(float(magnitude[0]), float(t[0].real))

    # special cases
    if t[0].real < 0 and magnitude[0] >= 1:
        note = f"positive feedback, T is {complex(t[0]):.3g} at {freq[0]:g} Hz"
        return Margin(loop.name, gain, peak, None, -math.inf, note)
    if peak < 1:
        return Margin(loop.name, gain, peak, None, math.inf, f"no unity crossing, |T| at most {peak:.3g}")
    if magnitude[-1] >= 1:
        note = f"|T| is {magnitude[-1]:.3g} at the top of the sweep ({freq[-1]:g} Hz), no crossing inside it"
        return Margin(loop.name, gain, peak, None, -math.inf, note)

    # every crossing, linear in log f; a rise through 1 after a fall counts as well
    above = magnitude >= 1
    crossings = np.flatnonzero(above[:-1] != above[1:])
    phase = np.degrees(np.unwrap(np.angle(t)))
    level = np.log(np.maximum(magnitude, np.finfo(float).tiny))
    found = []
    for lower in crossings:
        upper = lower + 1
        share = float(level[lower] / (level[lower] - level[upper]))
        log_f = np.log(freq[[lower, upper]])
        ugf = math.exp(log_f[0] + share * (log_f[1] - log_f[0]))
        found.append((180 + float(phase[lower] + share * (phase[upper] - phase[lower])), ugf))
    pm, ugf = min(found)
    note = "" if len(found) == 1 else f"{len(found)} crossings, the least margin taken"
    return Margin(loop.name, gain, peak, ugf, pm, note)


def worst(found: list[Margin]) -> Margin:
    """The loop with the least phase margin; the first of equals."""
    return bench.greatest(found, lambda m: -m.pm_deg, LoopError("no loop margin to judge"))


# kicked transient

@dataclass(frozen=True)
class Kick:
    node: str
    ringing_v: float

    @property
    def passed(self) -> bool:
        return self.ringing_v <= KICK_LIMIT_V


def kick_element(name: str, node: str, current_a: float, start_s: float, width_s: float) -> str:
    """A pulse of current into the node, with edges a tenth of its width."""
    checked_name(name)
    checked_node(node)
    edge = width_s / 10
    return f"I{name} 0 {node} dc 0 ac 0 pulse(0 {current_a:g} {start_s:g} {edge:g} {edge:g} {width_s:g})"


def kick_lines(name: str, nodes: list[str], step_s: float, stop_s: float, largest_s: float, folder_name: str = ".") -> list[str]:
    """The kicked run. Gear's method damps a ring that grows slowly unless the step stays short
    against its period, so largest_s bounds the step."""
    checked_name(name)
    if not nodes:
        raise LoopError(f"kick {name}: no node to write")
    voltages = " ".join(f"v({checked_node(node)})" for node in nodes)
    return [f"tran {step_s:g} {stop_s:g} 0 {largest_s:g}", f"wrdata {in_folder(folder_name, f'kick_{name}.txt')} {voltages}"]


def ringing(time: npt.ArrayLike, value: npt.ArrayLike, window_s: float = RING_WINDOW_S) -> float:
    """Peak-to-peak over the last window_s of the run."""
    try:
        times = np.asarray(time, dtype=np.float64)
        values = np.asarray(value, dtype=np.float64)
    except (TypeError, ValueError):
        raise LoopError("ringing: time and value must be real vectors") from None
    if times.ndim != 1 or times.shape != values.shape or times.size == 0:
        raise LoopError(f"ringing: time and value of shapes {times.shape} and {values.shape}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise LoopError("ringing: a value is not finite")
    if not (math.isfinite(window_s) and window_s > 0):
        raise LoopError(f"ringing: window of {window_s:g} s")

    # ngspice writes a time point twice at a breakpoint, so equal times are allowed
    if np.any(np.diff(times) < 0):
        raise LoopError("ringing: time runs backward")
    length = float(times[-1] - times[0])
    if length < window_s * (1 - 1e-9):
        raise LoopError(f"ringing: a run of {length:g} s is shorter than the window of {window_s:g} s")
    inside = values[times >= times[-1] - window_s]
    return float(np.ptp(inside))


def read_kick(path: Path, nodes: list[str], window_s: float = RING_WINDOW_S) -> list[Kick]:
    """Ringing of each node from a wrdata file of (time, v) column pairs, in the order of nodes."""
    if not nodes:
        raise LoopError(f"{path}: no node to read")
    data = table(path, 2 * len(nodes))
    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]):
        raise LoopError(f"{path}: the time columns differ")
    found = []
    for column, node in enumerate(nodes):
        try:
            found.append(Kick(node, ringing(time, data[:, 2 * column + 1], window_s)))
        except LoopError as error:
            raise LoopError(f"{path}, {node}: {error}") from None
    return found
