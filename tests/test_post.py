from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from gyrator import cli
from gyrator.post import PostError, ac_figures, dc_figures

# as ngspice sweeps dec 20 from 10 kHz to 20 MHz, the end point added
FREQ = np.append(1e4 * 10 ** (np.arange(0, 66) / 20), 20e6)
LEQ = (400e-6, 200e-6, 133e-6, 100e-6)


def port(folder: Path, code: int, leq_h: float, edge_hz: float) -> None:
    """A lossy inductor whose Leq rises 10% by edge_hz, from a shunt C at IN: Leq/(1 - w^2 L C)."""
    shunt = (1 - 1 / 1.1) / ((2 * math.pi * edge_hz) ** 2 * leq_h)
    omega = 2 * math.pi * FREQ
    voltage = 1 / (1 / 5e3 + 1 / (0.4 + 1j * omega * leq_h) + 1j * omega * shunt)
    rows = np.column_stack([FREQ, voltage.real, voltage.imag])
    (folder / f"ac_c{code}.txt").write_text("".join(f" {f:.10e} {re:.10e} {im:.10e}\n" for f, re, im in rows))


def ac_run(folder: Path, edges: tuple[float, ...], leq: tuple[float, ...] = LEQ) -> dict[str, float]:
    for code, (value, edge) in enumerate(zip(leq, edges)):
        port(folder, code, value, edge)
    return ac_figures(folder)


@pytest.mark.parametrize("narrow", [0, 3])
def test_band_is_the_least_over_codes_just_past_and_inside(tmp_path: Path, narrow: int) -> None:
    edges = tuple(1.9e6 if code == narrow else 2.1e6 for code in range(4))
    # the series loss moves each edge by a few per cent from where the shunt alone puts it
    assert 1.85 < ac_run(tmp_path, edges)["leq_band_mhz"] < 2.0
    assert 2.0 < ac_run(tmp_path, (2.1e6,) * 4)["leq_band_mhz"] < 2.15


def test_leq_against_the_model(tmp_path: Path) -> None:
    found = ac_run(tmp_path, (20e6,) * 4)
    assert found["leq_mid_uh"] == pytest.approx(200, rel=0.01)
    assert found["req_kohm"] == pytest.approx(5, rel=0.01)
    assert [found[f"leq_c{code}_uh"] for code in range(4)] == pytest.approx([1e6 * value for value in LEQ], rel=0.01)


@pytest.mark.parametrize("leq", [LEQ, tuple(reversed(LEQ))])
def test_ratio_is_largest_over_least_in_either_order(tmp_path: Path, leq: tuple[float, ...]) -> None:
    assert ac_run(tmp_path, (20e6,) * 4, leq)["leq_ratio"] == pytest.approx(4.0, rel=0.01)


def test_ac_output_missing_or_garbled_fails(tmp_path: Path) -> None:
    ac_run(tmp_path, (20e6,) * 4)
    (tmp_path / "ac_c2.txt").unlink()
    with pytest.raises(PostError, match="code 2: .*missing"):
        ac_figures(tmp_path)
    port(tmp_path, 2, LEQ[2], 20e6)
    text = (tmp_path / "ac_c3.txt").read_text().splitlines()
    (tmp_path / "ac_c3.txt").write_text("\n".join(text[:5] + [" 1.0e+05 nan 2.0"] + text[6:]) + "\n")
    with pytest.raises(PostError, match="code 3"):
        ac_figures(tmp_path)


def test_a_port_that_is_no_inductor_voids_the_run(tmp_path: Path) -> None:
    ac_run(tmp_path, (20e6,) * 4)
    rows = np.column_stack([FREQ, np.full(len(FREQ), 1e3), np.zeros(len(FREQ))])
    (tmp_path / "ac_c1.txt").write_text("".join(f" {a:.6e} {b:.6e} {c:.6e}\n" for a, b, c in rows))
    with pytest.raises(PostError, match="code 1"):
        ac_figures(tmp_path)


def dc_run(folder: Path, on: tuple[float, ...], off: tuple[float, ...]) -> dict[str, float]:
    for state, values in (("on", on), ("off", off)):
        for code, idd in enumerate(values):
            (folder / f"dc_{state}_c{code}.txt").write_text(
                " v(vdd)          idd             v(in)           v(xdut.z)       v(xdut.w)\n"
                f" 1.8e+00 {idd:.6e} 2.65e-01 9.8e-01 2.66e-01\n"
            )
    return dc_figures(folder)


@pytest.mark.parametrize("order", [1, -1])
def test_supply_currents_are_the_largest_over_codes_in_either_order(tmp_path: Path, order: int) -> None:
    on = (40e-6, 60e-6, 149e-6, 151e-6)[::order]
    off = (1e-9, 199e-9, 201e-9, 2e-9)[::order]
    found = dc_run(tmp_path, on, off)
    assert found["idd_ua"] == pytest.approx(151)
    assert found["ioff_na"] == pytest.approx(201)
    assert (found["in_v"], found["z_v"], found["w_v"]) == pytest.approx((0.265, 0.98, 0.266))


def test_dc_output_missing_or_garbled_fails(tmp_path: Path) -> None:
    dc_run(tmp_path, (1e-5,) * 4, (1e-10,) * 4)
    path = tmp_path / "dc_off_c3.txt"
    path.write_text(path.read_text().replace("2.65e-01", "0.26x"))
    with pytest.raises(PostError, match="EN off, code 3: .*not a number"):
        dc_figures(tmp_path)
    path.unlink()
    with pytest.raises(PostError, match="EN off, code 3: .*missing"):
        dc_figures(tmp_path)


def test_post_command_prints_name_value_lines_or_fails(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    dc_run(tmp_path, (1e-5,) * 4, (1e-10,) * 4)
    assert cli.main(["post", "dc", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "idd_ua = 10" and lines[1] == "ioff_na = 0.1"
    assert cli.main(["post", "ac", str(tmp_path)]) == 2
    assert "ac, code 0" in capsys.readouterr().err
    assert cli.main(["post", "dc", str(tmp_path / "none")]) == 2


def test_a_sweep_short_of_its_end_voids_the_run(tmp_path: Path) -> None:
    ac_run(tmp_path, (20e6,) * 4)
    path = tmp_path / "ac_c0.txt"
    kept = [line for line in path.read_text().splitlines() if float(line.split()[0]) <= 1.5e6]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(PostError, match="code 0: the sweep ends at"):
        ac_figures(tmp_path)


def test_post_without_a_folder_fails(monkeypatch: pytest.MonkeyPatch, tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    dc_run(tmp_path, (1e-5,) * 4, (1e-10,) * 4)
    assert cli.main(["post", "dc"]) == 2
    assert "give one or set SIGNOFF_DIR" in capsys.readouterr().err
