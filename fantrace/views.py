import re

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")


class ViewError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ViewError(f"cannot read {path}: {error.strerror}") from None


def unique(names, view):
    seen = set()
    for name in names:
        if name in seen:
            raise ViewError(f"{view} names {name} twice")
        seen.add(name)
    return names


# VERILOG
def preprocess(text, defines):
    """Keep the lines that the `ifdef blocks leave in for these defines."""
    kept = []
    stack = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        directive = words[0] if words and words[0].startswith("`") else None
        if directive in ("`ifdef", "`ifndef"):
            if len(words) < 2:
                raise ViewError(f"line {number}: {directive} without a name")
            holds = (words[1] in defines) == (directive == "`ifdef")
            stack.append([holds, False])
        elif directive == "`else":
            if not stack or stack[-1][1]:
                raise ViewError(f"line {number}: `else without its `ifdef")
            stack[-1] = [not stack[-1][0], True]
        elif directive == "`endif":
            if not stack:
                raise ViewError(f"line {number}: `endif without its `ifdef")
            stack.pop()
        elif directive is not None:
            raise ViewError(f"line {number}: {directive} is not read here")
        elif all(holds for holds, _ in stack):
            kept.append(line)
    if stack:
        raise ViewError("`ifdef without its `endif")
    return "\n".join(kept)


def verilog_ports(text, module, defines=()):
    """Ports of a port-only module in the order of its port list."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", "", text)
    text = preprocess(text, set(defines))
    header = re.search(rf"\bmodule\s+{re.escape(module)}\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text,
                       flags=re.DOTALL)
    if not header:
        raise ViewError(f"no module {module} with a port list")
    listed, body = header.groups()
    ports = [item.strip() for item in listed.split(",")] if listed.strip() else []
    for port in ports:
        if not NAME.fullmatch(port):
            raise ViewError(f"port list of {module}: {port!r} is not a plain port name")
    unique(ports, f"the port list of {module}")

    declared = []
    for direction, names in re.findall(r"\b(input|output|inout)\b([^;]*);", body):
        for name in re.sub(r"\bwire\b", " ", names).split(","):
            name = name.strip()
            if not NAME.fullmatch(name):
                raise ViewError(f"{direction} {name!r} of {module} is not a plain port name")
            declared.append(name)
    unique(declared, f"the declarations of {module}")
    if set(declared) != set(ports):
        raise ViewError(f"{module} declares {sorted(set(declared) - set(ports))} beyond its port list "
                        f"and lists {sorted(set(ports) - set(declared))} without a direction")
    return ports


# LEF
def lef_pins(text, macro):
    """Pins of one macro of a LEF file, in the file's order."""
    words = re.sub(r"#[^\n]*", "", text).split()
    try:
        start = next(index for index in range(len(words) - 1)
                     if words[index] == "MACRO" and words[index + 1] == macro)
    except StopIteration:
        raise ViewError(f"no MACRO {macro}") from None
    pins = []
    index = start + 2
    while index < len(words) - 1:
        if words[index] == "END" and words[index + 1] == macro:
            return unique(pins, f"MACRO {macro}")
        if words[index] == "PIN":
            name = words[index + 1]
            pins.append(name)
            index += 2
            while index < len(words) - 1 and not (words[index] == "END" and words[index + 1] == name):
                index += 1
            if index >= len(words) - 1:
                raise ViewError(f"PIN {name} of {macro} has no END")
        index += 1
    raise ViewError(f"MACRO {macro} has no END")


# SPICE
def subckt_ports(text, name):
    """Ports of one subcircuit, its continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return unique([word for word in words[2:] if "=" not in word], f"subcircuit {name}")
    raise ViewError(f"no subcircuit {name}")


# COMPARISON
def differences(views):
    """Each way in which the views after the first differ from the first, as sentences."""
    (reference, pins), *others = views.items()
    found = []
    for view, names in others:
        for pin in pins:
            if pin not in names:
                found.append(f"the {view} lacks {pin}, which the {reference} has")
        for pin in names:
            if pin not in pins:
                found.append(f"the {view} has {pin}, which the {reference} lacks")
    return found
