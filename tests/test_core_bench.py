from __future__ import annotations

from pathlib import Path

import pytest

from gyrator.design import Design
from gyrator.gmid.lookup import Table
from gyrator.kit import Kit
from gyrator.netlist import um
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
def middle_code(built: Path, kit: Kit, design: Design, tmp_path_factory: pytest.TempPathFactory) -> dict[str, float]:
    core = design.transconductor
    values = {
        "models": str(kit.models),
        "core": str(built / "spice" / "transconductor.spice"),
        "ref": f"{design.at('tt').ref_v:g}",
        "tail_w": um(2 * core.tail.w_nm),
        "tail_l": um(core.tail.l_nm),
        "tail_nf": str(2 * core.tail.nf),
        "tail": f"{design.tail_a:g}",
        "pair_w": um(2 * core.pair.w_nm),
        "pair_l": um(core.pair.l_nm),
        "half": f"{design.tail_a / 2:g}",
    }
    deck = (CASES / "core_middle_code.cir").read_text()
    for key, value in values.items():
        deck = deck.replace("{" + key + "}", value)
    return parse(run(kit, tmp_path_factory.mktemp("core"), deck, "core.cir").stdout)


def test_core_signs(middle_code: dict[str, float]) -> None:
    """INP above INN: less current sunk at ZP and more at ZN (currents are taken out of each pin)."""
    assert middle_code["dzp"] > 0
    assert middle_code["dzn"] < 0


def test_core_gm_against_one_device(middle_code: dict[str, float], design: Design, tt_tables: Path) -> None:
    """Two slices of the core against twice the gm of one pair device at its share of the tail."""
    hand = 2 * middle_code["gm_one"]
    assert middle_code["gm_core"] == pytest.approx(hand, rel=0.15)
    # and against the table's gm/ID of the drawn pair device at half a tail current, two slices
    pair = design.transconductor.pair
    point = Table(tt_tables / "tt.npz", "pfet").by_current(pair.l_nm / 1000, design.tail_a / 2 / (2 * pair.w_nm / 1000), 0.6, 0.4)
    assert middle_code["gm_core"] == pytest.approx(2 * float(point.gm_id[0]) * design.tail_a / 2, rel=0.15)


def test_core_output_sinks_its_side(middle_code: dict[str, float], design: Design) -> None:
    """ZP sinks the A sides of two slices, one tail current."""
    assert middle_code["izp"] == pytest.approx(-design.tail_a, rel=0.15)


def test_parse_fails_on_missing_figure() -> None:
    with pytest.raises(ValueError, match="no izp"):
        parse("gm_one 1e-5\ngm_core 2e-5\ndzp 1e-5\ndzn -1e-5\n")


def test_parse_fails_on_garbled_figure() -> None:
    with pytest.raises(ValueError):
        parse("gm_one 1e-5\ngm_core abc\ndzp 1e-5\ndzn -1e-5\nizp -6e-6\n")
