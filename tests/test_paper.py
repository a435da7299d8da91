from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from gyrator.kit import Kit
from gyrator.netlist import Element, NetlistError, write_spice
from gyrator.paper import equations
from gyrator.paper import runs as paper
from gyrator.paper.ideal import GENERATOR, fbvdba
from gyrator.paper.runs import PaperError
from gyrator.spice import SpiceError, read_wrdata

ROOT = Path(__file__).parent.parent


@pytest.fixture(scope="module")
def lowpass(kit: Kit, tmp_path_factory: pytest.TempPathFactory) -> dict[str, paper.LowpassPoint]:
    return {p.gm: p for p in paper.lowpass(kit, tmp_path_factory.mktemp("lowpass"))}


@pytest.fixture(scope="module")
def grounded(kit: Kit, tmp_path_factory: pytest.TempPathFactory) -> paper.Grounded:
    return paper.grounded(kit, tmp_path_factory.mktemp("grounded"))


def test_lowpass_example(lowpass: dict[str, paper.LowpassPoint]) -> None:
    point = lowpass["0.5m"]
    assert point.fp_hz == pytest.approx(1.58e6, rel=0.01)
    assert point.q == pytest.approx(1.0, rel=0.02)


def test_tuning_points_follow_the_equations(lowpass: dict[str, paper.LowpassPoint]) -> None:
    table = paper.comparison(list(lowpass.values()))
    print(table)
    for gm, point in lowpass.items():
        hand = equations.lowpass(float(gm.replace("m", "e-3")), paper.R1, paper.C1, paper.CLP)
        assert point.fp_hz == pytest.approx(hand.fp_hz, rel=0.01)
        assert point.q == pytest.approx(hand.q, rel=0.02)
    assert "| 0.3 | 1.233 | 1.233 | 1.30 | 0.775 | 0.775 | 0.82 |" in table


def test_grounded_example(grounded: paper.Grounded) -> None:
    assert grounded.phase_ac_deg == pytest.approx(38.5, abs=1)
    assert grounded.phase_tran_deg == pytest.approx(38.5, abs=1)


def test_leq_two_ways_on_the_ideal_grounded_inductor(grounded: paper.Grounded) -> None:
    assert grounded.leq_tran_h == pytest.approx(grounded.leq_fit_h, rel=0.01)
    assert grounded.leq_fit_h == pytest.approx(0.2e-3, rel=0.01)
    assert grounded.req_fit_ohm == pytest.approx(1e3, rel=0.01)


def test_floating_example(kit: Kit, tmp_path: Path) -> None:
    phase = paper.floating(kit, tmp_path)
    print(f"floating example: {phase:.2f} deg, paper {paper.PAPER_FLOATING_DEG:g} deg")
    assert phase == pytest.approx(equations.floating_series(0.5e-3, 1e3, 0.1e-9).phase_deg(1e6, parallel=False), abs=0.1)


def test_equations_against_hand_values() -> None:
    grounded = equations.grounded_parallel(0.5e-3, 1e3, 0.1e-9)
    assert (grounded.req_ohm, grounded.leq_h) == pytest.approx((1e3, 0.2e-3))
    assert grounded.phase_deg(1e6, parallel=True) == pytest.approx(38.51, abs=0.01)
    floating = equations.floating_series(0.5e-3, 1e3, 0.1e-9)
    assert (floating.req_ohm, floating.leq_h) == pytest.approx((2e3, 0.2e-3))
    assert floating.phase_deg(1e6, parallel=False) == pytest.approx(32.14, abs=0.01)
    assert equations.grounded_parallel(0.5e-3, 1e3, 0.1e-9, alpha_n=0.9, beta_n=0.8).leq_h == pytest.approx(0.2e-3 / 0.72)
    lowpass = equations.lowpass(0.3e-3, 1e3, 0.1e-9, 50e-12)
    assert (lowpass.fp_hz, lowpass.q) == pytest.approx((1.2328e6, 0.7746), rel=1e-3)


def test_parasitic_model_of_the_grounded_simulator() -> None:
    # 100 uS, 10 kohm, 2 pF and Rz = 50 Mohm: Rs = R2/(gm Rz) = 2 ohm
    model = equations.grounded_parasitic(100e-6, 10e3, 2e-12, rw_plus=0, rw_minus=0, rz_minus=50e6)
    assert model.rext_ohm == pytest.approx(2.0)
    assert model.leq_h == pytest.approx(200e-6)
    # with Rw- in series with R2 both Req and Leq grow by (R2 + Rw-)/R2
    worse = equations.grounded_parasitic(100e-6, 10e3, 2e-12, rw_plus=0, rw_minus=500, rz_minus=50e6)
    assert worse.leq_h / model.leq_h == pytest.approx(1.05)
    y = model.admittance(1e6)
    assert -1 / (2 * math.pi * 1e6 * y.imag) == pytest.approx(200e-6, rel=0.01)
    assert equations.floating_parasitic_impedance(0.5e-3, 1e3, 0.1e-9, 0, 0, 1e6) == pytest.approx(2e3 + 2j * math.pi * 1e6 * 0.2e-3)


def test_pole_of_a_known_second_order_response() -> None:
    freq = np.logspace(3, 8, 2000)
    s = 2j * np.pi * freq
    w0, q = 2 * np.pi * 1e6, 0.7
    response = w0**2 / (s**2 + s * w0 / q + w0**2)
    found = paper.pole(freq, response)
    assert found.fp_hz == pytest.approx(1e6, rel=1e-3)
    assert found.q == pytest.approx(q, rel=1e-3)
    with pytest.raises(PaperError, match="never crosses"):
        paper.pole(freq[:100], response[:100])


def test_wrdata_without_header_missing_or_garbled_fails(tmp_path: Path) -> None:
    with pytest.raises(SpiceError, match="missing"):
        read_wrdata(tmp_path / "none.txt", 3)
    path = tmp_path / "bad.txt"
    path.write_text(" 1.0e6 2.0e3 1.2e3\n 1.1e6 2.0e3\n")
    with pytest.raises(SpiceError, match="line 2: 2 fields"):
        read_wrdata(path, 3)
    path.write_text(" 1.0e6 2.0e3 x\n")
    with pytest.raises(SpiceError, match="line 1: not a number"):
        read_wrdata(path, 3)
    path.write_text("")
    with pytest.raises(SpiceError, match="no data"):
        read_wrdata(path, 3)
    path.write_text(" 1.0e6 2.0e3 1.2e3\n")
    with pytest.raises(SpiceError, match="no wrdata header"):
        read_wrdata(path, 3, header=True)


def test_ideal_fbvdba_signs_and_committed_copy() -> None:
    cell = fbvdba()
    lines = {e.name: e for e in cell.elements}
    assert lines["Gzp"].nodes == ("0", "ZP", "P", "N")
    assert lines["Gzn"].nodes == ("ZN", "0", "P", "N")
    committed = (ROOT / "study" / "paper" / "fbvdba_ideal.spice").read_text()
    assert committed == write_spice([cell], GENERATOR)


def test_netlist_refuses_a_malformed_element() -> None:
    cell = fbvdba()
    cell.elements.append(Element("Gbad", ("a", "b"), "1"))
    with pytest.raises(NetlistError, match="Gbad"):
        cell.text()
