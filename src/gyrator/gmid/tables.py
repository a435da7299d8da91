"""gm/ID tables of the kit's core and lvt devices, one ngspice run for each corner and flavour."""

from __future__ import annotations

import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gyrator.corners import Corner
from gyrator.kit import Kit
from gyrator.spice import SpiceError, read_wrdata, run

# grid: L in um, voltages as magnitudes (VSB is the reverse bias of the body)
# steps of about 1.2 in L hold the interpolation error of ID near 0.4%
LENGTHS_UM = (
    0.15, 0.18, 0.22, 0.25, 0.3, 0.35, 0.42, 0.5, 0.6, 0.7, 0.85, 1.0,
    1.2, 1.4, 1.7, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0, 7.0, 8.0,
)
VSB = (0.0, 0.25, 0.5, 0.75, 1.0, 1.25)
VGS = (0.0, 1.8, 0.025)
# VDS in two sweeps: fine where devices leave saturation, coarse above, which keeps the
# whole build inside its time on two cores
VDS = ((0.05, 0.8, 0.05), (0.9, 1.8, 0.1))
WIDTH_UM = 5.0
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "capbd", "vth")


@dataclass(frozen=True)
class Flavour:
    """Devices swept together in one ngspice run: an n-type and a p-type on one L grid."""

    name: str
    devices: tuple[str, str]
    lengths: tuple[float, ...]
    biases: tuple[float, ...]


# pfet_01v8_lvt has no model below L = 0.35 um, so the lvt run starts there; its VSB
# axis stops at 0.75 V, which keeps the whole build inside its time on two cores
FLAVOURS = (
    Flavour("regular", ("nfet", "pfet"), LENGTHS_UM, VSB),
    Flavour("lvt", ("nfet_lvt", "pfet_lvt"), tuple(length for length in LENGTHS_UM if length >= 0.35), VSB[:4]),
)
DEVICES = tuple(device for flavour in FLAVOURS for device in flavour.devices)


class TableError(Exception):
    pass


def axis(start: float, stop: float, step: float) -> np.ndarray:
    count = round((stop - start) / step) + 1
    return np.round(start + step * np.arange(count), 6)


def tag(device: str) -> str:
    """Instance name of a device in the decks: xn for an n-type, xp for a p-type."""
    return "n" if device.startswith("n") else "p"


def vectors(kit: Kit, device: str) -> str:
    return " ".join(f"@m.x{tag(device)}.m{kit.device(device)}[{q}]" for q in QUANTITIES)


def deck(kit: Kit, corner: Corner, flavour: Flavour = FLAVOURS[0], reload: tuple[float, float] | None = None) -> str:
    """The table deck of one corner and flavour. With reload, one (L, VSB) step alone.

    Both devices hang on the same two swept sources, the p-type through inverting
    E sources, so that every point of a sweep serves both tables.
    """
    n, p = (kit.device(device) for device in flavour.devices)
    lines = [
        f"* gm/ID tables of {n} and {p} at {corner.name}",
        f".lib {kit.models} {corner.process}",
        f".temp {corner.temp:g}",
        ".param length=1 vsb=0",
        "Vgs g 0 0",
        "Vds d 0 0.9",
        "Vsb_n 0 b_n {vsb}",
        f"Xn d g 0 b_n {n} w={WIDTH_UM:g} l={{length}} nf=1",
        "Eg_p 0 g_p g 0 1",
        "Ed_p 0 d_p d 0 1",
        "Vsb_p b_p 0 {vsb}",
        f"Xp d_p g_p 0 b_p {p} w={WIDTH_UM:g} l={{length}} nf=1",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    lengths = flavour.lengths if reload is None else (reload[0],)
    biases = flavour.biases if reload is None else (reload[1],)
    saved = " ".join(vectors(kit, device) for device in flavour.devices)
    lines += [
        f"foreach l {' '.join(f'{v:g}' for v in lengths)}",
        f"  foreach v {' '.join(f'{v:g}' for v in biases)}",
        "    alterparam length=$l",
        "    alterparam vsb=$v",
        "    reset",
        f"    save {saved}",
    ]
    for part, (start, stop, step) in enumerate(VDS):
        lines.append(f"    dc vgs {VGS[0]:g} {VGS[1]:g} {VGS[2]:g} vds {start:g} {stop:g} {step:g}")
        for device in flavour.devices:
            lines += [f"    set name = {device}_{{$l}}_{{$v}}_{part}.txt", f"    wrdata $name {vectors(kit, device)}"]
    lines += ["    destroy all", "  end", "end", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def collect(folder: Path, device: str, lengths: tuple[float, ...], biases: tuple[float, ...]) -> dict[str, np.ndarray]:
    vgs = axis(*VGS)
    parts = [axis(*part) for part in VDS]
    vds = np.concatenate(parts)
    shape = (len(lengths), len(biases), len(vds), len(vgs))
    table = {q: np.empty(shape) for q in QUANTITIES}
    for i, length in enumerate(lengths):
        for j, bias in enumerate(biases):
            found = []
            for part, values in enumerate(parts):
                path = folder / f"{device}_{length:g}_{bias:g}_{part}.txt"
                data = read_wrdata(path, len(QUANTITIES) + 1, len(vgs) * len(values), header=True)
                sweep = data[:, 0].reshape(len(values), len(vgs))
                if not np.allclose(sweep, vgs[np.newaxis, :], atol=1e-9):
                    raise TableError(f"{folder}: {device} L {length:g} VSB {bias:g}: VGS column out of order")
                found.append(data[:, 1:].reshape(len(values), len(vgs), len(QUANTITIES)))
            block = np.concatenate(found)
            for k, name in enumerate(QUANTITIES):
                # magnitudes; ngspice gives the gate transcapacitances as -dQg/dV
                table[name][i, j] = np.abs(block[:, :, k])
    return table


def vds_axis() -> np.ndarray:
    return np.concatenate([axis(*part) for part in VDS])


@dataclass(frozen=True)
class Built:
    corner: Corner
    path: Path
    seconds: float


@dataclass(frozen=True)
class Swept:
    """The arrays of one flavour at one corner, read back from its run folder."""

    corner: Corner
    flavour: Flavour
    version: str
    arrays: dict[str, np.ndarray]
    seconds: float


def fresh(folder: Path) -> Path:
    """An empty run folder, so that no file of an earlier run can be read as this run's."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def read_flavour(kit: Kit, flavour: Flavour, folder: Path) -> dict[str, np.ndarray]:
    arrays: dict[str, np.ndarray] = {}
    for device in flavour.devices:
        arrays[f"{device}_model"] = np.array(kit.device(device))
        arrays[f"{device}_l"] = np.array(flavour.lengths)
        arrays[f"{device}_vsb"] = np.array(flavour.biases)
        for name, values in collect(folder, device, flavour.lengths, flavour.biases).items():
            arrays[f"{device}_{name}"] = values
    return arrays


def sweep(kit: Kit, corner: Corner, flavour: Flavour, work: Path) -> Swept:
    start = time.monotonic()
    folder = fresh(work / corner.name / flavour.name)
    result = run(kit, folder, deck(kit, corner, flavour))
    return Swept(corner, flavour, result.version, read_flavour(kit, flavour, folder), time.monotonic() - start)


def sweep_reloading(kit: Kit, corner: Corner, flavour: Flavour, work: Path) -> Swept:
    """The same sweep with one ngspice run, and so one model load, for every (L, VSB) step."""
    start = time.monotonic()
    folder = fresh(work / corner.name / flavour.name)
    result = None
    for length in flavour.lengths:
        for bias in flavour.biases:
            result = run(kit, folder, deck(kit, corner, flavour, reload=(length, bias)), f"step_{length:g}_{bias:g}.cir")
    assert result is not None
    return Swept(corner, flavour, result.version, read_flavour(kit, flavour, folder), time.monotonic() - start)


def save(corner: Corner, parts: list[Swept], path: Path) -> None:
    versions = {part.version for part in parts}
    if len(versions) != 1:
        raise TableError(f"corner {corner.name}: runs of different ngspice versions {sorted(versions)}")
    arrays: dict[str, np.ndarray] = {
        "corner": np.array(corner.name),
        "process": np.array(corner.process),
        "temp": np.array(corner.temp),
        "ngspice": np.array(versions.pop()),
        "width_um": np.array(WIDTH_UM),
        "vds": vds_axis(),
        "vgs": axis(*VGS),
    }
    for part in parts:
        arrays.update(part.arrays)
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(path, **arrays)  # type: ignore[arg-type]


def build(kit: Kit, corners: list[Corner], out: Path, work: Path, jobs: int, reloading: bool = False) -> list[Built]:
    """Every corner and flavour in parallel; a corner is written, with a progress line, once all its flavours are in."""
    worker = sweep_reloading if reloading else sweep
    if jobs < 1:
        raise TableError(f"jobs must be 1 or more, not {jobs}")
    parts: dict[str, list[Swept]] = {c.name: [] for c in corners}
    done: list[Built] = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(worker, kit, c, f, work): (c, f) for c in corners for f in FLAVOURS}
        for future in as_completed(futures):
            try:
                swept = future.result()
            except (SpiceError, TableError) as error:
                for other in futures:
                    other.cancel()
                failed, flavour = futures[future]
                raise TableError(f"corner {failed.name} ({flavour.name}): {error}") from None
            found = parts[swept.corner.name]
            found.append(swept)
            if len(found) < len(FLAVOURS):
                continue
            path = out / f"{swept.corner.name}.npz"
            save(swept.corner, found, path)
            seconds = sum(part.seconds for part in found)
            done.append(Built(swept.corner, path, seconds))
            print(f"tables: {len(done)}/{len(corners)} corners, {swept.corner.name} in {seconds:.1f} s of runs", file=sys.stderr, flush=True)
    return sorted(done, key=lambda b: corners.index(b.corner))
