from __future__ import annotations

from pathlib import Path

from gyrator.design import CODES, MIDDLE_CODE
from gyrator.measure import MeasureError, fit_admittance, largest, least, leq_band, leq_pointwise
from gyrator.spice import SpiceError, read_wrdata

# each file holds frequency, Re and Im of v(in, ref) for 1 A into IN
AC_FILE = "ac_c{code}.txt"
# the ac bench sweeps to here; a band that reaches the end of a shorter sweep would be a made-up figure
SWEEP_HIGH_HZ = 20e6
# each holds the operating point's scale column, then the supply current and the levels of IN, Z and W
DC_FILES = {"on": "dc_on_c{code}.txt", "off": "dc_off_c{code}.txt"}
DC_COLUMNS = 5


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
    for state, pattern in DC_FILES.items():
        for code in CODES:
            try:
                row = read_wrdata(folder / pattern.format(code=code), DC_COLUMNS, rows=1, header=True)[0]
            except SpiceError as error:
                raise PostError(f"dc, EN {state}, code {code}: {error}") from None
            found.setdefault(state, {})[str(code)] = [float(value) for value in row[1:]]
    try:
        idd = largest({code: values[0] for code, values in found["on"].items()})[1]
        ioff = largest({code: values[0] for code, values in found["off"].items()})[1]
    except MeasureError as error:
        raise PostError(f"dc: {error}") from None
    middle = found["on"][str(MIDDLE_CODE)]
    return {"idd_ua": idd * 1e6, "ioff_na": ioff * 1e9, "in_v": middle[1], "z_v": middle[2], "w_v": middle[3]}


POSTS = {"ac": ac_figures, "dc": dc_figures}


def printed(figures: dict[str, float]) -> str:
    return "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())
