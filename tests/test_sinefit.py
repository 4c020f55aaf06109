import numpy as np
import pytest

from fantrace import sinefit


def record(gain, dc=0.9, offset=0.05, drift=0.2, count=3001, seed=7):
    rng = np.random.default_rng(seed)
    time = np.sort(rng.uniform(0, 80e-3, count))
    time[0], time[-1] = 0.0, 80e-3
    tone = 0.5e-3 * np.sin(2 * np.pi * 40 * time + 0.3)
    vin = offset + tone
    vout = dc + gain * tone + drift * time + 10 * offset * 1e-3
    return time, vin, vout


def write(path, time, vin, vout):
    with open(path, "w") as handle:
        handle.write("time vin vout\n")
        for row in zip(time, vin, vout):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


@pytest.mark.parametrize("gain", [10.0, 5.0, 20.0, -10.0])
def test_recovers_gain_on_a_large_offset(gain):
    assert sinefit.gain(*record(gain)) == pytest.approx(gain, rel=1e-4)


def test_factor_of_two_and_sign_are_seen():
    measured = sinefit.gain(*record(10.0))
    assert abs(measured - 5.0) > 1 and abs(measured - 20.0) > 1
    assert sinefit.gain(*record(-10.0)) < 0


def test_short_record_fails():
    time, vin, vout = record(10.0)
    keep = time < 60e-3
    with pytest.raises(sinefit.FitError):
        sinefit.gain(time[keep], vin[keep], vout[keep])


def test_file_round_trip(tmp_path, monkeypatch, capsys):
    write(tmp_path / "signal.dat", *record(10.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sinefit.main() == 0
    line = capsys.readouterr().out.strip()
    assert line.startswith("gain = ")
    assert float(line.split("=")[1]) == pytest.approx(10.0, rel=1e-4)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sinefit.main() == 1


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path / "signal.dat", *record(10.0))
    text = (tmp_path / "signal.dat").read_text().splitlines()
    text[100] = text[100].replace("e", "#", 1)
    (tmp_path / "signal.dat").write_text("\n".join(text) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sinefit.main() == 1
    assert "sinefit:" in capsys.readouterr().err


def test_empty_file_fails(tmp_path):
    (tmp_path / "signal.dat").write_text("")
    with pytest.raises(sinefit.FitError):
        sinefit.read_columns(str(tmp_path / "signal.dat"))


def test_wrong_columns_fail(tmp_path):
    (tmp_path / "signal.dat").write_text("time v(out)\n0 1\n1 2\n")
    with pytest.raises(sinefit.FitError):
        sinefit.read_columns(str(tmp_path / "signal.dat"))
