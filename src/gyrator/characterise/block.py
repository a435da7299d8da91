from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from gyrator.cells import bias_mirrors, fbvdba, gm_reference, grounded_inductor, transconductor
from gyrator.characterise import pending
from gyrator.characterise.decks import opening
from gyrator.corners import corner as corner_named
from gyrator.design import SLICES, Design
from gyrator.gmid.lookup import Tables
from gyrator.kit import Kit
from gyrator.netlist import write_spice
from gyrator.post import POSTS
from gyrator.sizing import bias
from gyrator.sizing.sized import levels_of, sizing_of
from gyrator.spice import run
from gyrator.views import write_levels

BENCHES = Path(__file__).resolve().parents[3] / "benches"
INCLUDE = "$ROOT/build/benches/levels.sp"
# the bench against the hand law or the tool's sum: Leq from the fbvdba's own figures, the supply
# current from the bias run's branches, the off current from the tables' leakage of the bias cells
BOUNDS = {"leq_mid": 0.10, "idd": 0.10, "ioff": 0.40}
# figures whose failure stands as a row of signoff/pending, while the list holds it
MISSES: dict[str, str] = {}
UNITS = {"leq_mid": (1e6, "uH"), "idd": (1e6, "uA"), "ioff": (1e9, "nA")}


class BlockError(Exception):
    pass


def deck(kit: Kit, design: Design, bench: str, corner: str, levels: Path) -> str:
    """A bench of benches/ with the cells and models that signoff gives it, at one corner."""
    path = BENCHES / f"{bench}.sp"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error.strerror}") from None
    if not lines or not lines[0].startswith("*"):
        raise BlockError(f"{path}: no title line")
    if INCLUDE not in "\n".join(lines):
        raise BlockError(f"{path}: no include of {INCLUDE}")
    cells = [
        transconductor.build(kit, design.transconductor).subckt, gm_reference.build(kit, design).subckt,
        bias_mirrors.build(kit, design).subckt, *fbvdba.build(kit, design)[1:], grounded_inductor.build(kit, design),
    ]
    found = corner_named(corner)
    body = "\n".join(lines[1:]).replace(INCLUDE, str(levels))
    return "\n".join([*opening(kit, f"{lines[0].lstrip('* ')} at {corner}", corner), f".param vdd={found.vdd:g}", write_spice(cells, "gyrator characterise"), body, ""])


def bench_figures(kit: Kit, design: Design, bench: str, corner: str, work: Path) -> dict[str, float]:
    folder = work / f"{bench}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice runs in the folder, so the include takes the absolute path
    levels = write_levels(design, folder).resolve()
    run(kit, folder, deck(kit, design, bench, corner, levels), f"{bench}.sp")
    return POSTS[bench](folder)


@dataclass(frozen=True)
class Compared:
    figure: str
    corner: str
    bench: float
    expected: float

    @property
    def error(self) -> float:
        return self.bench / self.expected - 1

    @property
    def passed(self) -> bool:
        return self.expected > 0 and abs(self.error) <= BOUNDS[self.figure]

    def listed(self, rows: Path = pending.PENDING) -> bool:
        """A failure that stands as a row of the pending list."""
        try:
            return not self.passed and self.figure in MISSES and pending.listed(MISSES[self.figure], rows)
        except pending.PendingError as error:
            raise BlockError(str(error)) from None


def tool_supply(kit: Kit, design: Design, tables_folder: Path, work: Path) -> float:
    """The tool's branch currents at tt and the top code: every slice's tail and z- branch, the W buffer,
    and the reference with its mirrors, from the bias run at tt."""
    point = next(p for p in bias.points() if p.name == "tt")
    tables = Tables(tables_folder, (corner_named("tt"),))
    loads = bias.tool_loads(tables, sizing_of(design), levels_of(design, ["tt"]))
    result = run(kit, work / "bias_tt", bias.deck(kit, design, "tt", [(point, loads["tt"])]), "bias_tt.cir")
    found = bias.read_run(result.stdout, point)
    return SLICES * 2 * found["tail"] + found["buffer"] + found["supply"]


def tool_off(kit: Kit, design: Design, tables_folder: Path) -> float:
    tables = Tables(tables_folder, (corner_named(bias.OFF_CORNER),))
    return bias.largest(bias.off_current(kit, design, tables))[1]


def table(compared: list[Compared]) -> str:
    lines = ["The block's benches against the hand law and the tool:", "", "| figure | corner | bench | expected | error | bound |", "|---|---|---|---|---|---|"]
    for c in compared:
        scale, unit = UNITS[c.figure]
        verdict = "" if c.passed else f" FAILS ({MISSES[c.figure]})" if c.listed() else " FAILS"
        lines.append(
            f"| {c.figure} | {c.corner} | {c.bench * scale:.4g} {unit} | {c.expected * scale:.4g} {unit} | {100 * c.error:+.1f}%{verdict} | {100 * BOUNDS[c.figure]:g}% |"
        )
    return "\n".join(lines) + "\n"


def compare(kit: Kit, design: Design, hand_leq_h: float, tables_folder: Path, work: Path) -> list[Compared]:
    """The block's ac and dc benches at tt, and dc at the off corner, against the hand law and the tool."""
    ac = bench_figures(kit, design, "ac", "tt", work)
    dc = bench_figures(kit, design, "dc", "tt", work)
    off = bench_figures(kit, design, "dc", bias.OFF_CORNER, work)
    return [
        Compared("leq_mid", "tt", ac["leq_mid_uh"] * 1e-6, hand_leq_h),
        Compared("idd", "tt", dc["idd_ua"] * 1e-6, tool_supply(kit, design, tables_folder, work)),
        Compared("ioff", bias.OFF_CORNER, off["ioff_na"] * 1e-9, tool_off(kit, design, tables_folder)),
    ]
