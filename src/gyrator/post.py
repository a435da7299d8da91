from __future__ import annotations

from pathlib import Path

import numpy as np
import numpy.typing as npt

from gyrator.design import CODES, MIDDLE_CODE
from gyrator.measure import (
    FREQ_MATCH, MeasureError, fit_admittance, largest, least, leq_band, leq_pointwise, record_difference, sliding_impedance,
    wake_time,
)
from gyrator.spice import SpiceError, read_wrdata

# each file holds frequency, Re and Im of v(in, ref) for 1 A into IN
AC_FILE = "ac_c{code}.txt"
# the ac bench sweeps to here; a band that reaches the end of a shorter sweep would be a made-up figure
SWEEP_HIGH_HZ = 20e6
# with EN high each holds the operating point's scale column, the supply current and the levels of IN, Z and W,
# and with EN low the scale column, the currents of the VDD, REF, EN, CODE1 and CODE0 sources and the level of IN
DC_FILES = {"on": ("dc_on_c{code}.txt", 5), "off": ("dc_off_c{code}.txt", 7)}
OFF_SOURCES = 5

# wake benches: the EN-high point (supply current, V(IN, REF)), |Z| from the .ac around it with 1 A
# into IN, and the transient from the EN-low point (V(IN, REF), current into IN) with the sine at +1 uA
# and again at -1 uA
WAKE_FILES = {
    "op": "wake_op_c{code}.txt", "ac": "wake_ac_c{code}.txt", "tran": "wake_c{code}.txt", "tran_minus": "wake_minus_c{code}.txt",
}
WAKE_HZ = 2e6
WAKE_EN_S = 50e-9
WAKE_RUN_S = 5e-6
WAKE_SLIDE_S = 25e-9
# well below the least live supply current, 49 uA at code 0 and ff -40 C
WAKE_FLOOR_A = 10e-6
# a live EN-high point holds IN within 10 mV of REF at every corner and sample, and one far off it gives no settled |Z|
WAKE_OFFSET_V = 0.05


class PostError(Exception):
    pass


def ac_figures(folder: Path) -> dict[str, float]:
    leq, band, fits = {}, {}, {}
    for code in CODES:
        try:
            data = read_wrdata(folder / AC_FILE.format(code=code), 3)
            if data[-1, 0] < SWEEP_HIGH_HZ * (1 - 1e-6):
                raise MeasureError(f"the sweep ends at {data[-1, 0]:g} Hz, short of {SWEEP_HIGH_HZ:g} Hz")
            voltage = data[:, 1] + 1j * data[:, 2]
            if any(voltage == 0):
                raise MeasureError("the port voltage is zero")
            admittance = 1 / voltage
            fits[code] = fit_admittance(data[:, 0], admittance)
            band[str(code)] = leq_band(data[:, 0], leq_pointwise(data[:, 0], admittance)) / 1e6
        except (SpiceError, MeasureError) as error:
            raise PostError(f"ac, code {code}: {error}") from None
        leq[str(code)] = fits[code].l_h * 1e6
    try:
        most, fewest, narrowest = largest(leq)[1], least(leq)[1], least(band)[1]
    except MeasureError as error:
        raise PostError(f"ac: {error}") from None
    middle = fits[MIDDLE_CODE]
    figures = {
        "leq_mid_uh": middle.l_h * 1e6, "leq_ratio": most / fewest, "leq_band_mhz": narrowest,
        "req_kohm": middle.rp_ohm / 1e3, "rs_ohm": middle.rs_ohm,
    }
    return figures | {f"leq_c{code}_uh": leq[str(code)] for code in CODES}


def dc_figures(folder: Path) -> dict[str, float]:
    found: dict[str, dict[str, list[float]]] = {}
    for state, (pattern, columns) in DC_FILES.items():
        for code in CODES:
            try:
                row = read_wrdata(folder / pattern.format(code=code), columns, rows=1, header=True)[0]
            except SpiceError as error:
                raise PostError(f"dc, EN {state}, code {code}: {error}") from None
            found.setdefault(state, {})[str(code)] = [float(value) for value in row[1:]]
    off = found["off"]
    try:
        idd = largest({code: values[0] for code, values in found["on"].items()})[1]
        ioff = largest({code: sum(abs(value) for value in values[:OFF_SOURCES]) for code, values in off.items()})[1]
        ioff_vdd = largest({code: abs(values[0]) for code, values in off.items()})[1]
        ioff_ref = largest({code: abs(values[1]) for code, values in off.items()})[1]
    except MeasureError as error:
        raise PostError(f"dc: {error}") from None
    middle = found["on"][str(MIDDLE_CODE)]
    return {
        "idd_ua": idd * 1e6, "ioff_na": ioff * 1e9, "ioff_vdd_na": ioff_vdd * 1e9, "ioff_ref_na": ioff_ref * 1e9,
        "in_v": middle[1], "z_v": middle[2], "w_v": middle[3], "in_off_v": off[str(MIDDLE_CODE)][OFF_SOURCES],
    }


def wake_trace(folder: Path, code: int) -> tuple[npt.NDArray[np.float64], npt.NDArray[np.float64]]:
    """|Z| at 2 MHz of each window after EN, from the difference of the two transients. IN's own
    settling after EN is the same in both and drops out, while the drive's response doubles."""
    plus = read_wrdata(folder / WAKE_FILES["tran"].format(code=code), 3, header=True)
    minus = read_wrdata(folder / WAKE_FILES["tran_minus"].format(code=code), 3, header=True)
    time, voltage, current = record_difference(
        (plus[:, 0], plus[:, 1], plus[:, 2]), (minus[:, 0], minus[:, 1], minus[:, 2])
    )
    return sliding_impedance(time, voltage, current, WAKE_HZ, WAKE_EN_S + 1 / WAKE_HZ, WAKE_EN_S + WAKE_RUN_S, WAKE_SLIDE_S)


def wake_of_code(folder: Path, code: int) -> tuple[float, float]:
    """Seconds from EN until |Z| at 2 MHz stays within 5% of the .ac value, or the run's length after EN
    when the EN-high point draws less than the floor or |Z| never settles, and that settled |Z|."""
    op = read_wrdata(folder / WAKE_FILES["op"].format(code=code), 3, rows=1, header=True)[0]
    ac = read_wrdata(folder / WAKE_FILES["ac"].format(code=code), 3, rows=1, header=True)[0]
    ends, zmag = wake_trace(folder, code)
    supply, offset = float(op[1]), float(op[2])
    if abs(ac[0] / WAKE_HZ - 1) > FREQ_MATCH:
        raise MeasureError(f"the .ac point is at {ac[0]:g} Hz, not {WAKE_HZ:g} Hz")
    if supply >= WAKE_FLOOR_A and abs(offset) > WAKE_OFFSET_V:
        raise MeasureError(f"the EN-high point has IN {1e3 * offset:.1f} mV from REF, so it is not the settled port")
    settled = float(np.hypot(ac[1], ac[2]))
    return wake_time(ends, zmag, settled, supply, WAKE_FLOOR_A, WAKE_EN_S, WAKE_RUN_S).wake_s, settled


def wake_figures(folder: Path, codes: tuple[int, ...] = CODES) -> dict[str, float]:
    wake, settled = {}, {}
    for code in codes:
        try:
            seconds, settled[str(code)] = wake_of_code(folder, code)
        except (SpiceError, MeasureError) as error:
            raise PostError(f"wake, code {code}: {error}") from None
        wake[str(code)] = seconds * 1e6
    try:
        slowest = largest(wake)[1]
    except MeasureError as error:
        raise PostError(f"wake: {error}") from None
    # wake_us falls on the 25 ns grid and may repeat over the samples, so the settled |Z| goes beside it
    if len(codes) == 1:
        return {"wake_us": slowest, "zset_kohm": settled[str(codes[0])] / 1e3}
    figures = {"wake_us": slowest} | {f"wake_c{code}_us": wake[str(code)] for code in codes}
    return figures | {f"zset_c{code}_kohm": settled[str(code)] / 1e3 for code in codes}


def wake_mid_figures(folder: Path) -> dict[str, float]:
    return wake_figures(folder, (MIDDLE_CODE,))


POSTS = {"ac": ac_figures, "dc": dc_figures, "wake": wake_figures, "wake_mid": wake_mid_figures}


def printed(figures: dict[str, float]) -> str:
    return "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())
