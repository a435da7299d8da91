from __future__ import annotations

from pathlib import Path

import pytest

from gyrator.kit import Kit
from gyrator.spice import run

DECK = Path(__file__).parent.parent / "study" / "review" / "follower_swing.cir"
FIGURES = ("swing1", "swing2", "wmin1", "wmin2", "ipk1_ua", "ipk2_ua", "leq1_uh", "leq3_uh")


@pytest.fixture(scope="module")
def figures(kit: Kit, tmp_path_factory: pytest.TempPathFactory) -> dict[str, float]:
    done = run(kit, tmp_path_factory.mktemp("review"), DECK.read_text(), DECK.name)
    found = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in FIGURES and words[1] == "=":
            found[words[0]] = float(words[2])
    assert sorted(found) == sorted(FIGURES), done.stdout
    return found


def test_in_on_the_non_inverting_input_gives_the_inductor(figures: dict[str, float]) -> None:
    assert figures["leq1_uh"] == pytest.approx(200, rel=0.01)
    assert figures["leq3_uh"] == pytest.approx(-200, rel=0.01)


def test_swing_against_hand_calculation(figures: dict[str, float]) -> None:
    # W/V = R2/(w Leq) for the ideal loop: 10k/(2 pi 1 MHz 200 uH) = 7.96
    assert figures["swing1"] == pytest.approx(0.1 * 1e4 / (2e6 * 3.14159265 * 200e-6), rel=0.01)
    assert figures["ipk1_ua"] == pytest.approx(80.2, rel=0.01)


@pytest.mark.xfail(strict=True, reason="miss:review_follower_swing")
def test_follower_stays_above_vss_at_100_mv(figures: dict[str, float]) -> None:
    assert figures["wmin1"] >= 0
    assert figures["wmin2"] >= 0
