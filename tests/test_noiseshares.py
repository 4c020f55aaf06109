import pytest

from fantrace import noiseshares


def test_shares_by_block(cases):
    result = noiseshares.shares(noiseshares.read(str(cases / "noise_devices.txt")))
    assert result["a1"] == pytest.approx(3.0e-6)
    assert result["a1_dac"] == pytest.approx(1.2e-6)
    assert result["a2"] == pytest.approx(3.6e-6)
    assert result["gain"] == pytest.approx(0.8e-6)
    assert result["bench"] == 0.0
    assert "a3" not in result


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
    assert "noise_a1_dac_uvrms = 1.2" in lines
