"""The sized design: what the view writers read, and nothing else."""

from __future__ import annotations

import json
from dataclasses import asdict, dataclass
from pathlib import Path
from typing import Any


class DesignError(Exception):
    pass


@dataclass(frozen=True)
class Size:
    w_nm: int
    l_nm: int
    nf: int


@dataclass(frozen=True)
class TransconductorSizes:
    slices: int
    pair: Size
    tail: Size
    mirror: Size


@dataclass(frozen=True)
class Design:
    name: str
    kit: str
    status: str
    transconductor: TransconductorSizes

    def to_json(self) -> str:
        return json.dumps(asdict(self), indent=2) + "\n"


def _size(data: Any, where: str) -> Size:
    fields = {"w_nm": int, "l_nm": int, "nf": int}
    return Size(**{key: _field(data, key, kind, where) for key, kind in fields.items()})


def _field(data: Any, key: str, kind: type, where: str) -> Any:
    if not isinstance(data, dict):
        raise DesignError(f"{where}: expected a table, found {type(data).__name__}")
    if key not in data:
        raise DesignError(f"{where}: missing {key}")
    value = data[key]
    if kind is int and (isinstance(value, bool) or not isinstance(value, int)):
        raise DesignError(f"{where}.{key}: expected an integer, found {value!r}")
    if kind is str and not isinstance(value, str):
        raise DesignError(f"{where}.{key}: expected a string, found {value!r}")
    if kind is int and value <= 0:
        raise DesignError(f"{where}.{key}: must be positive, found {value}")
    return value


def from_dict(data: Any, source: str) -> Design:
    core = _field(data, "transconductor", dict, source)
    sizes = TransconductorSizes(
        slices=_field(core, "slices", int, f"{source}: transconductor"),
        pair=_size(_field(core, "pair", dict, f"{source}: transconductor"), f"{source}: transconductor.pair"),
        tail=_size(_field(core, "tail", dict, f"{source}: transconductor"), f"{source}: transconductor.tail"),
        mirror=_size(_field(core, "mirror", dict, f"{source}: transconductor"), f"{source}: transconductor.mirror"),
    )
    return Design(
        name=_field(data, "name", str, source),
        kit=_field(data, "kit", str, source),
        status=_field(data, "status", str, source),
        transconductor=sizes,
    )


def load(path: Path) -> Design:
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(f"cannot read design {path}: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise DesignError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    return from_dict(data, str(path))


# hand-calculated sizes for about 100 uS at the middle code, until the sizing tool sizes the block
PROVISIONAL = Design(
    name="grounded_inductor",
    kit="sky130",
    status="provisional",
    transconductor=TransconductorSizes(
        slices=4,
        pair=Size(w_nm=4000, l_nm=1000, nf=1),
        tail=Size(w_nm=4000, l_nm=1000, nf=1),
        mirror=Size(w_nm=1000, l_nm=2000, nf=1),
    ),
)
