from __future__ import annotations

import csv
import io
import math
import statistics
from dataclasses import dataclass

ROW = "mc_leq_mid"
CORNER = "tt"
UNIT = "uH"
SAMPLES = 40
# a bound that catches a factor of 2 with room for the sampling error of 40 samples
BOUND = 0.35


class SpreadError(Exception):
    pass


def samples(text: str, source: str) -> dict[str, list[float]]:
    """Leq of each sample of ROW, by netlist; a garbled line, a missing sample or a repeated one fails."""
    try:
        rows = list(csv.DictReader(io.StringIO(text)))
    except csv.Error as error:
        raise SpreadError(f"{source}: not CSV: {error}") from None
    if not rows or any(key not in rows[0] for key in ("row", "where", "value", "unit", "netlist")):
        raise SpreadError(f"{source}: no row, where, value, unit and netlist columns")
    found: dict[str, dict[int, float]] = {}
    for number, row in enumerate(rows, start=2):
        if row["row"] != ROW:
            continue
        words = (row["where"] or "").split()
        try:
            if len(words) != 3 or words[:2] != [CORNER, "sample"] or row.get("unit") != UNIT:
                raise ValueError
            sample, value = int(words[2]), float(row["value"])
        except (TypeError, ValueError):
            raise SpreadError(f"{source}, line {number}: garbled {ROW} sample: {row}") from None
        if not math.isfinite(value) or value <= 0:
            raise SpreadError(f"{source}, line {number}: {ROW} sample {sample} reads {row['value']}")
        by_netlist = found.setdefault(row["netlist"], {})
        if sample in by_netlist:
            raise SpreadError(f"{source}: {ROW} sample {sample} twice on the {row['netlist']} netlist")
        by_netlist[sample] = value
    if not found:
        raise SpreadError(f"{source}: no {ROW} samples")
    for netlist, values in found.items():
        if len(values) != SAMPLES:
            raise SpreadError(f"{source}: {len(values)} {ROW} samples on the {netlist} netlist, not {SAMPLES}")
    return {netlist: [values[k] for k in sorted(values)] for netlist, values in found.items()}


@dataclass(frozen=True)
class Spread:
    netlist: str
    mean_uh: float
    sigma_pct: float
    predicted_pct: float

    @property
    def error(self) -> float:
        return self.predicted_pct / self.sigma_pct - 1

    @property
    def passed(self) -> bool:
        return abs(self.error) <= BOUND


def spreads(found: dict[str, list[float]], predicted_pct: float) -> list[Spread]:
    result = []
    for netlist, values in sorted(found.items()):
        mean = statistics.mean(values)
        sigma = 100 * statistics.stdev(values) / mean
        if not sigma > 0:
            raise SpreadError(f"the {netlist} netlist's {ROW} samples do not spread")
        result.append(Spread(netlist, mean, sigma, predicted_pct))
    return result


def report(found: list[Spread], made_by: str) -> str:
    lines = [
        f"Leq at the middle code under mismatch: the sizing's sigma against the {SAMPLES} samples ({made_by})",
        "",
        "| netlist | mean (uH) | sigma of the samples (%) | sizing (%) | error | bound |",
        "|---|---|---|---|---|---|",
    ]
    lines += [f"| {s.netlist} | {s.mean_uh:.1f} | {s.sigma_pct:.2f} | {s.predicted_pct:.2f} | {100 * s.error:+.1f}% | {100 * BOUND:.0f}% |" for s in found]
    return "\n".join(lines) + "\n"
