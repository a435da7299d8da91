from __future__ import annotations

from pathlib import Path

import pytest

from gyrator.cells import grounded_inductor
from gyrator.characterise import block
from gyrator.characterise.block import BOUNDS, BlockError, Compared
from gyrator.design import Design
from gyrator.kit import Kit


@pytest.mark.parametrize("figure", list(BOUNDS))
def test_bench_against_the_tool_just_inside_and_past(figure: str) -> None:
    bound = BOUNDS[figure]
    for sign in (1, -1):
        assert Compared(figure, "tt", 1 + sign * (bound - 0.001), 1.0).passed
        assert not Compared(figure, "tt", 1 + sign * (bound + 0.001), 1.0).passed
    assert not Compared(figure, "tt", 1.0, 0.0).passed


def test_a_bench_without_its_levels_is_refused(kit: Kit, design: Design, tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    (tmp_path / "ac.sp").write_text("* a bench\nVdd vdd 0 {vdd}\n.end\n")
    monkeypatch.setattr(block, "BENCHES", tmp_path)
    with pytest.raises(BlockError, match="no include"):
        block.deck(kit, design, "ac", "tt", tmp_path / "levels.sp")
    (tmp_path / "ac.sp").write_text("Iin 0 in dc 0 ac 1\n.include $ROOT/build/benches/levels.sp\n.end\n")
    with pytest.raises(BlockError, match="no title line"):
        block.deck(kit, design, "ac", "tt", tmp_path / "levels.sp")
    with pytest.raises(BlockError, match="cannot read"):
        block.deck(kit, design, "dc", "tt", tmp_path / "levels.sp")


def test_block_netlist_holds_the_cells_and_the_drawn_passives(kit: Kit, design: Design) -> None:
    top = grounded_inductor.build(kit, design)
    assert top.ports == ["IN", "REF", "EN", "CODE1", "CODE0", "VDD", "VSS"]
    assert sorted(i.cell for i in top.instances) == ["bias_mirrors", "fbvdba", "gm_reference"]
    segments = [r for r in top.resistors if r.model == "sky130_fd_pr__res_xhigh_po_0p35"]
    assert len(segments) == design.passives.r2_segments and all((r.top, r.bottom) == ("W", "IN") for r in segments)
    (c2,) = top.capacitors
    assert (c2.top, c2.bottom) == ("Z", "VSS") and kit.mim_f(c2.w, c2.l) == pytest.approx(design.c2_f, rel=0.02)
    assert not top.elements


def test_bench_runs_in_a_folder_named_from_the_project(kit: Kit, design: Design, tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.chdir(tmp_path)
    found = block.bench_figures(kit, design, "dc", "tt", Path("build") / "characterise")
    # the tool's branches at tt and the top code come to about 102 uA (doc/grounded_inductor.md)
    assert 90 < found["idd_ua"] < 115
    assert found["in_v"] == pytest.approx(design.at("tt").ref_v, abs=0.01)
