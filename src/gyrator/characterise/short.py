"""The short form of a characterisation: tt and the point where each check came nearest its bound
in the last full run, which is recorded beside its report."""

from __future__ import annotations

import json
from dataclasses import asdict, dataclass
from pathlib import Path
from typing import Any

from gyrator.corners import CORNERS
from gyrator.design import CODES

ALWAYS = "tt"


class ShortError(ValueError):
    pass


@dataclass(frozen=True)
class Binding:
    """Where a check came nearest its bound (or furthest past it), with the figure as printed."""

    check: str
    corner: str
    code: int
    figure: str


@dataclass(frozen=True)
class Record:
    run: str
    bindings: tuple[Binding, ...]


def write(path: Path, run: str, bindings: list[Binding]) -> None:
    if not bindings:
        raise ShortError("a full run with no check to record")
    body = {"generator": "written by the full run of its command; do not edit", "run": run, "bindings": [asdict(b) for b in bindings]}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(body, indent=1) + "\n")


def read(path: Path) -> Record:
    try:
        body: Any = json.loads(path.read_text())
    except OSError as error:
        raise ShortError(f"no record of a full run at {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ShortError(f"{path}: not JSON: {error.msg} at line {error.lineno}") from None
    if not isinstance(body, dict) or not isinstance(body.get("run"), str) or not isinstance(body.get("bindings"), list):
        raise ShortError(f"{path}: no run or no bindings")
    names = {c.name for c in CORNERS}
    found = []
    for number, entry in enumerate(body["bindings"], start=1):
        try:
            binding = Binding(str(entry["check"]), str(entry["corner"]), entry["code"], str(entry["figure"]))
        except (KeyError, TypeError):
            raise ShortError(f"{path}: binding {number} is garbled") from None
        if binding.corner not in names:
            raise ShortError(f"{path}: binding {number} names corner {binding.corner!r}, which is none of the kit's")
        if not isinstance(binding.code, int) or isinstance(binding.code, bool) or binding.code not in CODES:
            raise ShortError(f"{path}: binding {number} names code {binding.code!r}")
        found.append(binding)
    if not found:
        raise ShortError(f"{path}: no binding")
    return Record(body["run"], tuple(found))


def plan(bindings: tuple[Binding, ...]) -> dict[str, tuple[int, ...]]:
    """tt at every code, then each other corner that binds a check, at the codes that bind there, in the kit's order."""
    chosen: dict[str, set[int]] = {ALWAYS: set(CODES)}
    for binding in bindings:
        chosen.setdefault(binding.corner, set()).add(binding.code)
    order = [c.name for c in CORNERS]
    return {corner: tuple(sorted(chosen[corner])) for corner in sorted(chosen, key=order.index)}


def described(planned: dict[str, tuple[int, ...]]) -> str:
    return "; ".join(f"{corner} at code{'s' if len(codes) > 1 else ''} {', '.join(str(c) for c in codes)}" for corner, codes in planned.items())


def section(record: Record, command: str, runs: dict[str, str]) -> str:
    """The record's bindings, and what each part of the command runs here."""
    lines = [
        f"Short form of {command}, from the full run {record.run}: {ALWAYS} at every code, and each check at the corner and code "
        "where it came nearest its bound in that run.",
        "",
        "| check | corner | code | in the full run |",
        "|---|---|---|---|",
    ]
    lines += [f"| {b.check} | {b.corner} | {b.code} | {b.figure} |" for b in record.bindings]
    lines += ["", "| part | run here |", "|---|---|"]
    lines += [f"| {part} | {told} |" for part, told in runs.items()]
    return "\n".join(lines) + "\n"
