from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from gyrator.cells import bias_mirrors, gm_reference
from gyrator.design import FINGER_NM, VDD, Design
from gyrator.gmid.lookup import Tables
from gyrator.kit import Kit
from gyrator.netlist import Subckt
from gyrator.sizing import bias, mismatch
from gyrator.sizing.search import Device
from gyrator.sizing.sized import sizing_of

DEFAULT = Path(__file__).parent.parent / "targets" / "grounded_inductor.toml"

HIGH, LOW = VDD, 0.0


def test_reference_current_puts_a_finger_at_the_pairs_density(design: Design) -> None:
    # a pair device of two 5 um units carries half of a 7.5 uA tail: 3.75 uA over two fingers
    sizing = sizing_of(design)
    assert sizing.devices["pair"].total_w_um == 10 and sizing.tail_a == pytest.approx(7.5e-6)
    assert bias.reference_current(sizing) == pytest.approx(1.875e-6)


def test_rb_from_the_tables_near_the_design(design: Design, tt_tables: Path) -> None:
    from gyrator.corners import corner

    ref = design.reference
    rb = bias.solve_rb(bias.Branches(Tables(tt_tables, (corner("tt"),)), ref.pfet, ref.nfet, ref.ratio, ref.current_a, np.array([0])))
    # the bias run read 7.53 uA of tail at tt on this Rb, against the 7.5 uA the tables aimed at
    assert rb == pytest.approx(ref.rb_ohm, rel=0.02)


def test_vden_against_a_step_of_p1(design: Design, tt_tables: Path) -> None:
    from gyrator.corners import corner

    tables = Tables(tt_tables, (corner("tt"),))
    scale = design.reference.pfet.w_nm // FINGER_NM
    devices = dict(sizing_of(design).devices)
    devices["tail"] = Device("pfet", devices["pair"].unit)
    sizing = replace(sizing_of(design), devices=devices)
    gains = mismatch.gains(tables, sizing, scale)
    ref = design.reference

    # solve the reference again with VSG(P1) 1 mV up, at the same Rb
    def current(step: float) -> float:
        value = ref.current_a
        for _ in range(200):
            branches = bias.Branches(tables, ref.pfet, ref.nfet, ref.ratio, value, np.array([0]))
            rb = np.full(1, ref.rb_ohm)
            value = float((branches.p1().vgs[0] + step - branches.p2(rb, branches.n2().vgs).vgs[0]) / ref.rb_ohm)
        return value

    moved = np.log(current(1e-3) / current(0.0)) / 1e-3
    assert moved == pytest.approx(1 / gains.vden, rel=0.05)
    assert gains.v_rb == pytest.approx(ref.current_a * ref.rb_ohm, rel=0.02)


def test_segment_length_by_hand() -> None:
    # 1 kohm at 10 um and 3 kohm at 30 um: 100 ohm/um and 0 ohm of heads; 24 kohm as 12 segments is 20 um each
    found = {"ra": 1000.0, "rb": 3000.0}
    assert bias.segment_length(found, 24000, 12, 5) == 20000
    with pytest.raises(bias.BiasError, match="does not grow"):
        bias.segment_length({"ra": 3000.0, "rb": 1000.0}, 24000, 12, 5)
    with pytest.raises(bias.BiasError, match="no length"):
        # 50 ohm/um with 1.5 kohm of heads cannot give 1 kohm a segment
        bias.segment_length({"ra": 2000.0, "rb": 3000.0}, 12000, 12, 5)


def leak(current: float) -> bias.Leak:
    return bias.Leak("cell", "M", VDD, current)


def test_largest_off_current_in_both_orders() -> None:
    assert bias.largest({0: [leak(1e-9)], 1: [leak(2e-9)]}) == (1, pytest.approx(2e-9))
    assert bias.largest({0: [leak(2e-9)], 1: [leak(1e-9)]}) == (0, pytest.approx(2e-9))
    with pytest.raises(bias.BiasError, match="no code"):
        bias.largest({})


def test_shutdown_budget_either_side_of_its_limit() -> None:
    assert bias.shutdown_budget({0: [leak(199e-9)]}).passed
    assert not bias.shutdown_budget({0: [leak(201e-9)]}).passed


def test_reference_current_of_the_run_against_the_tables() -> None:
    assert bias.reference_check(1.875e-6 * 1.049, 1.875e-6) is None
    assert "reference current" in str(bias.reference_check(1.875e-6 * 1.051, 1.875e-6))
    assert "reference current" in str(bias.reference_check(1.875e-6 * 0.949, 1.875e-6))


def test_bias_run_refuses_a_garbled_or_short_answer() -> None:
    point = bias.points()[0]
    good = "\n".join(f"bias_{point.name} {name} 1.0" for name in bias.FIGURES)
    assert bias.read_run(good, point)["iref"] == 1.0
    with pytest.raises(bias.BiasError, match="not a number"):
        bias.read_run(good.replace("iref 1.0", "iref one"), point)
    with pytest.raises(bias.BiasError):
        bias.read_run(good.replace(f"bias_{point.name} vcp 1.0", ""), point)


def test_off_current_refuses_a_device_that_conducts(kit: Kit, design: Design, tt_tables: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    from gyrator.corners import corner

    tables = Tables(tt_tables, (corner("tt"),))
    assert bias.off_current(kit, design, tables, "tt")
    levels = bias.off_levels

    def wrong(design: Design, code: int) -> dict[str, dict[str, float]]:
        found = levels(design, code)
        found[gm_reference.NAME]["NG"] = HIGH
        return found

    monkeypatch.setattr(bias, "off_levels", wrong)
    with pytest.raises(bias.BiasError, match="conducts with EN low"):
        bias.off_current(kit, design, tables, "tt")

    def short(design: Design, code: int) -> dict[str, dict[str, float]]:
        found = levels(design, code)
        del found[bias_mirrors.NAME]["VCP"]
        return found

    monkeypatch.setattr(bias, "off_levels", short)
    with pytest.raises(bias.BiasError, match="no level with EN low for VCP"):
        bias.off_current(kit, design, tables, "tt")
    with pytest.raises(bias.BiasError, match="not among the corners"):
        bias.off_current(kit, design, tables, "ff_hot")


def switch_level(cell: Subckt, kit: Kit, fixed: dict[str, float]) -> dict[str, float]:
    """Node levels of a CMOS netlist by switches: an nfet conducts with its gate high, a pfet with its gate low."""
    kinds = {kit.device("nfet"): "nfet", kit.device("pfet"): "pfet"}
    known = dict(fixed)
    for _ in range(len(cell.devices)):
        moved = False
        for device in cell.devices:
            gate = known.get(device.gate)
            if gate is None or (kinds[device.model] == "nfet") != (gate == HIGH):
                continue
            for a, b in ((device.drain, device.source), (device.source, device.drain)):
                if a in known and b not in known:
                    known[b] = known[a]
                    moved = True
        if not moved:
            break
    return known


@pytest.mark.parametrize("code", [0, 1, 2, 3])
def test_decoder_turns_on_one_more_slice_than_the_code(kit: Kit, design: Design, code: int) -> None:
    cell = bias_mirrors.build(kit, design).subckt
    code1, code0 = bias.code_bits(code)
    line = 0.9
    fixed = {"VDD": HIGH, "VSS": LOW, "EN": HIGH, "CODE1": code1, "CODE0": code0, "VBW": line, "REF": 0.265}
    found = switch_level(cell, kit, fixed)
    gates = [found.get(net) for net in bias_mirrors.SLICE_GATES]
    assert gates == [line] * (code + 1) + [HIGH] * (3 - code)


@pytest.mark.parametrize("code", [0, 3])
def test_en_low_turns_every_slice_off_and_holds_z_and_w(kit: Kit, design: Design, code: int) -> None:
    cell = bias_mirrors.build(kit, design).subckt
    code1, code0 = bias.code_bits(code)
    fixed = {"VDD": HIGH, "VSS": LOW, "EN": LOW, "CODE1": code1, "CODE0": code0, "REF": 0.265}
    found = switch_level(cell, kit, fixed)
    assert [found.get(net) for net in bias_mirrors.SLICE_GATES] == [HIGH] * 4
    assert (found.get("VBW"), found.get("VCN"), found.get("VCP"), found.get("Z"), found.get("W")) == (HIGH, LOW, HIGH, HIGH, 0.265)
    assert (found.get("HW"), found.get("HZ")) == (HIGH, LOW)


@pytest.mark.parametrize(
    ("su", "cb", "vcp", "held"),
    [(HIGH, HIGH, LOW, True), (LOW, LOW, LOW, True), (LOW, HIGH, HIGH, True), (LOW, HIGH, LOW, False)],
)
def test_holds_last_until_the_reference_runs_and_both_lines_are_near(
    kit: Kit, design: Design, su: float, cb: float, vcp: float, held: bool
) -> None:
    cell = bias_mirrors.build(kit, design).subckt
    fixed = {"VDD": HIGH, "VSS": LOW, "EN": HIGH, "CODE1": LOW, "CODE0": LOW, "REF": 0.265, "SU": su, "CB": cb, "VCP": vcp}
    found = switch_level(cell, kit, fixed)
    assert (found.get("HW"), found.get("HZ")) == ((HIGH, HIGH) if held else (LOW, LOW))
    assert (found.get("W") == 0.265) == held


def test_en_low_levels_of_the_tool_agree_with_the_switches(kit: Kit, design: Design) -> None:
    for code in range(4):
        levels = bias.off_levels(design, code)
        for cell in (gm_reference.build(kit, design).subckt, bias_mirrors.build(kit, design).subckt):
            code1, code0 = bias.code_bits(code)
            inputs = {"VDD": HIGH, "VSS": LOW, "EN": LOW, "CODE1": code1, "CODE0": code0, "REF": 0.265, "PG": HIGH, "NG": LOW}
            found = switch_level(cell, kit, {net: value for net, value in inputs.items() if net in cell.ports})
            for net, value in found.items():
                assert levels[cell.name][net] == pytest.approx(value), f"{cell.name} {net} at code {code}"


def test_tail_line_is_drawn_at_the_tails_own_size(design: Design) -> None:
    odd = replace(design, transconductor=replace(design.transconductor, tail=replace(design.transconductor.tail, l_nm=2000)))
    row = bias_mirrors.rows(odd)["tail_line"]
    assert (row.w, row.l, row.nf) == (odd.transconductor.tail.w_nm, 2000, odd.transconductor.tail.nf)
    assert [unit.name for unit in row.units if unit.name] == ["TAILP", "CBP"]


def test_r2_card_by_hand(kit: Kit) -> None:
    card = bias.r2_card(kit)
    # tc1 = -1.47e-3 - 5e-7 x 2000 ohm/sq = -2.47e-3 and tc2 = 2.7e-6 about 25 C
    assert card.offset + card.slope * card.sheets["nom"] == pytest.approx(-2.47e-3)
    assert card.factor("nom", -40) == pytest.approx((1 + 2.47e-3 * 65 + 2.7e-6 * 65**2) / (1 - 2.47e-3 * 2 + 2.7e-6 * 4))
    assert card.factor("nom", 27) == 1.0
    assert card.factor("nom", 85) < 1 < card.factor("nom", -40)


def test_r2_card_refuses_a_garbled_model(kit: Kit, tmp_path: Path) -> None:
    (tmp_path / "continuous").mkdir()
    (tmp_path / "continuous" / "models_resistors.spice").write_text(".subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub\n.model resbody r tc1 = x\n.ends\n")
    odd = replace(kit, models=tmp_path / "sky130.lib.spice")
    with pytest.raises(bias.BiasError, match="no temperature coefficients"):
        bias.r2_card(odd)
    with pytest.raises(bias.BiasError, match="cannot read"):
        bias.r2_card(replace(kit, models=tmp_path / "none" / "sky130.lib.spice"))


def test_flat_r2_takes_the_card_and_a_moving_one_is_kept(kit: Kit) -> None:
    card = bias.r2_card(kit)
    values = {name: 1.0 for name in bias.FIGURES}
    flat = {p.name: dict(values) for p in bias.points()}
    runs = bias.with_r2_card(flat, card)
    assert runs["tt_cold"].r2_ratio == pytest.approx(card.factor("nom", -40))
    assert runs["hh_hot"].r2_ratio == pytest.approx(card.factor("hh", 85))
    assert runs["tt"].r2_ratio == 1.0
    moving = {name: dict(found) for name, found in flat.items()}
    moving["tt_cold"]["r2"] = 1.2
    assert bias.with_r2_card(moving, card)["tt_cold"].r2_ratio == pytest.approx(1.2)


@pytest.mark.parametrize("corner, value, holds", [("ss_cold", 249.9, True), ("ss_cold", 250.1, False), ("ff_hot", 150.1, True), ("ff_hot", 149.9, False)])
def test_leq_window_just_inside_and_past(corner: str, value: float, holds: bool) -> None:
    from gyrator.corners import CORNERS
    from gyrator.sizing.search import worst
    from gyrator.sizing.target import load

    leq = {c.name: 200.0 for c in CORNERS} | {corner: value}
    found = worst(bias.leq_budgets(leq, load(DEFAULT)))
    assert found.passed == holds
    assert holds or found.corner == corner


@pytest.mark.parametrize("order", [1, -1])
def test_leq_window_names_the_worse_corner_in_either_order(order: int) -> None:
    from gyrator.corners import CORNERS
    from gyrator.sizing.search import worst
    from gyrator.sizing.target import load

    # one corner 2 uH past a limit and the other 1 uH, the worse one first in the corners or last
    values = {"tt_cold": 251.0, "fs_hot": 148.0} if order == 1 else {"tt_cold": 252.0, "fs_hot": 149.0}
    leq = {c.name: 200.0 for c in CORNERS} | values
    assert worst(bias.leq_budgets(leq, load(DEFAULT))).corner == ("fs_hot" if order == 1 else "tt_cold")
    with pytest.raises(bias.BiasError, match="no Leq at the middle code at sf_cold"):
        bias.leq_budgets({k: v for k, v in leq.items() if k != "sf_cold"}, load(DEFAULT))
