import math

import pytest

from fantrace import search, trim

COLD, ROOM, HOT = trim.DRIFT_TEMPS
SPAN = HOT - COLD


def orders(points):
    return [points, points[::-1]]


# BOX FIGURE
@pytest.mark.parametrize("points", orders([(COLD, 100e-6), (ROOM, 0.0), (HOT, 100e-6)]))
def test_bowed_curve_with_equal_ends(points):
    assert trim.box_drift(points) == pytest.approx(100e-6 / SPAN, rel=1e-9)
    assert trim.box_drift(points) * 1e6 == pytest.approx(0.952, abs=5e-4)


@pytest.mark.parametrize("points", orders([(COLD, -30e-6), (ROOM, 60e-6), (HOT, 10e-6)]))
def test_bowed_curve_with_unequal_ends(points):
    assert trim.box_drift(points) == pytest.approx(90e-6 / SPAN, rel=1e-9)


@pytest.mark.parametrize("points", orders([(COLD, -80e-6), (ROOM, 0.0), (HOT, 130e-6)])
                         + orders([(COLD, 130e-6), (ROOM, 0.0), (HOT, -80e-6)]))
def test_monotonic_curves_read_positive(points):
    assert trim.box_drift(points) == pytest.approx(2.0e-6, rel=1e-9)


def test_flat_curve_reads_zero():
    assert trim.box_drift([(COLD, 5e-6), (ROOM, 5e-6), (HOT, 5e-6)]) == 0.0


# BAD INPUT
@pytest.mark.parametrize("points", [
    [(COLD, 100e-6), (HOT, 100e-6)],
    [(COLD, 100e-6), (ROOM, 0.0), (ROOM, 0.0), (HOT, 100e-6)],
    [(COLD, 100e-6), (25.0, 0.0), (HOT, 100e-6)],
    [(COLD, 100e-6), (ROOM, None), (HOT, 100e-6)],
    [(COLD, math.nan), (ROOM, 0.0), (HOT, 100e-6)],
    [(COLD, 100e-6), (ROOM, 0.0), (HOT, math.inf)],
    [(COLD, 100e-6), (ROOM, "0"), (HOT, 100e-6)],
    [],
])
def test_missing_or_bad_offset_fails(points):
    with pytest.raises(trim.TrimError):
        trim.box_drift(points)


# WHOLE BENCH ON A SYNTHETIC AMPLIFIER
STEP = 94e-6
BEST = 67


class Bowed:
    """Zero offset at code 67 and 27 C, 100 uV higher at -20 and 85 C."""

    def __init__(self, files, folder):
        self.calls = []

    def offset(self, code, temp=trim.TRIM_TEMP, vdd=trim.TRIM_VDD):
        self.calls.append((code, temp, vdd))
        bow = 0.0 if temp == ROOM else 100e-6
        return (code - BEST) * STEP + bow

    def search_offset(self, code):
        return self.offset(code)

    def close(self):
        pass


def test_printed_drift_uses_the_trimmed_offset(monkeypatch, capsys, tmp_path):
    made = []

    def amplifier(files, folder):
        made.append(Bowed(files, folder))
        return made[-1]

    monkeypatch.setattr(trim, "environment", lambda: (("h", "n", "t", "e"), str(tmp_path), ROOM, 1.8))
    monkeypatch.setattr(trim, "Amplifier", amplifier)
    assert trim.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert f"code = {BEST}" in lines
    assert "drift_uv_per_c = 0.952" in lines
    away = [call for call in made[0].calls if call[1] != ROOM]
    assert away == [(BEST, COLD, 1.8), (BEST, HOT, 1.8)]


# BENCH FILES
def test_deck_uses_the_shared_electrode():
    text = trim.deck(("header", "netlist", "top", "electrode"), search.MID_CODE, ROOM, 1.8)
    assert ".include electrode" in text.splitlines()
    assert "xelectrode_inp body inp electrode" in text


def test_missing_electrode_model_fails(monkeypatch, tmp_path):
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "fantrace.spice").write_text(".subckt fantrace\n.ends\n")
    (tmp_path / "header.spice").write_text("* header\n")
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", tmp_path / "header.spice"),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_TEMP", "27"), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.chdir(tmp_path)
    with pytest.raises(trim.TrimError, match="electrode"):
        trim.environment()
