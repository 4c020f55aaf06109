import math
import re
import subprocess

import numpy as np
import pytest

from fantrace import ngspice, records, search
from fantrace.ngspice import SimulationError

WHITE = 40e-9
FLICKER = 2.5e-13
COLD, ROOM, HOT = records.TEMPS


# NOISE SHAPING
@pytest.mark.parametrize("low, high", [(0.5, 2.0), (5.0, 20.0), (50.0, 150.0), (0.5, 150.0)])
def test_shaped_noise_follows_the_density(low, high):
    noise = records.shaped_noise(1 << 20, 1000.0, WHITE, FLICKER, np.random.default_rng(7))
    expected = records.density_rms(WHITE, FLICKER, low, high)
    assert records.band_rms(noise, 1000.0, low, high) == pytest.approx(expected, rel=0.04)


def test_shaped_noise_follows_a_shallower_flicker():
    noise = records.shaped_noise(1 << 20, 1000.0, WHITE, 8e-13, np.random.default_rng(7), exponent=0.86)
    expected = records.density_rms(WHITE, 8e-13, 0.5, 150.0, exponent=0.86)
    assert records.band_rms(noise, 1000.0, 0.5, 150.0) == pytest.approx(expected, rel=0.04)
    assert expected != pytest.approx(records.density_rms(WHITE, 8e-13, 0.5, 150.0), rel=0.1)


def test_white_noise_alone_is_flat():
    noise = records.shaped_noise(1 << 18, 1000.0, WHITE, 0.0, np.random.default_rng(7))
    assert records.band_rms(noise, 1000.0, 10.0, 490.0) == pytest.approx(WHITE * math.sqrt(480),
                                                                         rel=0.02)
    assert abs(noise.mean()) < 1e-12


def test_density_integral():
    # 40 nV/rtHz over 149.5 Hz and 2.5e-13 V^2 times ln(300)
    assert records.density_rms(WHITE, FLICKER) == pytest.approx(1.290405e-6, rel=1e-6)


def test_band_rms_of_a_tone():
    time = np.arange(10000) / 1000.0
    tone = 2e-6 * np.sin(2 * np.pi * 10.0 * time) + 1e-3
    assert records.band_rms(tone, 1000.0, 5.0, 20.0) == pytest.approx(2e-6 / math.sqrt(2), rel=1e-9)
    assert records.band_rms(tone, 1000.0, 50.0, 150.0) < 1e-15


# ECG WAVE
def test_ecg_wave_is_exactly_one_millivolt_peak_to_peak():
    time = np.arange(10001) / 1000.0
    wave = records.ecg(time)
    assert np.ptp(wave) == pytest.approx(1e-3, rel=1e-12)


def test_ecg_wave_beats_at_72_per_minute():
    time = np.arange(10001) / 1000.0
    wave = records.ecg(time)
    rising = np.flatnonzero((wave[:-1] < 0.5e-3) & (wave[1:] >= 0.5e-3))
    assert len(rising) == 12
    assert np.diff(time[rising]) == pytest.approx(60 / 72, abs=1.5e-3)


def test_gain_fit_keeps_the_sign():
    time = np.arange(10001) / 1000.0
    wave = records.ecg(time)
    for gain in (9.9, -9.9):
        fitted, residual = records.fit_gain(wave, 0.9 + gain * wave)
        assert fitted == pytest.approx(gain, rel=1e-12)
        assert np.max(np.abs(residual)) < 1e-12


# TRIM TABLE
STEP = 100e-6
DROP = 150e-6   # planted at code 64: the step into it is -50 uV


def table(scale=1.0, zero=60.3):
    offsets = (np.arange(records.CODES) - zero) * STEP
    offsets[search.MID_CODE:] -= DROP
    return offsets * scale


def test_summary_of_a_table_with_one_reversal():
    summary = records.summary(table())
    lsb = (127 * STEP - DROP) / 127
    assert summary["lsb"] == pytest.approx(lsb, rel=1e-12)
    assert summary["largest"] == pytest.approx(STEP, rel=1e-9)
    assert summary["smallest"] == pytest.approx(STEP - DROP, rel=1e-9)
    assert summary["dnl_high"] == pytest.approx(STEP / lsb - 1, rel=1e-6)
    assert summary["dnl_low"] == pytest.approx(-50e-6 / lsb - 1, rel=1e-9)
    assert summary["dnl_low"] == pytest.approx(-1.50598, abs=1e-5)
    assert summary["dnl_code"] == search.MID_CODE
    assert not summary["monotonic"]
    assert summary["reversals"] == [search.MID_CODE]


def test_summary_of_a_falling_table_is_not_monotonic():
    summary = records.summary(-np.arange(records.CODES) * STEP)
    assert summary["lsb"] == pytest.approx(-STEP)
    assert not summary["monotonic"]
    assert summary["reversals"] == list(range(1, records.CODES))


@pytest.mark.parametrize("offsets", [np.zeros(127), np.full(128, np.nan), np.zeros(128)])
def test_short_bad_or_flat_table_fails(offsets):
    with pytest.raises(records.RecordError):
        records.summary(offsets)


@pytest.mark.parametrize("cold, hot, worst", [(1.03, 0.96, (HOT, -4.0)), (0.96, 1.03, (COLD, -4.0)),
                                              (1.06, 0.98, (COLD, 6.0)), (0.98, 1.06, (HOT, 6.0))])
def test_spread_picks_the_worst_temperature(cold, hot, worst):
    figures = records.trim_figures({COLD: table(cold), ROOM: table(), HOT: table(hot)})
    assert figures["spreads"][ROOM] == 0.0
    assert figures["spread_worst"][0] == worst[0]
    assert figures["spread_worst"][1] == pytest.approx(worst[1], rel=1e-9)
    assert figures["spread_pass"] == (abs(worst[1]) <= 5.0)


def test_search_and_held_offsets():
    # zero between codes 60 and 61, 30 uV above code 60
    figures = records.trim_figures({COLD: table(1.02) + 400e-6, ROOM: table(), HOT: table(0.99) - 700e-6})
    assert figures["code"] == 60
    assert figures["residual"] == pytest.approx(-30e-6, rel=1e-9)
    assert figures["trimmed_pass"]
    assert figures["held"][COLD] == pytest.approx(-30.6e-6 + 400e-6, rel=1e-9)
    assert figures["held"][HOT] == pytest.approx(-29.7e-6 - 700e-6, rel=1e-9)
    assert figures["held_pass"] == {COLD: True, HOT: False}


# MODEL CARD
def test_card_is_read(cases):
    name, parameters = records.read_card(str(cases / "model_card.spice"))
    assert name == "fantrace_fit"
    assert parameters["gain"] == 9.98
    assert parameters["noise_white"] == pytest.approx(40e-9)
    assert parameters["weight3"] == pytest.approx(1.378e-3)


@pytest.mark.parametrize("name", ["model_card_no_gain.spice", "model_card_garbled.spice",
                                  "no_such_card.spice"])
def test_bad_card_fails(cases, name):
    with pytest.raises(records.RecordError):
        records.read_card(str(cases / name))


def test_suffixes():
    assert records.number("40n") == pytest.approx(40e-9)
    assert records.number("1.5meg") == pytest.approx(1.5e6)
    assert records.number("2.5e-13") == 2.5e-13


# WHOLE RECORDS ON A STAND-IN NGSPICE
def trim_logs(tables, garble=None, drop=None):
    """Stand-in for ngspice: prints the table of the deck's temperature."""
    def fake(command, cwd, **options):
        with open(f"{cwd}/{command[-1]}") as handle:
            temp = float(re.search(r"^\.temp (\S+)", handle.read(), re.MULTILINE).group(1))
        lines = ["Circuit: fantrace model offset at every trim code"]
        for code, offset in enumerate(tables[temp]):
            if code == drop:
                continue
            text = "1.2.3e-4" if code == garble else f"{offset:.6g}"
            lines.append(f"result offset_{code:03d} {text}")
        return subprocess.CompletedProcess(command, 0, "\n".join(lines) + "\n", "")
    return fake


@pytest.fixture
def osdi(tmp_path):
    path = tmp_path / "fantrace.osdi"
    path.write_bytes(b"")
    return str(path)


def test_trim_record_keeps_its_misses(cases, osdi, tmp_path, monkeypatch):
    tables = {COLD: table(1.08) + 2e-3, ROOM: table() + 70e-6, HOT: table()}
    monkeypatch.setattr(ngspice.subprocess, "run", trim_logs(tables))
    monkeypatch.setattr(records, "plot_trim", lambda *arguments: None)
    records.trim_record(str(cases / "model_card.spice"), osdi, str(tmp_path / "out"))

    text = (tmp_path / "out" / "trim.md").read_text()
    assert text.startswith("Generated by `python3 -m fantrace.records trim ")
    assert "| Offset after trim, 27 C | 40.0 uV | at most 150 uV | PASS |" in text
    assert "| Offset with the code held, -20 C |" in text and "| MISS |" in text
    assert "| Monotonic | no | no | no |" in text
    rows = (tmp_path / "out" / "trim_codes.csv").read_text().splitlines()
    assert rows[0].startswith("# generated by `python3 -m fantrace.records trim`")
    assert len(rows) == 2 + records.CODES


@pytest.mark.parametrize("garble, drop, message", [(77, None, "offset_077 is not a number"),
                                                   (None, 5, "no result for offset_005")])
def test_bad_trim_result_writes_no_record(cases, osdi, tmp_path, monkeypatch, capsys,
                                          garble, drop, message):
    out = tmp_path / "out"
    out.mkdir()
    (out / "trim.md").write_text("an older record\n")
    tables = {temp: table() for temp in records.TEMPS}
    monkeypatch.setattr(ngspice.subprocess, "run", trim_logs(tables, garble, drop))

    with pytest.raises(SimulationError, match=message):
        records.trim_record(str(cases / "model_card.spice"), osdi, str(out))
    assert not (out / "trim.md").exists()
    assert not (out / "trim_codes.csv").exists()

    assert records.main(["trim", str(cases / "model_card.spice"), osdi, str(out)]) == 1
    assert message in capsys.readouterr().err


def ecg_run(log, data=None):
    def fake(command, cwd, **options):
        if data is not None:
            with open(f"{cwd}/ecg.dat", "w") as handle:
                handle.write(data)
        return subprocess.CompletedProcess(command, 0, log, "")
    return fake


@pytest.mark.parametrize("log, data, message", [
    ("result other 20001\n", None, "no result for points"),
    ("result points 20001\n", None, "ecg.dat: no such table"),
    ("result points 20001\n", " time vin out\n 0 0.05 1.4\n 1e-3 0.05 1.4#\n", "not a number"),
    ("Error: no such vector out\nresult points 20001\n", None, "ngspice reported"),
])
def test_bad_ecg_run_writes_no_record(cases, osdi, tmp_path, monkeypatch, log, data, message):
    monkeypatch.setattr(ngspice.subprocess, "run", ecg_run(log, data))
    with pytest.raises(SimulationError, match=message):
        records.ecg_record(str(cases / "model_card.spice"), osdi, str(tmp_path))
    assert not (tmp_path / "ecg.md").exists()


def test_missing_osdi_fails(cases, tmp_path):
    with pytest.raises(records.RecordError, match="no compiled model"):
        records.ecg_record(str(cases / "model_card.spice"), str(tmp_path / "none.osdi"), str(tmp_path))


# ECG TABLE
def test_record_read_on_the_pwl_times(cases):
    time = np.array([0.0, 0.5e-3, 2e-3])
    vin, out = records.read_record(str(cases / "wrdata_ecg.txt"), time)
    assert vin.tolist() == pytest.approx([1e-4, 1.5e-4, 3e-4])
    assert out.tolist() == pytest.approx([0.901, 0.9015, 0.903])


def test_short_record_fails(cases):
    with pytest.raises(SimulationError, match="does not cover"):
        records.read_record(str(cases / "wrdata_ecg.txt"), np.array([0.0, 3e-3]))


def test_record_of_other_columns_fails(cases):
    with pytest.raises(SimulationError):
        records.read_record(str(cases / "wrdata_good.txt"), np.array([0.0, 1.0]))


# EN TIED HIGH, LOEN LOW
def test_record_decks_tie_en_high():
    time = np.arange(3) / records.RATE
    decks = (records.trim_deck("card", "model.osdi", "fantrace_fit", 9.99, ROOM),
             records.ecg_deck("card", "model.osdi", "fantrace_fit", time, np.zeros(3), np.zeros(3)))
    for deck in decks:
        nodes = next(line.split() for line in deck.splitlines() if line.startswith("nfantrace"))[1:-1]
        assert len(nodes) == 17
        assert nodes[13:] == ["vdd", "0", "loffp", "loffn"]
