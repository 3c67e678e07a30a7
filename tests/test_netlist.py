# SPICE netlist reader

import re
import subprocess
from pathlib import Path

import pytest

from analysis.netlist import (UNIT_FILE, bias_unit, environment_value, evaluate, flatten, logical_lines, parse_netlist,
                              read_netlist, split_card, split_words)
from analysis.spiceio import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
HIERARCHICAL = (CASES / "two_level_ota.sp").read_text()


# Parsing

def test_continuations_and_comments():
    lines = logical_lines("* title\nX1 a b\n+ c d ; note\n\n.END\n")
    assert lines == ["x1 a b c d", ".end"]


def test_continuation_first_raises():
    with pytest.raises(MeasurementError, match="begins with a continuation"):
        logical_lines("+ a b\n")


def test_words_keep_expressions_whole():
    assert split_words("x1 a b m w = {2 * k} l='1+1' as=0.2") == ["x1", "a", "b", "m", "w={2 * k}", "l='1+1'", "as=0.2"]


def test_card_splits_nodes_from_parameters():
    assert split_card(["xa", "d", "g", "params:", "w=2", "l={k}"]) == (["xa", "d", "g"], {"w": "2", "l": "{k}"})


def test_node_after_parameters_raises():
    with pytest.raises(MeasurementError, match="a node follows the parameters"):
        split_card(["xa", "d", "w=2", "g"])


@pytest.mark.parametrize("text, value", [("2", 2.0), ("2u", 2e-6), ("1meg", 1e6), ("3m", 3e-3), ("1.5e-3", 1.5e-3),
                                         ("{2*k}", 8.0), ("'k/2'", 2.0), ("4um", 4e-6), ("{int((3+1)/2)*0.29}", 0.58)])
def test_evaluate(text, value):
    assert evaluate(text, {"k": 4.0}) == pytest.approx(value)


def test_evaluate_unknown_name_raises():
    with pytest.raises(MeasurementError, match="cannot evaluate"):
        evaluate("{wn*2}", {})


def test_hierarchical_netlist_is_flattened():
    subcircuits, parameters = parse_netlist(HIERARCHICAL)
    devices = {device.name: device for device in flatten(subcircuits, parameters, "ota")}
    assert sorted(devices) == ["xin.xa", "xin.xb", "xout.xa", "xout.xb", "xplain", "xpmos"]
    inner = devices["xin.xb"]
    assert (inner.drain, inner.gate, inner.source, inner.body) == ("xin.mid", "ng", "vss", "ng")
    assert devices["xout.xa"].drain == "out"
    assert devices["xin.xa"].geometry["w"] == pytest.approx(1.0)
    assert devices["xout.xa"].geometry["w"] == pytest.approx(2.0)
    assert devices["xout.xa"].geometry["as"] == pytest.approx(0.58)
    assert devices["xin.xa"].geometry["ps"] == pytest.approx(2.58)


def test_local_parameters_and_includes(tmp_path):
    (tmp_path / "pair.spice").write_text(HIERARCHICAL.split(".subckt ota")[0].replace("xa top", ".param half={width/2}\nxa top")
                                         .replace("w={width} l=2 nf=1 as={0.29*width}", "w={half} l=2 nf=1 as={0.29*width}"))
    (tmp_path / "ota.spice").write_text('.include "pair.spice"\n.subckt ota' + HIERARCHICAL.split(".subckt ota")[1])
    subcircuits, parameters = parse_netlist(read_netlist(tmp_path / "ota.spice"))
    devices = {device.name: device for device in flatten(subcircuits, parameters, "ota")}
    assert devices["xout.xa"].geometry["w"] == pytest.approx(1.0)
    assert devices["xout.xb"].geometry["w"] == pytest.approx(2.0)


def test_missing_include_raises(tmp_path):
    (tmp_path / "ota.spice").write_text('.include "absent.spice"\n')
    with pytest.raises(MeasurementError, match="does not exist"):
        read_netlist(tmp_path / "ota.spice")


def test_missing_cell_raises():
    subcircuits, parameters = parse_netlist(HIERARCHICAL.replace("ota", "other"))
    with pytest.raises(MeasurementError, match="no subcircuit ota"):
        flatten(subcircuits, parameters, "ota")


def test_unclosed_subcircuit_raises():
    with pytest.raises(MeasurementError, match="no .ends"):
        parse_netlist(HIERARCHICAL.replace(".ends ota", ""))


def test_wrong_node_count_raises():
    subcircuits, parameters = parse_netlist(HIERARCHICAL.replace("xout out ng vss pair", "xout out ng pair"))
    with pytest.raises(MeasurementError, match="2 nodes for the 3 ports of pair"):
        flatten(subcircuits, parameters, "ota")


# Bias unit

def test_bias_unit_from_a_case():
    amps, kelvin = bias_unit(CASES / "bias_unit_example.sp")
    assert amps == pytest.approx(2.5e-9) and kelvin == pytest.approx(310)


@pytest.mark.parametrize("text, message", [
    (".param unit_amps = 0.188n\n", "does not set unit_kelvin"),
    (".param unit_kelvin = 300.15\n", "does not set unit_amps"),
    (".param unit_amps = two\n.param unit_kelvin = 300.15\n", "cannot evaluate"),
    (".param unit_amps = -0.188n\n.param unit_kelvin = 300.15\n", "positive current"),
])
def test_bad_bias_unit_fails(tmp_path, text, message):
    path = tmp_path / "unit.sp"
    path.write_text("* bias unit\n" + text)
    with pytest.raises(MeasurementError, match=message):
        bias_unit(path)


def test_missing_bias_unit_fails(tmp_path):
    with pytest.raises(MeasurementError, match="does not exist"):
        bias_unit(tmp_path / "absent.sp")


def test_project_bias_unit_reads_as_ngspice_reads_it(tmp_path):
    amps, kelvin = bias_unit()
    print(f"bias unit {amps:g} A at {kelvin:g} K")
    (tmp_path / "unit.sp").write_text(f'unit read\n.include "{UNIT_FILE}"\nvamps amps 0 {{unit_amps*1e9}}\n'
                                      "vkelvin kelvin 0 {unit_kelvin}\n.control\nop\n"
                                      "print v(amps) v(kelvin) > unit.txt\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "unit.sp"], cwd=tmp_path, capture_output=True, check=True)
    values = dict(re.findall(r"v\((\w+)\)\s*=\s*(\S+)", (tmp_path / "unit.txt").read_text()))
    assert float(values["amps"]) * 1e-9 == pytest.approx(amps, rel=1e-9)
    assert float(values["kelvin"]) == pytest.approx(kelvin, rel=1e-9)


@pytest.mark.parametrize("deck", ["ota_dc.sp", "junction.sp"])
def test_benches_take_the_unit_from_its_file(deck):
    text = (ROOT / "benches" / deck).read_text()
    assert ".include common/bias_unit.sp" in text
    sources = [line for line in text.splitlines() if re.match(r"b\w+ \w+ 0 i = ", line)]
    assert sources and all(re.search(r"i = (\w+\*)?unit_amps\*\(temper\+273\.15\)/unit_kelvin$", line) for line in sources)


# Environment

def test_environment_value(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert environment_value("SIGNOFF_CORNER") == "tt"


@pytest.mark.parametrize("value", [None, ""])
def test_missing_environment_value_raises(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_CORNER", value)
    with pytest.raises(MeasurementError, match="SIGNOFF_CORNER is not set"):
        environment_value("SIGNOFF_CORNER")
