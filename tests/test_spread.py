from __future__ import annotations

from pathlib import Path

import pytest

from gyrator import cli
from gyrator.characterise import spread
from gyrator.characterise.spread import SpreadError

CASES = Path(__file__).parent / "cases"
HEADER = "row,where,value,unit,netlist\n"


def values(count: int = 40, netlist: str = "schematic") -> str:
    lines = ["leq_mid,tt,204.1,uH,schematic"]
    lines += [f"mc_leq_mid,tt sample {k},{200.0 + (-1) ** k * 6},uH,{netlist}" for k in range(1, count + 1)]
    return HEADER + "\n".join(lines) + "\n"


def test_samples_by_netlist() -> None:
    found = spread.samples(values(), "v.csv")
    assert list(found) == ["schematic"] and len(found["schematic"]) == 40
    # a run with another seed numbers its samples from seed times 10000
    assert len(spread.samples(values().replace("tt sample ", "tt sample 1000"), "v.csv")["schematic"]) == 40


@pytest.mark.parametrize(
    "text",
    [
        values(39),
        values() + "mc_leq_mid,tt sample 3,201,uH,schematic\n",
        values().replace("tt sample 7,", "tt 7,"),
        values().replace("tt sample 7,194.0", "tt sample 7,nan"),
        values().replace("tt sample 7,194.0", "tt sample 7,-194"),
        "row,value\nmc_leq_mid,200\n",
        values().replace("tt sample", "ss_hot sample"),
        values().replace(",uH,schematic", ",mH,schematic"),
        "",
        HEADER + "leq_mid,tt,204.1,uH,schematic\n",
    ],
)
def test_a_short_repeated_or_garbled_set_fails(text: str) -> None:
    with pytest.raises(SpreadError):
        spread.samples(text, "v.csv")


# the samples alternate 194 and 206 uH: a sigma of 3.04% about 200 uH
SIGMA_PCT = 100 * 6 * (40 / 39) ** 0.5 / 200


@pytest.mark.parametrize("ratio, passes", [(1.349, True), (1.351, False), (0.651, True), (0.649, False)])
def test_prediction_just_inside_and_past_the_bound_both_ways(ratio: float, passes: bool) -> None:
    (found,) = spread.spreads(spread.samples(values(), "v.csv"), SIGMA_PCT * ratio)
    assert found.mean_uh == pytest.approx(200.0)
    assert found.sigma_pct == pytest.approx(SIGMA_PCT, rel=1e-9)
    assert found.passed is passes


def test_no_spread_fails() -> None:
    flat = HEADER + "".join(f"mc_leq_mid,tt sample {k},200,uH,schematic\n" for k in range(1, 41))
    with pytest.raises(SpreadError, match="do not spread"):
        spread.spreads(spread.samples(flat, "v.csv"), 3.0)


def test_the_command_fails_without_its_values(tmp_path: Path) -> None:
    assert cli.main(["spread", str(CASES / "design_default.json"), str(tmp_path / "values.csv")]) == 2
    (tmp_path / "values.csv").write_text(values())
    assert cli.main(["spread", str(CASES / "design_default.json"), str(tmp_path / "values.csv")]) == 0
