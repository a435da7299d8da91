"""The design target: what the block must do, read from a TOML file and checked field by field."""

from __future__ import annotations

import re
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path
from typing import Any


# a target's name names its design file
NAME = re.compile(r"[A-Za-z0-9][A-Za-z0-9_.-]*")


class TargetError(Exception):
    pass


@dataclass(frozen=True)
class Field:
    section: str
    key: str
    low: float
    high: float
    unit: str


# ranges that the sizing tool accepts; a value outside is refused, not clipped
FIELDS = (
    Field("inductor", "leq_uh", 20, 2000, "uH"),
    Field("inductor", "req_kohm", 1, 50, "kOhm"),
    Field("inductor", "band_mhz", 0.1, 20, "MHz"),
    Field("supply", "current_ua", 20, 1000, "uA"),
    Field("wake", "time_us", 0.1, 100, "us"),
    Field("bench", "port_mv", 1, 100, "mV"),
    Field("bench", "sine_mhz", 0.01, 20, "MHz"),
    Field("bench", "wake_mhz", 0.01, 20, "MHz"),
)


@dataclass(frozen=True)
class Target:
    name: str
    kit: str
    leq_uh: float
    req_kohm: float
    band_mhz: float
    current_ua: float
    time_us: float
    port_mv: float
    sine_mhz: float
    wake_mhz: float

    def as_dict(self) -> dict[str, Any]:
        return asdict(self)


def number(data: dict[str, Any], field: Field, source: str) -> float:
    where = f"{source}: {field.section}.{field.key}"
    section = data.get(field.section)
    if section is None:
        raise TargetError(f"{where}: missing (no [{field.section}] table)")
    if not isinstance(section, dict):
        raise TargetError(f"{source}: {field.section}: expected a table, found {section!r}")
    if field.key not in section:
        raise TargetError(f"{where}: missing")
    value = section[field.key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TargetError(f"{where}: expected a number in {field.unit}, found {value!r}")
    if not field.low <= value <= field.high:
        raise TargetError(f"{where}: {value:g} {field.unit} is outside {field.low:g} to {field.high:g} {field.unit}")
    return float(value)


def text(data: dict[str, Any], key: str, source: str) -> str:
    if key not in data:
        raise TargetError(f"{source}: {key}: missing")
    value = data[key]
    if not isinstance(value, str) or not value:
        raise TargetError(f"{source}: {key}: expected a name, found {value!r}")
    return value


def from_dict(data: dict[str, Any], source: str) -> Target:
    known = {"name", "kit", *(f.section for f in FIELDS)}
    for key, value in data.items():
        if key not in known:
            raise TargetError(f"{source}: {key}: unknown field")
        if isinstance(value, dict):
            keys = {f.key for f in FIELDS if f.section == key}
            for inner in value:
                if inner not in keys:
                    raise TargetError(f"{source}: {key}.{inner}: unknown field")
    values = {f.key: number(data, f, source) for f in FIELDS}
    name = text(data, "name", source)
    if not NAME.fullmatch(name):
        raise TargetError(f"{source}: name: {name!r} is not a plain file name (letters, digits, '_', '-' and '.')")
    return Target(name=name, kit=text(data, "kit", source), **values)


def name_of(path: Path) -> str | None:
    """The name a target's outputs take, where the file can be read that far."""
    try:
        name = tomllib.loads(path.read_text()).get("name")
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError):
        return None
    return name if isinstance(name, str) and NAME.fullmatch(name) else None


def load(path: Path) -> Target:
    try:
        raw = path.read_text()
    except OSError as error:
        raise TargetError(f"cannot read target {path}: {error.strerror}") from None
    try:
        data = tomllib.loads(raw)
    except tomllib.TOMLDecodeError as error:
        raise TargetError(f"{path}: not TOML ({error})") from None
    return from_dict(data, str(path))
