from __future__ import annotations

from pathlib import Path

import pytest

from gyrator.kit import Kit
from gyrator.spice import run

CASES = Path(__file__).parent / "cases"
FIGURES = ("gm_one", "gm_core", "dzp", "dzn", "izp")


def parse(text: str) -> dict[str, float]:
    found: dict[str, float] = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in FIGURES:
            found[words[0]] = float(words[1])
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"ngspice printed no {', '.join(missing)}")
    return found


@pytest.fixture(scope="module")
def middle_code(built: Path, kit: Kit, tmp_path_factory: pytest.TempPathFactory) -> dict[str, float]:
    deck = (CASES / "core_middle_code.cir").read_text()
    deck = deck.replace("{models}", str(kit.models)).replace("{core}", str(built / "spice" / "transconductor.spice"))
    return parse(run(kit, tmp_path_factory.mktemp("core"), deck, "core.cir").stdout)


def test_core_signs(middle_code: dict[str, float]) -> None:
    """INP above INN: less current sunk at ZP and more at ZN (currents are taken out of each pin)."""
    assert middle_code["dzp"] > 0
    assert middle_code["dzn"] < 0


def test_core_gm_against_one_device(middle_code: dict[str, float]) -> None:
    """Two slices of the core against twice the gm of one pair device at its share of the tail."""
    hand = 2 * middle_code["gm_one"]
    assert middle_code["gm_core"] == pytest.approx(hand, rel=0.15)
    assert middle_code["gm_core"] == pytest.approx(100e-6, rel=0.15)


def test_core_output_sinks_its_side(middle_code: dict[str, float]) -> None:
    assert middle_code["izp"] == pytest.approx(-6.667e-6, rel=0.15)


def test_parse_fails_on_missing_figure() -> None:
    with pytest.raises(ValueError, match="no izp"):
        parse("gm_one 1e-5\ngm_core 2e-5\ndzp 1e-5\ndzn -1e-5\n")


def test_parse_fails_on_garbled_figure() -> None:
    with pytest.raises(ValueError):
        parse("gm_one 1e-5\ngm_core abc\ndzp 1e-5\ndzn -1e-5\nizp -6e-6\n")
