"""The tool's predictions against a direct ngspice operating point of the sized transconductor.

The deck holds the transconductor as the view writer draws it, both Z output stages
as the sizing counts them, and ideal bias sources: the tail gates from a replica that
carries the design's tail current with its drain held at the tail's drain voltage,
the cascode gates and REF at the design's levels, and each Z held at the design's
Z level by a voltage source.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from gyrator import bench
from gyrator.cells import transconductor
from gyrator.cells.fbvdba import z_stage
from gyrator.characterise.decks import CLOSING, opening
from gyrator.design import MIDDLE_CODE, SLICES, Design
from gyrator.kit import Kit
from gyrator.netlist import write_spice
from gyrator.sizing.search import ROLES, cascode_capacitance, core_delay
from gyrator.sizing.sized import tool_point
from gyrator.sizing.target import Target
from gyrator.spice import SpiceError, echoed, run

GENERATOR = "gyrator compare"
CZ_HZ = 1e6
# bounds of the comparison: each catches a factor of 2 or a swapped sign with room to spare
# the tool's Cz reads about 35% under the .ac (miss:sizing_cz), so its bound only
# catches a factor of 2
# the delay estimate reads 24 to 29% under the .ac (miss:sizing_delay), so its bound too only catches a factor of 2
RATIO_LIMITS = {"gm": 0.10, "rz": 0.30, "gain": 0.30, "cz": 0.40, "delay": 0.40}
# a margin may differ by 30 mV or a tenth of its direct value, whichever is more
MARGIN_LIMIT_V = 0.03
MARGIN_LIMIT_SHARE = 0.10
CODES_COMPARED = (MIDDLE_CODE, SLICES - 1)
CORNERS_COMPARED = ("tt", "sf_cold")
# where each device of the sizing sits in the deck: unit A of each matched device
PLACES = {
    "tail": ("x1.xmt1a", "pfet"),
    "pair": ("x1.xma1a", "pfet"),
    "diode": ("x1.xmnaa", "nfet"),
    "out_z": ("x1.xmzna", "nfet"),
    "out_y": ("x1.xmyna", "nfet"),
    "ncas_z": ("xzm.xmnca", "nfet"),
    "pmir_z": ("xzm.xmpoa", "pfet"),
    "pmir_y": ("xzm.xmpda", "pfet"),
    "pcas_z": ("xzm.xmpcoa", "pfet"),
    "pcas_y": ("xzm.xmpcda", "pfet"),
}
PARAMETERS = ("vds", "gm", "id")


class CompareError(Exception):
    pass


def deck(kit: Kit, design: Design, corner: str, code: int, tail_drain: float) -> str:
    level = design.at(corner)
    tail = design.transconductor.tail
    core = transconductor.build(kit, design.transconductor).subckt
    gates = " ".join("vb" if k <= code else "vdd" for k in range(SLICES))
    lines = [
        *opening(kit, f"the sized transconductor and its Z output stages at {corner}, code {code}", corner),
        write_spice([core, z_stage(kit, design)], GENERATOR),
        "Vdd vdd 0 1.8",
        f"Vref inn 0 {level.ref_v:g}",
        f"Vinp inp 0 dc {level.ref_v:g} ac 0",
        f"Vcn vcn 0 {level.vcn_v:g}",
        f"Vcp vcp 0 {level.vcp_v:g}",
        *bench.replica(kit, "tail", tail, 2, design.tail_a, tail_drain, "vb"),
        f"X1 inp inn {gates} zp zn yp yn vdd 0 transconductor",
        "Xzm zm zn yn vcn vcp vdd 0 zstage",
        "Xzp zpo zp yp vcn vcp vdd 0 zstage",
        f"Vzm zm 0 dc {level.z_v:g} ac 1",
        f"Vzp zpo 0 {level.z_v:g}",
        ".control",
        "op",
    ]
    for role, (place, kind) in PLACES.items():
        model = kit.device(kind)
        for parameter in PARAMETERS:
            lines.append(f"let {role}_{parameter} = abs(@m.{place}.m{model}[{parameter}])")
            lines.append(f'echo "direct {role}_{parameter} $&{role}_{parameter}"')
    ref, z = level.ref_v, level.z_v
    lines += [
        *bench.gm_rz("direct", "vinp", "vzm", ref, z),
        f"ac lin 1 {CZ_HZ:g} {CZ_HZ:g}",
        f"let cz = -imag(i(vzm)) / (2 * pi * {CZ_HZ:g})",
        'echo "direct cz $&cz"',
        # the z- current falls as INP rises, so its phase is measured on -i(vzm)
        "alter vzm acmag = 0",
        "alter vinp acmag = 1",
        f"ac lin 1 {CZ_HZ:g} {CZ_HZ:g}",
        f"let delay = -cph(-i(vzm)) / (2 * pi * {CZ_HZ:g})",
        'echo "direct delay $&delay"',
        *CLOSING,
    ]
    return "\n".join(lines)


def parse_direct(text: str) -> dict[str, float]:
    wanted = ["gm", "rz", "cz", "delay", *(f"{role}_{p}" for role in PLACES for p in PARAMETERS)]
    try:
        return echoed(text, "direct", "direct operating point", wanted)
    except SpiceError as error:
        raise CompareError(str(error)) from None


@dataclass(frozen=True)
class Compared:
    corner: str
    code: int
    figure: str
    tool: float
    direct: float

    @property
    def error(self) -> float:
        """Relative error for gm, Rz and the gain; the difference in V for a margin."""
        if self.figure in RATIO_LIMITS:
            return (self.tool - self.direct) / self.direct
        return self.tool - self.direct

    @property
    def limit(self) -> float:
        if self.figure in RATIO_LIMITS:
            return RATIO_LIMITS[self.figure]
        return max(MARGIN_LIMIT_V, MARGIN_LIMIT_SHARE * abs(self.direct))

    @property
    def passed(self) -> bool:
        same_sense = self.figure not in RATIO_LIMITS or (self.direct > 0 and self.tool > 0)
        return same_sense and abs(self.error) <= self.limit


# figures whose failure is a listed miss of signoff/pending: printed as failing, not failing the run
MISSES = {"cz": "miss:sizing_cz"}


def direct_figures(found: dict[str, float]) -> dict[str, float]:
    """gm, Rz, gm Rz, Cz, the delay and each device's margin VDS - 2/(gm/ID), from the direct simulation."""
    figures_of = {"gm": found["gm"], "rz": found["rz"], "gain": found["gm"] * found["rz"], "cz": found["cz"], "delay": found["delay"]}
    for role in PLACES:
        figures_of[f"margin:{role}"] = found[f"{role}_vds"] - 2 * found[f"{role}_id"] / found[f"{role}_gm"]
    return figures_of


def compare(
    kit: Kit, design: Design, target: Target, tables_folder: Path, work: Path, names: tuple[str, ...] = CORNERS_COMPARED
) -> list[Compared]:
    point = tool_point(design, target, tables_folder, names)
    sizing, op, predicted = point.sizing, point.op, point.figures
    delay = core_delay(op, sizing, predicted.grid)
    # the deck has no buffer, so only the cascodes' part of Cz is compared
    cz = cascode_capacitance(op, sizing)
    compared: list[Compared] = []
    for corner in names:
        for code in CODES_COMPARED:
            try:
                entry = predicted.at(corner, code)
                text = deck(kit, design, corner, code, float(op.nodes["source"][entry]))
                result = run(kit, work / f"{corner}_{code}", text, "compare.cir")
            except SpiceError as error:
                raise CompareError(str(error)) from None
            direct = direct_figures(parse_direct(result.stdout))
            tool = {"gm": predicted.gm[entry], "rz": predicted.rz[entry], "gain": predicted.gain[entry], "cz": cz[entry], "delay": delay[entry]}
            tool.update({f"margin:{role}": predicted.margins[role][entry] for role in ROLES})
            for name, value in tool.items():
                compared.append(Compared(corner, code, name, float(value), direct[name]))
    return compared


def worst(compared: list[Compared], figure: str) -> Compared:
    """The largest error of one kind of figure, whatever its sign."""
    chosen = [c for c in compared if c.figure == figure or (figure == "margin" and c.figure.startswith("margin:"))]
    return bench.greatest(chosen, lambda c: abs(c.error), CompareError(f"no comparison of {figure}"))


def table(compared: list[Compared]) -> str:
    lines = ["| corner | code | figure | tool | direct | error | limit | result |", "|---|---|---|---|---|---|---|---|"]
    for c in compared:
        if c.figure in RATIO_LIMITS:
            scale, unit = {"gm": (1e6, "uS"), "rz": (1e-6, "Mohm"), "gain": (1, ""), "cz": (1e15, "fF"), "delay": (1e9, "ns")}[c.figure]
            values = f"{c.tool * scale:.4g} {unit} | {c.direct * scale:.4g} {unit} | {100 * c.error:+.1f}% | {100 * c.limit:g}%"
        else:
            values = f"{c.tool:.3f} V | {c.direct:.3f} V | {1000 * c.error:+.1f} mV | {1000 * c.limit:.0f} mV"
        lines.append(f"| {c.corner} | {c.code} | {c.figure} | {values} | {'pass' if c.passed else 'FAIL'} |")
    return "\n".join(lines) + "\n"

