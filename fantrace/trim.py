import math
import os
import sys

from fantrace import search
from fantrace.ngspice import Session, SimulationError, run

TRIM_TEMP = 27.0
TRIM_VDD = 1.8
DRIFT_TEMPS = (-20.0, 27.0, 85.0)
IDD_MIN = 50e-6   # bias up: three op amps draw well above this
REPEAT_TOLERANCE = 1e-9

CIRCUIT = """
* BENCH LOAD, INPUTS SHORTED AT THE BODY
vsupply vdd 0 {{vdd}}
vcommon common 0 {{vcm}}
xelectrode_body common body electrode
xelectrode_inp body inp electrode
xelectrode_inn body inn electrode
vreference refsource 0 {{vref}}
rreference refsource ref 10
cload out 0 20p

* TRIM PINS FROM THE RAILS
{pins}
xdut vdd 0 inp inn ref out trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 loffp loffn fantrace
"""

MEASURE = ["op",
           "let vos = (v(out) - v(ref)) / 10",
           "let idd = -i(vsupply)",
           "echo result vos $&vos",
           "echo result idd $&idd"]


class TrimError(Exception):
    pass


def pins(code):
    # Each pin sees 1 kOhm from a source of its own, so that a search can alter the code in place
    lines = []
    for bit in reversed(range(search.BITS)):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines += [f"rtrim{bit} trim{bit} rail{bit} 1k", f"vtrim{bit} rail{bit} 0 {level}"]
    return "\n".join(lines)


def code_change(code, vdd):
    return [f"alter vtrim{bit} dc = {vdd if code >> bit & 1 else 0:g}" for bit in range(search.BITS)]


def circuit(files, code, temp, vdd):
    header, netlist, top, electrode = files
    return (f"fantrace offset at code {code}, {temp:g} C, {vdd:g} V\n"
            f".include {header}\n"
            f".temp {temp:g}\n"
            f".param vdd={vdd:g}\n"
            f".include {netlist}\n"
            f".include {top}\n"
            f".include {electrode}\n"
            + CIRCUIT.format(pins=pins(code)))


def deck(files, code, temp, vdd):
    control = "\n".join([".control", "set num_threads=1", *MEASURE, ".endc", ".end"])
    return circuit(files, code, temp, vdd) + "\n" + control + "\n"


def box_drift(offsets):
    """Drift in V/C by the box method: (largest - smallest offset) / temperature span.

    offsets holds (temperature, offset) pairs, one at each of DRIFT_TEMPS, in any order.
    """
    temps = sorted(temp for temp, _ in offsets)
    if temps != sorted(DRIFT_TEMPS):
        raise TrimError(f"drift needs one offset at each of {DRIFT_TEMPS} C, got {temps}")
    values = []
    for temp, offset in offsets:
        if not isinstance(offset, (int, float)) or not math.isfinite(offset):
            raise TrimError(f"offset at {temp:g} C is not a finite number: {offset!r}")
        values.append(offset)
    return (max(values) - min(values)) / (max(temps) - min(temps))


class Amplifier:
    """The macro on transistors at one corner, measured with its inputs shorted."""

    def __init__(self, files, folder):
        self.files, self.folder = files, folder
        self.count = 0
        self.session = None

    def offset(self, code, temp=TRIM_TEMP, vdd=TRIM_VDD):
        """Offset from a batch run of its own."""
        self.count += 1
        stem = f"offset_{self.count:02d}"
        values = run(deck(self.files, code, temp, vdd), self.folder, stem, ("vos", "idd"))
        return started(values, stem)

    def search_offset(self, code):
        """Offset at the trim temperature and supply, from one ngspice process kept for the search."""
        if self.session is None:
            text = circuit(self.files, code, TRIM_TEMP, TRIM_VDD) + ".end\n"
            self.session = Session(text, self.folder, "search")
        values = self.session.measure(code_change(code, TRIM_VDD) + MEASURE, ("vos", "idd"))
        return started(values, f"search at code {code}")

    def close(self):
        if self.session is not None:
            self.session.close()
            self.session = None


def started(values, name):
    if values["idd"] < IDD_MIN:
        raise SimulationError(f"{name}: supply current {values['idd'] * 1e6:.2f} uA, "
                              "the bias did not start")
    return values["vos"]


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise TrimError("missing " + ", ".join(missing))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise TrimError(f"{name} names no file: {os.environ[name]}")
    if not os.path.isdir(os.environ["SIGNOFF_DIR"]):
        raise TrimError(f"SIGNOFF_DIR is no folder: {os.environ['SIGNOFF_DIR']}")
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise TrimError("SIGNOFF_TEMP or SIGNOFF_VDD is not a number") from None
    top = os.path.abspath(os.path.join("ip", "fantrace.spice"))
    if not os.path.isfile(top):
        raise TrimError(f"no top level at {top}")
    electrode = os.path.abspath(os.path.join("benches", "electrode.spice"))
    if not os.path.isfile(electrode):
        raise TrimError(f"no electrode model at {electrode}")
    header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
    netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
    return (header, netlist, top, electrode), os.environ["SIGNOFF_DIR"], temp, vdd


def main():
    amplifier = None
    try:
        files, folder, temp, vdd = environment()
        amplifier = Amplifier(files, folder)

        untrimmed = amplifier.search_offset(search.MID_CODE)
        print(f"untrimmed at code {search.MID_CODE}: {untrimmed * 1e6:.1f} uV", flush=True)

        def measure(code):
            offset = untrimmed if code == search.MID_CODE else amplifier.search_offset(code)
            print(f"step code {code:3d} offset {offset * 1e6:9.1f} uV", flush=True)
            return offset

        code, trimmed, _ = search.trim(measure)
        amplifier.close()

        # The held and drift points are runs of their own, so a run of its own must
        # draw the mismatch that the search saw.
        again = amplifier.offset(search.MID_CODE)
        if abs(again - untrimmed) > REPEAT_TOLERANCE:
            raise SimulationError(f"code {search.MID_CODE} read {untrimmed:.9g} V and "
                                  f"then {again:.9g} V")

        if (temp, vdd) == (TRIM_TEMP, TRIM_VDD):
            held = trimmed
        else:
            held = amplifier.offset(code, temp, vdd)

        drift = None
        if (temp, vdd) == (TRIM_TEMP, TRIM_VDD):
            offsets = [(t, trimmed if t == TRIM_TEMP else amplifier.offset(code, t, TRIM_VDD))
                       for t in DRIFT_TEMPS]
            drift = box_drift(offsets)
    except (TrimError, SimulationError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    finally:
        if amplifier is not None:
            amplifier.close()

    print(f"code = {code}")
    print(f"offset_untrimmed_uv = {abs(untrimmed) * 1e6:.2f}")
    print(f"offset_trimmed_uv = {abs(trimmed) * 1e6:.2f}")
    print(f"offset_held_uv = {abs(held) * 1e6:.2f}")
    if drift is not None:
        print(f"drift_uv_per_c = {drift * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
