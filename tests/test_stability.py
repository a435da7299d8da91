from __future__ import annotations

import math

import numpy as np
import pytest

from gyrator.sizing import stability
from gyrator.sizing.stability import Estimate


def two_poles(gain: float, first: float, second: float, delay: float = 0.0) -> Estimate:
    return Estimate(np.array([gain]), (np.array([first]), np.array([second])), np.array([delay]))


def test_two_poles_against_closed_form() -> None:
    # |T| = 1 where (1 + u/p1^2)(1 + u/p2^2) = A^2 with u = w^2
    gain, first, second = 100.0, 1e6, 1e8
    roots = np.roots([1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - gain**2])
    unity = math.sqrt(max(r.real for r in roots if abs(r.imag) <= 1e-9 * abs(r)))
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    found = two_poles(gain, first, second)
    assert found.unity_rad_s()[0] == pytest.approx(unity, rel=1e-6)
    assert found.margin_deg()[0] == pytest.approx(margin, abs=1e-3)


def test_delay_takes_its_phase_at_the_crossing() -> None:
    plain, late = two_poles(100.0, 1e6, 1e8), two_poles(100.0, 1e6, 1e8, delay=1e-9)
    unity = plain.unity_rad_s()[0]
    assert late.unity_rad_s()[0] == pytest.approx(unity, rel=1e-9)
    assert plain.margin_deg()[0] - late.margin_deg()[0] == pytest.approx(math.degrees(unity * 1e-9), rel=1e-6)


def test_gain_under_one_has_no_crossing() -> None:
    found = two_poles(0.9, 1e6, 1e8)
    assert math.isnan(found.unity_rad_s()[0])
    assert found.margin_deg()[0] == math.inf


def test_capacitor_is_the_least_step_that_meets_the_aim() -> None:
    # gain 100, the first pole at 1 uS over 10 fF and C, the second at 1e9: more C lowers the crossing
    def loop(c: float) -> Estimate:
        return two_poles(100.0, 1e-6 / (10e-15 + c), 1e9)

    chosen = stability.size_capacitor(loop, 60.0, 1e-12)
    assert chosen is not None
    assert float(loop(chosen).margin_deg()[0]) >= 60.0
    assert float(loop(chosen - 5e-15).margin_deg()[0]) < 60.0


def test_capacitor_at_zero_and_out_of_reach() -> None:
    assert stability.size_capacitor(lambda c: two_poles(100.0, 1e3, 1e9), 60.0, 1e-12) == 0.0
    assert stability.size_capacitor(lambda c: two_poles(100.0, 1e6, 1e6), 60.0, 1e-12) is None


def test_estimate_takes_entries_in_order() -> None:
    both = Estimate(np.array([10.0, 100.0]), (np.array([1e6, 1e6]), np.array([1e8, 1e7])), np.zeros(2))
    picked = both.take([1, 0])
    assert list(picked.gain) == [100.0, 10.0]
    assert list(picked.poles[1]) == [1e7, 1e8]


def test_crossing_above_the_search_fails() -> None:
    found = two_poles(1e6, 1e8, 1e12)
    assert found.unity_rad_s()[0] == math.inf
    assert found.margin_deg()[0] == -math.inf
