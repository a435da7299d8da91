from __future__ import annotations

from pathlib import Path

import pytest

from gyrator.cells import fbvdba
from gyrator.characterise.decks import opening
from gyrator.design import Design
from gyrator.kit import Kit
from gyrator.netlist import write_spice
from gyrator.spice import echoed, run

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



def hold_current(kit: Kit, design: Design, folder: Path, corner: str, z_v: float) -> float:
    """Current from REF into W, held at REF, with Z at z_v and the buffer's source off, as while EN is low."""
    lines = [
        *opening(kit, f"W buffer with W held at REF and Z at {z_v:g} V", corner),
        write_spice([fbvdba.w_buffer(kit, design)], "tests/test_review.py"),
        "Vdd vdd 0 1.8",
        f"Vz z 0 {z_v:g}",
        f"Vref w 0 {design.bias[0].ref_v:g}",
        f"Xbuffer z w vdd vdd 0 {fbvdba.BUFFER}",
        ".control",
        "op",
        "let iref = -i(vref)",
        'echo "hold iref $&iref"',
        ".endc",
        ".end",
    ]
    done = run(kit, folder / f"{corner}_{z_v:g}", "\n".join(lines) + "\n", "hold.cir")
    return echoed(done.stdout, "hold", "the W hold deck", ["iref"])["iref"]


def test_w_held_at_ref_needs_z_a_threshold_above_it(kit: Kit, design: Design, tmp_path: Path) -> None:
    # with Z at REF the buffer's source leaks X up and the shunt device takes its current from REF (W1)
    ref = design.bias[0].ref_v
    assert hold_current(kit, design, tmp_path, "tt", ref) > 10e-6
    assert abs(hold_current(kit, design, tmp_path, "tt", 1.8)) < 10e-9
    assert abs(hold_current(kit, design, tmp_path, "ff_hot", 1.8)) < 50e-9
