import math

import pytest

from fantrace import noiseshares

# A1's own devices give 3.0 uV and its DAC 1.2 uV
A1 = math.sqrt(3.0 ** 2 + 1.2 ** 2) * 1e-6


def test_shares_by_block(cases):
    result = noiseshares.shares(noiseshares.read(str(cases / "noise_devices.txt")))
    assert result["a1"] == pytest.approx(A1)
    assert result["a2"] == pytest.approx(3.6e-6)
    assert result["gain"] == pytest.approx(0.8e-6)
    assert result["bench"] == 0.0
    assert set(result) == {"a1", "a2", "gain", "bench"}


def test_extracted_names_give_the_same_shares(cases):
    schematic = noiseshares.shares(noiseshares.read(str(cases / "noise_devices.txt")))
    flat = noiseshares.shares(noiseshares.read(str(cases / "noise_devices_flat.txt")))
    assert flat == pytest.approx(schematic)
    assert noiseshares.block_of("inoise_total.m.xdut.xa1.x217.msky130_fd_pr__nfet_01v8.1overf") == "a1"
    assert noiseshares.block_of("inoise_total.m.xdut.xa1.xdac.xu0.msky130_fd_pr__nfet_01v8.1overf") == "a1"
    assert noiseshares.block_of("inoise_total_r.xelectrode_inp.rs_thermal") == "bench"


def test_device_sums_are_not_counted_twice(cases):
    values = noiseshares.read(str(cases / "noise_devices.txt"))
    assert not noiseshares.is_part("inoise_total.m.xdut.xa2.xm10a.msky130_fd_pr__nfet_01v8")
    assert not noiseshares.is_part("inoise_total_r.xdut.xgain.xr1a1.x0.rbody")
    assert noiseshares.is_part("inoise_total_r.xdut.xgain.xr1a1.x0.rbody_thermal")
    assert sum(noiseshares.is_part(name) for name in values) == 8


def test_sources_that_miss_the_total_fail(cases, tmp_path):
    text = (cases / "noise_devices.txt").read_text().replace(
        "inoise_total = 4.9030602688e-06", "inoise_total = 9.8061205376e-06")
    (tmp_path / "noise_devices.txt").write_text(text)
    with pytest.raises(noiseshares.NoiseError):
        noiseshares.shares(noiseshares.read(str(tmp_path / "noise_devices.txt")))


def test_garbled_line_fails(cases, tmp_path):
    text = (cases / "noise_devices.txt").read_text().replace("= 3.0000000000e-06", "= 3.0e-0#6", 1)
    (tmp_path / "noise_devices.txt").write_text(text)
    with pytest.raises(noiseshares.NoiseError):
        noiseshares.read(str(tmp_path / "noise_devices.txt"))


def test_missing_or_empty_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noiseshares.main() == 1
    (tmp_path / "noise_devices.txt").write_text("")
    assert noiseshares.main() == 1


def test_figures_printed(cases, tmp_path, monkeypatch, capsys):
    (tmp_path / "noise_devices.txt").write_text((cases / "noise_devices.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noiseshares.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "noise_a2_uvrms = 3.6" in lines
    assert "noise_a1_uvrms = 3.231" in lines
    assert not any(line.startswith("noise_a1_dac") for line in lines)
