import datetime
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

CONFIG = "signoff/crossings/fantrace_crossings.toml"
RECORD = pathlib.Path("doc/crossings.md")
BUILD = pathlib.Path("build/crossings")
WORKERS = len(os.sched_getaffinity(0))   # one ngspice run per core given to make

BENCHES = (
    "startup",                                          # bias
    "dac", "headroom", "loop_input", "loop_output",     # op amp with its trim DAC
    "psrr", "cmrr", "signal",                           # gain network
    "idle", "noise", "idle_off",                        # whole macro
    "leadoff",                                          # lead-off detection
)

ROW = re.compile(r"row (\S+), ([^:]+): (.*)")
RESULT = re.compile(r"(\S+)(?: (\S+))? \((.+?)\) at (\S+)(.*?)(?:; (\d+) values from .*)?")
FIGURES = re.compile(r"\w+=\S+(, \w+=\S+)*")
CELL = re.compile(r"^\* (fantrace\w*)(, extracted by Magic)?$")


def read(path):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    include = data.get("include", [])
    data["included"] = [include] if isinstance(include, str) else include
    return data


def named(path, key):
    """Entries of one kind ("spec" or "corner") by name, over a file and the files it includes."""
    data = read(path)
    found = {entry["name"]: entry for entry in data.get(key, [])}
    for name in data["included"]:
        found.update(named(name, key))
    return found


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


# ONE BENCH AT ONE CORNER
def simulate(corner, bench, config=CONFIG, build=BUILD):
    name = corner["name"]
    # Pin temperature and supply to the corner's own, because a row's own temp and vdd
    # would otherwise move the run off the crossing (tail_headroom_cold_low).
    command = ["signoff", "sim", "-j", "1", "--out", str(build / name / bench),
               config, bench, "--corner", name, "--samples", "0",
               "--at", f"temp={corner['temp']:g}", "--at", f"vdd={corner['vdd']:g}"]
    start = time.monotonic()
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        result = subprocess.CompletedProcess(command, 127, "", f"{error}\n")
    seconds = time.monotonic() - start

    log = build / "logs" / f"{name}.{bench}.log"
    log.write_text(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}"
                   f"exit {result.returncode} after {seconds:.0f} s\n")
    print(f"{name} {bench}: exit {result.returncode}, {seconds:.0f} s", flush=True)
    return {"corner": name, "bench": bench, "code": result.returncode,
            "stdout": result.stdout, "stderr": result.stderr, "log": str(log)}


# SIGNOFF'S OWN LINES TO RECORD ENTRIES
def entries(case, specs):
    bench = case["bench"]
    printed, errors, found = [], [], []
    for line in case["stdout"].splitlines():
        match = ROW.fullmatch(line)
        if line.startswith(bench + " "):
            text = line.split(": ", 1)[1] if ": " in line else line
            if FIGURES.fullmatch(text):
                printed.extend(item.split("=") for item in text.split(", "))
            else:
                errors.append(explained(text))
        elif match:
            found.append(judged(match, specs, case))

    if not found and printed and not errors:
        units = {spec["figure"]: spec.get("unit", "") for spec in specs.values()}
        for figure, value in printed:
            figure = f"{bench}.{figure}"
            found.append({"figure": figure, "value": f"{value} {units.get(figure, '')}".strip(),
                          "row": "none", "limit": "", "verdict": "not judged"})

    failed = any(entry["verdict"].startswith(("missed", "could not run")) for entry in found)
    if errors and not any(entry["verdict"] == "could not run" for entry in found):
        found.append(broken(case, "; ".join(errors)))
    elif case["code"] != 0 and not failed:
        said = (case["stderr"] + case["stdout"]).strip().splitlines()
        tail = said[0] if said else "no message"
        found.append(broken(case, f"signoff exited {case['code']} ({tail})"))
    elif not found:
        found.append(broken(case, "signoff printed no figure and no row"))

    for entry in found:
        entry.update(corner=case["corner"], bench=bench)
    return found


def judged(match, specs, case):
    name, verdict, rest = match.groups()
    spec = specs.get(name, {})
    entry = {"figure": spec.get("figure", "unknown"), "row": name, "limit": limit(spec)}
    result = RESULT.fullmatch(rest)
    if verdict.startswith(("met", "missed")) and result:
        value, unit, bound, _, where, count = result.groups()
        conditions = [item for item in where.split()
                      if not item.startswith(("temp=", "vdd="))]
        if count:
            conditions.append(f"worst of {count}")
        entry["value"] = " ".join(filter(None, (value, unit)))
        if conditions:
            entry["value"] += f" ({', '.join(conditions)})"
        entry["limit"] = bound
        entry["verdict"] = verdict.split()[0]
        # a row that CI holds at named corners alone is read here against that limit,
        # which says nothing of a miss at a crossing
        if spec.get("corners"):
            entry["verdict"] += f" against its {', '.join(spec['corners'])} limit"
    else:
        entry.update(value="none", verdict="could not run",
                     detail=f"{verdict}: {explained(rest)}", log=case["log"])
    return entry


def explained(message):
    """Signoff's message, with the last line that the run's own log printed."""
    message, _, path = message.partition("; see ")
    log = pathlib.Path(path.strip())
    if log.is_file():
        lines = [line.strip() for line in log.read_text(errors="replace").splitlines()]
        lines = [line for line in lines if line and not re.fullmatch(r"ngspice-\d+ done", line)]
        if lines:
            message += f", the log ends with '{lines[-1]}'"
    return message


def broken(case, detail):
    return {"figure": "", "value": "none", "row": "", "limit": "",
            "verdict": "could not run", "detail": detail, "log": case["log"]}


# RECORD
def netlists(build):
    """Which cells the runs under build simulated extracted and which as schematics."""
    found = {}
    for cells in sorted(build.glob("*/*/spec/*/*/cells.spice")):
        for line in cells.read_text().splitlines():
            match = CELL.match(line)
            if match:
                kind = "extracted" if match.group(2) else "schematic"
                found.setdefault(kind, set()).add(match.group(1))
    return "; ".join(f"{kind}: {', '.join(sorted(names))}"
                     for kind, names in sorted(found.items())) or "no netlist found"


def write(corners, found, cases, minutes):
    on = netlists(BUILD)
    today = datetime.date.today().isoformat()

    lines = [
        f"Generated by `make crossings` (`python3 -m fantrace.crossings`) on {today}, "
        f"on these netlists ({on}).",
        "",
        "# fantrace at the crossings",
        "",
        "Each block's shortest bench ran once at every crossing of the specification's "
        "ranges that the three locked corners do not hold. Every run went through "
        "`signoff sim` on the crossings configuration, with no mismatch samples and with "
        "temperature and supply pinned to the corner's own. Note that `--corner` takes the "
        "place of each row's own corners, so rows that CI judges at tt alone are judged "
        f"here at every crossing. The whole run took {minutes:.1f} min.",
        "",
        "| Corner | Process | R and C | Temperature | Supply |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {passives} | "
                     f"{corner['temp']:g} C | {corner['vdd']:g} V |")

    lines += [
        "",
        "## Results",
        "",
        "The verdict is the one that signoff printed for the row. A figure that no row "
        "judges at `--samples 0` (the CMRR rows carry 8 samples) is marked not judged. A row "
        "that CI holds at named corners alone is marked so, and a miss against such a limit "
        "(the power-down current's 0.1 uA at tt, at a fast crossing) is not counted as one.",
        "",
    ]
    RECORD.write_text("\n".join(lines + results(found)) + "\n")


def results(found):
    """The results table, then a line for each run that gave no figure."""
    lines = ["| Corner | Bench | Figure | Value | Row | Limit | Verdict |",
             "|---|---|---|---|---|---|---|"]
    for entry in found:
        lines.append(f"| {entry['corner']} | {entry['bench']} | {entry['figure']} | "
                     f"{entry['value']} | {entry['row']} | {entry['limit']} | "
                     f"{entry['verdict']} |")

    broken_entries = [entry for entry in found if entry["verdict"] == "could not run"]
    if broken_entries:
        lines += ["", "## Runs that gave no figure", ""]
        for entry in broken_entries:
            lines.append(f"- {entry['corner']}, {entry['bench']}: {entry['detail']} "
                         f"(log in {entry['log']})")
    return lines


def run_all(pairs, config, build):
    """Every (corner, bench) pair, one ngspice run per core, in a fresh build folder."""
    shutil.rmtree(build, ignore_errors=True)
    (build / "logs").mkdir(parents=True)
    start = time.monotonic()
    with ThreadPoolExecutor(WORKERS) as pool:
        cases = list(pool.map(lambda pair: simulate(*pair, config, build), pairs))
    return cases, (time.monotonic() - start) / 60


def summary(found, record, minutes):
    """Prints the count of entries and misses, and returns the exit code."""
    missed = sum(entry["verdict"] == "missed" for entry in found)
    broken_count = sum(entry["verdict"] == "could not run" for entry in found)
    print(f"{record}: {len(found)} entries, {missed} missed, {broken_count} could not run, "
          f"{minutes:.1f} min")
    return 1 if missed or broken_count else 0


def main():
    corners = read(CONFIG).get("corner", [])
    if not corners:
        print(f"crossings: {CONFIG} holds no corner", file=sys.stderr)
        return 1
    specs = named(CONFIG, "spec")

    pairs = [(corner, bench) for corner in corners for bench in BENCHES]
    cases, minutes = run_all(pairs, CONFIG, BUILD)
    found = [entry for case in cases for entry in entries(case, specs)]
    write(corners, found, cases, minutes)
    return summary(found, RECORD, minutes)


if __name__ == "__main__":
    sys.exit(main())
