from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from gyrator.characterise import fbvdba as characterise
from gyrator.characterise.fbvdba import CharacteriseError, Check
from gyrator.design import CODES, Design
from gyrator.kit import Kit
from gyrator.sizing import passives
from gyrator.sizing.passives import PassiveError


def test_echoed_lines_missing_or_garbled_fail() -> None:
    assert characterise.echoed("c1 gm 1e-4\nother line\n", "c1", "case") == {"gm": pytest.approx(1e-4)}
    with pytest.raises(CharacteriseError, match="garbled line"):
        characterise.echoed("c1 gm = 1e-4\n", "c1", "case")
    with pytest.raises(CharacteriseError, match="not a number"):
        characterise.echoed("c1 gm 1e-4x\n", "c1", "case")
    with pytest.raises(CharacteriseError, match="not finite"):
        characterise.echoed("c1 gm nan\n", "c1", "case")


def test_passives_against_hand_calculation() -> None:
    omega = 2 * math.pi * 1e6
    # 7.16 kohm at 1 um and 14.54 kohm at 2 um; 2 fF/um2 and 0.2 fF per um of side
    found = {
        "r1": -1 / 7160, "r2": -1 / 14540,
        "c1": omega * (400 * 2e-15 + 20 * 0.2e-15), "c2": omega * (1600 * 2e-15 + 40 * 0.2e-15),
    }
    parts = passives.solve_passives(found, 5600, 3e-12)
    assert parts.r2_l_um == pytest.approx(1 + (5600 - 7160) / 7380, abs=1e-3)
    side = parts.c2_side_um
    assert 2e-15 * side**2 + 0.2e-15 * side == pytest.approx(3e-12, rel=1e-3)
    with pytest.raises(PassiveError, match="does not grow with length"):
        passives.solve_passives(dict(found, r2=found["r1"]), 5600, 3e-12)


@pytest.mark.parametrize(
    "figure, bench, inside, outside",
    [
        ("gm", 100e-6, 109.9e-6, 110.1e-6),
        ("rz", 100e6, 70.1e6, 69.9e6),
        ("rw", 40.0, 57.9, 58.1),
        ("beta", 0.83, 0.83 * 1.0299, 0.83 * 1.0301),
        ("delay", 3e-9, 1.801e-9, 1.799e-9),
        ("leq", 200e-6, 219.9e-6, 220.1e-6),
        ("leq_hand", 200e-6, 180.1e-6, 179.9e-6),
    ],
)
def test_bounds_just_inside_and_past(figure: str, bench: float, inside: float, outside: float) -> None:
    assert Check("tt", 1, figure, inside, bench).passed
    assert not Check("tt", 1, figure, outside, bench).passed


def test_swapped_sign_and_factor_of_two_fail() -> None:
    assert not Check("tt", 1, "delay", 2e-9, -2e-9).passed
    assert not Check("tt", 1, "rw", 80.0, 40.0).passed
    assert not Check("tt", 1, "rw", 20.0, 40.0).passed
    assert not Check("tt", 1, "gm", 50e-6, 100e-6).passed


def test_worst_in_both_orders() -> None:
    near, far = Check("tt", 1, "rz", 1.05e8, 1e8), Check("sf_cold", 3, "rz", 0.8e8, 1e8)
    assert characterise.worst([near, far], "rz") is far
    assert characterise.worst([far, near], "rz") is far
    with pytest.raises(CharacteriseError, match="no check of gm"):
        characterise.worst([near], "gm")


def test_hand_leq(design: Design) -> None:
    row = characterise.Row("tt", 1, 100e-6, 2e8, 2e-9, 0.8, 1e-10, 50.0, 50e-15, 0.27, 1.0, 0.27, 45e-6, 0.0, 0.0)
    expected = (design.r2_ohm + 50.0) * (design.c2_f + 50e-15) / (100e-6 * 0.8)
    assert characterise.hand_leq(row, design) == pytest.approx(expected)


def test_delay_limit_just_inside_and_past() -> None:
    assert characterise.Limit("tt", 3, 2.999e-9, 3e-9).passed
    assert not characterise.Limit("tt", 3, 3.001e-9, 3e-9).passed
    assert not characterise.Limit("tt", 3, -1e-9, 3e-9).passed


def test_delay_nearest_its_limit_in_both_orders() -> None:
    near = characterise.Limit("tt_cold", 3, 2.1e-9, 2.6e-9)
    far = characterise.Limit("tt", 1, 3.4e-9, 6.2e-9)
    assert characterise.closest([near, far]) is near
    assert characterise.closest([far, near]) is near
    with pytest.raises(CharacteriseError, match="no delay"):
        characterise.closest([])


def test_passive_calibration_must_print_every_value() -> None:
    with pytest.raises(CharacteriseError, match="passive calibration printed no c2"):
        characterise.echoed("passive r1 1e-4\npassive r2 1e-4\npassive c1 1e-9\n", "passive", "passive calibration", ["r1", "r2", "c1", "c2"])


def write_corner(folder: Path, drop: str = "", rw: float = 1e-3) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for code in CODES:
        for name in characterise.FIGURES:
            if name != drop:
                lines.append(f"c{code} {name} {rw if name == 'rw' else 1e-3}")
        freq = np.logspace(4, np.log10(2e6), 30)
        y = 1 / 5600 + 1 / (2j * np.pi * freq * 200e-6)
        data = np.column_stack([freq, y.real, freq, y.imag])
        np.savetxt(folder / f"port_{code}.txt", data)
    time = np.linspace(0, 8e-6, 4001)
    for name in ("pair", "buffer", "block"):
        np.savetxt(folder / f"thd_{name}.txt", np.column_stack([time, np.sin(2 * np.pi * 1e6 * time) + 0.01 * np.sin(6 * np.pi * 1e6 * time)]))
    return "\n".join(lines) + "\n"


def test_read_corner_against_a_made_record(tmp_path: Path) -> None:
    text = write_corner(tmp_path, rw=56.0)
    found = characterise.read_corner(tmp_path, text, "tt", 5600)
    # beta read with 56 ohm of Rw beside 5.6 kohm of R2 is 1% low
    assert found.rows[1].beta == pytest.approx(1.01e-3)
    assert found.rows[1].leq == pytest.approx(200e-6, rel=1e-3)
    assert found.rows[1].req == pytest.approx(5600, rel=1e-3)
    assert found.thd["pair"] == pytest.approx(1.0, rel=0.02)


def test_read_corner_missing_or_garbled_fails(tmp_path: Path) -> None:
    with pytest.raises(CharacteriseError, match="printed no rw"):
        characterise.read_corner(tmp_path, write_corner(tmp_path, drop="rw"), "tt", 5600)
    text = write_corner(tmp_path)
    (tmp_path / "port_2.txt").write_text("1e4 garbled\n")
    with pytest.raises(Exception, match="port_2.txt"):
        characterise.read_corner(tmp_path, text, "tt", 5600)


def test_a_corner_run_at_some_codes_reads_those_alone(tmp_path: Path) -> None:
    text = write_corner(tmp_path)
    found = characterise.read_corner(tmp_path, "\n".join(line for line in text.splitlines() if line.startswith(("c0 ", "c3 "))), "sf_cold", 5600, (0, 3))
    assert [row.code for row in found.rows] == [0, 3] and found.thd == {}
    with pytest.raises(CharacteriseError, match="code 1 printed no"):
        characterise.read_corner(tmp_path, text.replace("c1 ", "c9 "), "tt", 5600, (1,))


@pytest.mark.parametrize("first, second", [("tt", "sf_hot"), ("sf_hot", "tt")])
def test_bindings_name_the_worst_point_of_each_figure_in_both_orders(first: str, second: str) -> None:
    error = {"tt": 1.02, "sf_hot": 1.05}
    compared = [Check(name, 3, figure, 1.0, 1.0 / error[name]) for name in (first, second) for figure in characterise.BOUNDS]
    delays = [characterise.Limit(name, 3, error[name] * 1e-9, 3e-9) for name in (first, second)]
    chosen = {b.check: b for b in characterise.bindings(compared, delays)}
    assert {b.corner for b in chosen.values()} == {"sf_hot"}
    assert chosen["gm against the tool"].figure == "+5.0% against 10%"
    assert chosen["delay against Leq/(6 R2)"].figure == "1.05 ns against 3.00 ns"


def test_deck_takes_thd_with_the_middle_code_alone(kit: Kit, design: Design) -> None:
    level = characterise.BenchLevels(0.265, 1.0, 1.0, 0.3, 1.0, 0.5, 0.83, 0.1, 1e-6)
    edge = characterise.deck(kit, design, "sf_cold", level, (0, 3))
    assert "\ntran " not in edge and edge.count("\nop\n") == 2
    assert characterise.deck(kit, design, "tt", level).count("\ntran ") == len(characterise.THD_PARTS)
