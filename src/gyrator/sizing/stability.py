from __future__ import annotations

import math
from collections.abc import Callable
from dataclasses import dataclass

import numpy as np

PM_LIMIT_DEG = 45.0
PM_DESIGN_DEG = 60.0
# the probe of the diode loop lags the two poles by a delay near 0.4 of the cascode node's time
# constant, whatever the capacitor at Y (doc/sizing.md); it is carried as that delay
DIODE_DELAY_SHARE = 0.4
DIODE_AIM_DEG = PM_DESIGN_DEG
# the buffer loop's estimate reads about 7 degrees above the probe at tt (doc/sizing.md), so it aims higher
BUFFER_AIM_DEG = PM_DESIGN_DEG + 8
LARGEST_F = 1e-12
# W carries R2's end and its wiring; the wiring is taken at this until the cell is extracted
WIRING_W_F = 50e-15
# the port loop is judged with this much capacitance at IN beside the pair's gates
PORT_C_F = 1e-12
LOWEST_RAD_S, HIGHEST_RAD_S = 1e2, 1e12
BISECTIONS = 80


@dataclass(frozen=True)
class Estimate:
    """A loop gain as real poles and a pure delay, an entry for each corner and code:
    T(s) = gain exp(-s delay) / product of (1 + s/pole)."""

    gain: np.ndarray
    poles: tuple[np.ndarray, ...]
    delay: np.ndarray

    def take(self, entries: list[int]) -> Estimate:
        return Estimate(self.gain[entries], tuple(pole[entries] for pole in self.poles), self.delay[entries])

    def magnitude(self, omega: np.ndarray) -> np.ndarray:
        value = np.asarray(self.gain, dtype=float)
        for pole in self.poles:
            value = value / np.sqrt(1 + (omega / pole) ** 2)
        return np.asarray(value)

    def phase_deg(self, omega: np.ndarray) -> np.ndarray:
        lag = omega * self.delay
        for pole in self.poles:
            lag = lag + np.arctan(omega / pole)
        return np.asarray(-np.degrees(lag))

    def unity_rad_s(self) -> np.ndarray:
        """The unity-gain frequency, found by bisection in log frequency; nan where the gain never
        reaches 1, and inf where it is still 1 or more at the top of the search."""
        low = np.full(len(self.gain), math.log(LOWEST_RAD_S))
        high = np.full(len(self.gain), math.log(HIGHEST_RAD_S))
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            above = self.magnitude(np.exp(middle)) > 1
            low = np.where(above, middle, low)
            high = np.where(above, high, middle)
        omega = np.exp((low + high) / 2)
        omega = np.where(self.magnitude(np.full(len(self.gain), HIGHEST_RAD_S)) >= 1, np.inf, omega)
        return np.asarray(np.where(self.gain > 1, omega, np.nan))

    def margin_deg(self) -> np.ndarray:
        """Phase margin; a loop whose gain stays under 1 has no crossing and an unbounded margin,
        and one that crosses above the search has none."""
        omega = self.unity_rad_s()
        found = 180 + self.phase_deg(np.nan_to_num(omega, nan=1.0, posinf=1.0))
        return np.asarray(np.where(np.isnan(omega), np.inf, np.where(np.isinf(omega), -np.inf, found)))


def diode_loop(gm_mirror: np.ndarray, gds_mirror: np.ndarray, g_y: np.ndarray, c_y: np.ndarray,
               gm_cascode: np.ndarray, c_top: np.ndarray) -> Estimate:
    """The Z stage's diode loop: the p mirror diode's gate, its drain node (the cascode's source),
    the cascode into Y, and back. gm_cascode includes the body's part."""
    through = gm_cascode / (gm_cascode + gds_mirror)
    top = (gm_cascode + gds_mirror) / c_top
    return Estimate(gm_mirror / g_y * through, (g_y / c_y, top), DIODE_DELAY_SHARE / top)


def buffer_loop(gm_shunt: np.ndarray, g_w: np.ndarray, c_w: np.ndarray, gm_follower: np.ndarray, g_x: np.ndarray, c_x: np.ndarray) -> Estimate:
    """The flipped voltage follower's loop: the shunt device's gate, W, the follower as a common-gate stage into X, and back."""
    return Estimate(gm_shunt * gm_follower / (g_w * g_x), (g_w / c_w, g_x / c_x), np.zeros(len(g_w)))


def port_loop(gm: np.ndarray, beta: np.ndarray, rz: np.ndarray, c_z: np.ndarray, r_in: np.ndarray, c_in: np.ndarray, delay: np.ndarray) -> Estimate:
    """The port's loop with IN left open: the pair, Z, the W buffer and R2 back into the capacitance at IN."""
    # before C2 is placed its pole is at infinity
    with np.errstate(divide="ignore"):
        return Estimate(gm * beta * rz, (1 / (rz * c_z), 1 / (r_in * c_in)), delay)


def size_capacitor(loop_of: Callable[[float], Estimate], aim_deg: float, largest_f: float) -> float | None:
    """The least extra capacitance, on a 5 fF step, that lifts the least margin of loop_of(c) to
    aim_deg; None where largest_f does not. The margin is taken to grow with c (a pole moved down)."""
    step = 5e-15

    def enough(steps: int) -> bool:
        return float(np.min(loop_of(steps * step).margin_deg())) >= aim_deg

    low, high = 0, math.floor(largest_f / step + 1e-9)
    if enough(low):
        return 0.0
    if not enough(high):
        return None
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (low, middle) if enough(middle) else (middle, high)
    return high * step
