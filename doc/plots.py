import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

RUN = "build/signoff/fantrace.sim.curves/spec/curves/tt"
OUTPUT = "doc"
NOTE = "schematic, tt, 1.8 V, 27 C (curves bench)"


def read(name):
    path = os.path.join(RUN, name)
    if not os.path.isfile(path):
        sys.exit(f"plots: {path} is missing; run the curves bench first")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        sys.exit(f"plots: {path} is not two columns of numbers")
    return data[:, 0], data[:, 1]


def save(figure, axes, title, name):
    axes.set_xlabel("frequency (Hz)")
    axes.set_title(title + ", " + NOTE, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(OUTPUT, name))


def frequency_response():
    frequency, gain = read("curves_gain.dat")
    supply_frequency, supply = read("curves_supply.dat")
    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axes.semilogx(frequency, gain, label="differential gain")
    axes.semilogx(supply_frequency, supply, label="VDD to output")
    axes.semilogx(frequency, gain - np.interp(frequency, supply_frequency, supply),
                  "--", label="PSRR, input-referred")
    axes.set_ylabel("dB")
    save(figure, axes, "Gain and supply rejection", "gain_psrr.png")


def noise_density():
    frequency, density = read("curves_noise.dat")
    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axes.loglog(frequency, density)
    axes.axvspan(0.5, 150, alpha=0.1, label="0.5 to 150 Hz")
    axes.set_ylabel("input noise (nV/rtHz)")
    save(figure, axes, "Input-referred noise, code 64", "noise.png")


if __name__ == "__main__":
    frequency_response()
    noise_density()
