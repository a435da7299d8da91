from __future__ import annotations

import math

import pytest

from gyrator.characterise import bias as bench
from gyrator.characterise import wake
from gyrator.characterise.wake import WakeCheck

LEVELS = {"pg": 0.95, "ng": 0.62, "vbw": 0.66, "vcn": 1.03, "vcp": 0.29}


def run(start: float | None, lines: dict[str, float | None], gm: float = 50e-6, release: float | None = 0.22e-6) -> bench.BiasRun:
    code = bench.Code(1.9e-6, 37e3, gm, 7.5e-6, 1e-9, LEVELS)
    return bench.BiasRun({c: code for c in range(4)}, start, lines, 0.0, release)


def test_hand_sum_by_hand() -> None:
    # holds released 220 ns after EN, 3.7 pF on 2 x 50 uS settling to 5% in 3.0 x 37 ns, and 500 ns
    parts = wake.hand(run(680e-9, {"vbw": 520e-9, "vcn": 780e-9, "vcp": 760e-9}), 3.7e-12)
    assert parts.release_s == pytest.approx(220e-9)
    assert parts.loop_s == pytest.approx(math.log(20) * 37e-9)
    assert parts.total_s == pytest.approx(220e-9 + 110.8e-9 + 500e-9, rel=1e-3)


def test_hand_sum_of_a_dead_or_held_run_fails() -> None:
    with pytest.raises(bench.CharacteriseBiasError, match="never started"):
        wake.hand(run(None, {"vbw": 5e-7}), 3.7e-12)
    with pytest.raises(bench.CharacteriseBiasError, match="never released"):
        wake.hand(run(6e-7, {"vbw": 5e-7}, release=None), 3.7e-12)
    with pytest.raises(bench.CharacteriseBiasError, match="no loop time constant"):
        wake.hand(run(6e-7, {"vbw": 5e-7}, gm=0.0), 3.7e-12)


@pytest.mark.parametrize("bench_s, passed", [(1.39e-6, True), (0.61e-6, True), (1.41e-6, False), (0.59e-6, False), (2e-6, False), (0.5e-6, False)])
def test_wake_against_the_hand_sum_catches_a_factor_of_two(bench_s: float, passed: bool) -> None:
    assert WakeCheck("hand", bench_s, 1e-6, *wake.HAND_RANGE).passed is passed


def test_a_dead_bench_fails_the_comparison() -> None:
    assert not WakeCheck("hand", 0.0, 1e-6, *wake.HAND_RANGE).passed
    assert not WakeCheck("hand", 1e-6, 0.0, *wake.HAND_RANGE).passed
    # the wake post prints a dead block as the simulated 5 us
    text = wake.table([WakeCheck("hand sum", 5e-6, 1.4e-6, *wake.HAND_RANGE)], None)
    assert "| hand sum | 5000 | 1400 | 3.57 FAILS | 0.60 to 1.40 |" in text


def test_bench_times_need_every_code() -> None:
    figures = {"wake_us": 1.3, "wake_c0_us": 1.125, "wake_c1_us": 1.125, "wake_c2_us": 1.225, "wake_c3_us": 1.3}
    assert wake.bench_times(figures)[3] == pytest.approx(1.3e-6)
    del figures["wake_c2_us"]
    with pytest.raises(bench.CharacteriseBiasError, match="no time at code 2"):
        wake.bench_times(figures)


def test_against_hand_takes_the_middle_code() -> None:
    times = {0: 0.7e-6, 1: 0.9e-6, 2: 1.3e-6, 3: 1.4e-6}
    parts, check = wake.against_hand(run(680e-9, {"vcn": 780e-9}), 3.7e-12, times)
    assert check.bench_s == 0.9e-6 and check.expected_s == parts.total_s and check.passed
