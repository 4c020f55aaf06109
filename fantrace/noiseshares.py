import math
import os
import re
import sys

LINE = re.compile(r"^(inoise_total\S*)\s*=\s*(\S+)\s*$")
# An extracted op amp is flat, so its DAC's devices can't be told from its own. Each DAC is
# counted with its op amp on the schematic too, so the shares read the same on both netlists.
BLOCK = re.compile(r"\.xdut\.x([^.\s]+)\.")
MOS_PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb",
             "rd", "rg", "rs"}
RESISTOR_PARTS = ("_thermal", "_1overf")
AGREEMENT = 0.02


class NoiseError(Exception):
    pass


def read(path):
    """Integrated input noise of every source, from `print all` after a .noise run."""
    if not os.path.isfile(path):
        raise NoiseError(f"{path} is missing")
    values = {}
    with open(path) as handle:
        for line in handle:
            if not line.startswith("inoise_total"):
                continue
            match = LINE.match(line.strip())
            if not match:
                raise NoiseError(f"cannot read: {line.strip()}")
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise NoiseError(f"not a number: {line.strip()}") from None
    if "inoise_total" not in values:
        raise NoiseError(f"{path} holds no inoise_total")
    return values


def is_part(name):
    """A single noise mechanism of one device, as opposed to a device's sum."""
    segments = name.split(".")
    if len(segments) > 2 and segments[-2].startswith("msky130") and segments[-1] in MOS_PARTS:
        return True
    return name.endswith(RESISTOR_PARTS)


def block_of(name):
    match = BLOCK.search(name)
    return match.group(1) if match else "bench"


def shares(values):
    """Root-sum-square input noise of each block of the top cell, and of the bench."""
    power = {}
    for name, value in values.items():
        if is_part(name):
            block = block_of(name)
            power[block] = power.get(block, 0.0) + value ** 2
    total = values["inoise_total"]
    summed = math.sqrt(sum(power.values()))
    if total <= 0 or abs(summed / total - 1) > AGREEMENT:
        raise NoiseError(f"the sources add up to {summed:.4g} V against a total of {total:.4g} V")
    return {block: math.sqrt(p) for block, p in sorted(power.items())}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = shares(read(os.path.join(folder, "noise_devices.txt")))
    except NoiseError as error:
        print(f"noiseshares: {error}", file=sys.stderr)
        return 1
    for block, value in result.items():
        print(f"noise_{block}_uvrms = {value * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
