"""Guard rings of one cell against its groups file, run by KLayout in batch mode.

klayout -b -r checks/guard_ring.py -rd gds=CELL.gds -rd groups=CELL.groups.json -rd lyp=sky130A.lyp
"""

import json
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

DEVICE_KINDS = ("nfet", "pfet", "res_nd")
RING_KINDS = ("ptap", "ntap")
RING_FOR = {"nfet": "ptap", "pfet": "ntap", "res_nd": "ptap"}
GROUP_KEYS = ("name", "devices", "ring", "net", "box")
NOUNS = {"nfet": "gates", "pfet": "gates", "res_nd": "resistor bodies"}

CONDUCTORS = ("tap", "licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4")
METALS = ("li1", "met1", "met2", "met3", "met4")
DEVICE_LAYERS = ("poly.drawing", "diff.drawing", "diff.res", "nwell.drawing", "psdm.drawing", "nsdm.drawing")

STRAY_LINES = 10


class CheckError(Exception):
    pass


def argument(name):
    value = globals().get(name)
    if not value:
        raise CheckError(f"no {name} given (-rd {name}=FILE)")
    return str(value)


def read_layers(path):
    """Layer and datatype of every named layer in a .lyp, such as tap.drawing."""
    if not os.path.isfile(path):
        raise CheckError(f"layer file {path} is missing")
    try:
        tree = ElementTree.parse(path)
    except (ElementTree.ParseError, OSError) as error:
        raise CheckError(f"layer file {path} cannot be read: {error}") from None
    layers = {}
    for node in tree.iter("properties"):
        name = (node.findtext("name") or "").split(" - ")[0].strip()
        numbers = re.match(r"\s*(\d+)/(\d+)", node.findtext("source") or "")
        if name and numbers:
            layers.setdefault(name, (int(numbers.group(1)), int(numbers.group(2))))
    needed = [f"{c}.drawing" for c in CONDUCTORS] + list(DEVICE_LAYERS) + [f"{m}.pin" for m in METALS]
    missing = [name for name in needed if name not in layers]
    if missing:
        raise CheckError(f"layer file {path} lacks {', '.join(missing)}")
    return layers


def read_groups(path):
    if not os.path.isfile(path):
        raise CheckError(f"groups file {path} is missing")
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise CheckError(f"groups file {path} is not valid JSON: {error}") from None
    if not isinstance(data, dict):
        raise CheckError(f"groups file {path} does not hold a JSON object")
    for key in ("cell", "units", "groups"):
        if key not in data:
            raise CheckError(f"groups file {path} lacks the key {key!r}")
    if not isinstance(data["cell"], str) or not data["cell"]:
        raise CheckError(f"groups file {path}: cell must be a name")
    if data["units"] != "um":
        raise CheckError(f"groups file {path}: units must be \"um\", not {data['units']!r}")
    groups = data["groups"]
    if not isinstance(groups, list):
        raise CheckError(f"groups file {path}: groups must be a list")
    if not groups:
        raise CheckError(f"groups file {path} has no groups")

    names = set()
    for index, group in enumerate(groups):
        where = f"groups file {path}, group {index + 1}"
        if not isinstance(group, dict):
            raise CheckError(f"{where} is not an object")
        for key in GROUP_KEYS:
            if key not in group:
                raise CheckError(f"{where} lacks the key {key!r}")
        name = group["name"]
        if not isinstance(name, str) or not name:
            raise CheckError(f"{where}: name must be a non-empty string")
        if name in names:
            raise CheckError(f"{where}: group name {name!r} is used twice")
        names.add(name)
        if group["devices"] not in DEVICE_KINDS:
            raise CheckError(f"{where}: unknown devices kind {group['devices']!r} (known: {', '.join(DEVICE_KINDS)})")
        if group["ring"] not in RING_KINDS:
            raise CheckError(f"{where}: unknown ring kind {group['ring']!r} (known: {', '.join(RING_KINDS)})")
        if not isinstance(group["net"], str) or not group["net"]:
            raise CheckError(f"{where}: net must be a non-empty string")
        box = group["box"]
        numeric = isinstance(box, list) and len(box) == 4
        numeric = numeric and all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in box)
        if not numeric or box[2] <= box[0] or box[3] <= box[1]:
            raise CheckError(f"{where}: box must be [x0, y0, x1, y1] with x1 > x0 and y1 > y0, not {box!r}")
    return data


def read_gds(path, cell_name):
    if not os.path.isfile(path):
        raise CheckError(f"GDS {path} is missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        message = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise CheckError(f"GDS {path} cannot be read: {message}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        names = ", ".join(sorted(c.name for c in layout.top_cells())) or "none"
        raise CheckError(f"GDS {path} has no cell {cell_name!r} (top cells: {names})")
    cell.flatten(-1, True)
    return layout, cell


class Cell:
    """The flattened cell's device, implant and tap shapes, and its nets."""

    def __init__(self, layout, cell, layers):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self.index = {name: layout.layer(*number) for name, number in layers.items()}

        poly = self.region("poly.drawing")
        diff = self.region("diff.drawing")
        self.nwell = self.region("nwell.drawing")
        self.psdm = self.region("psdm.drawing")
        self.nsdm = self.region("nsdm.drawing")
        gates = poly & diff
        self.devices = {
            "nfet": gates.not_overlapping(self.nwell),
            "pfet": gates.overlapping(self.nwell),
            "res_nd": diff & self.region("diff.res"),
        }
        self.taps = self.region("tap.drawing").merged()
        self.l2n = self.extract(layers)

    def region(self, name):
        return db.Region(self.cell.begin_shapes_rec(self.index[name]))

    def extract(self, layers):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.cell, []))
        conductors = [l2n.make_layer(self.index[f"{name}.drawing"], name) for name in CONDUCTORS]
        for lower, upper in zip(conductors, conductors[1:]):
            l2n.connect(lower)
            l2n.connect(lower, upper)
        l2n.connect(conductors[-1])

        # labels on the pin layers, and on the label layers where the kit has them
        for metal in METALS:
            drawing = conductors[CONDUCTORS.index(metal)]
            for purpose in ("pin", "label"):
                name = f"{metal}.{purpose}"
                if name in layers:
                    l2n.connect(drawing, l2n.make_text_layer(self.index[name], name))
        self.tap_layer = conductors[0]
        l2n.extract_netlist()
        return l2n

    def box(self, values):
        return db.Region(db.DBox(*values).to_itype(self.dbu))

    def group_devices(self, group):
        return self.devices[group["devices"]].overlapping(self.box(group["box"]))

    def where(self, polygon):
        centre = polygon.bbox().center()
        return f"({centre.x * self.dbu:.3f}, {centre.y * self.dbu:.3f})"

    def net_of(self, ring):
        """Name of the net the ring's tap is on, or "" when no label reaches it."""
        piece = ring.decompose_convex()[0]
        points = list(piece.each_point())
        x = sum(p.x for p in points) / len(points)
        y = sum(p.y for p in points) / len(points)
        net = self.l2n.probe_net(self.tap_layer, db.DPoint(x * self.dbu, y * self.dbu))
        if net is None:
            raise CheckError(f"no net found under the tap ring at {self.where(ring)}")
        return net.name or ""

    def ring_kind(self, ring):
        tap = db.Region(ring)
        if (tap - self.psdm).is_empty() and (tap & self.nsdm).is_empty() and (tap & self.nwell).is_empty():
            return "ptap"
        if (tap - self.nsdm).is_empty() and (tap & self.psdm).is_empty() and (tap - self.nwell).is_empty():
            return "ntap"
        faults = []
        if not (tap & self.psdm).is_empty() and not (tap & self.nsdm).is_empty():
            faults.append("under both psdm and nsdm")
        elif not (tap - self.psdm - self.nsdm).is_empty():
            faults.append("partly without implant")
        if not (tap & self.nwell).is_empty() and not (tap - self.nwell).is_empty():
            faults.append("partly in nwell")
        elif (tap - self.nwell).is_empty():
            faults.append("in nwell")
        return "mixed (" + ", ".join(faults or ["implant does not match the well"]) + ")"

    def rings_around(self, devices):
        """Tap polygons with a hole holding every device, innermost first."""
        found = []
        for polygon in self.taps.each():
            for hole in range(polygon.holes()):
                inside = db.Polygon(list(polygon.each_point_hole(hole)))
                if devices.not_inside(db.Region(inside)).is_empty():
                    found.append((inside.area(), polygon))
        found.sort(key=lambda item: item[0])
        return [polygon for _, polygon in found]


def check_group(cell, group):
    """The reason the group fails, or None."""
    kind, ring_kind, net = group["devices"], group["ring"], group["net"]
    if RING_FOR[kind] != ring_kind:
        return f"{kind} devices need a {RING_FOR[kind]} ring, the groups file gives {ring_kind}"

    devices = cell.group_devices(group)
    count = devices.count()
    if count == 0:
        return f"no {kind} devices found in its box"

    rings = cell.rings_around(devices)
    if not rings:
        return f"no closed tap ring around its {count} {kind} devices"
    ring = rings[0]

    found = cell.ring_kind(ring)
    if found != ring_kind:
        return f"ring is {found}, expected {ring_kind}"

    # klayout names a net that carries several labels by joining them with commas
    ring_nets = sorted(set(filter(None, cell.net_of(ring).split(","))))
    if not ring_nets:
        return f"{ring_kind} ring is on no named net, expected {net}"
    if len(ring_nets) > 1:
        return f"{ring_kind} ring joins the nets {', '.join(ring_nets)}, expected {net} alone"
    if ring_nets[0] != net:
        return f"{ring_kind} ring is on net {ring_nets[0]}, expected {net}"
    return None


def stray_devices(cell, groups):
    """Devices that lie in no box of a group of their own kind."""
    strays = []
    for kind in DEVICE_KINDS:
        left = cell.devices[kind]
        for group in groups:
            if group["devices"] == kind:
                left = left.not_inside(cell.box(group["box"]))
        strays += [(kind, polygon) for polygon in left.each()]
    return sorted(strays, key=lambda item: (item[1].bbox().bottom, item[1].bbox().left))


def run():
    gds = argument("gds")
    groups_path = argument("groups")
    lyp = argument("lyp")
    data = read_groups(groups_path)
    layers = read_layers(lyp)
    layout, top = read_gds(gds, data["cell"])
    cell = Cell(layout, top, layers)
    name = data["cell"]

    failed = 0
    for group in data["groups"]:
        reason = check_group(cell, group)
        if reason:
            failed += 1
            print(f"group {group['name']}: FAIL, {reason}")
        else:
            kind = group["devices"]
            count = cell.group_devices(group).count()
            print(f"group {group['name']}: pass, {group['ring']} ring on {group['net']} around {count} {kind} {NOUNS[kind]}")

    strays = stray_devices(cell, data["groups"])
    for kind, polygon in strays[:STRAY_LINES]:
        print(f"{kind} device at {cell.where(polygon)} lies in no {kind} group's box")
    if len(strays) > STRAY_LINES:
        print(f"... and {len(strays) - STRAY_LINES} more devices outside every group")

    if failed or strays:
        counts = []
        if failed:
            counts.append(f"{failed} group{'s' if failed > 1 else ''}")
        if strays:
            counts.append(f"{len(strays)} device{'s' if len(strays) > 1 else ''} outside every group")
        print(f"guard rings {name}: FAIL ({', '.join(counts)})")
        return 1
    print(f"guard rings {name}: pass")
    return 0


def main():
    # any fault of the inputs or of the script itself must end in a non-zero exit
    try:
        return run()
    except CheckError as error:
        print(f"guard rings: error: {error}")
    except Exception as error:
        print(f"guard rings: error: {type(error).__name__}: {error}")
    return 2


sys.exit(main())
