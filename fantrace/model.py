import math
import os
import sys

import numpy as np

from fantrace import modelfit, search, trim
from fantrace.modelfit import FitError
from fantrace.ngspice import SimulationError, read_table, run

TREF = 27.0
OFFSET_TEMPS = (-20.0, 27.0, 85.0)
PSRR_FREQUENCY = 100e3
NOISE_BAND = (0.5, 150.0)
GAIN_FREQUENCY = 40.0
NOMINAL_GAIN = 10.0
SWEEP = (1.0, 20e6)
FIT_BAND = (1.0, 1e6)
CARD_NAME = "fantrace_fit"

# POWER-DOWN AND WAKE-UP
# The current with EN low is read over the idle_off bench's window, 700 to 900 us after EN falls.
EN_FALL = 100e-6
EN_RISE = 1000e-6
STOP = 1200e-6
OFF_WINDOW = (800e-6, 1000e-6)
WAKE_BAND = 1.5e-3
SETTLE_WINDOW = 100e-6
SETTLE_DRIFT = 0.15e-3
OFF_AGREEMENT = (0.05, 5e-9)      # halves of the window, relative or absolute
NETWORK_CURRENT = 1e-6

# LEAD-OFF DETECTION
# Each input in turn is led from vcm to 0.6 VDD, ramped slowly to VDD and led back, the other
# held at vcm. The comparator lags by about 10 us at tt, 0.5 mV at the ramp's rate.
LEADOFF_SIDES = ("inp", "inn")
RAMP_START = 0.6                  # of VDD
RAMP_RATE = 50.0                  # V/s
RAMP_LEAD = 100e-6
RAMP_SKIP = 20e-6                 # past the corner, where the pins still carry the lead's capacitive current
RAMP_SETTLE = 200e-6
RAMP_MAX_STEP = 10e-6

BENCH = """
.options sparse

* SUPPLY
vsupply vdd 0 dc {{vdd}} ac 0

* ELECTRODES, SILENT
vbody bodydrive 0 {{vcm}}
xelectrode_body bodydrive body electrode noisy=0
vcell_inp cellp body dc 0 ac 0.5
xelectrode_inp cellp inp electrode noisy=0
vcell_inn celln body dc 0 ac 0.5 180
xelectrode_inn celln inn electrode noisy=0

* REFERENCE AND LOAD
vreference refdrive 0 {{vref}}
rreference refdrive ref 10
cload out 0 20p
cflagp loffp 0 100f
cflagn loffn 0 100f

{pins}
{device}
"""

TRANSISTORS = "xdut vdd 0 inp inn ref out {trim} {enable} {leadoff} loffp loffn fantrace"
MODEL = "nfantrace vdd 0 inp inn ref out {trim} {enable} {leadoff} loffp loffn " + CARD_NAME
TRIM_NETS = "trim6 trim5 trim4 trim3 trim2 trim1 trim0"

# At mid-code the trim pins hang on the rails, so TRIM6 carries the supply ripple as the chip's pin would.
MID_CODE_ON_RAILS = "vdd 0 0 0 0 0 0"

# The bias of the transistor macro can settle dead, so its nodes are read after every op.
BIAS_CHECK = """let headroom_vbp = v(vdd) - v(xdut.vbp)
let level_vbn = v(xdut.vbn)
if headroom_vbp < 0.3 or level_vbn < 0.3
  echo bias did not start
  quit 1
end"""

RESPONSES = """.control
set wr_singlescale
set wr_vecnames
op
{check}
let idd = -i(vsupply)
echo result idd $&idd

* AT 100 KHZ
ac lin 1 {frequency} {frequency}
let dm_gain = mag((v(out) - v(ref)) / (v(cellp) - v(celln)))
echo result dm_gain $&dm_gain
alter @vcell_inp[acmag] = 0
alter @vcell_inn[acmag] = 0
alter @vsupply[acmag] = 1
ac lin 1 {frequency} {frequency}
let vdd_gain = mag((v(out) - v(ref)) / v(vdd))
echo result vdd_gain $&vdd_gain

* SUPPLY GAIN
ac dec 20 {low} {high}
let vdd = (v(out) - v(ref)) / v(vdd)
let vdd_real = real(vdd)
let vdd_imag = imag(vdd)
wrdata {stem}_vdd.txt vdd_real vdd_imag

* DIFFERENTIAL GAIN
alter @vsupply[acmag] = 0
alter @vcell_inp[acmag] = 0.5
alter @vcell_inn[acmag] = 0.5
ac dec 20 {low} {high}
let dm = (v(out) - v(ref)) / (v(cellp) - v(celln))
let dm_real = real(dm)
let dm_imag = imag(dm)
wrdata {stem}_dm.txt dm_real dm_imag

* INPUT NOISE AT MID-CODE
alter @vcell_inn[acmag] = 0
alter @vcell_inp[acmag] = 1
noise v(out, ref) vcell_inp dec 50 0.1 10k
setplot previous
wrdata {stem}_noise.txt inoise_spectrum
quit 0
.endc
"""


ENABLE_BENCH = """
* SUPPLY
vsupply vdd 0 pwl(0 0 10u {{vdd}})

* ENABLE
* From the chip's core through 1 kOhm: high with the supply, low from {fall:g} to {rise:g} us
ven endrive 0 pwl(0 0 10u {{vdd}} {fall:g}u {{vdd}} {fall_end:g}u 0 {rise:g}u 0 {rise_end:g}u {{vdd}})
ren endrive en 1k

* ELECTRODES, INPUTS SHORTED AT THE BODY
vbody bodydrive 0 {{vcm}}
xelectrode_body bodydrive body electrode
vcell_inp cellp body 0
xelectrode_inp cellp inp electrode
vcell_inn celln body 0
xelectrode_inn celln inn electrode

* REFERENCE AND LOAD
vreference refdrive 0 {{vref}}
rreference refdrive ref 10
cload out 0 20p
cflagp loffp 0 100f
cflagn loffn 0 100f

{pins}
{device}
"""
EDGES = {"fall": EN_FALL * 1e6, "fall_end": EN_FALL * 1e6 + 0.01,
         "rise": EN_RISE * 1e6, "rise_end": EN_RISE * 1e6 + 0.01}

# The gain network alone, with the op amp outputs open, is the path from OUT to REF while powered down.
NETWORK = """
* GAIN NETWORK ALONE, OP AMP OUTPUTS OPEN
xnetwork open_out1 open_out2 open_fb1 open_fb2 open_pa open_na 0 network_out 0 fantrace_gain
inetwork 0 network_out dc {current:g}
"""

TRANSISTOR_READINGS = """* BIAS CHECK
let index = vector(length(time))
let last = length(time) - 1
let running = vecmax((time lt {fall:g}) * index)
let parked = vecmax((time lt {rise:g}) * index)
let headroom_running = v(vdd)[running] - v(xdut.vbp)[running]
let level_running = v(xdut.vbn)[running]
let headroom_parked = v(vdd)[parked] - v(xdut.vbp)[parked]
let level_parked = abs(v(xdut.vbn)[parked])
let headroom_woken = v(vdd)[last] - v(xdut.vbp)[last]
let level_woken = v(xdut.vbn)[last]
if headroom_running < 0.3 or level_running < 0.3
  echo bias did not start
  quit 1
end
if headroom_parked > 0.01 or level_parked > 0.01
  echo a bias line is not parked
  quit 1
end
if headroom_woken < 0.3 or level_woken < 0.3
  echo bias did not restart
  quit 1
end

* NETWORK
let off_resistance = v(network_out)[last] / {current:g}
echo result off_resistance $&off_resistance"""

# Gear, because trapezoidal steps ring on the floating nodes of the parked macro. The table
# keeps 15 digits, since steps of well under a picosecond at a millisecond would tie at ten.
ENABLE_RUN = """.control
option method=gear
save {saves}
tran 0.1u {stop:g} 0 0.5u
{check}
let out = v(out) - v(ref)
let idd = -i(vsupply)
let reference = v(ref)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata {stem}.txt out idd reference
quit 0
.endc
"""


LEADOFF_CURRENT = """.control
op
{check}
let current_inp = i(vcell_inp)
let current_inn = i(vcell_inn)
echo result current_inp $&current_inp
echo result current_inn $&current_inn
quit 0
.endc
"""

# A DC sweep of the comparators fell back to gmin stepping at a third of its points and read the
# threshold 47 mV below a slow ramp at tt, so the threshold comes from a ramp.
LEADOFF_BENCH = """
* SUPPLY
vsupply vdd 0 {{vdd}}

* INPUTS DRIVEN DIRECTLY
vforce_inp inp 0 pwl({ramp_inp})
vforce_inn inn 0 pwl({ramp_inn})

* REFERENCE AND FLAG LOADS
vreference ref 0 {{vref}}
cflagp loffp 0 100f
cflagn loffn 0 100f

{pins}
{device}
"""

# The ramp runs the bias and the lead-off block alone. With an input near VDD the op amps
# saturate, and a transient of the whole macro takes minutes.
BLOCKS = """xbias vdd 0 vbp vbn vcn vbt vdd enb fantrace_bias
xleadoff vdd 0 inp inn loffp loffn vbp vdd {leadoff} fantrace_leadoff"""

RAMP_CHECK = """let headroom_ramp = vecmin(v(vdd) - v(vbp))
let level_ramp = vecmin(v(vbn))
if headroom_ramp < 0.3 or level_ramp < 0.3
  echo bias did not hold over the ramp
  quit 1
end"""

LEADOFF_RAMP = """.control
option method=gear
save {saves}
tran 1u {stop:.6g} 0 {max_step:g}
{check}
let level_inp = v(inp)
let level_inn = v(inn)
let current_inp = i(vforce_inp)
let current_inn = i(vforce_inn)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata {stem}.txt level_inp level_inn loffp loffn current_inp current_inn
quit 0
.endc
"""
RAMP_COLUMNS = ("level_inp", "level_inn", "loffp", "loffn", "current_inp", "current_inn")

FLAGS = {"inp": ("loffp", "loffn"), "inn": ("loffn", "loffp")}


def ramps(vdd):
    """PWL points of each input, the window of each input's slow ramp, and the run's length."""
    slow = (1.0 - RAMP_START) * vdd / RAMP_RATE
    length = 2 * RAMP_LEAD + slow + RAMP_SETTLE
    points, windows = {}, {}
    for index, side in enumerate(LEADOFF_SIDES):
        begin = index * length
        start = begin + RAMP_LEAD
        windows[side] = (start + RAMP_SKIP, start + slow)
        pairs = [] if begin == 0 else [(0.0, "{vcm}")]
        pairs += [(begin, "{vcm}"), (start, f"{RAMP_START * vdd:.6g}"), (start + slow, f"{vdd:.6g}"),
                  (start + slow + RAMP_LEAD, "{vcm}")]
        points[side] = " ".join(f"{time:.9g} {level}" for time, level in pairs)
    return points, windows, len(LEADOFF_SIDES) * length


def pins(code):
    lines = ["* TRIM PINS"]
    for bit in reversed(range(search.BITS)):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines.append(f"vtrim{bit} trim{bit} 0 {level}")
    return "\n".join(lines)


def offset_control(codes, vdd, check):
    """op at each code in turn, printing (OUT - REF) / 10 as result offset_CODE."""
    lines = [".control"]
    for code in codes:
        lines.append(f"* CODE {code}")
        for bit in range(search.BITS):
            level = vdd if code >> bit & 1 else 0.0
            lines.append(f"alter @vtrim{bit}[dc] = {level:g}")
        lines += ["op", check,
                  f"let offset = (v(out) - v(ref)) / {NOMINAL_GAIN:g}",
                  f"echo result offset_{code} $&offset"]
    lines += ["quit 0", ".endc"]
    return "\n".join(lines) + "\n"


class Bench:
    """Decks of the macro, on transistors or on the fitted model, in one folder."""

    def __init__(self, files, folder, vdd):
        self.header, self.netlist, self.top, self.electrode = files
        self.folder, self.vdd = folder, vdd

    def deck(self, title, device, control, temp=None, card=None, trim=TRIM_NETS, template=BENCH,
             enable="vdd", leadoff="0", fields=None):
        lines = [title, f".include {self.header}"]
        if temp is not None:
            lines.append(f".temp {temp:g}")
        if device != MODEL:
            lines += [f".include {self.netlist}", f".include {self.top}"]
        else:
            lines.append(f".include {card}")
        lines.append(f".include {self.electrode}")
        sources = pins(search.MID_CODE) if trim == TRIM_NETS else ""
        body = template.format(pins=sources, device=device.format(trim=trim, enable=enable, leadoff=leadoff),
                               **EDGES, **(fields or {}))
        return "\n".join(lines) + "\n" + body + control + ".end\n"

    def responses(self, kind, card=None):
        device, check = (TRANSISTORS, BIAS_CHECK) if kind == "transistors" else (MODEL, "")
        stem = f"{kind}_responses"
        control = RESPONSES.format(check=check, frequency=f"{PSRR_FREQUENCY:g}", stem=stem,
                                   low=f"{SWEEP[0]:g}", high=f"{SWEEP[1]:g}")
        values = run(self.deck(f"fantrace {kind} responses", device, control, card=card,
                               trim=MID_CODE_ON_RAILS),
                     self.folder, stem, ("idd", "dm_gain", "vdd_gain"))
        tables = {}
        for name, columns in (("dm", ("dm_real", "dm_imag")), ("vdd", ("vdd_real", "vdd_imag"))):
            table = read_table(os.path.join(self.folder, f"{stem}_{name}.txt"), "frequency", columns,
                               rows=20)
            tables[name] = (table["frequency"], table[columns[0]] + 1j * table[columns[1]])
        table = read_table(os.path.join(self.folder, f"{stem}_noise.txt"), "frequency",
                           ("inoise_spectrum",), rows=20)
        tables["noise"] = (table["frequency"], table["inoise_spectrum"])
        return values, tables

    def wake(self, kind, card=None):
        """Wake-up and power-down figures from one transient with EN low, then high."""
        stem = f"{kind}_wake"
        if kind == "transistors":
            device, names = TRANSISTORS, ("off_resistance",)
            saves = "v(out) v(ref) i(vsupply) v(vdd) v(xdut.vbp) v(xdut.vbn) v(network_out)"
            check = TRANSISTOR_READINGS.format(fall=EN_FALL, rise=EN_RISE, current=NETWORK_CURRENT)
            template = ENABLE_BENCH + NETWORK.format(current=NETWORK_CURRENT)
        else:
            device, names, saves, check, template = MODEL, (), "v(out) v(ref) i(vsupply)", "", ENABLE_BENCH
        control = ENABLE_RUN.format(saves=saves, stop=STOP, check=check, stem=stem)
        values = run(self.deck(f"fantrace {kind} wake-up", device, control, card=card,
                               trim=MID_CODE_ON_RAILS, template=template, enable="en"),
                     self.folder, stem, names)
        table = read_table(os.path.join(self.folder, f"{stem}.txt"), "time", ("out", "idd", "reference"),
                           rows=10)
        figures = wake_figures(table)
        figures.update(values)
        return figures

    def offsets(self, kind, temp, codes, card=None):
        device, check = (TRANSISTORS, BIAS_CHECK) if kind == "transistors" else (MODEL, "")
        stem = f"{kind}_offsets_{temp:g}C".replace("-", "m")
        control = offset_control(codes, self.vdd, check)
        names = [f"offset_{code}" for code in codes]
        values = run(self.deck(f"fantrace {kind} offsets at {temp:g} C", device, control, temp, card),
                     self.folder, stem, names)
        return {code: values[f"offset_{code}"] for code in codes}

    def leadoff(self, kind, card=None):
        """Each input's current with both electrodes on, and the threshold and source saturation
        of each input from a slow ramp, all with LOEN high."""
        device, check = (TRANSISTORS, BIAS_CHECK) if kind == "transistors" else (MODEL, "")
        stem = f"{kind}_leadoff"
        control = LEADOFF_CURRENT.format(check=check)
        values = run(self.deck(f"fantrace {kind} lead-off current", device, control, card=card,
                               trim=MID_CODE_ON_RAILS, leadoff="vdd"),
                     self.folder, stem, [f"current_{side}" for side in LEADOFF_SIDES])
        currents = {side: values[f"current_{side}"] for side in LEADOFF_SIDES}

        stem = f"{kind}_leadoff_ramp"
        points, windows, stop = ramps(self.vdd)
        saves = "v(inp) v(inn) v(loffp) v(loffn) i(vforce_inp) i(vforce_inn)"
        if kind == "transistors":
            device, check, saves = BLOCKS, RAMP_CHECK, saves + " v(vdd) v(vbp) v(vbn)"
        control = LEADOFF_RAMP.format(saves=saves, stop=stop, max_step=RAMP_MAX_STEP, check=check, stem=stem)
        run(self.deck(f"fantrace {kind} lead-off threshold", device, control, card=card,
                      trim=MID_CODE_ON_RAILS, template=LEADOFF_BENCH, leadoff="vdd",
                      fields={f"ramp_{side}": points[side] for side in LEADOFF_SIDES}),
            self.folder, stem, ())
        table = read_table(os.path.join(self.folder, f"{stem}.txt"), "time", RAMP_COLUMNS, rows=10)
        return currents, leadoff_figures(table, windows, self.vdd)


def offset_codes(temp):
    full = 2 * search.MID_CODE - 1
    if temp == TREF:
        return sorted(set(modelfit.bit_codes() + [full]))
    return [0, search.MID_CODE, full]


def wake_figures(table):
    """Wake-up, power-down current and output swing from the table of one EN transient."""
    time, out = table["time"], table["out"]
    reference = float(np.interp(EN_RISE, time, table["reference"]))
    return {
        "wake": modelfit.wake_time(time, out, EN_RISE, WAKE_BAND, SETTLE_WINDOW, SETTLE_DRIFT),
        "idd_off": modelfit.settled_mean(time, table["idd"], *OFF_WINDOW, *OFF_AGREEMENT),
        "swing": reference + float(out[-1]),
    }


def leadoff_figures(table, windows, vdd):
    """Rising threshold (of VDD) and source saturation voltage of each input from its window of
    the ramp table.

    The other input's flag must stay low throughout the window, so that each flag answers its
    own input.
    """
    figures = {}
    for side in LEADOFF_SIDES:
        if side not in windows:
            raise FitError(f"no ramp window for {side}")
        low, high = windows[side]
        inside = (table["time"] >= low) & (table["time"] <= high)
        if np.count_nonzero(inside) < 10:
            raise FitError(f"the ramp of {side} holds {np.count_nonzero(inside)} points")
        flag, other = (table[name][inside] for name in FLAGS[side])
        if np.max(other) > 0.1 * vdd:
            raise FitError(f"the other flag rises to {np.max(other):.3f} V while {side} is ramped")
        level = table[f"level_{side}"][inside]
        figures[side] = {"threshold": modelfit.rising_threshold(level, flag, vdd),
                         "saturation": modelfit.source_saturation(level, table[f"current_{side}"][inside], vdd)}
    return figures


def fit_leadoff(currents, figures):
    """Model parameters of the lead-off part, each the mean of the two inputs'."""
    for side in LEADOFF_SIDES:
        if not currents.get(side, 0) > 0:
            raise FitError(f"the lead-off current of {side} reads {currents.get(side, 0) * 1e9:.4g} nA")
    return {"leadoff_current": float(np.mean([currents[side] for side in LEADOFF_SIDES])),
            "leadoff_saturation": float(np.mean([figures[side]["saturation"] for side in LEADOFF_SIDES])),
            "leadoff_threshold": float(np.mean([figures[side]["threshold"] for side in LEADOFF_SIDES]))}


def leadoff_current_error_pct(model, transistors):
    """The larger of the two inputs' |model - transistors| / transistors, in percent."""
    if set(model) != set(LEADOFF_SIDES) or set(transistors) != set(LEADOFF_SIDES):
        raise FitError("the lead-off currents are not one for each input")
    for side in LEADOFF_SIDES:
        if not transistors[side] > 0:
            raise FitError(f"the transistors' lead-off current of {side} reads {transistors[side] * 1e9:.4g} nA")
    return max(abs(model[side] - transistors[side]) / transistors[side] * 100 for side in LEADOFF_SIDES)


def leadoff_threshold_error_mv(model, transistors, vdd):
    """The larger of the two inputs' |model - transistors| threshold, in mV."""
    return max(abs(model[side]["threshold"] - transistors[side]["threshold"]) * vdd * 1e3
               for side in LEADOFF_SIDES)


def fit_power_down(wake):
    """Model parameters of EN from the transistors' wake-up figures, with the dead time they give."""
    # the model's OUT rises from VSS, so the band is a fraction of REF plus the settled output
    enable = modelfit.fit_enable(wake["wake"], WAKE_BAND / wake["swing"])
    parameters = {"supply_leakage": wake["idd_off"],
                  "enable_pole1": enable["pole"], "enable_pole2": enable["pole"],
                  "enable_threshold": enable["threshold"], "enable_width": enable["width"],
                  "off_resistance": wake["off_resistance"]}
    return parameters, enable["dead"]


def wake_error_pct(model, transistors):
    if transistors <= 0:
        raise FitError(f"the transistors' wake-up reads {transistors * 1e6:.3f} us")
    return abs(model - transistors) / transistors * 100


def fit(values, tables, offsets, vdd):
    """Model parameters from the transistor runs."""
    frequency, dm = tables["dm"]
    # the gain is held at the lowest frequency's, so the model's DC gain is the macro's
    gain = modelfit.fit_response(frequency, dm, zeros=0, poles=2, fmin=FIT_BAND[0], fmax=FIT_BAND[1],
                                 gain=float(dm[0].real))
    frequency, vdd_gain = tables["vdd"]
    supply = modelfit.fit_response(frequency, vdd_gain, zeros=2, poles=2,
                                   fmin=FIT_BAND[0], fmax=FIT_BAND[1])
    frequency, density = tables["noise"]
    noise = modelfit.fit_noise(frequency, density)

    # the offsets read (OUT - REF) / 10, the model's offset multiplies its own gain
    referred = {temp: {code: offset * NOMINAL_GAIN / gain["gain"] for code, offset in table.items()}
                for temp, table in offsets.items()}
    terms = modelfit.offset_terms(referred, TREF)

    parameters = {
        "gain": gain["gain"], "gain_pole1": gain["poles"][0], "gain_pole2": gain["poles"][1],
        "supply_gain": supply["gain"],
        "supply_zero1": supply["zeros"][0], "supply_zero2": supply["zeros"][1],
        "supply_pole1": supply["poles"][0], "supply_pole2": supply["poles"][1],
        "supply_nominal": vdd,
        "offset_mid": terms["offset_mid"], "offset_drift": terms["offset_drift"],
        "offset_bow": terms["offset_bow"],
    }
    parameters.update({f"weight{bit}": weight for bit, weight in enumerate(terms["weights"])})
    parameters.update({"step_tc": terms["step_tc"], "step_bow": terms["step_bow"], "tref": TREF,
                       "noise_white": noise["white"], "noise_flicker": noise["flicker"],
                       "noise_exponent": noise["exponent"],
                       "supply_current": values["idd"]})
    return parameters, {"gain": gain["error"], "supply": supply["error"]}


def largest_error(first, second):
    """Largest |difference| between two {temperature: {code: offset}} tables of the same codes."""
    if {t: set(table) for t, table in first.items()} != {t: set(table) for t, table in second.items()}:
        raise FitError("the offset tables hold different codes")
    return max(abs(first[t][code] - second[t][code]) for t in first for code in first[t])


def psrr_db(values):
    return 20 * math.log10(values["dm_gain"] / values["vdd_gain"])


def low_frequency_gain(tables):
    frequency, dm = tables["dm"]
    return float(np.interp(math.log10(GAIN_FREQUENCY), np.log10(frequency), np.abs(dm)))


def main():
    try:
        files, folder, temp, vdd = trim.environment()
        bench = Bench(files, folder, vdd)

        # TRANSISTORS
        values, tables = bench.responses("transistors")
        offsets = {t: bench.offsets("transistors", t, offset_codes(t)) for t in OFFSET_TEMPS}
        print(f"transistors: |A| {values['dm_gain']:.4f} and |H| {values['vdd_gain']:.4g} "
              f"at {PSRR_FREQUENCY:g} Hz, idd {values['idd'] * 1e6:.2f} uA", flush=True)
        wake = bench.wake("transistors")
        print(f"transistors: wake-up {wake['wake'] * 1e6:.3f} us, idd {wake['idd_off'] * 1e9:.4g} nA "
              f"with EN low, network {wake['off_resistance'] / 1e3:.1f} kOhm", flush=True)
        currents, leadoff = bench.leadoff("transistors")
        print("transistors: lead-off " + ", ".join(
            f"{side} {currents[side] * 1e9:.4g} nA, rising at {leadoff[side]['threshold']:.4f} of VDD"
            for side in LEADOFF_SIDES), flush=True)

        # FIT
        parameters, errors = fit(values, tables, offsets, vdd)
        power_down, dead = fit_power_down(wake)
        parameters.update(power_down)
        parameters.update(fit_leadoff(currents, leadoff))
        card = os.path.join(folder, "fantrace_model.spice")
        with open(card, "w") as handle:
            handle.write(f"* generated by python3 -m fantrace.model, fitted to the macro at corner "
                         f"{os.environ.get('SIGNOFF_CORNER', 'unknown')}, {temp:g} C and {vdd:g} V\n")
            handle.write(modelfit.card(CARD_NAME, parameters))
        print(f"fit: rms relative error {errors['gain'] * 100:.2f}% on A, "
              f"{errors['supply'] * 100:.2f}% on H; card {card}", flush=True)
        print(f"fit: EN poles at {parameters['enable_pole1'] / 1e3:.2f} kHz, dead time {dead * 1e6:.3f} us",
              flush=True)
        print(f"fit: lead-off source saturation {parameters['leadoff_saturation'] * 1e3:.1f} mV", flush=True)

        # MODEL
        model_values, model_tables = bench.responses("model", card)
        model_offsets = {t: bench.offsets("model", t, offset_codes(t), card) for t in OFFSET_TEMPS}
        model_wake = bench.wake("model", card)
        model_currents, model_leadoff = bench.leadoff("model", card)
    except (trim.TrimError, SimulationError, FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    transistor_psrr = psrr_db(values)
    model_psrr = psrr_db(model_values)
    try:
        offset_error = largest_error(model_offsets, offsets)
        transistor_noise = modelfit.band_rms(*tables["noise"], *NOISE_BAND)
        model_noise = modelfit.band_rms(*model_tables["noise"], *NOISE_BAND)
        wake_error = wake_error_pct(model_wake["wake"], wake["wake"])
        current_error = leadoff_current_error_pct(model_currents, currents)
        threshold_error = leadoff_threshold_error_mv(model_leadoff, leadoff, vdd)
    except FitError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"psrr_error_db = {abs(model_psrr - transistor_psrr):.3f}")
    print(f"transistor_psrr_100k_db = {transistor_psrr:.2f}")
    print(f"model_psrr_100k_db = {model_psrr:.2f}")
    print(f"transistor_gain = {low_frequency_gain(tables):.5f}")
    print(f"model_gain = {low_frequency_gain(model_tables):.5f}")
    print(f"transistor_noise_uvrms = {transistor_noise * 1e6:.3f}")
    print(f"model_noise_uvrms = {model_noise * 1e6:.3f}")
    print(f"model_offset_error_uv = {offset_error * 1e6:.2f}")
    print(f"fit_error_gain_pct = {errors['gain'] * 100:.3f}")
    print(f"fit_error_supply_pct = {errors['supply'] * 100:.3f}")
    print(f"transistor_wake_us = {wake['wake'] * 1e6:.3f}")
    print(f"model_wake_us = {model_wake['wake'] * 1e6:.3f}")
    print(f"wake_error_pct = {wake_error:.2f}")
    print(f"transistor_idd_off_ua = {wake['idd_off'] * 1e6:.4g}")
    print(f"model_idd_off_ua = {model_wake['idd_off'] * 1e6:.4g}")
    for side in LEADOFF_SIDES:
        print(f"transistor_leadoff_{side}_na = {currents[side] * 1e9:.4f}")
        print(f"model_leadoff_{side}_na = {model_currents[side] * 1e9:.4f}")
    print(f"leadoff_current_error_pct = {current_error:.3f}")
    for side in LEADOFF_SIDES:
        print(f"transistor_leadoff_threshold_{side} = {leadoff[side]['threshold']:.5f}")
        print(f"model_leadoff_threshold_{side} = {model_leadoff[side]['threshold']:.5f}")
    print(f"leadoff_threshold_error_mv = {threshold_error:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
