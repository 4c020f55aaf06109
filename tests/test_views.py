import pathlib
import shutil
import subprocess

import pytest

from fantrace import views
from fantrace.views import ViewError

ROOT = pathlib.Path(__file__).resolve().parent.parent
VERILOG = ROOT / "ip" / "fantrace.v"
LEF = ROOT / "build" / "fantrace.lef"
SCHEMATIC = ROOT / "ip" / "fantrace.spice"
SUPPLIES = ("VDD", "VSS")


def macro_views(verilog, lef, schematic):
    return {
        "subcircuit": views.subckt_ports(views.read(schematic), "fantrace"),
        "LEF": views.lef_pins(views.read(lef), "fantrace"),
        "Verilog view": views.verilog_ports(views.read(verilog), "fantrace", {"USE_POWER_PINS"}),
    }


# THE MACRO'S VIEWS
# build/fantrace.lef comes from the layout run, which the test target makes first.
def test_macro_views_are_one_set():
    assert LEF.is_file(), f"{LEF} is missing; make build/fantrace.gds writes it"
    assert views.differences(macro_views(VERILOG, LEF, SCHEMATIC)) == []


def test_verilog_view_follows_the_subcircuit():
    ports = views.subckt_ports(views.read(SCHEMATIC), "fantrace")
    text = views.read(VERILOG)
    assert views.verilog_ports(text, "fantrace", {"USE_POWER_PINS"}) == ports
    assert views.verilog_ports(text, "fantrace") == [port for port in ports if port not in SUPPLIES]


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_verilog_view_compiles(defines, tmp_path):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    result = subprocess.run([iverilog, "-g2005", *defines, "-o", str(tmp_path / "fantrace.vvp"), str(VERILOG)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


# SMALL CASES
def case_views(cases, verilog="macro.v", lef="macro.lef"):
    return macro_views(cases / verilog, cases / lef, cases / "macro.spice")


def test_matching_views_agree(cases):
    assert views.differences(case_views(cases)) == []


def test_lef_with_a_pin_missing(cases):
    assert views.differences(case_views(cases, lef="macro_pin_missing.lef")) == [
        "the LEF lacks LOFFN, which the subcircuit has"]


def test_lef_with_an_extra_pin(cases):
    assert views.differences(case_views(cases, lef="macro_pin_extra.lef")) == [
        "the LEF has TRIM7, which the subcircuit lacks"]


def test_verilog_view_with_a_pin_missing(cases):
    assert views.differences(case_views(cases, verilog="macro_pin_missing.v")) == [
        "the Verilog view lacks LOEN, which the subcircuit has"]


def test_missing_lef_fails(cases, tmp_path):
    with pytest.raises(ViewError, match="cannot read"):
        case_views(cases, lef=tmp_path / "fantrace.lef")


def test_pin_without_its_end_fails(cases):
    with pytest.raises(ViewError, match="PIN OUT of fantrace has no END"):
        case_views(cases, lef="macro_pin_unended.lef")


def test_supplies_only_with_power_pins(cases):
    ports = views.verilog_ports(views.read(cases / "macro.v"), "fantrace")
    assert ports[:2] == ["INP", "INN"] and len(ports) == 15


# PARSER
def test_port_without_a_direction_fails():
    with pytest.raises(ViewError, match=r"lists \['B'\] without a direction"):
        views.verilog_ports("module fantrace (A, B);\n input A;\nendmodule\n", "fantrace")


def test_open_ifdef_fails():
    with pytest.raises(ViewError, match="without its `endif"):
        views.verilog_ports("module fantrace (\n`ifdef USE_POWER_PINS\n VDD\n);\nendmodule\n", "fantrace")


def test_other_macro_is_not_read(cases):
    with pytest.raises(ViewError, match="no MACRO fantrace_gain"):
        views.lef_pins(views.read(cases / "macro.lef"), "fantrace_gain")


def test_subcircuit_is_chosen_by_name(cases):
    ports = views.subckt_ports(views.read(cases / "macro.spice"), "fantrace_opamp")
    assert ports[-2:] == ["EN", "ENB"]
