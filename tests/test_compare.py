from __future__ import annotations

from pathlib import Path

import pytest

from gyrator.characterise import compare
from gyrator.characterise.compare import Compared, CompareError
from gyrator.design import Design
from gyrator.kit import Kit
from gyrator.sizing.target import load

TARGET = Path(__file__).parent.parent / "targets" / "grounded_inductor.toml"


def good_output() -> str:
    lines = ["direct gm 9e-05", "direct rz 4e+08", "direct cz 5e-14", "direct delay 3e-09"]
    lines += [f"direct {role}_{p} 1e-06" for role in compare.PLACES for p in compare.PARAMETERS]
    return "\n".join(lines) + "\n"


def test_direct_output_missing_or_garbled_fails() -> None:
    found = compare.parse_direct(good_output())
    assert found["gm"] == pytest.approx(9e-5)
    with pytest.raises(CompareError, match="printed no rz"):
        compare.parse_direct(good_output().replace("direct rz 4e+08\n", ""))
    with pytest.raises(CompareError, match="not a number"):
        compare.parse_direct(good_output().replace("direct gm 9e-05", "direct gm 9e-05x"))
    with pytest.raises(CompareError, match="garbled line"):
        compare.parse_direct(good_output().replace("direct gm 9e-05", "direct gm = 9e-05"))


def test_direct_margin_against_hand_calculation() -> None:
    found = compare.parse_direct(good_output().replace("direct tail_vds 1e-06", "direct tail_vds 0.3"))
    found["tail_gm"], found["tail_id"] = 60e-6, 5e-6
    # 0.3 V less 2/(gm/ID) = 2/12
    assert compare.direct_figures(found)["margin:tail"] == pytest.approx(0.3 - 2 / 12)


@pytest.mark.parametrize(
    "figure, direct, inside, outside",
    [
        ("gm", 100e-6, 109.9e-6, 110.1e-6),
        ("gm", 100e-6, 90.1e-6, 89.9e-6),
        ("rz", 100e6, 129.9e6, 130.1e6),
        ("gain", 1e4, 0.701e4, 0.699e4),
        ("cz", 50e-15, 30.1e-15, 29.9e-15),
        ("delay", 3e-9, 1.801e-9, 1.799e-9),
        ("delay", 3e-9, 4.199e-9, 4.201e-9),
        ("margin:tail", 0.1, 0.1299, 0.1301),
        ("margin:pair", 0.5, 0.4501, 0.4499),
    ],
)
def test_limits_just_inside_and_past(figure: str, direct: float, inside: float, outside: float) -> None:
    assert Compared("tt", 1, figure, inside, direct).passed
    assert not Compared("tt", 1, figure, outside, direct).passed


def test_swapped_sign_and_factor_of_two_fail() -> None:
    assert not Compared("tt", 1, "gm", 100e-6, -100e-6).passed
    assert not Compared("tt", 1, "rz", 2e8, 1e8).passed
    assert not Compared("tt", 1, "delay", 2e-9, -2e-9).passed
    assert not Compared("tt", 1, "delay", 1e-9, 2e-9).passed
    assert not Compared("tt", 1, "margin:out_z", 0.2, 0.1).passed


def test_worst_in_both_orders() -> None:
    small, large = Compared("tt", 1, "rz", 1.05e8, 1e8), Compared("sf_cold", 3, "rz", 0.8e8, 1e8)
    assert compare.worst([small, large], "rz") is large
    assert compare.worst([large, small], "rz") is large
    near, far = Compared("tt", 1, "margin:tail", 0.11, 0.1), Compared("tt", 3, "margin:pair", 0.4, 0.42)
    assert compare.worst([near, far], "margin") is far
    assert compare.worst([far, near], "margin") is far
    with pytest.raises(CompareError, match="no comparison of gm"):
        compare.worst([small], "gm")


@pytest.fixture(scope="module")
def at_tt(kit: Kit, design: Design, tt_tables: Path, tmp_path_factory: pytest.TempPathFactory) -> list[Compared]:
    return compare.compare(kit, design, load(TARGET), tt_tables, tmp_path_factory.mktemp("compare"), ("tt",))


def test_tool_against_a_direct_operating_point_at_tt(at_tt: list[Compared]) -> None:
    compared = at_tt
    assert len(compared) == 2 * (5 + len(compare.PLACES))
    failed = [f"{c.figure} code {c.code}: {c.tool:.4g} against {c.direct:.4g}" for c in compared if not c.passed and c.figure not in compare.MISSES]
    assert not failed


@pytest.mark.xfail(strict=True, reason="miss:sizing_cz")
def test_cz_within_its_bound(at_tt: list[Compared]) -> None:
    assert all(c.passed for c in at_tt if c.figure == "cz")


@pytest.mark.xfail(strict=True, reason="miss:sizing_cz")
def test_cz_within_a_tenth(at_tt: list[Compared]) -> None:
    for c in at_tt:
        if c.figure == "cz":
            assert abs(c.error) <= 0.10


@pytest.mark.xfail(strict=True, reason="miss:sizing_delay")
def test_delay_within_a_tenth(at_tt: list[Compared]) -> None:
    for c in at_tt:
        if c.figure == "delay":
            assert abs(c.error) <= 0.10
