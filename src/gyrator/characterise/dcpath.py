"""DC paths at the operating point.

A net joined only to channels that are off sits on leakage, and ngspice still gives it a
plausible voltage (the W+ buffer's X in the grounded block). Such a net is floating here,
because no resistor or conducting channel joins it to a net held by a source.
"""

from __future__ import annotations

import re
from collections.abc import Iterable, Sequence
from dataclasses import dataclass

from gyrator import spice
from gyrator.kit import Kit
from gyrator.netlist import Cap, Element, Instance, Mos, Res, Subckt
from gyrator.spice import SpiceError

# 0.1 V below threshold is about a decade of subthreshold current at the kit's 80 to 90 mV a
# decade, so a device biased in weak inversion still counts as on (the W- follower sits only
# 23 mV above its Vth at tt), while a device switched off by a tie sits half a volt or more below.
MARGIN_V = 0.1

VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")
SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
# a resistor above this is a bench's stand-in for a source of no DC part, not a path
LINK_LIMIT_OHM = 1e9

NET_TAG = "dcnet"
VTH_TAG = "dcvth"
GROUND = "0"
DEPTH = 20


class DcPathError(Exception):
    pass


@dataclass(frozen=True)
class Channel:
    """A kit MOS under its ngspice path (m.x1.xbufferp.xmfa.msky130_fd_pr__nfet_01v8)."""

    path: str
    polarity: str
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class Link:
    """An element that always conducts at DC: a kit resistor, an ideal R, or the output pair of an E."""

    path: str
    ends: tuple[str, str]


@dataclass(frozen=True)
class Flat:
    channels: tuple[Channel, ...]
    links: tuple[Link, ...]
    # nets met only at capacitors, controlled sources and control inputs, which carry no DC
    touched: tuple[str, ...] = ()

    @property
    def nets(self) -> tuple[str, ...]:
        found = {n for c in self.channels for n in (c.drain, c.gate, c.source)}
        found |= {n for link in self.links for n in link.ends}
        return tuple(sorted(found | set(self.touched)))


@dataclass(frozen=True)
class Point:
    volts: dict[str, float]
    vth: dict[str, float]


@dataclass(frozen=True)
class Floating:
    net: str
    volts: float


Part = Instance | Mos | Res | Cap | Element


# reading a netlist


def polarities(kit: Kit) -> dict[str, str]:
    """Model name to n or p, from the kit's MOS roles (nfet, pfet_lvt and so on)."""
    return {model.lower(): role[0] for role, model in kit.devices.items() if role[:1] in ("n", "p")}


def read_spice(text: str, kit: Kit) -> list[Subckt]:
    """The subcircuits of a file in the form write_spice gives: kit MOS and resistors, instances of
    the file's own subcircuits, and ideal R, C, E and G elements."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise DcPathError(f"continuation with nothing before it: {raw.strip()}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    names = {line.split()[1].lower() for line in lines if line.lower().startswith(".subckt") and len(line.split()) > 1}
    models = polarities(kit)
    subckts: list[Subckt] = []
    current: Subckt | None = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise DcPathError(f"misplaced .subckt: {line}")
            ports = [w for w in words[2:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[2:] if "=" in w)
            current = Subckt(words[1], ports, params=params)
        elif head == ".ends":
            if current is None:
                raise DcPathError(f".ends outside a subcircuit: {line}")
            subckts.append(current)
            current = None
        elif head.startswith("."):
            raise DcPathError(f"not a netlist line: {line}")
        elif current is None:
            raise DcPathError(f"element outside a subcircuit: {line}")
        elif head.startswith("x"):
            add_part(current, words, names, models)
        elif head[0] in "rceg":
            count = 2 if head[0] in "rc" else 4
            if len(words) < count + 2:
                raise DcPathError(f"{current.name}: short element line: {line}")
            current.elements.append(Element(words[0], tuple(words[1 : count + 1]), " ".join(words[count + 1 :])))
        else:
            raise DcPathError(f"{current.name}: unknown element: {line}")
    if current is not None:
        raise DcPathError(f"{current.name} has no .ends")
    return subckts


def add_part(subckt: Subckt, words: list[str], cells: set[str], models: dict[str, str]) -> None:
    positional = [w for w in words[1:] if "=" not in w]
    params = {k.lower(): v for k, v in (w.split("=", 1) for w in words[1:] if "=" in w)}
    if not positional:
        raise DcPathError(f"{subckt.name}: {words[0]} names no cell")
    *nets, cell = positional
    name = words[0][1:]
    if cell.lower() in cells:
        subckt.instances.append(Instance(name, cell, tuple(nets)))
        return

    def nm(key: str) -> int:
        try:
            return round(float(params[key]) * 1000)
        except (KeyError, ValueError):
            raise DcPathError(f"{subckt.name}: {words[0]} has no number for {key}") from None

    if cell.lower() in models and len(nets) == 4:
        drain, gate, source, body = nets
        fingers = params.get("nf", "1")
        if not fingers.isdigit():
            raise DcPathError(f"{subckt.name}: {words[0]} has nf={fingers}")
        subckt.devices.append(Mos(name, cell, drain, gate, source, body, nm("w"), nm("l"), int(fingers)))
    elif "__res_" in cell.lower() and len(nets) == 3:
        top, bottom, body = nets
        subckt.resistors.append(Res(name, cell, top, bottom, body, nm("w"), nm("l")))
    elif "__cap_" in cell.lower() and len(nets) == 2:
        subckt.capacitors.append(Cap(name, cell, nets[0], nets[1], nm("w"), nm("l")))
    else:
        raise DcPathError(f"{subckt.name}: {words[0]} is no kit device, resistor, capacitor or known cell ({cell})")


# flattening


def flatten(kit: Kit, subckts: Sequence[Subckt], top: Sequence[Part]) -> Flat:
    """Every channel and link of the deck's top level and the cells under it, named as ngspice
    names them: top-level nets as written, inner nets under their instance path, all lower case."""
    cells = {s.name.lower(): s for s in subckts}
    models = polarities(kit)
    channels: list[Channel] = []
    links: list[Link] = []
    touched: set[str] = set()

    def walk(parts: Sequence[Part], prefix: str, net: dict[str, str], depth: int) -> None:
        if depth > DEPTH:
            raise DcPathError(f"hierarchy deeper than {DEPTH} at {prefix}")

        def node(name: str) -> str:
            lower = name.lower()
            if lower == GROUND:
                return GROUND
            if lower in net:
                return net[lower]
            return f"{prefix}.{lower}" if prefix else lower

        def named(name: str) -> str:
            return f"{prefix}.{name.lower()}" if prefix else name.lower()

        for part in parts:
            if isinstance(part, Mos):
                polarity = models.get(part.model.lower())
                if polarity is None:
                    raise DcPathError(f"{prefix or 'top'}: X{part.name} uses {part.model}, no MOS of kit {kit.name}")
                # the kit wraps each MOS in a subcircuit whose device is M plus the model name
                where = f"m.{named('x' + part.name)}.m{part.model.lower()}"
                channels.append(Channel(where, polarity, node(part.drain), node(part.gate), node(part.source)))
            elif isinstance(part, Res):
                links.append(Link(named("x" + part.name), (node(part.top), node(part.bottom))))
            elif isinstance(part, Cap):
                touched.update((node(part.top), node(part.bottom)))
            elif isinstance(part, Element):
                letter = part.name[0].lower()
                where = f"{letter}.{named(part.name)}" if prefix else named(part.name)
                if letter == "e" or (letter == "r" and ohms(part) <= LINK_LIMIT_OHM):
                    links.append(Link(where, (node(part.nodes[0]), node(part.nodes[1]))))
                touched.update(node(n) for n in part.nodes)
            else:
                cell = cells.get(part.cell.lower())
                if cell is None:
                    raise DcPathError(f"{prefix or 'top'}: X{part.name} instantiates unknown cell {part.cell}")
                if len(cell.ports) != len(part.nets):
                    raise DcPathError(f"{prefix or 'top'}: X{part.name} gives {len(part.nets)} nets to the {len(cell.ports)} ports of {cell.name}")
                inner = named("x" + part.name)
                ports = {p.lower(): node(n) for p, n in zip(cell.ports, part.nets)}
                walk([*cell.parts(), *cell.instances, *cell.elements], inner, ports, depth + 1)

    walk(top, "", {}, 0)
    return Flat(tuple(channels), tuple(links), tuple(sorted(touched)))


def ohms(element: Element) -> float:
    found = VALUE.fullmatch(element.value.strip().lower())
    if not found:
        raise DcPathError(f"{element.name}: resistance {element.value!r} is not a number")
    return float(found.group(1)) * SCALES[found.group(2) or ""]


# printing and reading the operating point


def probes(flat: Flat) -> list[str]:
    """Control lines to follow an op: "dcnet net volts" for every net and "dcvth path volts" for
    every channel. A vector name with dots cannot be let, so each value goes through a short name."""
    lines: list[str] = []
    for index, net in enumerate(n for n in flat.nets if n != GROUND):
        lines += [f"let dcn{index} = v({net})", f'echo "{NET_TAG} {net} $&dcn{index}"']
    for index, channel in enumerate(flat.channels):
        lines += [f"let dcm{index} = @{channel.path}[vth]", f'echo "{VTH_TAG} {channel.path} $&dcm{index}"']
    return lines


def read_point(text: str, flat: Flat, where: str) -> Point:
    nets = [n for n in flat.nets if n != GROUND]
    try:
        volts = spice.echoed(text, NET_TAG, where, nets)
        vth = spice.echoed(text, VTH_TAG, where, [c.path for c in flat.channels])
    except SpiceError as error:
        raise DcPathError(str(error)) from None
    volts[GROUND] = 0.0
    return Point(volts, vth)


# the decision


def conducts(channel: Channel, point: Point, margin: float = MARGIN_V) -> bool:
    """An n channel's gate drive is taken against the lower of drain and source, a p channel's
    against the higher. A channel conducts when that drive exceeds |Vth| less the margin, a diode
    as well; a gate tied to its source is off."""
    try:
        gate, drain, source = (point.volts[n] for n in (channel.gate, channel.drain, channel.source))
    except KeyError as error:
        raise DcPathError(f"{channel.path}: no voltage at net {error.args[0]}") from None
    if channel.path not in point.vth:
        raise DcPathError(f"{channel.path}: no threshold printed")
    if channel.polarity not in ("n", "p"):
        raise DcPathError(f"{channel.path}: polarity {channel.polarity!r} is neither n nor p")
    sign = 1.0 if channel.polarity == "n" else -1.0

    # a gate tied to the end that acts as source is a switched-off device; a diode is judged as any
    # other channel, because far below threshold it holds its node only on leakage
    if channel.gate == channel.source:
        return False
    drive = gate - min(drain, source) if sign > 0 else max(drain, source) - gate
    return drive > abs(point.vth[channel.path]) - margin


def floating(flat: Flat, driven: Iterable[str], point: Point, margin: float = MARGIN_V) -> list[Floating]:
    """Every net that no resistor or conducting channel joins to a driven net, by name."""
    nets = flat.nets
    missing = [n for n in nets if n not in point.volts]
    if missing:
        raise DcPathError(f"no voltage at {', '.join(missing)}")
    unprinted = [c.path for c in flat.channels if c.path not in point.vth]
    if unprinted:
        raise DcPathError(f"no threshold for {', '.join(unprinted)}")

    joined: dict[str, set[str]] = {n: set() for n in nets}
    for link in flat.links:
        first, second = link.ends
        joined[first].add(second)
        joined[second].add(first)
    for channel in flat.channels:
        if conducts(channel, point, margin):
            joined[channel.drain].add(channel.source)
            joined[channel.source].add(channel.drain)

    reached = {GROUND} | {n.lower() for n in driven}
    waiting = [n for n in reached if n in joined]
    while waiting:
        for other in joined[waiting.pop()]:
            if other not in reached:
                reached.add(other)
                waiting.append(other)
    return [Floating(n, point.volts[n]) for n in nets if n not in reached]
