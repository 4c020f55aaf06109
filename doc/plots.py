import os
import re
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

CORNER = "tt"
RUN = f"build/signoff/fantrace.sim.curves/spec/curves/{CORNER}"
MODEL_RUN = f"build/signoff/fantrace.sim.model/spec/model/{CORNER}"
WAKE_RUN = f"build/signoff/fantrace.sim.wake/spec/wake/{CORNER}"
LEAD_OFF_RUN = f"build/signoff/fantrace.sim.leadoff/spec/leadoff/{CORNER}"
LEAD_OPEN = (4e-3, 10e-3)         # INP's lead in the leadoff bench
OUTPUT = "doc"


def read(run, name, columns=2):
    path = os.path.join(run, name)
    if not os.path.isfile(path):
        sys.exit(f"plots: {path} is missing; run the curves and model benches first")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        sys.exit(f"plots: {path} is not {columns} columns of numbers")
    return data.T


# Netlists as signoff lists them in the run's cells.spice
def simulated(run, model=False):
    path = os.path.join(run, "cells.spice")
    if not os.path.isfile(path):
        sys.exit(f"plots: {path} is missing; run the curves and wake benches first")
    with open(path) as handle:
        text = handle.read()
    blocks = {}
    for name, kind in re.findall(r"^\* (\w+)(, [^\n]*)?$", text, flags=re.MULTILINE):
        if not re.search(rf"^\.subckt {name}\s", text, flags=re.MULTILINE | re.IGNORECASE):
            continue
        if kind not in ("", ", extracted by Magic"):
            sys.exit(f"plots: {path} gives {name} an unknown netlist ({kind[2:]})")
        blocks[name] = bool(kind)
    if not blocks:
        sys.exit(f"plots: {path} names no block")
    schematic = sorted(name for name, extracted in blocks.items() if not extracted)
    if not schematic:
        netlists = "every block extracted"
    elif len(schematic) == len(blocks):
        netlists = "every block from its schematic"
    else:
        netlists = " and ".join(schematic) + " from the schematic, the other blocks extracted"
    text = f"{CORNER}, {netlists}"
    return text + " and the fitted model" if model else text


def save(figure, axes, title, name):
    axes.set_xlabel("frequency (Hz)")
    axes.set_title(title + "\n" + simulated(RUN, model=True), fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(OUTPUT, name))


def frequency_response():
    frequency, gain = read(RUN, "curves_gain.dat")
    supply_frequency, supply = read(RUN, "curves_supply.dat")
    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axes.semilogx(frequency, gain, label="differential gain")
    axes.semilogx(supply_frequency, supply, label="VDD to output")
    axes.semilogx(frequency, gain - np.interp(frequency, supply_frequency, supply),
                  "--", label="PSRR, input-referred")
    model_frequency, dm_real, dm_imag = read(MODEL_RUN, "model_responses_dm.txt", 3)
    _, vdd_real, vdd_imag = read(MODEL_RUN, "model_responses_vdd.txt", 3)
    psrr = 20 * np.log10(np.hypot(dm_real, dm_imag) / np.hypot(vdd_real, vdd_imag))
    axes.semilogx(model_frequency, psrr, ":", color="black", label="PSRR, fitted model")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylabel("dB")
    save(figure, axes, "Gain and supply rejection", "gain_psrr.png")


def noise_density():
    frequency, density = read(RUN, "curves_noise.dat")
    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axes.loglog(frequency, density, label="transistors")
    model_frequency, model_density = read(MODEL_RUN, "model_responses_noise.txt")
    axes.loglog(model_frequency, model_density * 1e9, ":", color="black", label="fitted model")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.axvspan(0.5, 150, alpha=0.1, label="0.5 to 150 Hz")
    axes.set_ylabel("input noise (nV/rtHz)")
    save(figure, axes, "Input-referred noise, code 64", "noise.png")


# Panels of one time plot, stacked
def finish(figure, panels, name, place="best"):
    for axes in panels:
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8, loc=place)
    figure.tight_layout()
    figure.savefig(os.path.join(OUTPUT, name))


def wake_up():
    time, enable, output = read(WAKE_RUN, "wake.dat", 3)
    high = enable > enable.max() / 2
    parked = np.argmax((time > 50e-6) & ~high)
    rise = time[parked + np.argmax(high[parked:])]
    shown = (time > rise - 20e-6) & (time < rise + 80e-6)
    microseconds = (time[shown] - rise) * 1e6
    settled = output[-1]

    figure, (whole, zoom) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 4.4), dpi=100)
    whole.plot(microseconds, output[shown], label="OUT - REF")
    whole.set_ylabel("mV")
    zoom.plot(microseconds, output[shown], label="OUT - REF")
    zoom.axhspan(settled - 1.5, settled + 1.5, alpha=0.15, label="1.5 mV about the settled value")
    zoom.set_ylim(settled - 10, settled + 10)
    zoom.set_ylabel("mV")
    zoom.set_xlabel("time from EN rising (us)")
    whole.set_title("Wake-up after 200 us powered down, inputs shorted, code 64\n"
                    + simulated(WAKE_RUN), fontsize=9)
    finish(figure, (whole, zoom), "wake.png")


def lead_off():
    time, flag_p, flag_n, output = read(LEAD_OFF_RUN, "leadoff.dat", 4)
    shown = (time > 2e-3) & (time < 22e-3)
    milliseconds = time[shown] * 1e3
    before = output[np.searchsorted(time, LEAD_OPEN[0]) - 1]

    figure, (flags, amplifier) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 4.4), dpi=100)
    flags.plot(milliseconds, flag_p[shown], label="LOFFP")
    flags.plot(milliseconds, flag_n[shown], "--", label="LOFFN")
    flags.set_ylabel("V")
    amplifier.plot(milliseconds, output[shown], label="OUT - REF")
    amplifier.axhspan(before - 1.5, before + 1.5, alpha=0.15, label="1.5 mV about its value before")
    amplifier.set_ylim(before - 20, before + 20)
    amplifier.set_ylabel("mV")
    amplifier.set_xlabel("time (ms)")
    for axes in (flags, amplifier):
        axes.axvspan(LEAD_OPEN[0] * 1e3, LEAD_OPEN[1] * 1e3, color="grey", alpha=0.1)
    flags.set_title("INP's lead open from 4 to 10 ms (shaded), LOEN high\n"
                    + simulated(LEAD_OFF_RUN), fontsize=9)
    finish(figure, (flags, amplifier), "leadoff.png", place="upper right")


if __name__ == "__main__":
    frequency_response()
    noise_density()
    wake_up()
    lead_off()
