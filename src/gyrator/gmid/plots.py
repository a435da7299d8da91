"""Plots of the gm/ID tables of one corner."""

from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COMMAND = "gyrator plots (make plots)"
VDS = 0.9


def write(path: Path, out: Path) -> list[Path]:
    data = np.load(path)
    corner = str(data["corner"])
    vds = np.asarray(data["vds"])
    column = int(np.argmin(np.abs(vds - VDS)))
    width = float(data["width_um"])
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for device in ("nfet", "pfet"):
        current = data[f"{device}_id"][:, 0, column, :]
        gm = data[f"{device}_gm"][:, 0, column, :]
        gds = data[f"{device}_gds"][:, 0, column, :]
        lengths = data[f"{device}_l"]
        on = current > 1e-12
        figure, (left, right) = plt.subplots(1, 2, figsize=(11, 4.5))
        colours = plt.colormaps["viridis"](np.linspace(0, 0.95, len(lengths)))
        for i, length in enumerate(lengths):
            mask = on[i]
            gm_id = gm[i, mask] / current[i, mask]
            left.semilogx(current[i, mask] / width, gm_id, color=colours[i], label=f"L = {length:g} um")
            right.semilogy(gm_id, gm[i, mask] / gds[i, mask], color=colours[i], label=f"L = {length:g} um")
        left.set_xlabel("ID/W (A/um)")
        left.set_ylabel("gm/ID (1/V)")
        right.set_xlabel("gm/ID (1/V)")
        right.set_ylabel("gm/gds")
        for axes in (left, right):
            axes.grid(True, which="both", alpha=0.3)
        left.legend(fontsize=7, ncol=2)
        figure.suptitle(f"{data[f'{device}_model']} at {corner}, |VDS| = {vds[column]:g} V, VSB = 0")
        figure.text(0.01, 0.01, f"made by {COMMAND} from build/gmid/{corner}.npz ({data['ngspice']})", fontsize=7)
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        target = out / f"gmid_{device}_{corner}.png"
        figure.savefig(target, dpi=90)
        plt.close(figure)
        written.append(target)
    return written
