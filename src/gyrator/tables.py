"""gm/ID tables of the kit's core devices, one ngspice run for each corner."""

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
from gyrator.spice import Run, SpiceError, read_wrdata, run

# grid: L in um, voltages as magnitudes (VSB is the reverse bias of the body)
# steps of about 1.2 in L hold the interpolation error of ID near 0.4%
LENGTHS_UM = (
    0.15, 0.18, 0.22, 0.25, 0.3, 0.35, 0.42, 0.5, 0.6, 0.7, 0.85, 1.0,
    1.2, 1.4, 1.7, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0, 7.0, 8.0,
)
VSB = (0.0, 0.25, 0.5, 0.75, 1.0, 1.25)
VGS = (0.0, 1.8, 0.025)
VDS = (0.05, 1.8, 0.05)
WIDTH_UM = 5.0
DEVICES = ("nfet", "pfet")
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "vth")


class TableError(Exception):
    pass


def axis(start: float, stop: float, step: float) -> np.ndarray:
    count = round((stop - start) / step) + 1
    return np.round(start + step * np.arange(count), 6)


def vectors(kit: Kit, device: str) -> str:
    return " ".join(f"@m.x{device[0]}.m{kit.device(device)}[{q}]" for q in QUANTITIES)


def deck(kit: Kit, corner: Corner, reload: tuple[float, float] | None = None) -> str:
    """The table deck of one corner. With reload, one (L, VSB) step alone.

    Both devices hang on the same two swept sources, the pfet through inverting
    E sources, so that every point of a sweep serves both tables.
    """
    n, p = kit.device("nfet"), kit.device("pfet")
    lines = [
        f"* gm/ID tables at {corner.name}",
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
    lengths = LENGTHS_UM if reload is None else (reload[0],)
    biases = VSB if reload is None else (reload[1],)
    lines += [
        f"foreach l {' '.join(f'{v:g}' for v in lengths)}",
        f"  foreach v {' '.join(f'{v:g}' for v in biases)}",
        "    alterparam length=$l",
        "    alterparam vsb=$v",
        "    reset",
        f"    save {vectors(kit, 'nfet')} {vectors(kit, 'pfet')}",
        f"    dc vgs {VGS[0]:g} {VGS[1]:g} {VGS[2]:g} vds {VDS[0]:g} {VDS[1]:g} {VDS[2]:g}",
    ]
    for device in DEVICES:
        lines += [f"    set name = {device}_{{$l}}_{{$v}}.txt", f"    wrdata $name {vectors(kit, device)}"]
    lines += ["    destroy all", "  end", "end", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def collect(folder: Path, device: str, lengths: tuple[float, ...], biases: tuple[float, ...]) -> dict[str, np.ndarray]:
    vgs, vds = axis(*VGS), axis(*VDS)
    shape = (len(lengths), len(biases), len(vds), len(vgs))
    table = {q: np.empty(shape) for q in QUANTITIES}
    for i, length in enumerate(lengths):
        for j, bias in enumerate(biases):
            path = folder / f"{device}_{length:g}_{bias:g}.txt"
            data = read_wrdata(path, len(QUANTITIES) + 1, len(vgs) * len(vds), header=True)
            sweep = data[:, 0].reshape(len(vds), len(vgs))
            if not np.allclose(sweep, vgs[np.newaxis, :], atol=1e-9):
                raise TableError(f"{folder}: {device} L {length:g} VSB {bias:g}: VGS column out of order")
            for k, name in enumerate(QUANTITIES):
                values = data[:, k + 1].reshape(len(vds), len(vgs))
                # magnitudes; ngspice gives the gate transcapacitances as -dQg/dV
                table[name][i, j] = np.abs(values)
    return table


@dataclass(frozen=True)
class Built:
    corner: Corner
    path: Path
    seconds: float


def fresh(folder: Path) -> Path:
    """An empty run folder, so that no file of an earlier run can be read as this run's."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def build_corner(kit: Kit, corner: Corner, out: Path, work: Path) -> Built:
    start = time.monotonic()
    folder = fresh(work / corner.name)
    result = run(kit, folder, deck(kit, corner))
    save(kit, corner, result, folder, out / f"{corner.name}.npz")
    return Built(corner, out / f"{corner.name}.npz", time.monotonic() - start)


def build_corner_reloading(kit: Kit, corner: Corner, out: Path, work: Path) -> Built:
    """The same table with one ngspice run, and so one model load, for every (L, VSB) step."""
    start = time.monotonic()
    folder = fresh(work / corner.name)
    result = None
    for length in LENGTHS_UM:
        for bias in VSB:
            result = run(kit, folder, deck(kit, corner, reload=(length, bias)), f"step_{length:g}_{bias:g}.cir")
    assert result is not None
    save(kit, corner, result, folder, out / f"{corner.name}.npz")
    return Built(corner, out / f"{corner.name}.npz", time.monotonic() - start)


def save(kit: Kit, corner: Corner, result: Run, folder: Path, path: Path) -> None:
    arrays: dict[str, np.ndarray] = {
        "corner": np.array(corner.name),
        "process": np.array(corner.process),
        "temp": np.array(corner.temp),
        "ngspice": np.array(result.version),
        "width_um": np.array(WIDTH_UM),
        "vsb": np.array(VSB),
        "vds": axis(*VDS),
        "vgs": axis(*VGS),
    }
    for device in DEVICES:
        arrays[f"{device}_model"] = np.array(kit.device(device))
        arrays[f"{device}_l"] = np.array(LENGTHS_UM)
        for name, values in collect(folder, device, LENGTHS_UM, VSB).items():
            arrays[f"{device}_{name}"] = values
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(path, **arrays)  # type: ignore[arg-type]


def build(kit: Kit, corners: list[Corner], out: Path, work: Path, jobs: int, reloading: bool = False) -> list[Built]:
    """Every corner in parallel, a progress line as each one ends."""
    worker = build_corner_reloading if reloading else build_corner
    if jobs < 1:
        raise TableError(f"jobs must be 1 or more, not {jobs}")
    done: list[Built] = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(worker, kit, c, out, work): c for c in corners}
        for future in as_completed(futures):
            try:
                built = future.result()
            except (SpiceError, TableError) as error:
                for other in futures:
                    other.cancel()
                raise TableError(f"corner {futures[future].name}: {error}") from None
            done.append(built)
            print(f"tables: {len(done)}/{len(corners)} corners, {built.corner.name} in {built.seconds:.1f} s", file=sys.stderr, flush=True)
    return sorted(done, key=lambda b: corners.index(b.corner))
