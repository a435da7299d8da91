from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.figure import Figure  # noqa: E402
import numpy as np  # noqa: E402

from gyrator.design import CODES  # noqa: E402
from gyrator.measure import leq_band, leq_pointwise  # noqa: E402
from gyrator.post import AC_FILE, WAKE_EN_S, wake_of_code, wake_trace  # noqa: E402
from gyrator.spice import read_wrdata  # noqa: E402

COMMAND = "gyrator plot-block (make block-plots)"


def write(folder: Path, out: Path, run_name: str) -> list[Path]:
    """The port impedance and Leq(f) of each code from the files of one run of benches/ac.sp."""
    out.mkdir(parents=True, exist_ok=True)
    data = {code: read_wrdata(folder / AC_FILE.format(code=code), 3) for code in CODES}
    colours = plt.colormaps["viridis"](np.linspace(0, 0.85, len(CODES)))

    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for code, rows in data.items():
        impedance = rows[:, 1] + 1j * rows[:, 2]
        magnitude.loglog(rows[:, 0], np.abs(impedance), color=colours[code], label=f"code {code}")
        phase.semilogx(rows[:, 0], np.degrees(np.angle(impedance)), color=colours[code])
    magnitude.set_ylabel("|Z| (ohm)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=8)
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
    written = [finish(figure, out / "port_impedance.png", f"made by {COMMAND} from {run_name}")]

    figure, axes = plt.subplots(figsize=(7, 4.5))
    for code, rows in data.items():
        leq = leq_pointwise(rows[:, 0], 1 / (rows[:, 1] + 1j * rows[:, 2]))
        edge = leq_band(rows[:, 0], leq)
        axes.semilogx(rows[:, 0], leq * 1e6, color=colours[code], label=f"code {code}, within 10% to {edge / 1e6:.2f} MHz")
        axes.axvline(edge, color=colours[code], linestyle=":", linewidth=1)
    axes.axvline(2e6, color="black", linestyle="--", linewidth=1, label="2 MHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("Leq = -1/(w Im Y) (uH)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    written.append(finish(figure, out / "leq_band.png", f"made by {COMMAND} from {run_name}"))
    return written


def write_wake(folder: Path, out: Path, run_name: str) -> Path:
    """|Z| at 2 MHz from the sliding lock-in against time after EN, each code over its settled value, from one run of benches/wake.sp."""
    out.mkdir(parents=True, exist_ok=True)
    colours = plt.colormaps["viridis"](np.linspace(0, 0.85, len(CODES)))
    figure, axes = plt.subplots(figsize=(7, 4.5))
    for code in CODES:
        wake_s, settled = wake_of_code(folder, code)
        ends, zmag = wake_trace(folder, code)
        axes.plot((ends - WAKE_EN_S) * 1e6, zmag / settled, color=colours[code], label=f"code {code}, {wake_s * 1e6:.3f} us")
        axes.axvline(wake_s * 1e6, color=colours[code], linestyle=":", linewidth=1)
    for bound in (0.95, 1.05):
        axes.axhline(bound, color="black", linestyle="--", linewidth=0.8)
    axes.axvline(2, color="red", linestyle="--", linewidth=1, label="limit, 2 us")
    axes.set_xlabel("end of the one-period window after EN (us)")
    axes.set_ylabel("|Z| at 2 MHz over its settled value")
    axes.set_ylim(0, 2.5)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    return finish(figure, out / "wake.png", f"made by {COMMAND} from {run_name}")


def finish(figure: Figure, target: Path, note: str) -> Path:
    figure.text(0.01, 0.01, note, fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(target, dpi=90)
    plt.close(figure)
    return target
