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

{pins}
{device}
"""

TRANSISTORS = "xdut vdd 0 inp inn ref out {trim} vdd fantrace"
MODEL = "nfantrace vdd 0 inp inn ref out {trim} " + CARD_NAME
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

    def deck(self, title, device, control, temp=None, card=None, trim=TRIM_NETS):
        lines = [title, f".include {self.header}"]
        if temp is not None:
            lines.append(f".temp {temp:g}")
        if device == TRANSISTORS:
            lines += [f".include {self.netlist}", f".include {self.top}"]
        else:
            lines.append(f".include {card}")
        lines.append(f".include {self.electrode}")
        sources = pins(search.MID_CODE) if trim == TRIM_NETS else ""
        body = BENCH.format(pins=sources, device=device.format(trim=trim))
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

    def offsets(self, kind, temp, codes, card=None):
        device, check = (TRANSISTORS, BIAS_CHECK) if kind == "transistors" else (MODEL, "")
        stem = f"{kind}_offsets_{temp:g}C".replace("-", "m")
        control = offset_control(codes, self.vdd, check)
        names = [f"offset_{code}" for code in codes]
        values = run(self.deck(f"fantrace {kind} offsets at {temp:g} C", device, control, temp, card),
                     self.folder, stem, names)
        return {code: values[f"offset_{code}"] for code in codes}


def offset_codes(temp):
    full = 2 * search.MID_CODE - 1
    if temp == TREF:
        return sorted(set(modelfit.bit_codes() + [full]))
    return [0, search.MID_CODE, full]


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

        # FIT
        parameters, errors = fit(values, tables, offsets, vdd)
        card = os.path.join(folder, "fantrace_model.spice")
        with open(card, "w") as handle:
            handle.write(f"* generated by python3 -m fantrace.model, fitted to the macro at corner "
                         f"{os.environ.get('SIGNOFF_CORNER', 'unknown')}, {temp:g} C and {vdd:g} V\n")
            handle.write(modelfit.card(CARD_NAME, parameters))
        print(f"fit: rms relative error {errors['gain'] * 100:.2f}% on A, "
              f"{errors['supply'] * 100:.2f}% on H; card {card}", flush=True)

        # MODEL
        model_values, model_tables = bench.responses("model", card)
        model_offsets = {t: bench.offsets("model", t, offset_codes(t), card) for t in OFFSET_TEMPS}
    except (trim.TrimError, SimulationError, FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    transistor_psrr = psrr_db(values)
    model_psrr = psrr_db(model_values)
    try:
        offset_error = largest_error(model_offsets, offsets)
        transistor_noise = modelfit.band_rms(*tables["noise"], *NOISE_BAND)
        model_noise = modelfit.band_rms(*model_tables["noise"], *NOISE_BAND)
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
