"""The corners of the specification, as the simulations take them."""

from __future__ import annotations

from dataclasses import dataclass


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = (
    Corner("tt", "tt", 1.8, 27),
    Corner("tt_cold", "tt", 1.8, -40),
    Corner("tt_hot", "tt", 1.8, 85),
    Corner("ss_cold", "ss", 1.8, -40),
    Corner("ss_hot", "ss", 1.8, 85),
    Corner("ff_cold", "ff", 1.8, -40),
    Corner("ff_hot", "ff", 1.8, 85),
    Corner("sf_cold", "sf", 1.8, -40),
    Corner("sf_hot", "sf", 1.8, 85),
    Corner("fs_cold", "fs", 1.8, -40),
    Corner("fs_hot", "fs", 1.8, 85),
)


def corner(name: str) -> Corner:
    for found in CORNERS:
        if found.name == name:
            return found
    raise CornerError(f"unknown corner {name!r}; corners: {', '.join(c.name for c in CORNERS)}")
