import json
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from fantrace import model, modelfit, search
from fantrace.modelfit import FitError
from fantrace.ngspice import SimulationError, read_table

FREQUENCY = np.geomspace(1.0, 1e6, 121)


@pytest.fixture
def responses(cases):
    return json.loads((cases / "synthetic_responses.json").read_text())


def synthetic(case):
    return modelfit.response(FREQUENCY, case["gain"], case["zeros"], case["poles"])


# POLES AND ZEROS RECOVERED
def test_differential_gain_recovered(responses):
    case = responses["differential"]
    found = modelfit.fit_response(FREQUENCY, synthetic(case), zeros=0, poles=2, gain=case["gain"])
    assert found["poles"] == pytest.approx(case["poles"], rel=1e-3)
    assert found["error"] < 1e-6


@pytest.mark.parametrize("name", ["supply", "supply_right_half_plane"])
def test_supply_gain_recovered(responses, name):
    case = responses[name]
    found = modelfit.fit_response(FREQUENCY, synthetic(case), zeros=2, poles=2)
    assert found["gain"] == pytest.approx(case["gain"], rel=1e-3)
    assert found["zeros"] == pytest.approx(sorted(case["zeros"], key=abs), rel=1e-3)
    assert found["poles"] == pytest.approx(case["poles"], rel=1e-3)


def test_pole_off_by_two_is_seen(responses):
    case = dict(responses["differential"])
    case["poles"] = [2 * case["poles"][0], case["poles"][1]]
    found = modelfit.fit_response(FREQUENCY, synthetic(case), zeros=0, poles=2, gain=case["gain"])
    assert found["poles"] == pytest.approx(sorted(case["poles"]), rel=1e-3)
    assert found["poles"] != pytest.approx(responses["differential"]["poles"], rel=0.1)


def test_zero_sign_is_kept(responses):
    case = dict(responses["supply"])
    case["zeros"] = [case["zeros"][0], -case["zeros"][1]]
    found = modelfit.fit_response(FREQUENCY, synthetic(case), zeros=2, poles=2)
    assert found["zeros"][1] == pytest.approx(case["zeros"][1], rel=1e-3)
    assert found["zeros"][1] < 0


def test_gain_sign_is_kept(responses):
    case = dict(responses["supply"])
    case["gain"] = -case["gain"]
    found = modelfit.fit_response(FREQUENCY, synthetic(case), zeros=2, poles=2)
    assert found["gain"] == pytest.approx(case["gain"], rel=1e-3)


def test_fit_band_is_kept(responses):
    case = responses["differential"]
    data = synthetic(case)
    data[FREQUENCY > 2e5] *= 3
    found = modelfit.fit_response(FREQUENCY, data, zeros=0, poles=2, fmax=1e5, gain=case["gain"])
    assert found["poles"] == pytest.approx(case["poles"], rel=1e-2)


def test_too_few_points_fail():
    with pytest.raises(FitError):
        modelfit.fit_response(FREQUENCY[:5], np.ones(5), zeros=2, poles=2)


def test_zero_point_fails(responses):
    data = synthetic(responses["supply"])
    data[10] = 0
    with pytest.raises(FitError):
        modelfit.fit_response(FREQUENCY, data, zeros=2, poles=2)


# NOISE
def test_noise_terms_recovered(responses):
    case = responses["noise"]
    frequency = np.geomspace(0.1, 1e4, 251)
    density = modelfit.noise_density(frequency, case["white"], case["flicker"], case["exponent"])
    found = modelfit.fit_noise(frequency, density)
    assert found["white"] == pytest.approx(case["white"], rel=1e-3)
    assert found["flicker"] == pytest.approx(case["flicker"], rel=1e-3)
    assert found["exponent"] == pytest.approx(case["exponent"], abs=1e-3)


def test_white_band_rms():
    frequency = np.geomspace(0.1, 1e4, 51)
    density = np.full(frequency.shape, 40e-9)
    assert modelfit.band_rms(frequency, density, 0.5, 150) == pytest.approx(40e-9 * math.sqrt(149.5), rel=1e-4)


def test_flicker_band_rms():
    frequency = np.geomspace(0.1, 1e4, 51)
    density = modelfit.noise_density(frequency, 0.0, 1e-12, 1.0)
    expected = math.sqrt(1e-12 * math.log(150 / 0.5))
    assert modelfit.band_rms(frequency, density, 0.5, 150) == pytest.approx(expected, rel=1e-4)


def test_band_outside_sweep_fails():
    frequency = np.geomspace(1, 1e4, 51)
    with pytest.raises(FitError):
        modelfit.band_rms(frequency, np.full(frequency.shape, 40e-9), 0.5, 150)


# OFFSET AGAINST CODE
TERMS = {"offset_mid": 16e-6, "offset_drift": 0.1e-6, "offset_bow": 3e-9,
         "weights": [171e-6, 349e-6, 690e-6, 1.38e-3, 2.76e-3, 5.52e-3, 11.03e-3],
         "step_tc": -1.5e-4, "step_bow": 5e-6}
TREF = 27.0


def offset_table(terms):
    return {temp: {code: modelfit.model_offset(terms, code, temp, TREF)
                   for code in model.offset_codes(temp)}
            for temp in model.OFFSET_TEMPS}


def test_offset_terms_recovered():
    found = modelfit.offset_terms(offset_table(TERMS), TREF)
    for key in ("offset_mid", "offset_drift", "offset_bow", "step_tc", "step_bow"):
        assert found[key] == pytest.approx(TERMS[key], rel=1e-6, abs=1e-15)
    assert found["weights"] == pytest.approx(TERMS["weights"], rel=1e-9)


def test_weights_carry_each_bit():
    table = offset_table(TERMS)
    table[TREF][8] += 100e-6
    found = modelfit.offset_terms(table, TREF)
    assert found["weights"][3] == pytest.approx(TERMS["weights"][3] + 100e-6, rel=1e-9)
    assert found["weights"][2] == pytest.approx(TERMS["weights"][2], rel=1e-9)


def test_falling_weight_fails():
    terms = dict(TERMS, weights=[-w for w in TERMS["weights"]])
    with pytest.raises(FitError):
        modelfit.offset_terms(offset_table(terms), TREF)


@pytest.mark.parametrize("drop", [(27.0, 4), (27.0, 0), (85.0, 127), (-20.0, 64)])
def test_missing_offset_fails(drop):
    table = offset_table(TERMS)
    del table[drop[0]][drop[1]]
    with pytest.raises(FitError):
        modelfit.offset_terms(table, TREF)


def test_one_temperature_fails():
    table = offset_table(TERMS)
    del table[85.0]
    with pytest.raises(FitError):
        modelfit.offset_terms(table, TREF)


def test_offset_codes_hold_every_bit():
    codes = model.offset_codes(TREF)
    assert all(1 << bit in codes for bit in range(search.BITS))
    assert {0, search.MID_CODE, 2 * search.MID_CODE - 1} <= set(codes)


# LARGEST OFFSET ERROR
@pytest.mark.parametrize("swap", [False, True])
def test_largest_error_either_order(swap):
    first = {27.0: {0: -11.0e-3, 64: 16e-6}, 85.0: {0: -11.05e-3}}
    second = {27.0: {0: -11.03e-3, 64: 10e-6}, 85.0: {0: -10.97e-3}}
    if swap:
        first, second = second, first
    assert model.largest_error(first, second) == pytest.approx(80e-6, rel=1e-9)


def test_largest_error_needs_the_same_codes():
    with pytest.raises(FitError):
        model.largest_error({27.0: {0: 1e-6}}, {27.0: {1: 1e-6}})


# PSRR FIGURE
def test_psrr_figure():
    assert model.psrr_db({"dm_gain": 8.8, "vdd_gain": 0.0176}) == pytest.approx(53.979, abs=1e-3)
    assert model.psrr_db({"dm_gain": 0.0176, "vdd_gain": 8.8}) == pytest.approx(-53.979, abs=1e-3)


def test_run_without_tables_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "run", lambda *args: {"idd": 1e-4, "dm_gain": 8.8, "vdd_gain": 0.0176})
    files = tuple(str(tmp_path / name) for name in ("header", "netlist", "top", "electrode"))
    bench = model.Bench(files, str(tmp_path), 1.8)
    with pytest.raises(SimulationError, match="no such table"):
        bench.responses("transistors")


# WAKE-UP AND POWER-DOWN FROM ONE EN TRANSIENT
WAKE_COLUMNS = ("out", "idd", "reference")

# The case tables are piecewise linear. EN falls at 100 us and rises at 1000 us. OUT leaves
# 1.5 mV about its final 0.17 mV for the last time on the ramp from -0.1 V at 1012 us, and the
# supply draws 2.2 nA and then 2.0 nA over the two halves of 800 to 1000 us.
WAKE = (12 + (0.10017 - 1.5e-3) / 0.10017) * 1e-6


def test_wake_figures_of_a_known_transient(cases):
    figures = model.wake_figures(read_table(str(cases / "model_wake.txt"), "time", WAKE_COLUMNS))
    assert figures["wake"] == pytest.approx(WAKE, rel=1e-9)
    assert figures["idd_off"] == pytest.approx(2.0e-9, rel=1e-5)
    assert figures["swing"] == pytest.approx(0.90017, rel=1e-12)


@pytest.mark.parametrize("name, message", [("model_wake_unsettled.txt", "still moves"),
                                           ("model_wake_drifting.txt", "mean moves")])
def test_unusable_transient_fails(cases, name, message):
    table = read_table(str(cases / name), "time", WAKE_COLUMNS)
    with pytest.raises(FitError, match=message):
        model.wake_figures(table)


def wake_bench(tmp_path, monkeypatch, case, values):
    def fake(deck, folder, stem, names):
        if case is not None:
            (tmp_path / f"{stem}.txt").write_text(case.read_text())
        return values
    monkeypatch.setattr(model, "run", fake)
    files = tuple(str(tmp_path / name) for name in ("header", "netlist", "top", "electrode"))
    return model.Bench(files, str(tmp_path), 1.8)


@pytest.mark.parametrize("kind, values", [("transistors", {"off_resistance": 4.25e5}), ("model", {})])
def test_wake_run(cases, tmp_path, monkeypatch, kind, values):
    bench = wake_bench(tmp_path, monkeypatch, cases / "model_wake.txt", values)
    figures = bench.wake(kind, "card")
    assert figures["wake"] == pytest.approx(WAKE, rel=1e-9)
    assert figures.get("off_resistance") == values.get("off_resistance")


@pytest.mark.parametrize("name, message", [("model_wake_garbled.txt", "not a number"),
                                           ("model_wake_no_current.txt", "no column idd"),
                                           (None, "no such table")])
def test_bad_wake_run_fails(cases, tmp_path, monkeypatch, name, message):
    case = cases / name if name else None
    bench = wake_bench(tmp_path, monkeypatch, case, {"off_resistance": 4.25e5})
    with pytest.raises(SimulationError, match=message):
        bench.wake("transistors")


# LAST EXIT FROM THE BAND
TIME = np.arange(3001) * 0.1e-6


def excursions(first, second):
    """Final value 1 mV, with an excursion of first volts from 10 to 19.9 us and of second from 40 to 49.9 us."""
    value = np.full(TIME.shape, 1e-3)
    value[100:200] += first
    value[400:500] += second
    return value


@pytest.mark.parametrize("first, second", [(0.5, -0.01), (-0.01, 0.5), (-0.5, 0.01)])
def test_last_exit_is_the_later_excursion(first, second):
    wake = modelfit.wake_time(TIME, excursions(first, second), 5e-6, 1.5e-3, 100e-6, 0.15e-3)
    assert wake == pytest.approx(TIME[499] + 0.1e-6 * (1 - 1.5e-3 / abs(second)) - 5e-6, rel=1e-9)


def test_output_inside_the_band_reads_zero():
    assert modelfit.wake_time(TIME, excursions(1e-3, -1e-3), 5e-6, 1.5e-3, 100e-6, 0.15e-3) == 0.0


def test_waveform_ending_at_the_edge_fails():
    with pytest.raises(FitError):
        modelfit.wake_time(TIME, excursions(0.5, 0.01), 300e-6, 1.5e-3, 100e-6, 0.15e-3)


def test_window_outside_the_waveform_fails():
    with pytest.raises(FitError, match="does not cover"):
        modelfit.window_mean(TIME, excursions(0.5, 0.01), 250e-6, 350e-6)


# ENABLE FACTOR AND ITS FIT
@pytest.mark.parametrize("threshold, width", [(0.5, 0.063), (0.3, 0.02), (0.7, 0.3)])
def test_enable_factor_is_exact_at_the_ends(threshold, width):
    assert modelfit.enable_factor(0.0, threshold, width) == 0.0
    assert modelfit.enable_factor(1.0, threshold, width) == 1.0


def test_enable_factor_is_a_half_at_a_middle_threshold():
    assert modelfit.enable_factor(0.5, 0.5, 0.3) == pytest.approx(0.5, abs=1e-15)
    assert modelfit.enable_factor(0.56, 0.5, 0.06) == pytest.approx(0.5 * (1 + math.tanh(1.0)), rel=1e-6)


def model_times(pole, threshold, width, band):
    """Dead time and wake-up of the model's equations, solved directly."""
    def factor(time):
        return float(modelfit.enable_factor(modelfit.enable_state(time, pole), threshold, width))
    dead = brentq(lambda time: factor(time) - 0.5, 1e-9, 1e-3, xtol=1e-18)
    wake = brentq(lambda time: factor(time) - (1 - band), 1e-9, 1e-3, xtol=1e-18)
    return dead, wake


@pytest.mark.parametrize("pole, threshold, width", [(28e3, 0.5, 0.063), (14e3, 0.5, 0.063),
                                                    (28e3, 0.7, 0.02)])
def test_enable_fit_recovered(pole, threshold, width):
    band = 1.5e-3 / 0.90017
    dead, wake = model_times(pole, threshold, width, band)
    found = modelfit.fit_enable(wake, band, threshold, width)
    assert found["pole"] == pytest.approx(pole, rel=1e-6)
    assert found["dead"] == pytest.approx(dead, rel=1e-6)
    assert (found["threshold"], found["width"]) == (threshold, width)


def test_held_shape_puts_the_dead_time_at_0_69_of_the_wake_up():
    found = modelfit.fit_enable(13.4e-6, 1.5e-3 / 0.90017)
    assert found["dead"] / 13.4e-6 == pytest.approx(0.686, abs=0.002)
    assert found["pole"] == pytest.approx(1.67834699 / (2 * math.pi * found["dead"]), rel=1e-6)


@pytest.mark.parametrize("wake, band", [(0.0, 1.7e-3), (-13e-6, 1.7e-3), (float("nan"), 1.7e-3),
                                        (13e-6, 0.0), (13e-6, 0.6), (13e-6, float("nan"))])
def test_enable_fit_rejects(wake, band):
    with pytest.raises(FitError):
        modelfit.fit_enable(wake, band)


def test_power_down_parameters():
    figures = {"wake": WAKE, "idd_off": 2e-9, "swing": 0.90017, "off_resistance": 4.25e5}
    parameters, dead = model.fit_power_down(figures)
    found = modelfit.fit_enable(WAKE, 1.5e-3 / 0.90017)
    assert parameters["supply_leakage"] == 2e-9
    assert parameters["off_resistance"] == 4.25e5
    assert parameters["enable_pole1"] == parameters["enable_pole2"] == found["pole"]
    assert parameters["enable_width"] == modelfit.ENABLE_WIDTH
    assert dead == found["dead"]


@pytest.mark.parametrize("figure, reference", [(11.0e-6, 10.0e-6), (9.0e-6, 10.0e-6), (10.0e-6, 11.0e-6)])
def test_wake_error_is_a_magnitude(figure, reference):
    expected = abs(figure - reference) / reference * 100
    assert model.wake_error_pct(figure, reference) == pytest.approx(expected, rel=1e-12)
    assert model.wake_error_pct(figure, reference) > 0


def test_wake_error_without_a_wake_fails():
    with pytest.raises(FitError):
        model.wake_error_pct(10e-6, 0.0)


# EN TIED HIGH IN EVERY DECK BUT THE WAKE-UP, LOEN LOW BUT FOR THE LEAD-OFF RUNS
def device_line(deck, name):
    return next(line.split() for line in deck.splitlines() if line.startswith(name))


def test_decks_tie_en_high(tmp_path):
    files = tuple(str(tmp_path / name) for name in ("header", "netlist", "top", "electrode"))
    bench = model.Bench(files, str(tmp_path), 1.8)
    for device, name in ((model.MODEL, "nfantrace"), (model.TRANSISTORS, "xdut")):
        nodes = device_line(bench.deck("t", device, "", card="card"), name)[1:-1]
        assert len(nodes) == 17 and nodes[13:] == ["vdd", "0", "loffp", "loffn"]
        wake = bench.deck("t", device, "", card="card", trim=model.MID_CODE_ON_RAILS,
                          template=model.ENABLE_BENCH, enable="en")
        assert device_line(wake, name)[14:16] == ["en", "0"]
        leadoff = bench.deck("t", device, "", card="card", trim=model.MID_CODE_ON_RAILS, template=model.BENCH,
                             leadoff="vdd")
        assert device_line(leadoff, name)[14:18] == ["vdd", "vdd", "loffp", "loffn"]
        assert " ".join(device_line(wake, "ven")).endswith("100u {vdd} 100.01u 0 1000u 0 1000.01u {vdd})")


# LEAD-OFF THRESHOLD FROM A RISING SWEEP
LEVEL = np.linspace(0.9, 1.8, 451)


def flag_step(level, trip, vdd=1.8):
    return np.where(level > trip, vdd, 0.0)


@pytest.mark.parametrize("trip", [1.3510, 1.4853])
def test_rising_threshold_of_a_step(trip):
    # the half-way point lies midway between the two points about the step
    index = np.flatnonzero(LEVEL > trip)[0]
    expected = (LEVEL[index - 1] + LEVEL[index]) / 2 / 1.8
    assert modelfit.rising_threshold(LEVEL, flag_step(LEVEL, trip), 1.8) == pytest.approx(expected, rel=1e-12)


def test_rising_threshold_is_a_fraction_of_the_supply():
    flag = 1.62 * 0.5 * (1 + np.tanh((LEVEL - 1.2) / 5e-3))
    assert modelfit.rising_threshold(LEVEL, flag, 1.62) == pytest.approx(1.2 / 1.62, rel=1e-9)


@pytest.mark.parametrize("flag", [flag_step(LEVEL, 1.35)[::-1],
                                  flag_step(LEVEL, 1.35) * (LEVEL < 1.5),
                                  np.where((LEVEL > 1.3) & (LEVEL < 1.32), 1.8, 0) + flag_step(LEVEL, 1.4),
                                  flag_step(LEVEL, 1.35) * 0.5])
def test_flag_that_does_not_rise_once_fails(flag):
    with pytest.raises(FitError):
        modelfit.rising_threshold(LEVEL, flag, 1.8)


@pytest.mark.parametrize("level", [LEVEL[::-1], np.where(LEVEL > 1.5, np.nan, LEVEL), LEVEL[:-1]])
def test_bad_sweep_fails(level):
    with pytest.raises(FitError):
        modelfit.rising_threshold(level, flag_step(LEVEL, 1.35), 1.8)


# LEAD-OFF SOURCE SATURATION
@pytest.mark.parametrize("saturation, vdd", [(0.1, 1.8), (0.2, 1.8), (0.05, 1.62)])
def test_saturation_of_the_model_equation(saturation, vdd):
    level = np.linspace(0.5 * vdd, vdd, 2001)
    current = 5e-9 * np.tanh((vdd - level) / saturation)
    # the sweep's first point is not quite at full current, which reads 0.03% low at 0.2 V
    assert modelfit.source_saturation(level, current, vdd) == pytest.approx(saturation, rel=1e-3)


@pytest.mark.parametrize("current", [np.full(LEVEL.shape, 5e-9), -5e-9 * np.tanh((1.8 - LEVEL) / 0.1),
                                     np.zeros(LEVEL.shape)])
def test_source_that_does_not_halve_fails(current):
    with pytest.raises(FitError):
        modelfit.source_saturation(LEVEL, current, 1.8)


# LEAD-OFF RAMP
def test_ramps_at_1_8_v():
    points, windows, stop = model.ramps(1.8)
    # 0.72 V from 0.6 VDD to VDD at 50 V/s takes 14.4 ms, each input's part 14.8 ms
    assert points["inp"] == "0 {vcm} 0.0001 1.08 0.0145 1.8 0.0146 {vcm}"
    assert points["inn"] == "0 {vcm} 0.0148 {vcm} 0.0149 1.08 0.0293 1.8 0.0294 {vcm}"
    assert windows["inp"] == pytest.approx((0.12e-3, 14.5e-3), rel=1e-12)
    assert windows["inn"] == pytest.approx((14.92e-3, 29.3e-3), rel=1e-12)
    assert stop == pytest.approx(29.6e-3, rel=1e-12)


# The case table is piecewise linear, INP ramped from 1 to 11 ms and INN from 21 to 31 ms.
# INP's flag passes 0.9 V at 1.34875 V and its current halves at 1.72 V. INN's flag passes at
# 1.392 V and its current halves at 1.77 V.
CASE_WINDOWS = {"inp": (1e-3, 11e-3), "inn": (21e-3, 31e-3)}
CASE_THRESHOLD = {"inp": 1.34875 / 1.8, "inn": 1.392 / 1.8}
CASE_SATURATION = {"inp": 0.08 / math.atanh(0.5), "inn": 0.03 / math.atanh(0.5)}


def ramp_table(path):
    return read_table(str(path), "time", model.RAMP_COLUMNS)


def test_leadoff_figures_of_a_known_ramp(cases):
    figures = model.leadoff_figures(ramp_table(cases / "model_leadoff_ramp.txt"), CASE_WINDOWS, 1.8)
    for side in model.LEADOFF_SIDES:
        assert figures[side]["threshold"] == pytest.approx(CASE_THRESHOLD[side], rel=1e-9)
        assert figures[side]["saturation"] == pytest.approx(CASE_SATURATION[side], rel=1e-9)


@pytest.mark.parametrize("name, windows, message", [
    ("model_leadoff_exchanged.txt", CASE_WINDOWS, "other flag"),
    ("model_leadoff_ramp.txt", {"inp": (1e-3, 5e-3), "inn": (21e-3, 31e-3)}, "holds 5 points"),
    ("model_leadoff_ramp.txt", {"inp": (1e-3, 15e-3), "inn": (21e-3, 31e-3)}, "does not rise"),
    ("model_leadoff_ramp.txt", {"inn": (21e-3, 31e-3)}, "no ramp window")])
def test_unusable_ramp_fails(cases, name, windows, message):
    with pytest.raises(FitError, match=message):
        model.leadoff_figures(ramp_table(cases / name), windows, 1.8)


def leadoff_bench(tmp_path, monkeypatch, case, currents):
    decks = {}

    def fake(deck, folder, stem, names):
        decks[stem] = deck
        if stem.endswith("_ramp"):
            if case is not None:
                (tmp_path / f"{stem}.txt").write_text(case.read_text())
            return {}
        return currents
    ramps = model.ramps
    monkeypatch.setattr(model, "run", fake)
    monkeypatch.setattr(model, "ramps", lambda vdd: (ramps(vdd)[0], CASE_WINDOWS, ramps(vdd)[2]))
    files = tuple(str(tmp_path / name) for name in ("header", "netlist", "top", "electrode"))
    return model.Bench(files, str(tmp_path), 1.8), decks


@pytest.mark.parametrize("kind", ["transistors", "model"])
def test_leadoff_run(cases, tmp_path, monkeypatch, kind):
    currents = {"current_inp": 5.1e-9, "current_inn": 4.8e-9}
    bench, decks = leadoff_bench(tmp_path, monkeypatch, cases / "model_leadoff_ramp.txt", currents)
    found, figures = bench.leadoff(kind, "card")
    assert found == {"inp": 5.1e-9, "inn": 4.8e-9}
    for side in model.LEADOFF_SIDES:
        assert figures[side]["threshold"] == pytest.approx(CASE_THRESHOLD[side], rel=1e-9)

    # LOEN high in both runs; the ramp drives each input from its own PWL
    current, ramp = decks[f"{kind}_leadoff"], decks[f"{kind}_leadoff_ramp"]
    name = "xdut" if kind == "transistors" else "nfantrace"
    assert device_line(current, name)[14:16] == ["vdd", "vdd"]
    if kind == "transistors":
        assert device_line(ramp, "xleadoff")[1:] == ["vdd", "0", "inp", "inn", "loffp", "loffn", "vbp", "vdd", "vdd",
                                                     "fantrace_leadoff"]
        assert "bias did not hold" in ramp
    else:
        assert device_line(ramp, name)[14:18] == ["vdd", "vdd", "loffp", "loffn"]
        assert "bias did not" not in ramp
    assert " ".join(device_line(ramp, "vforce_inp")).endswith("pwl(0 {vcm} 0.0001 1.08 0.0145 1.8 0.0146 {vcm})")
    assert "tran 1u 0.0296 0 1e-05" in ramp


@pytest.mark.parametrize("name, message", [("model_leadoff_garbled.txt", "not a number"), (None, "no such table")])
def test_bad_leadoff_run_fails(cases, tmp_path, monkeypatch, name, message):
    bench, _ = leadoff_bench(tmp_path, monkeypatch, cases / name if name else None,
                             {"current_inp": 5e-9, "current_inn": 5e-9})
    with pytest.raises(SimulationError, match=message):
        bench.leadoff("transistors")


def test_leadoff_parameters_are_the_means():
    figures = {"inp": {"threshold": 0.74, "saturation": 0.12}, "inn": {"threshold": 0.76, "saturation": 0.08}}
    parameters = model.fit_leadoff({"inp": 5.4e-9, "inn": 4.6e-9}, figures)
    assert parameters == pytest.approx({"leadoff_current": 5.0e-9, "leadoff_threshold": 0.75,
                                        "leadoff_saturation": 0.10}, rel=1e-12)


@pytest.mark.parametrize("currents", [{"inp": 5e-9, "inn": 0.0}, {"inp": -5e-9, "inn": 5e-9}, {"inp": 5e-9}])
def test_leadoff_fit_without_a_current_fails(currents):
    figures = {side: {"threshold": 0.75, "saturation": 0.1} for side in model.LEADOFF_SIDES}
    with pytest.raises(FitError):
        model.fit_leadoff(currents, figures)


# LEAD-OFF ERRORS
@pytest.mark.parametrize("swap", [False, True])
def test_leadoff_current_error_is_the_worse_input(swap):
    transistors = {"inp": 4.8e-9, "inn": 5.3e-9}
    model_currents = {"inp": 5.0e-9, "inn": 5.0e-9}
    expected = 0.3 / 5.3 * 100
    if swap:
        transistors = {"inp": 5.3e-9, "inn": 4.8e-9}
    assert model.leadoff_current_error_pct(model_currents, transistors) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("figure, reference", [(5.5e-9, 5.0e-9), (4.5e-9, 5.0e-9), (5.0e-9, 10.0e-9)])
def test_leadoff_current_error_is_a_magnitude(figure, reference):
    error = model.leadoff_current_error_pct({"inp": figure, "inn": reference}, {"inp": reference, "inn": reference})
    assert error == pytest.approx(abs(figure - reference) / reference * 100, rel=1e-12)


@pytest.mark.parametrize("model_currents, transistors", [
    ({"inp": 5e-9, "inn": 5e-9}, {"inp": 5e-9, "inn": 0.0}),
    ({"inp": 5e-9, "inn": 5e-9}, {"inp": 5e-9}),
    ({"inp": 5e-9}, {"inp": 5e-9, "inn": 5e-9})])
def test_leadoff_current_error_needs_both_inputs(model_currents, transistors):
    with pytest.raises(FitError):
        model.leadoff_current_error_pct(model_currents, transistors)


@pytest.mark.parametrize("swap", [False, True])
def test_leadoff_threshold_error_is_the_worse_input(swap):
    transistors = {"inp": {"threshold": 0.745}, "inn": {"threshold": 0.752}}
    fitted = {"inp": {"threshold": 0.75}, "inn": {"threshold": 0.75}}
    if swap:
        transistors = {"inp": transistors["inn"], "inn": transistors["inp"]}
    assert model.leadoff_threshold_error_mv(fitted, transistors, 1.8) == pytest.approx(9.0, rel=1e-9)
