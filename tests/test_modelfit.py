import json
import math

import numpy as np
import pytest

from fantrace import model, modelfit, search
from fantrace.modelfit import FitError
from fantrace.ngspice import SimulationError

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
