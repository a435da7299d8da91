from __future__ import annotations

import tomllib
from pathlib import Path

import numpy as np
import pytest

from gyrator import cli
from gyrator.corners import CORNERS, CornerError, corner
from gyrator.gmid import crosscheck, lookup_bench, tables
from gyrator.gmid.crosscheck import Compared
from gyrator.gmid.lookup import Point, Table, strongest_crossing
from gyrator.gmid.tables import TableError
from gyrator.kit import Kit
from gyrator.spice import SpiceError, read_wrdata, run

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def test_corners_match_the_specification() -> None:
    limits = tomllib.loads((ROOT / "signoff" / "grounded_inductor.limits.toml").read_text())
    locked = [(c["name"], c["process"], c["vdd"], c["temp"]) for c in limits["corner"]]
    assert locked == [(c.name, c.process, c.vdd, c.temp) for c in CORNERS]


def test_nokit_corner_is_refused(capsys: pytest.CaptureFixture[str]) -> None:
    with pytest.raises(CornerError, match="unknown corner 'nokit'"):
        corner("nokit")
    assert cli.main(["tables", "--corners", "nokit"]) == 2
    assert "unknown corner 'nokit'" in capsys.readouterr().err


def test_missing_ngspice_fails(kit: Kit, tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        run(kit, tmp_path / "run", "* nothing\n.end\n")
    with pytest.raises(TableError, match="ngspice is not on PATH"):
        tables.build(kit, [corner("tt")], tmp_path / "out", tmp_path / "runs", 1)


def test_deck_loads_the_models_once_and_loops(kit: Kit) -> None:
    deck = tables.deck(kit, corner("ss_hot"))
    assert deck.count(".lib ") == 1
    assert f".lib {kit.models} ss" in deck
    assert ".temp 85" in deck
    for word in ("foreach l", "foreach v", "alterparam length=$l", "alterparam vsb=$v", "reset", "wrdata $name"):
        assert word in deck


@pytest.mark.parametrize(
    "case, message",
    [
        ("wrdata_garbled.txt", "line 4: not a number"),
        ("wrdata_truncated.txt", "line 4: 2 fields, expected 4"),
        ("wrdata_short.txt", "3 rows, expected 4"),
        ("wrdata_good.txt", "line 1: 4 columns named, expected 5"),
        ("wrdata_no_header.txt", "line 1: no wrdata header"),
        ("no_such_file.txt", "missing"),
    ],
)
def test_bad_wrdata_fails_and_names_the_line(case: str, message: str) -> None:
    columns = 5 if case == "wrdata_good.txt" else 4
    with pytest.raises(SpiceError, match=message):
        read_wrdata(CASES / case, columns, 4, header=True)


def test_good_wrdata_reads() -> None:
    data = read_wrdata(CASES / "wrdata_good.txt", 4, 4, header=True)
    assert data.shape == (4, 4)
    assert data[2, 2] == pytest.approx(6.0e-13)


def test_table_holds_its_provenance(tt_tables: Path) -> None:
    data = np.load(tt_tables / "tt.npz")
    assert str(data["corner"]) == "tt"
    assert float(data["temp"]) == 27
    assert str(data["ngspice"]).startswith("ngspice-")
    assert data["nfet_id"].shape == (len(tables.LENGTHS_UM), len(tables.VSB), 26, 73)
    lvt = tables.FLAVOURS[1]
    assert data["pfet_lvt_id"].shape == (len(lvt.lengths), len(lvt.biases), 26, 73)
    assert float(data["pfet_lvt_l"][0]) == 0.35


@pytest.mark.parametrize(
    "l_um, gm_id, vds, vsb, message",
    [
        (0.14, 12, 0.63, 0.3, "L 0.14 is outside"),
        (8.5, 12, 0.63, 0.3, "L 8.5 is outside"),
        (1.25, 12, 1.85, 0.3, "VDS 1.85 is outside"),
        (1.25, 12, 0.63, -0.1, "VSB -0.1 is outside"),
        (1.25, 40, 0.63, 0.3, "gm/ID 40 is outside"),
        (1.25, 0.5, 0.63, 0.3, "gm/ID 0.5 is outside"),
    ],
)
def test_lookup_outside_the_grid_fails(tt_tables: Path, l_um: float, gm_id: float, vds: float, vsb: float, message: str) -> None:
    with pytest.raises(TableError, match=message):
        Table(tt_tables / "tt.npz", "pfet").at(l_um, gm_id, vds, vsb)


def test_lookup_senses(tt_tables: Path) -> None:
    table = Table(tt_tables / "tt.npz", "nfet")
    weak, strong = table.at(1.0, 20, 0.9, 0), table.at(1.0, 8, 0.9, 0)
    assert weak.id_per_um < strong.id_per_um
    assert weak.vgs < strong.vgs
    assert table.at(1.0, 12, 0.9, 0.6).vgs > table.at(1.0, 12, 0.9, 0).vgs
    assert table.at(4.0, 12, 0.9, 0).gm_gds > table.at(0.5, 12, 0.9, 0).gm_gds


def test_crosscheck_at_tt(kit: Kit, tt_tables: Path) -> None:
    compared = crosscheck.check(kit, [corner("tt")], tt_tables, tt_tables / "crosscheck", 1)
    assert len(compared) == 2 * 36
    assert {c.device for c in compared} == {"nfet", "pfet", "nfet_lvt", "pfet_lvt"}
    failed = [f"{c.device} {c.quantity} {c.error_pct:+.2f}%" for c in compared if not c.passed]
    assert not failed


def compared(quantity: str, table: float) -> Compared:
    return Compared("tt", "nfet", quantity, table, 1.0)


@pytest.mark.parametrize(
    "quantity, inside, outside",
    [
        ("id_per_um", 1.0199, 1.0201),
        ("gm_id", 0.9801, 0.9799),
        ("gds_per_um", 1.0499, 1.0501),
        ("gmbs_gm", 0.9501, 0.9499),
        ("vth", 1.0199, 1.0201),
        ("cgg_per_um", 1.0499, 1.0501),
        ("cgs_per_um", 0.9501, 0.9499),
        ("drain_per_um", 1.0499, 1.0501),
        ("ft_hz", 1.0499, 1.0501),
    ],
)
def test_limits_just_inside_and_past(quantity: str, inside: float, outside: float) -> None:
    assert compared(quantity, inside).passed
    assert not compared(quantity, outside).passed


def test_worst_in_both_orders() -> None:
    small, large = compared("gds_per_um", 1.01), compared("gds_per_um", 0.97)
    assert crosscheck.worst([small, large], "gds_per_um") is large
    assert crosscheck.worst([large, small], "gds_per_um") is large
    with pytest.raises(TableError, match="no cross-check of gm_id"):
        crosscheck.worst([small, large], "gm_id")


def test_direct_output_missing_or_garbled_fails() -> None:
    tags = [f"{t}{i}" for t in crosscheck.TAGS.values() for i in range(len(crosscheck.PROBES))]
    good = "".join(f"direct {t}_{q} 1e-6\n" for t in tags for q in crosscheck.QUANTITIES)
    assert len(crosscheck.parse_direct(good)) == 72
    with pytest.raises(TableError, match="printed no pl1_cgs"):
        crosscheck.parse_direct(good.replace("direct pl1_cgs 1e-6\n", ""))
    with pytest.raises(TableError, match="not a number"):
        crosscheck.parse_direct(good.replace("direct n0_gm 1e-6", "direct n0_gm 1e-6x"))


def test_strongest_crossing_takes_the_highest_vgs() -> None:
    vgs = np.array([0.0, 0.1, 0.2, 0.3, 0.4, 0.5])
    hump = np.array([30.0, 20.0, 10.0, 16.0, 17.0, 5.0])
    assert strongest_crossing(vgs, hump, 15.0, "case") == pytest.approx(0.4 + 0.1 * 2 / 12)
    plain = np.array([30.0, 17.0, 16.0, 10.0, 8.0, 5.0])
    assert strongest_crossing(vgs, plain, 15.0, "case") == pytest.approx(0.2 + 0.1 * 1 / 6)
    with pytest.raises(TableError, match="gm/ID 35 is outside"):
        strongest_crossing(vgs, plain, 35.0, "case")
    with pytest.raises(TableError, match="gm/ID 4 is outside"):
        strongest_crossing(vgs, plain, 4.0, "case")


def test_ngspice_error_line_fails(kit: Kit, tmp_path: Path) -> None:
    deck = "* error\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(nosuch)\nquit\n.endc\n.end\n"
    with pytest.raises(SpiceError, match="nosuch"):
        run(kit, tmp_path, deck)


def test_garbled_table_or_unknown_device_fails(tt_tables: Path, tmp_path: Path) -> None:
    garbled = tmp_path / "tt.npz"
    garbled.write_bytes(b"not a table")
    with pytest.raises(TableError, match="cannot read table"):
        Table(garbled, "nfet")
    with pytest.raises(TableError, match="unknown device 'nokit'"):
        Table(tt_tables / "tt.npz", "nokit")


@pytest.mark.parametrize(
    "l_um, gm_id, vds, vsb, message",
    [
        (0.14, 12, 0.63, 0.3, "point 1: L 0.14 is outside"),
        (8.5, 12, 0.63, 0.3, "point 1: L 8.5 is outside"),
        (1.25, 12, 1.85, 0.3, "point 1: VDS 1.85 is outside"),
        (1.25, 12, 0.63, -0.1, "point 1: VSB -0.1 is outside"),
        (1.25, 40, 0.63, 0.3, "point 1, L 1.25: gm/ID 40 is outside"),
        (1.25, 0.5, 0.63, 0.3, "point 1, L 1.25: gm/ID 0.5 is outside"),
        (1.25, float("nan"), 0.63, 0.3, "not a finite number"),
    ],
)
def test_vectorised_lookup_outside_the_grid_fails(tt_tables: Path, l_um: float, gm_id: float, vds: float, vsb: float, message: str) -> None:
    table = Table(tt_tables / "tt.npz", "pfet")
    with pytest.raises(TableError, match=message):
        table.lookup([1.0, l_um], [12, gm_id], [0.6, vds], [0.2, vsb])


def test_vectorised_lookup_refuses_a_page_that_is_not_there(tt_tables: Path) -> None:
    with pytest.raises(TableError, match="page"):
        Table(tt_tables / "tt.npz", "nfet").lookup(1.0, 12, 0.6, 0.0, page=1)


def test_lvt_short_length_is_outside(tt_tables: Path) -> None:
    with pytest.raises(TableError, match="L 0.3 is outside the table .0.35 to 8."):
        Table(tt_tables / "tt.npz", "pfet_lvt").lookup(0.3, 12, 0.6, 0.0)
    with pytest.raises(TableError, match="VSB 1 is outside the table .0 to 0.75."):
        Table(tt_tables / "tt.npz", "nfet_lvt").lookup(1.0, 12, 0.6, 1.0)


@pytest.mark.parametrize("device", ["nfet", "pfet", "nfet_lvt", "pfet_lvt"])
def test_vectorised_lookup_equals_the_first(tt_tables: Path, device: str) -> None:
    table = Table(tt_tables / "tt.npz", device)
    rng = np.random.default_rng(3)
    lengths = np.exp(rng.uniform(np.log(table.lengths[0]), np.log(8), 6))
    gm_id = rng.uniform(6, 16, 6)
    vds = rng.uniform(0.15, 1.7, 6)
    vsb = rng.uniform(0, table.vsb[-1], 6)
    found = table.lookup(lengths, gm_id, vds, vsb)
    for i in range(6):
        first = table.at(lengths[i], gm_id[i], vds[i], vsb[i])
        got = found.point(i)
        for field in ("vgs", "id_per_um", "gm_gds", "gmbs_gm", "vth", "cgg_per_um"):
            assert getattr(got, field) == pytest.approx(getattr(first, field), rel=1e-9), field


def test_by_current_finds_the_point_again(tt_tables: Path) -> None:
    table = Table(tt_tables / "tt.npz", "nfet")
    found = table.lookup([0.5, 2.0, 6.0], [8, 14, 20], [0.3, 0.9, 1.5], [0.0, 0.4, 1.0])
    again = table.by_current([0.5, 2.0, 6.0], found.id_per_um, [0.3, 0.9, 1.5], [0.0, 0.4, 1.0])
    assert again.vgs == pytest.approx(found.vgs, abs=1e-6)
    assert again.gm_id == pytest.approx(found.gm_id, rel=1e-4)
    with pytest.raises(TableError, match="ID/W 1 A/um is outside"):
        table.by_current(1.0, 1.0, 0.9, 0.0)
    with pytest.raises(TableError, match="is not positive"):
        table.by_current(1.0, -1e-6, 0.9, 0.0)


def test_stack_refuses_tables_of_another_grid(tt_tables: Path) -> None:
    nfet, lvt = Table(tt_tables / "tt.npz", "nfet"), Table(tt_tables / "tt.npz", "nfet_lvt")
    with pytest.raises(TableError, match="does not share the grid"):
        Table.stack([nfet, lvt])
    stacked = Table.stack([nfet, nfet])
    two = stacked.lookup([1.0, 1.0], [12, 12], [0.6, 0.6], [0.0, 0.0], page=[0, 1])
    assert two.vgs[0] == two.vgs[1]
    with pytest.raises(TableError, match="one corner, not a stack"):
        stacked.at(1.0, 12, 0.6, 0.0)


def bench_point(vgs: float, gm_id: float) -> Point:
    return Point(vgs, gm_id, 1e-6, 100.0, 0.2, 1e9, 0.5, 1e-15, 1e-15, 1e-16, 1e-16, 2e-16)


def test_bench_difference_takes_the_largest_field_in_either_order() -> None:
    reference = bench_point(0.6, 12.0)
    off_vgs, off_gm_id = bench_point(0.6006, 12.0), bench_point(0.6, 12.024)
    assert lookup_bench.difference(off_vgs, reference) == (pytest.approx(1e-3), "vgs")
    assert lookup_bench.difference(off_gm_id, reference) == (pytest.approx(2e-3), "gm_id")
    both = bench_point(0.6006, 12.024)
    assert lookup_bench.difference(both, reference)[1] == "gm_id"
    assert lookup_bench.difference(reference, reference) == (0.0, "")


def test_bench_agreement_just_inside_and_past() -> None:
    lookup_bench.agree(0.99e-3, "case")
    with pytest.raises(TableError, match="differ by 1.01e-03 at case"):
        lookup_bench.agree(1.01e-3, "case")
    with pytest.raises(TableError):
        lookup_bench.agree(float("nan"), "case")
