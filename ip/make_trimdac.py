import sys


def mos(name, drain, gate, source, bulk, model, width, length, comment=""):
    area = round(0.29 * width, 4)
    perimeter = round(2 * (width + 0.29), 4)
    line = (f"X{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} "
            f"w={width} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}")
    return line + (f" ; {comment}" if comment else "")


def unit(name, drain):
    return mos(name, drain, "VBT", "VSS", "VSS", "nfet_01v8", 1, 8)


def main():
    lines = ["* Typed out by make_trimdac.py beside this file; edit the script, not this netlist", "",
             ".subckt fantrace_trimdac VDD VSS X1 X2 VBT T6 T5 T4 T3 T2 T1 T0", ""]

    lines.append("* BIT INVERTERS")
    for bit in range(7):
        lines.append(mos(f"Pinv{bit}", f"TB{bit}", f"T{bit}", "VDD", "VDD", "pfet_01v8", 0.42, 0.15))
        lines.append(mos(f"Ninv{bit}", f"TB{bit}", f"T{bit}", "VSS", "VSS", "nfet_01v8", 0.42, 0.15))
    lines.append("")

    lines.append("* STEERING SWITCHES")
    lines.append("* L=0.5 keeps the off leakage far below one unit at ff and 85 C")
    for bit in range(7):
        lines.append(mos(f"Shigh{bit}", "X2", f"T{bit}", f"N{bit}", "VSS", "nfet_01v8", 0.42, 0.5))
        lines.append(mos(f"Slow{bit}", "X1", f"TB{bit}", f"N{bit}", "VSS", "nfet_01v8", 0.42, 0.5))
    lines.append(mos("Sfixed", "X1", "VDD", "NF", "VSS", "nfet_01v8", 0.42, 0.5, "always on, matches the steered units"))
    lines.append("")

    lines.append("* UNIT SOURCES")
    for bit in range(7):
        lines.append(f"* bit {bit}")
        for index in range(2 ** bit):
            lines.append(unit(f"U{bit}_{index}", f"N{bit}"))
    lines.append("* fixed unit on X1")
    lines.append(unit("Ufixed", "NF"))
    lines.append("")

    lines.append(".ends fantrace_trimdac")
    sys.stdout.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
