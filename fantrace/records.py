import argparse
import datetime
import math
import os
import re
import resource
import sys

import numpy as np

from fantrace import search
from fantrace.modelfit import noise_density
from fantrace.ngspice import SimulationError, read_table, run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ELECTRODE = os.path.join(ROOT, "benches", "electrode.spice")

VDD = 1.8
VCM = 0.5
VREF = 0.9
CODES = 1 << search.BITS

# TRIM RECORD
TEMPS = (-20.0, 27.0, 85.0)
ROOM = 27.0
TRIMMED_MAX = 150e-6          # V, offset after trim at 27 C
HELD_MAX = 600e-6             # V, 27 C code kept at -20 and 85 C
SPREAD_MAX = 5.0              # %, row trim_lsb_spread

# ECG RECORD
DURATION = 10.0               # s
RATE = 1000.0                 # PWL points per second
HEART_RATE = 72.0             # beats per minute
SIGNAL_PP = 1e-3              # V
ELECTRODE_OFFSET = 50e-3      # V, half-cell offset on INP
BAND = (0.5, 150.0)           # Hz
SEED = 1
NOISE_AGREEMENT = 0.10        # PWL band rms against the density integral
GAIN_NOMINAL = 10.0
GAIN_TOLERANCE = 1.0          # %
NOISE_MAX = 5e-6              # Vrms over BAND
PLOT_SECONDS = 2.0

# amplitude (of R), centre in the beat (s), width (s)
WAVES = {
    "P": (0.12, 0.20, 0.025),
    "Q": (-0.10, 0.33, 0.008),
    "R": (1.00, 0.35, 0.010),
    "S": (-0.20, 0.37, 0.010),
    "T": (0.30, 0.60, 0.040),
}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)


class RecordError(Exception):
    pass


# MODEL CARD
def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise RecordError(f"card value is not a number: {text}")
    value, suffix = match.groups()
    return float(value) * SUFFIXES.get((suffix or "").lower(), 1.0)


def read_card(path):
    """Model name and parameters of the fantrace card in a file."""
    if not os.path.isfile(path):
        raise RecordError(f"no card at {path}")
    with open(path) as handle:
        lines = [line.strip() for line in handle]

    statements = []
    for line in lines:
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)

    cards = [text for text in statements
             if re.match(r"\.model\s+\S+\s+fantrace\b", text, re.IGNORECASE)]
    if len(cards) != 1:
        raise RecordError(f"{path} holds {len(cards)} fantrace model cards, not one")
    name = cards[0].split()[1]
    body = re.sub(r"^\.model\s+\S+\s+fantrace", "", cards[0], flags=re.IGNORECASE)
    body = re.sub(r"\s*=\s*", "=", body.replace("(", " ").replace(")", " "))
    parameters = {}
    for token in body.split():
        key, equals, value = token.partition("=")
        if not equals or not value:
            raise RecordError(f"{path}: cannot read '{token}'")
        parameters[key.lower()] = number(value)

    missing = [key for key in ("gain", "noise_white", "noise_flicker") if key not in parameters]
    if missing:
        raise RecordError(f"{path} sets no " + ", ".join(missing))
    if parameters["gain"] <= 0:
        raise RecordError(f"{path}: gain {parameters['gain']:g} is not positive")
    return name, parameters


def inputs(card, osdi):
    card, osdi = os.path.abspath(card), os.path.abspath(osdi)
    if not os.path.isfile(osdi):
        raise RecordError(f"no compiled model at {osdi}")
    name, parameters = read_card(card)
    return card, osdi, name, parameters


def fresh(folder, names):
    """Remove a previous record's files, so that a failed run leaves none behind."""
    os.makedirs(folder, exist_ok=True)
    for name in names:
        path = os.path.join(folder, name)
        if os.path.exists(path):
            os.remove(path)


def simulations(folder, runs=None):
    """Folder for the decks and their logs, kept apart from the record."""
    path = runs or os.path.join(folder, "ngspice")
    os.makedirs(path, exist_ok=True)
    return path


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def verdict(passed):
    return "PASS" if passed else "MISS"


def today():
    return datetime.date.today().isoformat()


# TRIM TABLE
TRIM_BENCH = """
* SUPPLY, INPUTS SHORTED AT THE COMMON MODE
vsupply vdd 0 {vdd:g}
vcommon common 0 {vcm:g}
vreference refsource 0 {vref:g}
rreference refsource ref 10
cload out 0 20p

* TRIM PINS FROM THE RAILS
{pins}
nfantrace vdd 0 common common ref out trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 loffp loffn {model}

.control
pre_osdi {osdi}
set num_threads=1
{codes}
quit 0
.endc
.end
"""


def trim_deck(card, osdi, model, gain, temp):
    pins = []
    for bit in reversed(range(search.BITS)):
        pins.append(f"vrail{bit} rail{bit} 0 0")
        pins.append(f"rtrim{bit} trim{bit} rail{bit} 1k")

    # every op starts a new plot, so each code is printed and dropped at once
    codes = []
    for code in range(CODES):
        for bit in reversed(range(search.BITS)):
            level = VDD if code >> bit & 1 else 0
            codes.append(f"alter vrail{bit} dc = {level:g}")
        codes += ["op",
                  f"let offset = (v(out) - v(ref)) / {gain:.12g}",
                  f"echo result offset_{code:03d} $&offset",
                  "destroy all"]

    return (f"fantrace model offset at every trim code, {temp:g} C\n"
            f".include {card}\n"
            f".temp {temp:g}\n"
            + TRIM_BENCH.format(vdd=VDD, vcm=VCM, vref=VREF, pins="\n".join(pins),
                                model=model, osdi=osdi, codes="\n".join(codes)))


def trim_table(card, osdi, model, gain, folder):
    """Offset (V) at every code, one array per temperature in TEMPS."""
    names = [f"offset_{code:03d}" for code in range(CODES)]
    table = {}
    for temp in TEMPS:
        stem = f"trim_{temp:+.0f}c"
        values = run(trim_deck(card, osdi, model, gain, temp), folder, stem, names)
        table[temp] = np.array([values[name] for name in names])
    return table


def summary(offsets):
    """Step figures of one temperature's offsets (V), indexed by code."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (CODES,):
        raise RecordError(f"expected {CODES} offsets, got shape {offsets.shape}")
    if not np.all(np.isfinite(offsets)):
        raise RecordError("an offset is not finite")
    steps = np.diff(offsets)
    lsb = (offsets[-1] - offsets[0]) / (CODES - 1)
    if lsb == 0:
        raise RecordError("the offset does not move from code 0 to code 127")
    dnl = steps / lsb - 1
    return {
        "low": offsets[0], "mid": offsets[search.MID_CODE], "high": offsets[-1],
        "lsb": lsb, "largest": steps.max(), "smallest": steps.min(),
        "dnl_high": dnl.max(), "dnl_low": dnl.min(),
        "dnl_worst": dnl[np.argmax(np.abs(dnl))],
        "dnl_code": int(np.argmax(np.abs(dnl))) + 1,
        "monotonic": bool(np.all(steps > 0)),
        "reversals": [code + 1 for code in np.flatnonzero(steps <= 0)],
    }


def spread(lsbs):
    """Mean step at each temperature against the one at 27 C (%)."""
    return {temp: (lsb / lsbs[ROOM] - 1) * 100 for temp, lsb in lsbs.items()}


def worst(values):
    """(key, value) with the largest magnitude."""
    return max(values.items(), key=lambda item: abs(item[1]))


def trim_figures(table):
    summaries = {temp: summary(table[temp]) for temp in TEMPS}
    spreads = spread({temp: summaries[temp]["lsb"] for temp in TEMPS})
    code, residual, steps = search.trim(lambda code: float(table[ROOM][code]))
    held = {temp: float(table[temp][code]) for temp in TEMPS if temp != ROOM}
    away = {temp: value for temp, value in spreads.items() if temp != ROOM}
    return {
        "summaries": summaries, "spreads": spreads, "code": code, "residual": residual,
        "searched": [step[0] for step in steps], "held": held,
        "trimmed_pass": abs(residual) <= TRIMMED_MAX,
        "held_pass": {temp: abs(value) <= HELD_MAX for temp, value in held.items()},
        "spread_worst": worst(away),
        "spread_pass": abs(worst(away)[1]) <= SPREAD_MAX,
    }


def write_codes(path, table, card):
    with open(path, "w") as handle:
        handle.write(f"# generated by `python3 -m fantrace.records trim` from the Verilog-A model, "
                     f"card {os.path.relpath(card)}\n")
        handle.write("code," + ",".join(f"offset_uv_{temp:.0f}c" for temp in TEMPS) + "\n")
        for code in range(CODES):
            handle.write(f"{code}," + ",".join(f"{table[temp][code] * 1e6:.2f}" for temp in TEMPS)
                         + "\n")


def trim_report(figures, card, model, gain, command, seconds):
    def uv(value):
        return f"{value * 1e6:.1f}"

    summaries = figures["summaries"]
    header = " | ".join(f"{temp:g} C" for temp in TEMPS)
    rows = [
        ("Offset at code 0 (uV)", lambda s: uv(s["low"])),
        (f"Offset at code {search.MID_CODE} (uV)", lambda s: uv(s["mid"])),
        ("Offset at code 127 (uV)", lambda s: uv(s["high"])),
        ("Mean step, 1 LSB (uV)", lambda s: f"{s['lsb'] * 1e6:.2f}"),
        ("Largest step (uV)", lambda s: uv(s["largest"])),
        ("Smallest step (uV)", lambda s: uv(s["smallest"])),
        ("Highest DNL (LSB)", lambda s: f"{s['dnl_high']:+.3f}"),
        ("Lowest DNL (LSB)", lambda s: f"{s['dnl_low']:+.3f}"),
        ("Monotonic", lambda s: "yes" if s["monotonic"] else "no"),
    ]
    lines = [
        f"Generated by `{command}` on {today()}, from the Verilog-A model with the card "
        f"`{os.path.relpath(card)}` (model {model}). Every figure here comes from the model, not from transistors.",
        "",
        "# fantrace trim DAC on the model",
        "",
        "The 7-bit offset-binary trim DAC of the first input op amp moves the input offset by "
        "one step per code. We read the model's offset at all 128 codes with the inputs shorted "
        f"at {VCM:g} V, REF at {VREF:g} V through 10 Ohm, a 20 pF load and each trim pin "
        f"driven through 1 kOhm from a source at 0 V or at the {VDD:g} V supply. The offset is (OUT - REF) divided by the "
        f"card's gain ({gain:g}), as the output reads it. Each temperature is one ngspice run "
        f"with one operating point per code, and the three runs took {seconds:.1f} s of CPU.",
        "",
        "The table of every code is trim_codes.csv, and trim_codes.png plots it. The decks and "
        "their logs go to the run folder (build/records under make records), which is not kept.",
        "",
        "## Steps",
        "",
        "The mean step is the span from code 0 to code 127 over 127 codes, and the DNL of each "
        "step is its size in mean steps, less one. The DNL is reported only.",
        "",
        f"| Figure | {header} |",
        "|---|" + "---|" * len(TEMPS),
    ]
    for label, cell in rows:
        lines.append(f"| {label} | " + " | ".join(cell(summaries[temp]) for temp in TEMPS) + " |")
    lines.append("| Mean step against 27 C (%) | "
                 + " | ".join(f"{figures['spreads'][temp]:+.2f}" for temp in TEMPS) + " |")
    lines.append("")

    reversals = {}
    for temp in TEMPS:
        codes = ", ".join(str(code) for code in summaries[temp]["reversals"])
        if codes:
            reversals.setdefault(codes, []).append(f"{temp:g}")
    for codes, temps in reversals.items():
        where = " and ".join([", ".join(temps[:-1]), temps[-1]] if len(temps) > 1 else temps)
        lines.append(f"The offset does not rise into code {codes} at {where} C.")
    lines += [
        f"The largest DNL at {ROOM:g} C is {summaries[ROOM]['dnl_worst']:+.3f} LSB, on the step "
        f"into code {summaries[ROOM]['dnl_code']}.",
        "",
        "## Production search",
        "",
        "The binary search of `make trim` (fantrace.search) was run on the 27 C table. It read "
        "codes " + ", ".join(str(code) for code in figures["searched"])
        + f" and picked code {figures['code']}, which was then held at -20 and 85 C. The limits "
        "are the specification's rows for transistors, applied here to the model.",
        "",
        "| Figure | Value | Limit | Verdict |",
        "|---|---|---|---|",
        f"| Code picked at 27 C | {figures['code']} | | |",
        f"| Offset after trim, 27 C | {uv(figures['residual'])} uV | "
        f"at most {TRIMMED_MAX * 1e6:g} uV | {verdict(figures['trimmed_pass'])} |",
    ]
    for temp, value in figures["held"].items():
        lines.append(f"| Offset with the code held, {temp:g} C | {uv(value)} uV | "
                     f"at most {HELD_MAX * 1e6:g} uV | {verdict(figures['held_pass'][temp])} |")
    spread_temp, spread_value = figures["spread_worst"]
    lines += [
        f"| Step spread, worst of -20 and 85 C (trim_lsb_spread) | {abs(spread_value):.2f} % "
        f"at {spread_temp:g} C | at most {SPREAD_MAX:g} % | {verdict(figures['spread_pass'])} |",
        "",
    ]
    return "\n".join(lines)


def plot_trim(table, figures, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    codes = np.arange(CODES)
    for temp in TEMPS:
        axes.plot(codes, table[temp] * 1e6, linewidth=1, label=f"{temp:g} C")
    axes.axvline(figures["code"], color="0.5", linestyle=":", linewidth=1,
                 label=f"code {figures['code']}, picked at 27 C")
    axes.set_xlim(0, CODES - 1)
    axes.set_xlabel("trim code")
    axes.set_ylabel("input offset (uV)")
    axes.set_title(f"Offset against trim code, Verilog-A model, {VDD:g} V", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def trim_record(card, osdi, folder, runs=None):
    outputs = ("trim_codes.csv", "trim.md", "trim_codes.png")
    fresh(folder, outputs)
    command = "python3 -m fantrace.records trim " + " ".join(map(os.path.relpath, (card, osdi, folder)))
    card, osdi, model, parameters = inputs(card, osdi)

    start = child_seconds()
    table = trim_table(card, osdi, model, parameters["gain"], simulations(folder, runs))
    seconds = child_seconds() - start
    figures = trim_figures(table)

    write_codes(os.path.join(folder, outputs[0]), table, card)
    with open(os.path.join(folder, outputs[1]), "w") as handle:
        handle.write(trim_report(figures, card, model, parameters["gain"], command, seconds))
    plot_trim(table, figures, os.path.join(folder, outputs[2]))

    room = figures["summaries"][ROOM]
    print(f"trim: code {figures['code']}, residual {figures['residual'] * 1e6:.1f} uV, "
          f"LSB {room['lsb'] * 1e6:.2f} uV at 27 C, ngspice {seconds:.1f} s CPU")
    return figures


# ECG WAVE AND NOISE
def ecg(time):
    """ECG-like wave at HEART_RATE, exactly SIGNAL_PP peak to peak over the given times."""
    period = 60.0 / HEART_RATE
    phase = np.mod(time, period)
    wave = np.zeros_like(time, dtype=float)
    for amplitude, centre, width in WAVES.values():
        for shift in (-period, 0.0, period):
            wave += amplitude * np.exp(-0.5 * ((phase - centre - shift) / width) ** 2)
    return wave * (SIGNAL_PP / np.ptp(wave))


def density_rms(white, flicker, low=BAND[0], high=BAND[1], exponent=1.0):
    if exponent == 1.0:
        flicker_power = flicker * math.log(high / low)
    else:
        flicker_power = flicker * (high ** (1 - exponent) - low ** (1 - exponent)) / (1 - exponent)
    return math.sqrt(white ** 2 * (high - low) + flicker_power)


def shaped_noise(count, rate, white, flicker, rng, exponent=1.0):
    """Gaussian noise with the one-sided density white^2 + flicker/f^exponent and no DC."""
    spectrum = np.fft.rfft(rng.standard_normal(count))
    frequency = np.fft.rfftfreq(count, 1.0 / rate)
    shape = np.zeros_like(frequency)
    shape[1:] = noise_density(frequency[1:], white, flicker, exponent) * np.sqrt(rate / 2)
    return np.fft.irfft(spectrum * shape, count)


def band_rms(samples, rate, low=BAND[0], high=BAND[1]):
    """RMS of evenly spaced samples within low to high, from their spectrum."""
    samples = np.asarray(samples, dtype=float)
    spectrum = np.fft.rfft(samples - samples.mean())
    frequency = np.fft.rfftfreq(samples.size, 1.0 / rate)
    inside = (frequency >= low) & (frequency <= high) & (frequency < rate / 2)
    return math.sqrt(2 * np.sum(np.abs(spectrum[inside]) ** 2)) / samples.size


def fit_gain(clean, out):
    """Least-squares gain of out against clean, both less their means, with the residual."""
    signal = clean - clean.mean()
    response = out - out.mean()
    gain = float(np.dot(signal, response) / np.dot(signal, signal))
    return gain, response - gain * signal


# ECG TRANSIENT
ECG_BENCH = """
* SUPPLY
vsupply vdd 0 {vdd:g}

* ELECTRODES
vbody bodydrive 0 {vcm:g}
xelectrode_body bodydrive body electrode noisy=0

* ECG SPLIT IN ANTIPHASE, HALF-CELL OFFSET ON INP
vcell_inp cellp body pwl(
{positive}
+ )
xelectrode_inp cellp leadp electrode noisy=0

vcell_inn celln body pwl(
{negative}
+ )
xelectrode_inn celln inn electrode noisy=0

* MODEL NOISE
* The model's noise sources are silent in transient, so a seeded PWL of its density stands in series with INP.
vnoise inp leadp pwl(
{noise}
+ )

* REFERENCE AND LOAD
vreference refsource 0 {vref:g}
rreference refsource ref 10
cload out 0 20p

* MODEL AT MID-CODE
rtrim6 trim6 vdd 1k
rtrim5 trim5 0 1k
rtrim4 trim4 0 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
nfantrace vdd 0 inp inn ref out trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 loffp loffn {model}

.control
pre_osdi {osdi}
set num_threads=1
save v(inp) v(inn) v(out)
tran {step:g} {stop:g} 0 {max_step:g}
let vin = v(inp) - v(inn)
let out = v(out)
let points = length(time)
set wr_singlescale
set wr_vecnames
wrdata ecg.dat vin out
echo result points $&points
quit 0
.endc
.end
"""


def pwl(time, values):
    pairs = [f"{t:.4f} {value:.12g}" for t, value in zip(time, values)]
    return "\n".join("+ " + " ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8))


def ecg_deck(card, osdi, model, time, signal, noise):
    return (f"fantrace model, {DURATION:g} s ECG record\n"
            f".include {card}\n"
            f".include {ELECTRODE}\n"
            f".temp {ROOM:g}\n"
            + ECG_BENCH.format(vdd=VDD, vcm=VCM, vref=VREF, model=model, osdi=osdi,
                               positive=pwl(time, ELECTRODE_OFFSET + signal / 2),
                               negative=pwl(time, -signal / 2), noise=pwl(time, noise),
                               step=1 / RATE, stop=DURATION, max_step=0.5 / RATE))


def read_record(path, time):
    """vin and out of the wrdata file, on the PWL's own times."""
    table = read_table(path, "time", ("vin", "out"))
    steps = table["time"]
    if steps[0] > time[0] or steps[-1] < time[-1] * (1 - 1e-9):
        raise SimulationError(f"{path} does not cover 0 to {time[-1]:g} s")
    return np.interp(time, steps, table["vin"]), np.interp(time, steps, table["out"])


def ecg_figures(clean, noise, out, white, flicker, exponent=1.0):
    gain, residual = fit_gain(clean, out)
    input_noise = band_rms(residual / gain, RATE)
    signal_rms = float(np.std(clean))
    gain_error = (gain / GAIN_NOMINAL - 1) * 100

    # The fit on the clean wave also takes up the noise that happens to correlate with it,
    # so the DC level uses the fit on the whole input, wave and noise PWL.
    whole = clean + noise
    whole_gain, _ = fit_gain(whole, out)
    level = float(out.mean() - whole_gain * whole.mean())
    expected_level = VREF + whole_gain * ELECTRODE_OFFSET
    return {
        "gain": gain, "gain_error": gain_error,
        "gain_pass": abs(gain_error) <= GAIN_TOLERANCE, "whole_gain": whole_gain,
        "noise": input_noise, "noise_pwl": band_rms(noise, RATE),
        "noise_density": density_rms(white, flicker, exponent=exponent),
        "noise_pass": input_noise <= NOISE_MAX,
        "signal_rms": signal_rms, "snr": 20 * math.log10(signal_rms / input_noise),
        "level": level, "expected_level": expected_level,
        "level_offset": (level - expected_level) / whole_gain,
    }


def ecg_report(figures, card, model, parameters, command, seconds):
    white, flicker = parameters["noise_white"], parameters["noise_flicker"]
    exponent = parameters.get("noise_exponent", 1.0)
    low, high = BAND
    offset_note = ""
    if "offset_mid" in parameters:
        offset_note = f", against an offset_mid of {parameters['offset_mid'] * 1e6:.1f} uV on the card"
    lines = [
        f"Generated by `{command}` on {today()}, from the Verilog-A model with the card "
        f"`{os.path.relpath(card)}` (model {model}) and a noise PWL drawn with numpy's default_rng({SEED}). "
        "Every figure here comes from the model, not from transistors.",
        "",
        "# fantrace ECG record on the model",
        "",
        f"A {SIGNAL_PP * 1e3:g} mVpp ECG-like wave at {HEART_RATE:g} beats per minute (Gaussian P, "
        f"QRS and T waves) drives the model for {DURATION:g} s through the bench electrodes, split "
        f"in antiphase between INP and INN, on a {ELECTRODE_OFFSET * 1e3:g} mV half-cell offset at "
        f"INP. The body electrode holds the common mode at {VCM:g} V, REF is {VREF:g} V through "
        f"10 Ohm, the load is 20 pF, the supply is {VDD:g} V at 27 C and the trim code is "
        f"{search.MID_CODE}.",
        "",
        "The model's noise is silent in transient, so its input noise is a PWL source in series "
        f"with INP. It is Gaussian noise shaped to the card's density (white {white * 1e9:.1f} "
        f"nV/rtHz, flicker kf {flicker:.3g} over f to the power {exponent:.3f}), and its rms from {low:g} to {high:g} Hz is "
        f"{figures['noise_pwl'] * 1e6:.3f} uV against {figures['noise_density'] * 1e6:.3f} uV "
        "from the density integral. The wave and the noise are PWL sources at "
        f"{RATE:g} points per second, and ngspice ran with a maximum step of "
        f"{0.5 / RATE * 1e3:g} ms in {seconds:.1f} s of CPU.",
        "",
        "The gain is the least-squares fit of OUT, less its mean, against the clean differential "
        "wave. The residual after the fit, referred to the input and limited to the band, is the "
        "record's noise. The signal-to-noise ratio is the wave's rms over that noise. The limits "
        "are the specification's gain row and its noise row (which holds the transistors' .noise "
        "figure), applied here to the model's record.",
        "",
        "| Figure | Value | Limit | Verdict |",
        "|---|---|---|---|",
        f"| Gain | {figures['gain']:.4f} V/V | | |",
        f"| Gain error against {GAIN_NOMINAL:g} V/V | {figures['gain_error']:+.3f} % | "
        f"within ±{GAIN_TOLERANCE:g} % | {verdict(figures['gain_pass'])} |",
        f"| Input noise, {low:g} to {high:g} Hz | {figures['noise'] * 1e6:.3f} uVrms | "
        f"at most {NOISE_MAX * 1e6:g} uVrms | {verdict(figures['noise_pass'])} |",
        f"| Density integral, {low:g} to {high:g} Hz | {figures['noise_density'] * 1e6:.3f} uVrms"
        " | | |",
        f"| Signal rms | {figures['signal_rms'] * 1e6:.1f} uV | | |",
        f"| Signal-to-noise ratio | {figures['snr']:.1f} dB | | |",
        f"| Output DC level | {figures['level']:.6f} V | | |",
        f"| {VREF:g} V plus gain times {ELECTRODE_OFFSET * 1e3:g} mV | "
        f"{figures['expected_level']:.6f} V | | |",
        "",
        f"Part of the noise correlates with the wave over {DURATION * HEART_RATE / 60:g} beats and "
        "is taken up by the fit. "
        "Fitted against the wave plus the noise PWL, the gain is "
        f"{figures['whole_gain']:.4f} V/V, and the DC level above (the output at zero input) "
        "comes from that fit. It sits "
        f"{figures['level_offset'] * 1e6:.1f} uV, input-referred, from {VREF:g} V plus the "
        f"gained electrode offset{offset_note}.",
        "",
        f"The plot ecg.png shows the first {PLOT_SECONDS:g} s.",
        "",
    ]
    return "\n".join(lines)


def plot_ecg(time, vin, out, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    shown = time <= PLOT_SECONDS
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 3.6), dpi=100)
    upper.plot(time[shown], vin[shown] * 1e3, linewidth=0.8)
    upper.set_ylabel("INP - INN (mV)", fontsize=8)
    upper.set_title(f"ECG record on the Verilog-A model, {ELECTRODE_OFFSET * 1e3:g} mV "
                    "electrode offset, seeded noise", fontsize=9)
    lower.plot(time[shown], out[shown], linewidth=0.8, color="tab:red")
    lower.set_ylabel("OUT (V)", fontsize=8)
    lower.set_xlabel("time (s)")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
        axes.ticklabel_format(axis="y", useOffset=False)
        axes.tick_params(labelsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def ecg_record(card, osdi, folder, runs=None):
    outputs = ("ecg.md", "ecg.png")
    fresh(folder, outputs)
    fresh(simulations(folder, runs), ("ecg.dat",))
    command = "python3 -m fantrace.records ecg " + " ".join(map(os.path.relpath, (card, osdi, folder)))
    card, osdi, model, parameters = inputs(card, osdi)
    white, flicker = parameters["noise_white"], parameters["noise_flicker"]
    exponent = parameters.get("noise_exponent", 1.0)

    count = int(round(DURATION * RATE)) + 1
    time = np.arange(count) / RATE
    clean = ecg(time)
    noise = shaped_noise(count, RATE, white, flicker, np.random.default_rng(SEED), exponent)
    drawn, integral = band_rms(noise, RATE), density_rms(white, flicker, exponent=exponent)
    print(f"ecg: noise PWL {drawn * 1e6:.3f} uVrms, density integral {integral * 1e6:.3f} uVrms "
          f"({BAND[0]:g} to {BAND[1]:g} Hz)")
    if abs(drawn / integral - 1) > NOISE_AGREEMENT:
        raise RecordError(f"the noise PWL is {drawn * 1e6:.3f} uVrms, off the density's "
                          f"{integral * 1e6:.3f} uVrms by more than {NOISE_AGREEMENT:.0%}")

    start = child_seconds()
    values = run(ecg_deck(card, osdi, model, time, clean, noise), simulations(folder, runs), "ecg",
                 ("points",))
    seconds = child_seconds() - start
    if values["points"] < count:
        raise SimulationError(f"ecg: {values['points']:.0f} time points, fewer than the PWL's {count}")
    vin, out = read_record(os.path.join(simulations(folder, runs), "ecg.dat"), time)
    figures = ecg_figures(clean, noise, out, white, flicker, exponent)

    with open(os.path.join(folder, outputs[0]), "w") as handle:
        handle.write(ecg_report(figures, card, model, parameters, command, seconds))
    plot_ecg(time, vin, out, os.path.join(folder, outputs[1]))

    print(f"ecg: gain {figures['gain']:.4f}, input noise {figures['noise'] * 1e6:.3f} uVrms, "
          f"SNR {figures['snr']:.1f} dB, ngspice {seconds:.1f} s CPU")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fantrace.records")
    parser.add_argument("record", choices=("trim", "ecg"))
    parser.add_argument("card", help="file with the fantrace .model card")
    parser.add_argument("osdi", help="compiled model (openvaf)")
    parser.add_argument("folder", help="output folder")
    parser.add_argument("--runs", help="folder for the decks and logs (default: FOLDER/ngspice)")
    arguments = parser.parse_args(argv)
    record = trim_record if arguments.record == "trim" else ecg_record
    try:
        record(arguments.card, arguments.osdi, arguments.folder, arguments.runs)
    except (RecordError, SimulationError) as error:
        print(f"records {arguments.record}: {error}", file=sys.stderr)
        return 1
    except ImportError as error:
        print(f"records {arguments.record}: no plot, {error} (install requirements-plots.txt)",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
