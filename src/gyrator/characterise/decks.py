from __future__ import annotations

from gyrator.corners import corner as corner_named
from gyrator.kit import Kit

CLOSING = ["quit", ".endc", ".end", ""]


def opening(kit: Kit, title: str, corner: str) -> list[str]:
    found = corner_named(corner)
    return [f"* {title}", f".lib {kit.models} {found.process}", f".temp {found.temp:g}"]
