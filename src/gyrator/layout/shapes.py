"""Rectangles on named kit layers, in integer nm, with pins for the LEF."""

from __future__ import annotations

from dataclasses import dataclass, field

import gdstk

from gyrator.kit import Kit


class LayoutError(Exception):
    pass


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self) -> None:
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise LayoutError(f"empty rectangle {self}")

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0

    @property
    def cx(self) -> int:
        return (self.x0 + self.x1) // 2

    @property
    def cy(self) -> int:
        return (self.y0 + self.y1) // 2

    def grow(self, dx: int, dy: int | None = None) -> Rect:
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx: int, dy: int) -> Rect:
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other: Rect) -> Rect:
        return Rect(
            min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1)
        )


def centred(cx: int, cy: int, width: int, height: int) -> Rect:
    return Rect(cx - width // 2, cy - height // 2, cx - width // 2 + width, cy - height // 2 + height)


@dataclass(frozen=True)
class Pin:
    net: str
    metal: str
    rect: Rect


@dataclass
class Layout:
    """One cell's shapes. Layer names are the kit's, such as met1.drawing."""

    name: str
    kit: Kit
    shapes: dict[str, list[Rect]] = field(default_factory=dict)
    pins: list[Pin] = field(default_factory=list)

    def add(self, layer: str, rect: Rect) -> Rect:
        self.kit.layer(layer)
        grid = self.kit.grid_nm
        for value in (rect.x0, rect.y0, rect.x1, rect.y1):
            if value % grid:
                raise LayoutError(f"{self.name}: {layer} {rect} is off the {grid} nm grid")
        self.shapes.setdefault(layer, []).append(rect)
        return rect

    def pin(self, net: str, metal: str, rect: Rect) -> None:
        """A port: metal drawing, the pin purpose over it, and a text label on the pin."""
        self.add(f"{metal}.drawing", rect)
        self.add(f"{metal}.pin", rect)
        self.pins.append(Pin(net, metal, rect))

    def merge(self, other: Layout, dx: int, dy: int) -> None:
        for name, rects in other.shapes.items():
            for rect in rects:
                self.add(name, rect.moved(dx, dy))
        for pin in other.pins:
            self.pins.append(Pin(pin.net, pin.metal, pin.rect.moved(dx, dy)))

    def bbox(self, layers: tuple[str, ...] | None = None) -> Rect:
        rects = [r for name, rs in self.shapes.items() if layers is None or name in layers for r in rs]
        if not rects:
            raise LayoutError(f"{self.name}: no shapes")
        box = rects[0]
        for rect in rects[1:]:
            box = box.union(rect)
        return box

    def to_gdstk(self) -> gdstk.Cell:
        cell = gdstk.Cell(self.name)
        for name, rects in self.shapes.items():
            layer, datatype = self.kit.layer(name)
            for r in rects:
                cell.add(
                    gdstk.rectangle((r.x0 / 1000, r.y0 / 1000), (r.x1 / 1000, r.y1 / 1000), layer=layer, datatype=datatype)
                )
        for pin in self.pins:
            layer, datatype = self.kit.layer(f"{pin.metal}.pin")
            cell.add(gdstk.Label(pin.net, (pin.rect.cx / 1000, pin.rect.cy / 1000), layer=layer, texttype=datatype))
        return cell

    def write_gds(self, path: str) -> None:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.to_gdstk())
        library.write_gds(path)
