import os
import sys

import numpy as np
from scipy import linalg

from fantrace.ngspice import SimulationError, read_table

FREQUENCY = 40.0
FIT_START = 25e-3
FIT_STOP = 75e-3
POINTS = 4000


class FitError(Exception):
    pass


def read_columns(path):
    """Time, vin and vout from an ngspice wrdata file with wr_singlescale and wr_vecnames."""
    try:
        table = read_table(path, "time", ("vin", "vout"))
    except SimulationError as error:
        raise FitError(str(error)) from None
    return table["time"], table["vin"], table["vout"]


def phasor(time, signal, frequency=FREQUENCY):
    """Complex amplitude of one tone, fitted with a DC term and a linear drift."""
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.sin(omega * time), np.cos(omega * time),
                             np.ones_like(time), time - time.mean()])
    coefficients, *_ = linalg.lstsq(basis, signal)
    return complex(coefficients[0], coefficients[1])


def gain(time, vin, vout, start=FIT_START, stop=FIT_STOP, frequency=FREQUENCY):
    """Signed gain at the test tone: magnitude of vout/vin, negative if out of phase."""
    if time.size < 3 or np.any(np.diff(time) <= 0):
        raise FitError("time is not increasing")
    if time[0] > start or time[-1] < stop * (1 - 1e-6):
        raise FitError(f"the record spans {time[0]:.4g} to {time[-1]:.4g} s, "
                       f"short of {start:.4g} to {stop:.4g} s")

    # ngspice steps are uneven, so resample before the fit
    grid = np.linspace(start, min(stop, time[-1]), POINTS)
    tone_in = phasor(grid, np.interp(grid, time, vin), frequency)
    tone_out = phasor(grid, np.interp(grid, time, vout), frequency)
    if abs(tone_in) == 0:
        raise FitError("no test tone at the input")
    ratio = tone_out / tone_in
    sign = 1.0 if ratio.real >= 0 else -1.0
    return sign * abs(ratio)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        value = gain(*read_columns(os.path.join(folder, "signal.dat")))
    except FitError as error:
        print(f"sinefit: {error}", file=sys.stderr)
        return 1
    print(f"gain = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
