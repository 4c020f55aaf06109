BITS = 7
MID_CODE = 1 << (BITS - 1)


def closest(measured):
    """(code, offset) pair with the smallest |offset|; a tie goes to the lower code."""
    if not measured:
        raise ValueError("no measured codes to choose from")
    return min(measured, key=lambda pair: (abs(pair[1]), pair[0]))


def binary_search(measure, bits=BITS):
    """Successive approximation from the MSB, for a DAC whose code raises the offset.

    Returns the highest code found whose offset is not above zero (0 if none)
    and a dict of every code measured on the way.
    """
    code = 0
    measured = {}
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        offset = measure(trial)
        measured[trial] = offset
        if offset <= 0:
            code = trial
    return code, measured


def trim(measure, bits=BITS):
    """Binary search, then the codes on either side, keeping the smallest offset.

    measure(code) returns the input offset in volts. Returns (code, offset,
    steps), where steps lists the (code, offset) pairs in measured order.
    """
    steps = []

    def logged(code):
        offset = measure(code)
        steps.append((code, offset))
        return offset

    code, measured = binary_search(logged, bits)

    top = (1 << bits) - 1
    candidates = [c for c in (code - 1, code, code + 1) if 0 <= c <= top]
    for candidate in candidates:
        if candidate not in measured:
            measured[candidate] = logged(candidate)

    best = closest([(c, measured[c]) for c in candidates])
    return best[0], best[1], steps
