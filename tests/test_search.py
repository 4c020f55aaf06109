import pytest

from fantrace import search

KELVIN = 273.15


def linear(offset, step):
    return lambda code: offset + (code - search.MID_CODE) * step


def brute_force(measure):
    return min(range(128), key=lambda code: (abs(measure(code)), code))


# LINEAR DAC
def test_recovers_offsets_of_both_signs(amplifiers):
    signs = set()
    for case in amplifiers["linear"]:
        measure = linear(case["offset_v"], case["step_v"])
        code, residual, _ = search.trim(measure)
        assert code == brute_force(measure)
        assert abs(residual) <= case["step_v"] / 2 + 1e-12
        assert residual == pytest.approx(measure(code))
        expected = search.MID_CODE - round(case["offset_v"] / case["step_v"])
        assert code == expected
        signs.add(case["offset_v"] > 0)
    assert signs == {True, False}


def test_steps_are_logged_in_order():
    measure = linear(1e-3, 94e-6)
    _, _, steps = search.trim(measure)
    assert [code for code, _ in steps[:3]] == [64, 32, 48]
    assert all(offset == measure(code) for code, offset in steps)
    assert len(steps) <= 9


# GAP AT THE MSB
def gapped(offset, step, gap):
    def measure(code):
        half = 1 if code >= search.MID_CODE else -1
        return offset + (code - search.MID_CODE + 0.5) * step + half * gap / 2
    return measure


@pytest.mark.parametrize("index", [0, 1])
def test_gap_at_msb_both_signs(amplifiers, index):
    case = amplifiers["msb_gap"]
    offset = case["offsets_v"][index]
    measure = gapped(offset, case["step_v"], case["gap_v"])
    code, residual, _ = search.trim(measure)
    assert code == brute_force(measure)
    assert code in (search.MID_CODE - 1, search.MID_CODE)
    assert abs(residual) <= (case["step_v"] + case["gap_v"]) / 2


def test_plain_binary_search_misses_at_the_gap(amplifiers):
    case = amplifiers["msb_gap"]
    misses = 0
    for offset in case["offsets_v"]:
        measure = gapped(offset, case["step_v"], case["gap_v"])
        plain, _ = search.binary_search(measure)
        misses += plain != brute_force(measure)
    assert misses >= 1


# STEP GROWING WITH TEMPERATURE
def test_temperature_scaled_step_leaves_known_residual(amplifiers):
    case = amplifiers["temperature_scaled"]

    def measure(code, celsius=27.0):
        scale = (celsius + KELVIN) / (27.0 + KELVIN)
        return case["offset_v"] + (code - search.MID_CODE) * case["step_at_27c_v"] * scale

    code, residual, _ = search.trim(measure)
    assert abs(residual) < 1e-9
    held = measure(code, case["hot_c"])
    assert abs(held) == pytest.approx(case["held_at_hot_v"], abs=0.01e-3)


# NEIGHBOUR COMPARISON
def test_closest_in_both_orders():
    pairs = [(63, -50e-6), (64, 40e-6), (65, 130e-6)]
    assert search.closest(pairs) == (64, 40e-6)
    assert search.closest(list(reversed(pairs))) == (64, 40e-6)


def test_closest_tie_goes_to_lower_code_in_both_orders():
    pairs = [(10, 5e-6), (11, -5e-6)]
    assert search.closest(pairs)[0] == 10
    assert search.closest(list(reversed(pairs)))[0] == 10


def test_closest_needs_a_code():
    with pytest.raises(ValueError):
        search.closest([])


def test_edges_of_the_range():
    low, _, _ = search.trim(linear(-20e-3, 94e-6))
    high, _, _ = search.trim(linear(20e-3, 94e-6))
    assert (low, high) == (127, 0)
