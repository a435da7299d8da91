from __future__ import annotations

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from gyrator import cli
from gyrator.corners import corner
from gyrator.design import Design
from gyrator.gmid.lookup import Tables
from gyrator.sizing import search, sized, wake
from gyrator.sizing.target import load
from gyrator.sizing.wake import Parts, WakeError

CASES = Path(__file__).parent / "cases"
DEFAULT = Path(__file__).parent.parent / "targets" / "grounded_inductor.toml"
PERIOD = 0.5e-6


def parts(total_us: float, corner_name: str = "tt", code: int = 1) -> Parts:
    """An estimate of total_us, a line and the lock-in period, for a total of at least one period."""
    return Parts(corner_name, code, 0.0, 0.0, "VBW", total_us * 1e-6 - PERIOD, 0.0, PERIOD)


# the default target's 2 us at the design factor of 0.8
@pytest.mark.parametrize("total_us, holds", [(1.599, True), (1.601, False)])
def test_budget_just_inside_and_past_its_limit(total_us: float, holds: bool) -> None:
    found = wake.budget([parts(1.0), parts(total_us, "ss_cold", 0)], load(DEFAULT))
    assert found.name == "wake-up time" and found.limit == pytest.approx(1.6)
    assert found.passed == holds and found.value == pytest.approx(total_us)


def test_a_short_target_is_refused_by_the_same_estimate() -> None:
    found = wake.budget([parts(1.2)], load(CASES / "target_wake_short.toml"))
    assert not found.passed and found.limit == pytest.approx(0.16)


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_over_corners_and_codes_in_either_order(order: int) -> None:
    estimates = [parts(1.1, "tt", 0), parts(1.4, "ss_cold", 3), parts(1.3, "ss_cold", 0), parts(1.35, "ff_hot", 3)][::order]
    found = wake.budget(estimates, load(DEFAULT))
    assert (found.corner, found.code, found.value) == ("ss_cold", 3, pytest.approx(1.4))


def test_no_estimate_fails() -> None:
    with pytest.raises(WakeError, match="no wake estimate"):
        wake.budget([], load(DEFAULT))


def test_the_reference_settling_binds_where_the_chain_is_short() -> None:
    quick = Parts("tt", 0, 0.1e-6, 0.9e-6, "VCN", 0.1e-6, 0.1e-6, PERIOD)
    assert quick.total_s == pytest.approx(1.4e-6)


def test_the_slow_root_by_hand() -> None:
    # two equal nodes without the loop settle with their own time constant; a loop gain of 1/4
    # leaves (1 + s tau)^2 = 1/4, so s = -1/(2 tau)
    assert wake.slow_root(np.array([1e-7]), np.array([1e-7]), np.array([0.0]))[0] == pytest.approx(1e-7)
    assert wake.slow_root(np.array([1e-7]), np.array([1e-7]), np.array([0.25]))[0] == pytest.approx(2e-7)
    with pytest.raises(WakeError, match="loop gain"):
        wake.slow_root(np.array([1e-7]), np.array([1e-7]), np.array([1.0]))


def test_the_band_time_by_hand() -> None:
    # tau of 80 ns against a 500 ns period: one period sees 80 (1 - exp(-6.25))/500 = 0.1597 of the
    # decay, 3.194 times the band, and 80 ns x ln 3.194 = 92.9 ns
    assert wake.band_time(80e-9, PERIOD) == pytest.approx(92.9e-9, rel=2e-3)


# one period sees tau/T of a decay much shorter than it, so the band alone holds it from 25 ns down
@pytest.mark.parametrize("tau_ns, zero", [(24.9, True), (25.1, False)])
def test_the_band_time_just_inside_and_past_the_band(tau_ns: float, zero: bool) -> None:
    assert (wake.band_time(tau_ns * 1e-9, PERIOD) == 0.0) == zero


def test_what_hangs_on_each_line(design: Design) -> None:
    found = {net: sum(g.count for g in gates) for net, gates in wake.gates(design, 1).items()}
    # P1, four P2, two VCNP and VCPP on PG; N1 and N2, four TAILN, K and the keepers KEEP and CBK on NG
    assert found["PG"] == 8 and found["NG"] == 4 + 4 + 1 + 2
    # TAILP, CBP, two slices of two tails and the buffer's two source units on VBW
    assert found["VBW"] == 2 + 4 + 2
    drawn = wake.pulls(design)
    assert {net: drawn[net] for net in ("VBW", "VCN", "NL", "VCP")} == {"VBW": {"NG": 4}, "VCN": {"PG": 2}, "NL": {"PG": 1}, "VCP": {"NL": 8}}
    assert wake.unit_shares(design) == {"PG": 1.0, "NG": 0.5, "NL": 0.5}
    stacks = [g for g in wake.gates(design, 1)["VCN"] if g.triode]
    assert sum(g.count for g in stacks) == design.mirrors.vcn_stack


@pytest.fixture(scope="module")
def at_tt(design: Design, tt_tables: Path) -> list[Parts]:
    return wake.of_design(design, load(DEFAULT), tt_tables)


# the wake bench at tt on the default design, reading |Z| alone without IN's own drift (signoff sim
# on the working tree of commit b81d37b, 2026-12-26)
BENCH_AT_TT_US = {0: 0.850, 1: 0.825, 2: 0.800, 3: 0.775}


def test_the_estimate_at_tt_against_the_wake_bench(at_tt: list[Parts]) -> None:
    assert [(p.corner, p.code) for p in at_tt] == [("tt", code) for code in range(4)]
    compared = wake.against_bench(at_tt, BENCH_AT_TT_US)
    assert compared.passed, compared.told()
    assert compared.bench_code == 0
    # the estimate reads about 1.33 of the bench, so a doubled one is caught and a halved one is not
    doubled = [replace(p, reference_s=2 * p.reference_s, settled_s=2 * p.settled_s, line_s=2 * p.line_s, loop_s=2 * p.loop_s, window_s=2 * p.window_s) for p in at_tt]
    assert not wake.against_bench(doubled, BENCH_AT_TT_US).passed


def test_the_vok_switching_level_against_the_wake_deck(design: Design, tt_tables: Path) -> None:
    """VCP read 0.65 V where VOK crossed half the supply in the undriven run of the same deck at tt, code 0."""
    level = float(wake.switching_level(Tables(tt_tables, (corner("tt"),)), design)[0])
    assert level == pytest.approx(0.65, abs=0.08)


@pytest.mark.parametrize("offset_v, holds", [(-0.001, True), (0.001, False)])
def test_vcp_just_under_and_over_the_switching_level(design: Design, tt_tables: Path, offset_v: float, holds: bool) -> None:
    tables = Tables(tt_tables, (corner("tt"),))
    lines = [wake.Lines(1.875e-6, 0.64, 1.03, float(wake.switching_level(tables, design)[0]) + offset_v)]
    if holds:
        assert wake.line_times(tables, design, wake.gates(design, 0), lines, ["VCP"])["VCP"][0] > 0
    else:
        with pytest.raises(WakeError, match="holds never let go"):
            wake.line_times(tables, design, wake.gates(design, 0), lines, ["VCP"])


def test_the_vbw_slew_by_hand(design: Design, tt_tables: Path) -> None:
    """VBW from VDD to 0.64 V at code 1: TAILP, CBP and four tails of 10 by 2 um and two source units
    of three times that, 240 um2 in all. cgg of that pfet at tt, read at 0.1 V steps of VSG, averages
    2.5 fF/um2 from 0 to 1.16 V (about 2 in depletion, 4.5 at the level), and TAILN pulls 3.75 uA."""
    tables = Tables(tt_tables, (corner("tt"),))
    lines = [wake.Lines(1.875e-6, 0.64, 1.03, 0.33)]
    slew = float(wake.line_times(tables, design, wake.gates(design, 1), lines, ["VBW"])["VBW"][0])
    assert slew == pytest.approx(240 * 2.5e-15 * (1.8 - 0.64) / 3.75e-6, rel=0.15)


@pytest.mark.parametrize("ratio, passes", [(1.44, True), (1.46, False), (1 / 1.44, True), (1 / 1.46, False)])
def test_against_the_bench_just_inside_and_past_its_factor(ratio: float, passes: bool) -> None:
    bench_us = {0: 0.8, 1: 1.0, 2: 0.9, 3: 0.95}
    assert wake.against_bench([parts(ratio * 1.0, "tt", 2), parts(0.5, "ss_cold", 0)], bench_us).passed == passes


@pytest.mark.parametrize("order", [1, -1])
def test_against_the_bench_takes_the_largest_of_each_in_either_order(order: int) -> None:
    estimates = [parts(1.2, "tt", 0), parts(1.5, "tt", 3), parts(1.9, "ss_cold", 3)][::order]
    bench_us = dict(list({0: 1.1, 1: 1.0, 2: 1.25, 3: 0.9}.items())[::order])
    compared = wake.against_bench(estimates, bench_us)
    assert (compared.estimate.code, compared.bench_code) == (3, 2)
    assert compared.ratio == pytest.approx(1.5 / 1.25)


@pytest.mark.parametrize(
    "bench_us, message",
    [
        ({0: 1.0, 1: 1.0, 2: 1.0}, "no wake_us at code 3"),
        ({0: 1.0, 1: math.nan, 2: 1.0, 3: 1.0}, "not a positive time"),
        ({0: 1.0, 1: -0.5, 2: 1.0, 3: 1.0}, "not a positive time"),
        ({0: 1.0, 1: "1.0", 2: 1.0, 3: 1.0}, "not a positive time"),
        ({}, "no wake_us at code 0"),
    ],
)
def test_a_garbled_bench_output_fails(bench_us: dict[int, float], message: str) -> None:
    with pytest.raises(WakeError, match=message):
        wake.against_bench([parts(1.0)], bench_us)


def test_no_estimate_at_the_corner_fails() -> None:
    with pytest.raises(WakeError, match="no wake estimate at tt"):
        wake.against_bench([parts(1.0, "ss_cold")], {0: 1.0, 1: 1.0, 2: 1.0, 3: 1.0})


def test_missing_bias_levels_fail(design: Design, tt_tables: Path) -> None:
    tool = sized.tool_point(design, load(DEFAULT), tt_tables, ("tt",))
    tables = Tables(tt_tables, (corner("tt"),))
    with pytest.raises(WakeError, match="no bias levels at tt"):
        wake.estimate(tables, design, tool.sizing, tool.figures, tool.levels, {"ss_cold": wake.Lines(1.9e-6, 0.64, 1.0, 0.3)}, load(DEFAULT))


def test_a_line_without_a_diode_fails(design: Design) -> None:
    plain = replace(design, mirrors=replace(design.mirrors, vcp_copies=0))
    assert "VCP" not in wake.pulls(plain)
    with pytest.raises(WakeError, match="nothing pulls VCP"):
        wake.line_times(Tables(Path("."), ()), plain, wake.gates(plain, 0), [wake.Lines(1.9e-6, 0.64, 1.0, 0.3)], ["VCP"])


def test_a_short_wake_target_is_refused_naming_the_budget(tt_tables: Path, tmp_path: Path, capsys: pytest.CaptureFixture[str], monkeypatch: pytest.MonkeyPatch) -> None:
    # the search at the default's R2 and first shapes only, at tt
    monkeypatch.setattr(search, "R2_STEPS", (0.47,))
    monkeypatch.setattr(search, "SHAPES", search.SHAPES[:2])
    code = cli.main(["size", str(CASES / "target_wake_short.toml"), "--tables", str(tt_tables), "--corners", "tt", "--build", str(tmp_path)])
    assert code == 2
    told = capsys.readouterr().err
    assert "infeasible target: wake-up time" in told and "0.160 us" in told
    assert not (tmp_path / "design" / "wake_short.json").exists()
