"""The ideal FB-VDBA of the study decks: controlled sources only."""

from __future__ import annotations

from gyrator.netlist import Element, Subckt

NAME = "fbvdba_ideal"
GENERATOR = "gyrator study (make study)"


def fbvdba(gm: str = "0.5m") -> Subckt:
    """Iz+ = +gm (Vp - Vn) and Iz- = -gm (Vp - Vn) out of each output, Vw+ = Vz+ and Vw- = Vz-."""
    cell = Subckt(NAME, ["P", "N", "ZP", "ZN", "WP", "WN"], params={"gm": gm})
    # G pushes its current out of the second node
    cell.elements += [
        Element("Gzp", ("0", "ZP", "P", "N"), "{gm}"),
        Element("Gzn", ("ZN", "0", "P", "N"), "{gm}"),
        Element("Ewp", ("WP", "0", "ZP", "0"), "1"),
        Element("Ewn", ("WN", "0", "ZN", "0"), "1"),
    ]
    return cell
