import os
import pathlib
import subprocess
import sys

import pytest

from fantrace import ngspice

ROOT = pathlib.Path(__file__).parent.parent


# LOG PARSING
def test_good_log(cases):
    values = ngspice.parse((cases / "good.log").read_text(), ("vos", "idd"))
    assert values == {"vos": -1.234567e-03, "idd": 1.38e-04}


@pytest.mark.parametrize("name", ["garbled.log", "empty.log", "missing_result.log", "error.log"])
def test_bad_log_fails(cases, name):
    with pytest.raises(ngspice.SimulationError):
        ngspice.parse((cases / name).read_text(), ("vos", "idd"))


# WRDATA TABLES
def test_table_read(cases):
    table = ngspice.read_table(cases / "wrdata_good.txt", "frequency", ("dm_real", "dm_imag"))
    assert table["frequency"].tolist() == [1.0, 10.0, 100.0]
    assert table["dm_real"][0] == pytest.approx(9.9919064921)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_cut.txt", "wrdata_nan.txt",
                                  "wrdata_falling.txt", "empty.log", "no_such_table.txt"])
def test_bad_table_fails(cases, name):
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(cases / name, "frequency", ("dm_real", "dm_imag"))


def test_missing_column_fails(cases):
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(cases / "wrdata_good.txt", "frequency", ("vdd_real",))


def test_wrong_scale_fails(cases):
    with pytest.raises(ngspice.SimulationError, match="not time"):
        ngspice.read_table(cases / "wrdata_good.txt", "time", ("dm_real",))


def test_short_table_fails(cases):
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(cases / "wrdata_good.txt", "frequency", ("dm_real",), rows=20)


# NGSPICE RUNS
def test_run_reads_a_result(cases, tmp_path):
    values = ngspice.run((cases / "divider.sp").read_text(), str(tmp_path), "divider", ("mid",))
    assert values["mid"] == pytest.approx(1.35)


def test_run_without_the_result_fails(cases, tmp_path):
    deck = (cases / "divider.sp").read_text().replace("echo result mid", "echo other mid")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, str(tmp_path), "divider", ("mid",))


def test_run_without_ngspice_fails(cases, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError):
        ngspice.run((cases / "divider.sp").read_text(), str(tmp_path), "divider", ("mid",))


# NGSPICE SESSIONS
def test_session_reads_each_group(cases, tmp_path):
    deck = (cases / "divider_circuit.sp").read_text()
    with ngspice.Session(deck, str(tmp_path), "divider") as session:
        first = session.measure(["op", "let mid = v(mid)", "echo result mid $&mid"], ("mid",))
        second = session.measure(["alter v1 dc = 3.6", "op", "let mid = v(mid)",
                                  "echo result mid $&mid"], ("mid",))
    assert first["mid"] == pytest.approx(1.35)
    assert second["mid"] == pytest.approx(2.7)
    assert "end of group 2" in (tmp_path / "divider.log").read_text()


def test_session_without_the_result_fails(cases, tmp_path):
    deck = (cases / "divider_circuit.sp").read_text()
    with ngspice.Session(deck, str(tmp_path), "divider") as session:
        with pytest.raises(ngspice.SimulationError, match="no result for mid"):
            session.measure(["op", "let mid = v(mid)", "echo other mid $&mid"], ("mid",))


def test_session_on_a_missing_include_fails(cases, tmp_path):
    deck = (cases / "divider_circuit.sp").read_text().replace("\n", "\n.include absent.spice\n", 1)
    with ngspice.Session(deck, str(tmp_path), "divider") as session:
        with pytest.raises(ngspice.SimulationError, match="exited before the group ended"):
            session.measure(["op", "let mid = v(mid)", "echo result mid $&mid"], ("mid",))


def test_session_without_ngspice_fails(cases, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="not on PATH"):
        ngspice.Session((cases / "divider_circuit.sp").read_text(), str(tmp_path), "divider")


# TRIM COMMAND ERRORS
def trim(env):
    clean = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    clean.update(env)
    return subprocess.run([sys.executable, "-m", "fantrace.trim"], cwd=ROOT, env=clean,
                          capture_output=True, text=True, timeout=300)


def test_trim_without_header_or_netlist_fails():
    done = trim({})
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1
    assert "SIGNOFF_HEADER" in done.stderr


def test_trim_with_missing_netlist_fails(cases, tmp_path):
    done = trim({"SIGNOFF_HEADER": str(cases / "nokit_header.spice"),
                 "SIGNOFF_NETLIST": str(tmp_path / "absent.spice"),
                 "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8"})
    assert done.returncode != 0
    assert len(done.stderr.strip().splitlines()) == 1


def test_trim_on_a_kit_that_is_not_there_fails(cases, tmp_path):
    done = trim({"SIGNOFF_HEADER": str(cases / "nokit_header.spice"),
                 "SIGNOFF_NETLIST": str(cases / "resistor_netlist.spice"),
                 "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8"})
    assert done.returncode != 0
    assert "code =" not in done.stdout
    assert "search" in done.stderr
    assert len(done.stderr.strip().splitlines()) == 1
