from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np
import pytest

from gyrator import cli
from gyrator.corners import corner
from gyrator.design import Design, Size
from gyrator.gmid.lookup import Tables
from gyrator.kit import Kit
from gyrator.sizing import search as sizing
from gyrator.sizing.search import Budget, Figures, Grid, Levels, SizingError
from gyrator.sizing.target import load
from gyrator.views import clear_views_of, write_views, written_from

CASES = Path(__file__).parent / "cases"
DEFAULT = Path(__file__).parent.parent / "targets" / "grounded_inductor.toml"
NAMES = (
    "Rz C2", "DC gain gm Rz", "drain-source margin", "Z range at the binding swings", "W range at the binding swings",
    "Rw", "excess delay", "supply current", "cascode gate level",
    "phase margin of the diode loop", "phase margin of the buffer loop", "phase margin of the port loop", "compensation capacitor",
)
R2_OHM = 1e4


def figures_of(
    grid: Grid, rz_c2_us: float = 200, gain: float = 2e4, margin: float = 0.2, z_range: float = 0.2,
    w_range: float = 0.2, rw: float = 100, delay_ns: float = 1.0, leq_uh: float = 200, current_ua: float = 100,
) -> Figures:
    count = len(grid.corners) * len(sizing.CODES)
    full = np.full(count, 1.0)
    margins = {role: margin * full for role in sizing.ROLES + sizing.BUFFER_ROLES}
    return Figures(
        grid, 1e-4 * full, 1e8 * full, rz_c2_us * 1e-6 * full, gain * full, margins, z_range * full, (full, full), current_ua * 1e-6 * full,
        rw * full, 0.85 * full, delay_ns * 1e-9 * full, leq_uh * 1e-6 * full, w_range * full, w_range * full, z_range * full,
    )


def levels_of(grid: Grid, vcp: float = 0.3, vcn: float = 1.2) -> Levels:
    count = len(grid.corners)
    return Levels(0.25, np.full(count, 1.0), np.full(count, vcn), np.full(count, vcp))


def judged(found: Figures, levels: Levels) -> dict[str, Budget]:
    return {b.name: b for b in sizing.budgets(found, load(DEFAULT), levels, R2_OHM)}


GRID = Grid(["tt", "sf_cold"])


@pytest.mark.parametrize(
    "name, inside, outside",
    [
        ("Rz C2", {"rz_c2_us": 100.01}, {"rz_c2_us": 99.99}),
        ("DC gain gm Rz", {"gain": 10000.1}, {"gain": 9999.9}),
        ("drain-source margin", {"margin": 0.0501}, {"margin": 0.0499}),
        ("Z range at the binding swings", {"z_range": 0.0501}, {"z_range": 0.0499}),
        ("W range at the binding swings", {"w_range": 0.0501}, {"w_range": 0.0499}),
        # 5% of 10 kohm, and 200 uH over 6 times 10 kohm
        ("Rw", {"rw": 499.9}, {"rw": 500.1}),
        ("excess delay", {"delay_ns": 3.333}, {"delay_ns": 3.334}),
        # 150 uA less the 20 uA taken for the reference and mirrors
        ("supply current", {"current_ua": 129.99}, {"current_ua": 130.01}),
    ],
)
def test_budget_just_inside_and_past(name: str, inside: dict[str, float], outside: dict[str, float]) -> None:
    assert judged(figures_of(GRID, **inside), levels_of(GRID))[name].passed
    assert not judged(figures_of(GRID, **outside), levels_of(GRID))[name].passed


def test_supply_with_the_bias_cells_own_current_just_inside_and_past() -> None:
    # 150 uA less 14 uA of the reference and mirrors
    def supply(current_ua: float) -> Budget:
        found = figures_of(GRID, current_ua=current_ua)
        return {b.name: b for b in sizing.budgets(found, load(DEFAULT), levels_of(GRID), R2_OHM, 14e-6)}["supply current"]

    assert supply(135.99).passed and not supply(136.01).passed
    assert supply(135.99).where == "with the reference and mirrors"


def test_buffer_takes_whole_tails(monkeypatch: pytest.MonkeyPatch) -> None:
    target = load(DEFAULT)
    monkeypatch.setattr(sizing, "buffer_current", lambda target: 15e-6)
    assert sizing.buffer_share(target, 7.5e-6) == 2
    monkeypatch.setattr(sizing, "buffer_current", lambda target: 15.01e-6)
    assert sizing.buffer_share(target, 7.5e-6) == 3
    monkeypatch.setattr(sizing, "buffer_current", lambda target: 1e-9)
    assert sizing.buffer_share(target, 7.5e-6) == 1


def test_gate_levels_just_inside_and_past() -> None:
    found = figures_of(GRID)
    assert judged(found, levels_of(GRID, vcp=0.1501))["cascode gate level"].passed
    assert not judged(found, levels_of(GRID, vcp=0.1499))["cascode gate level"].passed
    assert not judged(found, levels_of(GRID, vcn=1.8 - 0.1499))["cascode gate level"].passed


def test_gain_limit_by_code() -> None:
    target = load(DEFAULT)
    # 100 us times 10 kohm over 200 uH at the middle code, over 100 uH at the top
    assert sizing.gain_limit(target, 1, 1e4) == pytest.approx(5000)
    assert sizing.gain_limit(target, 3, 1e4) == pytest.approx(10000)
    assert sizing.gain_limit(target, 0, 1e4) == pytest.approx(2500)
    assert sizing.gain_limit(target, 1, 5.6e3) == pytest.approx(2800)


@pytest.mark.parametrize("order", [("tt", "sf_cold"), ("sf_cold", "tt")])
def test_worst_corner_and_code_in_both_orders(order: tuple[str, str]) -> None:
    grid = Grid(list(order))
    found = figures_of(grid)
    low = found.at("sf_cold", 2)
    found.rz_c2[low] = 150e-6
    found.rz_c2[found.at("tt", 3)] = 170e-6
    found.margins["pcas_z"][found.at("sf_cold", 0)] = 0.07
    found.margins["tail"][found.at("tt", 1)] = 0.09
    found.z_range[found.at("tt", 0)] = 0.06
    found.z_range[found.at("sf_cold", 3)] = 0.08
    found.w_range[found.at("sf_cold", 1)] = 0.07
    found.w_range[found.at("tt", 2)] = 0.09
    found.rw[found.at("tt", 0)] = 300
    found.rw[found.at("sf_cold", 0)] = 200
    found.tau[found.at("sf_cold", 3)] = 2.5e-9
    found.tau[found.at("tt", 3)] = 2.0e-9
    found.current[found.at("sf_cold", 3)] = 120e-6
    found.current[found.at("tt", 3)] = 110e-6
    budgets = judged(found, levels_of(grid))
    assert (budgets["supply current"].corner, budgets["supply current"].code) == ("sf_cold", 3)
    assert (budgets["W range at the binding swings"].corner, budgets["W range at the binding swings"].code) == ("sf_cold", 1)
    assert (budgets["Rw"].corner, budgets["Rw"].code) == ("tt", 0)
    assert (budgets["excess delay"].corner, budgets["excess delay"].code) == ("sf_cold", 3)
    assert (budgets["Rz C2"].corner, budgets["Rz C2"].code) == ("sf_cold", 2)
    margin = budgets["drain-source margin"]
    assert (margin.corner, margin.code, margin.where) == ("sf_cold", 0, "pcas_z")
    assert (budgets["Z range at the binding swings"].corner, budgets["Z range at the binding swings"].code) == ("tt", 0)


def test_worst_takes_the_least_margin_in_either_order() -> None:
    small = Budget("Rz C2", "us", 100, 120, "tt", 1)
    large = Budget("Rz C2", "us", 100, 180, "ss_hot", 3)
    assert sizing.worst([small, large]) is small
    assert sizing.worst([large, small]) is small
    with pytest.raises(SizingError, match="no budget value"):
        sizing.worst([])


def test_w_swing_against_hand_calculation() -> None:
    target = load(DEFAULT)
    # W = 10 mV * 10 kohm / (2 pi 2 MHz 100 uH) at the top code
    top = 0.01 * 1e4 / (2 * math.pi * 2e6 * 100e-6)
    assert sizing.w_swing(target, 1e4, 3) == pytest.approx(top)
    # the middle code takes the larger of the 1 MHz sine and the 2 MHz wake drive
    middle = 0.01 * 1e4 / (2 * math.pi * 1e6 * 200e-6)
    assert sizing.w_swing(target, 1e4, 1) == pytest.approx(middle)
    # the thd point: 100 mV at 1 MHz, 0.80 V at 10 kohm and 200 uH
    assert sizing.w_swing(target, 1e4, 1, thd=True) == pytest.approx(0.1 * 1e4 / (2 * math.pi * 1e6 * 200e-6))
    # the buffer idles at twice the largest peak port current, 8 uA at the top code
    assert sizing.buffer_current(target) == pytest.approx(2 * 0.01 / (2 * math.pi * 2e6 * 100e-6))


def test_range_margin_takes_the_nearer_side() -> None:
    low, high = np.array([0.5, 0.5]), np.array([1.5, 1.5])
    swing = np.array([0.1, 0.1])
    found = sizing.range_margin(np.array([0.7, 1.2]), swing, low, high)
    assert found == pytest.approx([0.1, 0.2])
    assert sizing.range_margin(np.array([0.55]), np.array([0.1]), low[:1], high[:1])[0] == pytest.approx(-0.05)


def test_cascode_resistance_against_hand_calculation() -> None:
    # ro1 = 1 Mohm, ro2 = 2 Mohm, gm2 = 100 uS: 1 + 2 + 200 Mohm
    found = sizing.cascode_resistance(np.array([1e-6]), np.array([0.5e-6]), np.array([100e-6]))
    assert found[0] == pytest.approx(203e6)


@pytest.mark.parametrize("order", [0, 1])
def test_ref_at_the_least_upper_limit(order: int) -> None:
    corners = ["tt", "sf_cold"] if order == 0 else ["sf_cold", "tt"]
    high = np.array([0.40, 0.247]) if order == 0 else np.array([0.247, 0.40])
    low = np.array([-0.1, 0.0]) if order == 0 else np.array([0.0, -0.1])
    placed = sizing.place_ref(high, low, corners)
    assert placed.ref == pytest.approx(0.245)
    assert placed.high_corner == "sf_cold"
    assert not placed.empty


def test_empty_ref_window_goes_midway_and_says_so() -> None:
    placed = sizing.place_ref(np.array([0.70, 0.76]), np.array([0.60, 0.80]), ["sf_cold", "fs_hot"])
    assert placed.empty
    assert placed.ref == pytest.approx(0.75)
    assert "(below 0.700 V at sf_cold) and the pair (above 0.800 V at fs_hot), 100 mV short" in placed.describe()


def test_widths_round_to_whole_table_fingers() -> None:
    assert sizing.drawn(14.68, 1.0) == Size(5000, 1000, 1)
    assert sizing.drawn(15.02, 1.0) == Size(10000, 1000, 2)
    assert sizing.drawn(148.6, 0.5) == Size(75000, 500, 15)
    assert sizing.drawn(0.1, 1.0) == Size(5000, 1000, 1)
    assert sizing.Device("pfet", Size(75000, 1000, 15)).total_w_um == pytest.approx(150.0)


def test_settle_refuses_a_node_that_does_not_settle() -> None:
    assert sizing.settle(lambda v: 0.5 * v + 0.5, np.array([0.0]), "case")[0] == pytest.approx(1.0, abs=1e-5)
    with pytest.raises(SizingError, match="case did not settle within"):
        sizing.settle(lambda v: -v + 1, np.array([0.0]), "case")


@pytest.fixture(scope="module")
def sized_at_tt(tt_tables: Path) -> sizing.Result:
    return sizing.size(Tables(tt_tables, (corner("tt"),)), load(DEFAULT), "pfet_01v8")


def test_default_target_sizes_at_tt(sized_at_tt: sizing.Result) -> None:
    assert all(b.passed for b in sized_at_tt.budgets)
    assert [b.name for b in sized_at_tt.budgets] == list(NAMES)
    s = sized_at_tt.sizing
    f = sized_at_tt.figures
    middle = f.at("tt", sizing.MIDDLE_CODE)
    # Leq = (R2 + Rw)(C2 + Cz) / (gm beta) gives the target back
    leq = (s.r2_ohm + f.rw[middle]) * (s.c2_f + s.cz_f) / (sized_at_tt.gm_middle_tt * f.beta[middle])
    assert leq == pytest.approx(200e-6, rel=1e-9)
    assert 1e-12 < s.c2_f < 6e-12
    assert s.r2_ohm <= 1e4 and s.r2_ohm / 1e4 in [pytest.approx(step) for step in sizing.R2_STEPS]


def test_follower_figures_against_hand_calculation(sized_at_tt: sizing.Result, tt_tables: Path) -> None:
    """Rw, beta and Z of the flipped voltage follower from its own devices' points."""
    s = sized_at_tt.sizing
    f = sized_at_tt.figures
    middle = f.at("tt", sizing.MIDDLE_CODE)
    tables = Tables(tt_tables, (corner("tt"),))
    point = s.follower().point(tables.get("nfet"), tables.get("pfet"), np.array([sized_at_tt.ref]), np.array([s.buffer_a]), np.array([0]))
    gm1 = point.follower.gm_id[0] * s.buffer_a
    eta = point.follower.gmbs_gm[0]
    # beta is near 1/(1 + eta), the body effect of a follower whose current is held
    assert f.beta[middle] == pytest.approx(1 / (1 + eta), rel=0.02)
    # Rw is 1/gm' over the loop gain, far under 1/gm' of a plain follower
    assert f.rw[middle] < 0.1 / (gm1 * (1 + eta))
    assert sized_at_tt.levels.z[0] == pytest.approx(sized_at_tt.ref + point.follower.vgs[0], abs=1e-6)


def test_ref_comes_down_to_leave_z_room(tt_tables: Path) -> None:
    """With three times the port amplitude, the tail's limit would lift Z out of the output stage's range.
    The search at tt stops at R2 4.7 kohm with a 4 um n cascode (a run of sizing.size, 2026-12-25), so
    that point alone is placed here."""
    tables, target = Tables(tt_tables, (corner("tt"),)), load(CASES / "target_large_port.toml")
    shape = sizing.Shape(1.0, 4.0, 1.0, 1.0)
    result = sizing.place(tables, sizing.sizing_at(tables, target, "pfet_01v8", sizing.tail_current(target), shape, 4700), target, shape)
    assert sizing.designed(result)
    placed = result.placed
    assert placed.lowered and placed.ref < placed.high
    assert result.levels.ref == placed.ref
    assert "to leave Z room above" in placed.describe()


def test_rz_c2_does_not_follow_c2(tt_tables: Path, sized_at_tt: sizing.Result) -> None:
    """Twice the currents give about twice C2 and no more Rz C2 (DR10); with whole fingers the
    narrow devices run at a lower gm/ID, so Rz C2 even falls."""
    tables = Tables(tt_tables, (corner("tt"),))
    scaled = sizing.same_lengths(tables, sized_at_tt, load(DEFAULT), 2.0)
    assert scaled.sizing.c2_f == pytest.approx(2 * sized_at_tt.sizing.c2_f, rel=0.2)
    first, second = (r.budget("Rz C2").value for r in (sized_at_tt, scaled))
    assert second < 1.1 * first


OTHER = "inductor_400uh"
VIEWS = ["spice/fbvdba.spice", "gds/transconductor.gds", "lef/transconductor.lef"]


def stocked(build: Path, own: str | None, stamp: str | None) -> tuple[list[Path], list[Path], list[Path]]:
    """A build folder holding the target's own design (none for a target without a readable name), the
    default target's and another target's designs, notes files and views stamped with `stamp` (none: no
    stamp; "": a garbled one)."""
    others = [name for name in (OTHER, "grounded_inductor") if name != own]
    kept = [build / "design" / f"{name}.{ending}" for name in others for ending in ("json", "txt")]
    kept += [build / "notes.txt", build / "spice" / "notes.txt", build / "gds" / "notes"]
    own_files = [build / "design" / f"{own}.json", build / "design" / f"{own}.txt"] if own else []
    views = [build / v for v in VIEWS]
    for path in kept + own_files + views:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("stale\n")
    if stamp is not None:
        text = json.dumps({"design": stamp, "files": VIEWS}) if stamp else '{"design": '
        (build / "views.json").write_text(text)
    return kept, own_files, views


def refuse(case: str, extra: list[str], tables: Path, build: Path, monkeypatch: pytest.MonkeyPatch) -> int:
    # two R2 steps and two shapes run the same search and its refusal in a tenth of the time
    monkeypatch.setattr(sizing, "R2_STEPS", sizing.R2_STEPS[:2])
    monkeypatch.setattr(sizing, "SHAPES", sizing.SHAPES[:2])
    return cli.main(["size", str(CASES / case), "--tables", str(tables), "--corners", "tt", "--build", str(build), *extra])


@pytest.mark.parametrize(
    "case, extra, message, own",
    [
        ("target_infeasible.toml", [], "infeasible target: no R2 from 50 down to 41 kOhm and no shape holds every budget", "grounded_inductor"),
        ("target_nokit.toml", [], "unknown kit 'nokit'", "grounded_inductor"),
        ("target_garbled.toml", [], "not TOML", None),
        ("target_no_band.toml", [], "inductor.band_mhz: missing", "grounded_inductor"),
        ("target_fast_wake.toml", [], "wake.time_us: 0.001 us is outside 0.1 to 100 us", "inductor_100uh"),
        ("no_such_target.toml", [], "cannot read target", None),
        ("target_path_name.toml", [], "name: 'variants/fast' is not a plain file name", None),
        ("../../targets/grounded_inductor.toml", ["--input", "nokit"], "unknown input device 'nokit'", "grounded_inductor"),
        ("../../targets/grounded_inductor.toml", ["--input", "pfet_01v8_lvt"], "no W buffer for an input pair of pfet_01v8_lvt yet", "grounded_inductor"),
    ],
)
def test_refused_target_removes_only_its_own_outputs(
    case: str, extra: list[str], message: str, own: str | None, tt_tables: Path, tmp_path: Path, capsys: pytest.CaptureFixture[str],
    monkeypatch: pytest.MonkeyPatch,
) -> None:
    kept, own_files, views = stocked(tmp_path, own, own or OTHER)
    assert refuse(case, extra, tt_tables, tmp_path, monkeypatch) == 2
    assert message in capsys.readouterr().err
    assert not any(path.exists() for path in own_files), "a refused target left its own design"
    assert all(path.exists() != bool(own) for path in views), "a refused target left a view of its design, or removed another's"
    assert (tmp_path / "views.json").exists() != bool(own)
    assert all(path.exists() for path in kept), "a refused target removed a file it did not write"


def test_a_stamp_naming_a_file_outside_the_view_folders_is_garbled(tmp_path: Path) -> None:
    (tmp_path / "spice").mkdir()
    notes = [tmp_path / "notes.txt", tmp_path / "spice" / "notes.txt"]
    for path in notes:
        path.write_text("stale\n")
    for files in (["spice/../notes.txt"], ["spice/../../notes.txt"], ["../notes.txt"], ["notes.txt"], ["/tmp/notes.txt"], ["spice"], ["spice/notes.txt"], [1]):
        (tmp_path / "views.json").write_text(json.dumps({"design": "grounded_inductor", "files": files}))
        assert written_from(tmp_path) is None
        clear_views_of(tmp_path, "grounded_inductor")
        assert all(path.exists() for path in notes)
    (tmp_path / "views.json").write_text(json.dumps({"design": "grounded_inductor", "files": VIEWS}))
    assert written_from(tmp_path) == ("grounded_inductor", [tmp_path / v for v in VIEWS])


@pytest.mark.parametrize("stamp, views_stay", [(OTHER, True), (None, False), ("", False)])
def test_views_of_another_design_stay_and_views_of_unknown_origin_go(
    stamp: str | None, views_stay: bool, tt_tables: Path, tmp_path: Path, monkeypatch: pytest.MonkeyPatch
) -> None:
    kept, own_files, views = stocked(tmp_path, "inductor_100uh", stamp)
    assert refuse("target_fast_wake.toml", [], tt_tables, tmp_path, monkeypatch) == 2
    assert not any(path.exists() for path in own_files)
    assert all(path.exists() for path in kept)
    assert all(path.exists() == views_stay for path in views)


def test_views_are_stamped_with_their_design(design: Design, kit: Kit, tmp_path: Path) -> None:
    written = write_views(design, kit, tmp_path)
    stamp = json.loads((tmp_path / "views.json").read_text())
    assert stamp["design"] == design.name
    assert sorted(tmp_path / f for f in stamp["files"]) == sorted(written)


def test_missing_tables_fail(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    assert cli.main(["size", str(DEFAULT), "--tables", str(tmp_path / "none"), "--build", str(tmp_path)]) == 2
    assert "no table for corner tt" in capsys.readouterr().err


def test_design_file_round_trips_to_the_sizing(sized_at_tt: sizing.Result) -> None:
    from dataclasses import replace as altered

    from gyrator.design import DesignError
    from gyrator.sizing.sized import design_of, levels_of, sizing_of

    from gyrator.design import from_dict
    from gyrator.design import load as load_design

    drawn = load_design(CASES / "design_default.json")
    design = design_of(sized_at_tt, load(DEFAULT), "case", drawn.reference, drawn.mirrors, drawn.passives, 2.641)
    assert from_dict(json.loads(design.to_json()), "case") == design
    assert design.leq_sigma_pct == 2.64
    again = sizing_of(design)
    for role, device in sized_at_tt.sizing.devices.items():
        assert again.devices[role] == device
    assert again.c2_f == pytest.approx(sized_at_tt.sizing.c2_f) and again.cz_f == pytest.approx(sized_at_tt.sizing.cz_f)
    levels = levels_of(design, ["tt"])
    assert levels.ref == sized_at_tt.ref
    assert levels.vcp[0] == pytest.approx(float(sized_at_tt.levels.vcp[0]), abs=1e-4)
    with pytest.raises(DesignError, match="no bias levels for corner 'sf_cold'"):
        levels_of(design, ["tt", "sf_cold"])
    other = altered(design.bias[0], corner="sf_cold", ref_v=design.bias[0].ref_v + 0.01)
    with pytest.raises(DesignError, match="REF must be one value"):
        levels_of(altered(design, bias=(design.bias[0], other)), ["tt", "sf_cold"])
    odd = altered(design, transconductor=altered(design.transconductor, pair_device="nokit"))
    with pytest.raises(DesignError, match="unknown pair device 'nokit'"):
        sizing_of(odd)


def result_with(rz_c2_us: float, delay_ns: float) -> sizing.Result:
    """A result that carries only its budgets, which is all that designed() reads."""
    made = [
        Budget("Rz C2", "us", 100, rz_c2_us, "tt", 3),
        Budget("excess delay", "ns", 2.0, delay_ns, "tt", 3, most=True),
    ]
    return sizing.Result(None, None, None, None, made, 0.0, sizing.SHAPES[0])  # type: ignore[arg-type]


def test_design_factors_just_inside_and_past() -> None:
    assert sizing.designed(result_with(150.01, 1.199))
    assert not sizing.designed(result_with(149.99, 1.199))
    assert not sizing.designed(result_with(150.01, 1.201))


def test_follower_cannot_source_past_its_current(sized_at_tt: sizing.Result, tt_tables: Path) -> None:
    s = sized_at_tt.sizing
    tables = Tables(tt_tables, (corner("tt"),))
    grid = Grid(["tt"])
    swing = np.full(len(grid.page), 0.05)
    below = sizing.buffer_range(s, tables, sized_at_tt.levels, grid, swing, np.full(len(grid.page), 0.99 * s.buffer_a))
    past = sizing.buffer_range(s, tables, sized_at_tt.levels, grid, swing, np.full(len(grid.page), 1.01 * s.buffer_a))
    assert np.all(np.isfinite(below)) and np.all(np.isneginf(past))


def test_thd_point_is_reported_at_the_middle_code(sized_at_tt: sizing.Result) -> None:
    from gyrator.sizing.sized import thd_point

    text = thd_point(sized_at_tt, load(DEFAULT))
    # 100 mV over w Leq at 1 MHz and 200 uH, times R2
    swing = 0.1 / (2 * math.pi * 1e6 * 200e-6) * sized_at_tt.sizing.r2_ohm
    assert f"W swings {swing:.3f} V peak" in text
    assert "the buffer cannot source the peak current (79.6 uA" in text
