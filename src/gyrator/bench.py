"""Deck lines and picks shared by the benches of the fbvdba and its transconductor."""

from __future__ import annotations

from collections.abc import Callable, Iterable
from typing import TypeVar

from gyrator.design import Size
from gyrator.kit import Kit
from gyrator.netlist import um

T = TypeVar("T")

STEP_IN_V = 1e-3
STEP_Z_V = 10e-3


def replica(kit: Kit, name: str, size: Size, units: int, current_a: float, drain_v: float, gate: str) -> list[str]:
    """A p replica that carries current_a with its drain held at drain_v by a loop on its gate.
    A diode replica would sit at a VSD near VSG and carry more than the devices it biases."""
    # without the capacitor the loop of gain 100 through the gate-drain capacitance of a long replica
    # cut the transient's step to 1e-21 s; at DC it changes nothing
    return [
        f"X{name} r{name} {gate} vdd vdd {kit.device('pfet')} w={um(units * size.w_nm)} l={um(size.l_nm)} nf={units * size.nf}",
        f"I{name} r{name} 0 {current_a:g}",
        f"C{name} r{name} 0 100p",
        f"V{name} h{name} 0 {drain_v:.6f}",
        f"E{name} {gate} 0 r{name} h{name} 100",
    ]


def gm_rz(tag: str, inp: str, z: str, ref_v: float, z_v: float) -> list[str]:
    """gm from a step of the input source and Rz from a step of the source that holds Z, each
    read on the current of the Z source, which falls as the input rises."""
    return [
        f"dc {inp} {ref_v - STEP_IN_V:.6f} {ref_v + STEP_IN_V:.6f} {STEP_IN_V:g}",
        f"let gm = -(i({z})[2] - i({z})[0]) / {2 * STEP_IN_V:g}",
        f'echo "{tag} gm $&gm"',
        f"dc {z} {z_v - STEP_Z_V:.6f} {z_v + STEP_Z_V:.6f} {STEP_Z_V:g}",
        f"let rz = -{2 * STEP_Z_V:g} / (i({z})[2] - i({z})[0])",
        f'echo "{tag} rz $&rz"',
    ]


def greatest(items: Iterable[T], key: Callable[[T], float], missing: Exception) -> T:
    """The item of the greatest key, the first of equals; missing is raised when there is none."""
    chosen: T | None = None
    best = 0.0
    for item in items:
        value = key(item)
        if chosen is None or value > best:
            chosen, best = item, value
    if chosen is None:
        raise missing
    return chosen
