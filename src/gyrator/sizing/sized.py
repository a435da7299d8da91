"""A sizing result as the design file and as the printed report of its budgets."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gyrator.corners import corner as corner_named
from gyrator.design import (
    MIDDLE_CODE, SLICES, UNITS, Bias, BufferSizes, Design, DesignError, MirrorSizes, OutputStageSizes, PassiveSizes, ReferenceSizes, Size, TransconductorSizes,
)
from gyrator.gmid.lookup import Tables
from gyrator.sizing.search import INPUTS, Device, Figures, Grid, Levels, Operating, Result, Sizing, figures, operate, port_current, w_swing
from gyrator.sizing.target import Target


def design_of(
    result: Result, target: Target, generator: str, reference: ReferenceSizes, mirrors: MirrorSizes, passives: PassiveSizes, leq_sigma_pct: float
) -> Design:
    d = result.sizing.devices
    levels = result.levels
    return Design(
        name=target.name,
        kit=target.kit,
        status="sized",
        generator=generator,
        input=result.sizing.input,
        r2_ohm=result.sizing.r2_ohm,
        c2_f=round(result.sizing.c2_f, 17),
        cz_f=round(result.sizing.cz_f, 18),
        leq_sigma_pct=round(leq_sigma_pct, 2),
        tail_a=round(result.sizing.tail_a, 12),
        transconductor=TransconductorSizes(SLICES, d["pair"].unit, d["tail"].unit, d["mirror"].unit, d["pair"].table),
        output_stage=OutputStageSizes(d["ncascode"].unit, d["pmirror"].unit, d["pcascode"].unit, round(result.sizing.cy_f, 18)),
        buffer=BufferSizes(
            "follower", round(result.sizing.buffer_a, 12), d["follower"].unit, d["shunt"].unit, d["source"].unit, round(result.sizing.cx_f, 18)
        ),
        reference=reference,
        mirrors=mirrors,
        passives=passives,
        bias=tuple(
            Bias(corner, round(levels.ref, 4), round(float(levels.z[i]), 4), round(float(levels.vcn[i]), 4), round(float(levels.vcp[i]), 4))
            for i, corner in enumerate(result.figures.grid.corners)
        ),
    )


def value(number: float, unit_name: str) -> str:
    return f"{number:.4g} {unit_name}".strip()


def report(result: Result, target: Target, scaled: Result | None = None) -> str:
    s = result.sizing
    f = result.figures
    middle = f.at("tt", MIDDLE_CODE)
    short = "" if s.r2_ohm >= target.req_kohm * 1e3 else f", below the target's Req of {target.req_kohm:g} kOhm"
    thd = thd_point(result, target)
    lines = [
        f"sized {target.name} for Leq {target.leq_uh:g} uH and Req {target.req_kohm:g} kOhm, input pair {s.input}",
        f"  R2 {s.r2_ohm / 1e3:.3f} kOhm{short}, C2 {s.c2_f * 1e12:.4f} pF, gm {result.gm_middle_tt * 1e6:.2f} uS at the middle code at tt",
        f"  lengths: {result.shape.describe()}",
        f"  tail {s.tail_a * 1e6:.3f} uA a slice; tails and z- branches {SLICES * s.tail_a * 2 * 1e6:.1f} uA at the top code",
        f"  W buffer: flipped voltage follower at {s.buffer_a * 1e6:.2f} uA, Rw {f.rw[middle]:.1f} ohm, beta {f.beta[middle]:.3f}, "
        f"excess delay {f.tau[middle] * 1e9:.2f} ns with the transconductor (tt, code {MIDDLE_CODE})",
        f"  {result.placed.describe()}",
        f"  Z {result.levels.z.min():.3f} to {result.levels.z.max():.3f} V over the corners, Cz {s.cz_f * 1e15:.1f} fF",
        f"  at the thd point (100 mV, code {MIDDLE_CODE}), not a budget: {thd}",
        "",
        "  device     model                    unit W (um)  units  total W (um)  L (um)  nf a unit",
    ]
    for role, device in s.devices.items():
        u = device.unit
        lines.append(f"  {role:<10} {device.table:<24} {u.w_nm / 1000:11.2f} {UNITS:6d} {device.total_w_um:13.2f} {device.l_um:7.2f} {u.nf:11d}")
    lines += ["", "  budget                                       worst at            value        limit       margin"]
    for b in result.budgets:
        where = f"{b.corner}, code {b.code}"
        name = f"{b.name} ({b.where})" if b.where else b.name
        verdict = "" if b.passed else "  FAILS"
        lines.append(
            f"  {name:<44} {where:<16} {value(b.value, b.unit):>12} {value(b.limit, b.unit):>12} {value(b.margin, b.unit):>12}{verdict}"
        )
    if scaled is not None:
        first = next(b for b in result.budgets if b.name == "Rz C2")
        second = next(b for b in scaled.budgets if b.name == "Rz C2")
        lines += [
            "",
            "  Rz C2 at two values of C2 with the same lengths (least over corners and codes):",
            f"    C2 {s.c2_f * 1e12:.3f} pF: {first.value:.1f} us at {first.corner}, code {first.code}",
            f"    C2 {scaled.sizing.c2_f * 1e12:.3f} pF: {second.value:.1f} us at {second.corner}, code {second.code}",
        ]
    return "\n".join(lines) + "\n"


def thd_point(result: Result, target: Target) -> str:
    """The W and Z ranges at the thd point, the middle code only, at their worst corners."""
    f = result.figures
    middle = np.flatnonzero(f.grid.codes == MIDDLE_CODE)
    w_entry = int(middle[np.argmin(f.w_range_thd[middle])])
    z_entry = int(middle[np.argmin(f.z_range_thd[middle])])
    swing = w_swing(target, result.sizing.r2_ohm, MIDDLE_CODE, thd=True)
    peak = port_current(target, MIDDLE_CODE, thd=True)
    if np.isfinite(f.w_range_thd[w_entry]):
        w_text = f"W range {f.w_range_thd[w_entry]:.3f} V at {f.grid.label(w_entry)[0]}"
    else:
        w_text = f"the buffer cannot source the peak current ({peak * 1e6:.1f} uA against {result.sizing.buffer_a * 1e6:.1f} uA)"
    return (
        f"W swings {swing:.3f} V peak about REF {result.ref:.3f} V, {w_text}; "
        f"Z range {f.z_range_thd[z_entry]:.3f} V at {f.grid.label(z_entry)[0]}"
    )


def corner_table(result: Result) -> str:
    """Each corner's figures at every code, as a Markdown table."""
    f = result.figures
    lines = [
        "| corner | code | gm (uS) | Rz (Mohm) | Rz C2 (us) | gm Rz | Rw (ohm) | beta | delay (ns) | least margin (V) | device | Z range (V) | W range (V) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for entry in range(len(f.gm)):
        corner, code = f.grid.label(entry)
        role = min(f.margins, key=lambda r: float(f.margins[r][entry]))
        lines.append(
            f"| {corner} | {code} | {f.gm[entry] * 1e6:.1f} | {f.rz[entry] / 1e6:.1f} | {f.rz_c2[entry] * 1e6:.1f} | "
            f"{f.gain[entry]:.0f} | {f.rw[entry]:.1f} | {f.beta[entry]:.3f} | {f.tau[entry] * 1e9:.2f} | "
            f"{f.margins[role][entry]:.3f} | {role} | {f.z_range[entry]:.3f} | {f.w_range[entry]:.3f} |"
        )
    return "\n".join(lines) + "\n"



def sizing_of(design: Design) -> Sizing:
    core, stage = design.transconductor, design.output_stage
    inputs = {table: name for name, (table, _, _) in INPUTS.items()}
    if core.pair_device not in inputs:
        raise DesignError(f"design {design.name}: unknown pair device {core.pair_device!r}")
    devices = {
        "tail": Device("pfet", core.tail),
        "pair": Device(core.pair_device, core.pair),
        "mirror": Device("nfet", core.mirror),
        "ncascode": Device("nfet", stage.ncascode),
        "pmirror": Device("pfet", stage.pmirror),
        "pcascode": Device("pfet", stage.pcascode),
        "follower": Device("nfet", design.buffer.follower),
        "shunt": Device("nfet", design.buffer.shunt),
        "source": Device("pfet", design.buffer.source),
    }
    return Sizing(
        inputs[core.pair_device], design.tail_a, design.r2_ohm, design.c2_f, devices, design.cz_f, design.buffer.current_a, stage.cy_f, design.buffer.cx_f
    )


def levels_of(design: Design, corners: list[str]) -> Levels:
    """The design's levels at the given corners, in their order."""
    found = [design.at(corner) for corner in corners]
    if len({level.ref_v for level in found}) != 1:
        raise DesignError(f"design {design.name}: REF must be one value at every corner")
    values = {key: np.array([getattr(f, key) for f in found]) for key in ("z_v", "vcn_v", "vcp_v")}
    return Levels(found[0].ref_v, values["z_v"], values["vcn_v"], values["vcp_v"])


@dataclass(frozen=True)
class Tool:
    """The tool's operating point and figures of a design at some corners, as a bench holds it against."""

    sizing: Sizing
    levels: Levels
    op: Operating
    figures: Figures


def tool_point(design: Design, target: Target, tables_folder: Path, corners: tuple[str, ...]) -> Tool:
    tables = Tables(tables_folder, tuple(corner_named(name) for name in corners))
    sizing = sizing_of(design)
    levels = levels_of(design, list(corners))
    op = operate(tables, sizing, levels)
    return Tool(sizing, levels, op, figures(op, sizing, target, levels, Grid(list(corners)), tables))
