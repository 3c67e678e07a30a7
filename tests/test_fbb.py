# Forward-body-bias junction bench

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from analysis.fbb import PORTS, check_junctions, forward_biased, operating_point_deck, print_lines, probe
from analysis.netlist import flatten, parse_netlist
from analysis.spiceio import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/sky130.lib.spice"

HIERARCHICAL = (CASES / "two_level_ota.sp").read_text()

FLAT = """
.subckt ota vdd vss inp inn out ib
X0 vss a_12_7# a_40_7# a_12_7# sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X1 a_40_7# a_12_7# out a_12_7# sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X2 vss inp out vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
.ends
"""


# Selection and probes

def test_forward_biased_selection():
    subcircuits, parameters = parse_netlist(HIERARCHICAL)
    chosen = forward_biased(flatten(subcircuits, parameters, "ota"))
    assert sorted(device.name for device in chosen) == ["xin.xa", "xin.xb", "xout.xa", "xout.xb"]


def test_flat_extracted_netlist():
    subcircuits, parameters = parse_netlist(FLAT)
    chosen = forward_biased(flatten(subcircuits, parameters, "ota"))
    assert [device.name for device in chosen] == ["x0", "x1"]
    assert [probe(net) for net in (chosen[0].gate, chosen[0].source, chosen[1].source)] == \
        ["v(x1.a_12_7#)", "v(x1.a_40_7#)", "v(out)"]


def test_print_groups():
    lines = print_lines([f"v(n{index})" for index in range(35)], "out.txt")
    assert len(lines) == 3
    assert lines[0].endswith("> out.txt") and lines[1].endswith(">> out.txt")
    assert sum(line.count("v(n") for line in lines) == 35


def test_nested_probe_names():
    assert probe("xin.mid") == "v(x1.xin.mid)"
    assert probe("vss") == "v(vss)"


SECOND = "xb mid gate bottom gate sky130_fd_pr__nfet_01v8 w={width} l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58"


@pytest.mark.parametrize("changes, message", [
    ([("as={0.29*width}", "as=0"), (SECOND, SECOND.replace("ad=0.29", "ad=0"))], "xin.xa: as missing or zero"),
    ([("as={0.29*width} ad=0.29", "as={0.29*width}")], "xin.xa: ad missing or zero"),
    ([("+ ps = 2.58 pd=2.58", "+ ps = 2.58")], "xin.xa: pd missing or zero"),
    ([("+ ps = 2.58", "+ ps = 0.0"), (SECOND, SECOND.replace("pd=2.58", "pd=0"))], "xin.xa: ps missing or zero"),
])
def test_missing_junction_geometry_raises(changes, message):
    text = HIERARCHICAL
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    subcircuits, parameters = parse_netlist(text)
    with pytest.raises(MeasurementError, match=message):
        check_junctions(forward_biased(flatten(subcircuits, parameters, "ota")))


def test_junction_carried_by_a_finger_in_the_same_well():
    # xa's source and xb's drain are the net mid, whose area sits on xb alone
    subcircuits, parameters = parse_netlist(HIERARCHICAL.replace("as={0.29*width}", "as=0").replace("+ ps = 2.58", "+ ps = 0"))
    devices = forward_biased(flatten(subcircuits, parameters, "ota"))
    check_junctions(devices)
    assert devices[0].geometry["as"] == 0


def test_junction_carried_only_in_another_well_raises():
    text = FLAT.replace("a_40_7# a_12_7# out a_12_7# sky130_fd_pr__nfet_01v8 ad=0.29",
                        "a_40_7# a_12_7# out a_12_7# sky130_fd_pr__nfet_01v8 ad=0")
    text = text.replace(".ends", "X3 a_40_7# vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2\n.ends")
    text = text.replace("X0 vss a_12_7# a_40_7# a_12_7# sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29",
                        "X0 vss a_12_7# a_40_7# a_12_7# sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0")
    subcircuits, parameters = parse_netlist(text)
    with pytest.raises(MeasurementError, match="x0: as missing or zero"):
        check_junctions(forward_biased(flatten(subcircuits, parameters, "ota")))


def test_no_forward_biased_device_raises():
    subcircuits, parameters = parse_netlist(FLAT.replace("a_12_7# sky130", "vss sky130"))
    with pytest.raises(MeasurementError, match="no forward-body-biased"):
        check_junctions(forward_biased(flatten(subcircuits, parameters, "ota")))


# Operating point

def test_operating_point_scales_the_unit_with_temperature():
    deck = operating_point_deck("header.spice", "ota.spice", list(PORTS), [], 0.9, 70, (2.5e-9, 310))
    amps = float(re.search(r"(?m)^ibias ib vss (\S+)$", deck)[1])
    assert amps == pytest.approx(2.5e-9 * 343.15 / 310)


# Command line with ngspice

def bench_environment(folder, netlist, library=KIT_LIBRARY):
    init = folder / "init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")
    header = folder / "header.spice"
    header.write_text(f".lib {library} tt\n.option seed=1 gmin=1e-15\n.temp 70\n.param vdd=0.9\n")
    run = folder / "run"
    run.mkdir(exist_ok=True)
    return dict(os.environ) | {"SPICE_USERINIT_DIR": str(init), "SIGNOFF_HEADER": str(header),
                               "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(run),
                               "SIGNOFF_VDD": "0.9", "SIGNOFF_TEMP": "70", "SIGNOFF_CORNER": "tt"}


def run_fbb(environment):
    done = subprocess.run([sys.executable, "-m", "analysis.fbb"], cwd=ROOT, env=environment, capture_output=True, text=True)
    print(done.stderr)
    return done.returncode, done.stdout, done.stderr


def body_current(folder, environment, cards):
    """Body current of devices at fixed terminal voltages, from a deck written here by hand."""
    lines = ["direct body current", f".include {environment['SIGNOFF_HEADER']}"]
    for index, (drain, gate, source, body, sizes) in enumerate(cards):
        lines += [f"vd{index} d{index} 0 {drain}", f"vg{index} g{index} 0 {gate}", f"vs{index} s{index} 0 {source}",
                  f"vb{index} b{index} 0 {body}", f"x{index} d{index} g{index} s{index} b{index} sky130_fd_pr__nfet_01v8 {sizes}"]
    lines += [".control", "op", "print " + " ".join(f"i(vb{index})" for index in range(len(cards))) + " > direct.txt", ".endc", ".end"]
    (folder / "direct.sp").write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", "direct.sp"], cwd=folder, env=environment, capture_output=True, check=True)
    values = re.findall(r"=\s*(\S+)", (folder / "direct.txt").read_text())
    assert len(values) == len(cards)
    return sum(abs(float(value)) for value in values)


def test_devices_on_ports_match_a_direct_run(tmp_path):
    environment = bench_environment(tmp_path, CASES / "fbb_ports.sp")
    code, stdout, stderr = run_fbb(environment)
    assert code == 0, stderr
    match = re.fullmatch(r"body_pa = (\S+)\n", stdout)
    assert match, stdout
    expected = body_current(tmp_path, environment, [
        (0.5, 0.5, 0, 0.5, "w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58"),
        (0.5, 0.5, 0, 0.5, "w=4 l=1 nf=2 as=0.58 ad=1.16 ps=4.58 pd=9.16"),
    ])
    assert float(match[1]) == pytest.approx(1e12 * expected, rel=1e-4)


def test_magic_style_flat_netlist_matches_a_direct_run(tmp_path):
    environment = bench_environment(tmp_path, CASES / "fbb_extracted.sp")
    code, stdout, stderr = run_fbb(environment)
    assert code == 0, stderr
    assert "2 forward-biased NMOS" in stderr and "x2 body" in stderr
    expected = body_current(tmp_path, environment, [
        (0.5, 0.5, 0, 0.5, "w=2 l=1 ad=0.58 pd=4.58 as=0.29 ps=2.29"),
        (0, 0.5, 0.5, 0.5, "w=2 l=1 ad=0.29 pd=2.29 as=0 ps=0"),
    ])
    assert float(re.fullmatch(r"body_pa = (\S+)\n", stdout)[1]) == pytest.approx(1e12 * expected, rel=1e-3)


def test_twenty_copies_read_twenty_times(tmp_path):
    card = "xone{} out inp vss inp sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58"
    netlist = tmp_path / "copies.spice"
    netlist.write_text(".subckt ota vdd vss inp inn out ib\n" + "\n".join(card.format(index) for index in range(20))
                       + "\nrload vdd ib 1g\n.ends ota\n")
    environment = bench_environment(tmp_path, netlist)
    code, stdout, stderr = run_fbb(environment)
    assert code == 0, stderr
    expected = body_current(tmp_path, environment, [(0.5, 0.5, 0, 0.5, "w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58")])
    assert float(re.fullmatch(r"body_pa = (\S+)\n", stdout)[1]) == pytest.approx(20e12 * expected, rel=1e-4)


def test_hierarchical_mirror(tmp_path):
    code, stdout, stderr = run_fbb(bench_environment(tmp_path, CASES / "fbb_mirror.sp"))
    assert code == 0, stderr
    assert "4 forward-biased NMOS" in stderr
    assert "xout.xb body" in stderr
    value = float(re.fullmatch(r"body_pa = (\S+)\n", stdout)[1])
    assert 1 < value < 1e4


@pytest.mark.parametrize("case, message", [
    ("fbb_zero_area.sp", "xin.xb: as missing or zero"),
    ("fbb_no_forward.sp", "no forward-body-biased"),
    ("absent.sp", "does not exist"),
])
def test_bad_netlists_fail(tmp_path, case, message):
    code, stdout, stderr = run_fbb(bench_environment(tmp_path, CASES / case))
    assert code != 0 and stdout == ""
    assert message in stderr


def test_failed_simulation_fails(tmp_path):
    environment = bench_environment(tmp_path, CASES / "fbb_mirror.sp", library=tmp_path / "nokit.lib.spice")
    code, stdout, stderr = run_fbb(environment)
    assert code != 0 and stdout == ""
    assert "ngspice" in stderr


@pytest.mark.parametrize("variable", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"])
def test_missing_variable_fails(tmp_path, variable):
    environment = bench_environment(tmp_path, CASES / "fbb_mirror.sp")
    del environment[variable]
    code, stdout, stderr = run_fbb(environment)
    assert code != 0 and stdout == ""
    assert f"{variable} is not set" in stderr
