# Threshold mismatch sensitivity run

import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from analysis import response, sensitivity
from analysis.netlist import flatten, parse_netlist, read_netlist
from analysis.spiceio import MeasurementError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined"
SMALL_KIT = CASES / "kit_mismatch"
CELLS = CASES / "sensitivity_cells.sp"
FILTER = CASES / "sensitivity_filter.sp"
BENCH = CASES / "sensitivity_bench.sp"

# kit matching constants (models_global.spice), V um
NFET = 3.356e-03
NFET_LVT = 5.456e-03
PFET_LVT = 1.089e-02


def nfet_sigma(w, l, mult=1.0):
    """The kit's nfet_01v8 mismatch: the constant over the root area, scaled by delvto's size terms."""
    return NFET / math.sqrt(l * w * mult) * (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def kit_header(folder):
    """A header as signoff writes it: the kit's tt section with its includes, then the run's settings."""
    library = KIT / "sky130.lib.spice"
    lines, inside = [], False
    for line in library.read_text().splitlines():
        word = line.strip().lower()
        if word == ".lib tt":
            inside = True
        elif word == ".endl tt":
            break
        elif inside:
            match = re.match(r"\.include\s+(\S+)", line.strip())
            lines.append(f".include {library.parent / match[1]}" if match else line)
    lines += [".option seed=1 gmin=1e-15", ".temp 27", ".param vdd=0.9"]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def small_kit_header(folder, parameters=".param MC_MM_SWITCH=0\n.param mismatch_factor=1\n"):
    path = folder / "small_header.spice"
    path.write_text(parameters + f".include {SMALL_KIT / 'models_global.spice'}\n.include {SMALL_KIT / 'models_fet.spice'}\n")
    return path


# Kit mismatch model

@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    return sensitivity.read_kit(kit_header(tmp_path_factory.mktemp("kit")))


def test_kit_sigma_of_a_standard_nmos(kit):
    sigma = sensitivity.threshold_sigma(kit, "sky130_fd_pr__nfet_01v8", {"w": 4.0, "l": 2.0, "nf": 2.0})
    print(f"nfet_01v8 4/2: {1e3 * sigma:.4f} mV")
    assert sigma == pytest.approx(nfet_sigma(4, 2), rel=1e-9)


def test_fingers_share_one_area(kit):
    # w is the width of all 96 fingers together, as in the OTA's mirror input
    fingered = sensitivity.threshold_sigma(kit, "sky130_fd_pr__nfet_01v8_lvt", {"w": 768.0, "l": 2.0, "nf": 96.0})
    single = sensitivity.threshold_sigma(kit, "sky130_fd_pr__nfet_01v8_lvt", {"w": 768.0, "l": 2.0, "nf": 1.0})
    assert fingered == pytest.approx(NFET_LVT / math.sqrt(1536), rel=1e-9)
    assert fingered == single


def test_mult_divides_the_sigma_and_m_does_not(kit):
    one = sensitivity.threshold_sigma(kit, "sky130_fd_pr__pfet_01v8_lvt", {"w": 2.0, "l": 16.0})
    four = sensitivity.threshold_sigma(kit, "sky130_fd_pr__pfet_01v8_lvt", {"w": 2.0, "l": 16.0, "mult": 4.0})
    copies = sensitivity.threshold_sigma(kit, "sky130_fd_pr__pfet_01v8_lvt", {"w": 2.0, "l": 16.0, "m": 4.0})
    assert one == pytest.approx(PFET_LVT / math.sqrt(32), rel=1e-9)
    assert four == pytest.approx(one / 2, rel=1e-9)
    assert copies == one


def test_small_kit_matches_its_formula(tmp_path):
    kit = sensitivity.read_kit(small_kit_header(tmp_path))
    assert sensitivity.threshold_sigma(kit, "sky130_fd_pr__nfet_01v8", {"w": 1.0, "l": 1.0, "mult": 2.0}) == \
        pytest.approx(nfet_sigma(1, 1, 2), rel=1e-9)


@pytest.mark.parametrize("model, message", [
    ("test_fet_missing_constant", "does not define sw_mm_vth0_test_fet_absent"),
    ("test_fet_no_draw", "has no mismatch term"),
    ("test_fet_no_delvto", "sets no delvto"),
    ("test_fet_squared", "not linear in its mismatch draw"),
    ("test_fet_absent", "has no subcircuit test_fet_absent"),
])
def test_bad_kit_model_fails(tmp_path, model, message):
    kit = sensitivity.read_kit(small_kit_header(tmp_path))
    with pytest.raises(MeasurementError, match=message):
        sensitivity.threshold_sigma(kit, model, {"w": 1.0, "l": 1.0})


def test_missing_mismatch_factor_fails(tmp_path):
    kit = sensitivity.read_kit(small_kit_header(tmp_path, ".param MC_MM_SWITCH=0\n"))
    with pytest.raises(MeasurementError, match="does not define mismatch_factor"):
        sensitivity.threshold_sigma(kit, "sky130_fd_pr__nfet_01v8", {"w": 1.0, "l": 1.0})


def test_header_without_the_model_files_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".param mismatch_factor=1\n.include {SMALL_KIT / 'models_global.spice'}\n")
    with pytest.raises(MeasurementError, match="includes no models_fet.spice"):
        sensitivity.read_kit(header)


# Gate sources

def test_gate_sources_are_added_inside_subcircuits():
    text = sensitivity.stepped_text(CELLS.read_text())
    assert "vth_xf in vthgate_xf dc 0" in text
    assert "xf vdd vthgate_xf out out sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58" in text
    assert "xr a vthgate_xr b vss sky130_fd_pr__nfet_01v8 w=1 l=1 mult=2" in text
    assert text.count("vth_") == 2


def test_device_outside_a_subcircuit_is_left_alone():
    text = "xtop d g s b sky130_fd_pr__nfet_01v8 w=1 l=1\n"
    assert sensitivity.stepped_text(text) == text


@pytest.mark.parametrize("line, message", [
    ("xbad d g s sky130_fd_pr__nfet_01v8 w=1 l=1", "3 nodes on the MOS xbad"),
    ("vth_xold a b 0", "already uses the name vth_xold"),
])
def test_unreadable_device_line_fails(line, message):
    with pytest.raises(MeasurementError, match=message):
        sensitivity.stepped_text(f".subckt cell a b\n{line}\n.ends cell\n")


def test_source_names_follow_the_hierarchy():
    subcircuits, parameters = parse_netlist(read_netlist(CELLS) + read_netlist(FILTER))
    devices = flatten(subcircuits, parameters, "lpf")
    assert [sensitivity.ngspice_source("xdut", device) for device in devices] == ["v.xdut.xdamp.vth_xr", "v.xdut.xfol.vth_xf"]
    assert sensitivity.position_cells(subcircuits["lpf"]) == {"xdamp": "damper", "xfol": "follower"}


def test_project_filter_has_every_position():
    subcircuits, parameters = parse_netlist(read_netlist(ROOT / "circuits" / "ota.sp") + read_netlist(ROOT / "circuits" / "bias.sp")
                                            + read_netlist(ROOT / "circuits" / "precharge.sp")
                                            + read_netlist(ROOT / "circuits" / "buffer.sp") + read_netlist(sensitivity.FILTER))
    devices = flatten(subcircuits, parameters, "lpf")
    positions = {}
    for device in devices:
        position, name = device.name.split(".", 1)
        positions.setdefault(position, []).append(name)
    ota = [device.name for device in flatten(subcircuits, parameters, "ota")]
    print(f"{len(devices)} MOS in lpf, {len(ota)} in each ota")
    assert sorted(positions) == ["xbias", "xbuf", "xg1", "xg2", "xg3", "xg4", "xpre"]
    assert all(positions[name] == ota for name in ("xg1", "xg2", "xg3", "xg4"))
    assert sensitivity.bench_instance(sensitivity.BENCH) == "xdut"


# Testbench deck

def test_project_bench_parts():
    body, control, record, vector = sensitivity.bench_parts(sensitivity.BENCH, sensitivity.FILTER)
    assert body[0] == "* filter ac response"
    assert (record, vector) == ("ac.txt", "v(out)")
    assert "ac dec 40 0.5 10k" in control
    assert not any("lpf.sp" in line for line in body)
    assert any(line.endswith('benches/common/fixture.sp"') for line in body)


def test_step_deck_steps_each_source_both_ways():
    subcircuits, parameters = parse_netlist(read_netlist(CELLS) + read_netlist(FILTER))
    device = flatten(subcircuits, parameters, "lpf")[1]
    step = sensitivity.Step(7, device, "xfol", "follower", 2e-3, "v.xdut.xfol.vth_xf", 0)
    deck = sensitivity.step_deck(sensitivity.bench_parts(BENCH, FILTER), "header.spice", "stepped.spice", [step], 1.5)
    alters = re.findall(r"(?m)^alter (\S+) dc=(\S+)$", deck)
    assert alters == [("v.xdut.xfol.vth_xf", "0.003"), ("v.xdut.xfol.vth_xf", "-0.003"), ("v.xdut.xfol.vth_xf", "0")]
    assert re.findall(r"(?m)^wrdata (\S+) v\(out\)$", deck) == ["nominal_ac.txt", "d007_plus_ac.txt", "d007_minus_ac.txt",
                                                                "repeat_ac.txt"]
    assert deck.count("\nop\n") == 4 and "print v(out) > d007_minus_op.txt" in deck


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".include sensitivity_filter.sp\n", ""), "must include sensitivity_filter.sp once"),
    (lambda text: text.replace("wrdata ac.txt v(out)", "wrdata ac.txt v(out)\nwrdata more.txt v(out)"), "one 'wrdata FILE VECTOR'"),
    (lambda text: text.replace("wrdata ac.txt v(out)", "wrdata ac.txt v(out) v(vin)"), "one 'wrdata FILE VECTOR'"),
])
def test_bad_bench_fails(tmp_path, change, message):
    bench = tmp_path / "bench.sp"
    (tmp_path / "sensitivity_filter.sp").write_text(FILTER.read_text())
    bench.write_text(change(BENCH.read_text()))
    with pytest.raises(MeasurementError, match=message):
        sensitivity.bench_parts(bench, tmp_path / "sensitivity_filter.sp")


# Reading the runs

def write_run(folder, stem, level=0.25, shift=1.0):
    """A run's files as ngspice writes them: a second-order low-pass at 100 Hz and an output level."""
    lines = ["frequency v(out) v(out)"]
    for index in range(173):
        frequency = 0.5 * 20000 ** (index / 172)
        value = 1 / (1 - (frequency / (100 * shift)) ** 2 + 1j * frequency / (100 * shift) / 0.7071)
        lines.append(f"{frequency:.8e} {value.real:.8e} {value.imag:.8e}")
    (folder / f"{stem}_ac.txt").write_text("\n".join(lines) + "\n")
    (folder / f"{stem}_op.txt").write_text(f"v(out) = {level!r}\n")


def test_read_run_known_answer(tmp_path):
    write_run(tmp_path, "nominal", level=0.2751)
    figures = sensitivity.read_run(tmp_path, "nominal", "v(out)")
    assert figures["f3db"] == pytest.approx(100, rel=2e-3)
    assert figures["q"] == pytest.approx(0.7071, rel=1e-3)
    assert figures["gain_2hz"] == pytest.approx(0, abs=1e-3)
    assert figures["vout"] == pytest.approx(275.1)


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "nominal_ac.txt").unlink(), "no such file"),
    (lambda folder: (folder / "nominal_op.txt").unlink(), "wrote no nominal_op.txt"),
    (lambda folder: (folder / "nominal_op.txt").write_text("v(vin) = 0.5\n"), "lacks v\\(out\\)"),
    (lambda folder: (folder / "nominal_op.txt").write_text("v(out) = garbled\n"), "not a number"),
    (lambda folder: (folder / "nominal_ac.txt").write_text("frequency v(out) v(out)\n1 1 0\n"), "too few"),
])
def test_run_that_printed_no_figure_fails(tmp_path, damage, message):
    write_run(tmp_path, "nominal")
    damage(tmp_path)
    with pytest.raises(MeasurementError, match=message):
        sensitivity.read_run(tmp_path, "nominal", "v(out)")


# Sensitivities and shares

NOMINAL = {"f3db": 100.0, "gain_2hz": -0.1, "q": 0.7, "vout": 250.0}


def test_effects_known_answer():
    plus = {"f3db": 102.0, "gain_2hz": -0.05, "q": 0.71, "vout": 253.0}
    minus = {"f3db": 98.0, "gain_2hz": -0.15, "q": 0.69, "vout": 247.0}
    found = sensitivity.effects(NOMINAL, plus, minus, 2.0)
    assert found["f3db"][0] == pytest.approx(1.0)
    assert found["gain_2hz"][0] == pytest.approx(0.025)
    assert found["q"][0] == pytest.approx(0.005)
    assert found["vout"][0] == pytest.approx(1.5)
    assert all(value[1] == pytest.approx(0, abs=1e-9) for value in found.values())


def test_effects_sign_and_asymmetry():
    plus = dict(NOMINAL, vout=250.0 - 3.0 + 0.3)
    minus = dict(NOMINAL, vout=250.0 + 3.0 + 0.3)
    per_sigma, asymmetry, swing = sensitivity.effects(NOMINAL, plus, minus, 1.0)["vout"]
    assert per_sigma == pytest.approx(-3.0) and swing == pytest.approx(-3.0)
    assert asymmetry == pytest.approx(0.1)


def test_shares_known_answer():
    total, share = sensitivity.shares({"a": 3.0, "b": -4.0})
    assert total == pytest.approx(5.0)
    assert share == pytest.approx({"a": 0.36, "b": 0.64})


def test_no_moving_device_fails():
    with pytest.raises(MeasurementError, match="undecided"):
        sensitivity.shares({"a": 0.0, "b": 0.0})


@pytest.mark.parametrize("share, expected", [
    ({"xg1.xtail": 0.64, "xg2.xtail": 0.36}, ["xg1.xtail", "xg2.xtail"]),
    ({"xg1.xtail": 0.36, "xg2.xtail": 0.64}, ["xg2.xtail", "xg1.xtail"]),
])
def test_largest_in_both_orders(share, expected):
    assert sensitivity.largest(share, 2) == expected
    assert sensitivity.largest(share, 1) == expected[:1]


@pytest.mark.parametrize("share, expected", [
    ({"xg1.xbias1": 0.5, "xg2.xbias1": 0.2, "xbias.xref": 0.3}, [("ota", "xbias1"), ("bias", "xref")]),
    ({"xg1.xbias1": 0.1, "xg2.xbias1": 0.1, "xbias.xref": 0.8}, [("bias", "xref"), ("ota", "xbias1")]),
])
def test_grouping_by_device_over_positions(share, expected):
    steps = [sensitivity.Step(index, type("Device", (), {"name": name})(), name.split(".")[0],
                              "bias" if name.startswith("xbias") else "ota", 1e-3, "", 0) for index, name in enumerate(share)]
    grouped = sensitivity.group_shares(share, steps, lambda step: (step.cell, sensitivity.device_label(step)))
    assert sensitivity.largest(grouped, 2) == expected
    assert sum(grouped.values()) == pytest.approx(1.0)


def test_linear_steps_pass():
    held, worst = sensitivity.check_steps("vout", {"a": 0.995, "b": 0.005}, {"a": 0.02, "b": 0.5}, {"a": 1.0, "b": 0.07}, 0.0)
    assert held == pytest.approx(0.005) and worst == pytest.approx(0.02)


@pytest.mark.parametrize("asymmetry, swing, spread", [
    ({"a": 0.02, "b": 0.5}, {"a": 1.0, "b": 0.2}, 0.0),
    ({"a": 0.02, "b": 0.02}, {"a": 1.0, "b": 0.2}, 0.05),
])
def test_steps_not_linear_or_lost_in_the_spread_fail(asymmetry, swing, spread):
    with pytest.raises(MeasurementError, match="hold 4.00 % of the variance \\(b\\)"):
        sensitivity.check_steps("vout", {"a": 0.96, "b": 0.04}, asymmetry, swing, spread)


# Command line with ngspice

def bench_environment(folder, netlist, header=None):
    init = folder / "init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")
    run = folder / "run"
    run.mkdir(exist_ok=True)
    return dict(os.environ) | {"SPICE_USERINIT_DIR": str(init), "SIGNOFF_HEADER": str(header or kit_header(folder)),
                               "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(run),
                               "SIGNOFF_VDD": "0.9", "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt"}


def run_sensitivity(environment, *options):
    done = subprocess.run([sys.executable, "-m", "analysis.sensitivity", "--bench", str(BENCH), "--filter", str(FILTER),
                           *options], cwd=ROOT, env=environment, capture_output=True, text=True)
    print(done.stderr)
    return done.returncode, done.stdout, done.stderr


def direct_runs(folder, environment, source, levels):
    """f3db, gain at 2 Hz and Q of the test filter with source set to each level, from a deck written here."""
    figures = []
    for index, level in enumerate(levels):
        lines = ["direct run", f".include {environment['SIGNOFF_HEADER']}", f".include {CELLS}", f".include {FILTER}",
                 *[line for line in BENCH.read_text().splitlines()[1:] if not line.startswith((".include", ".end"))]]
        control = lines.index(".control")
        lines[control + 1:control + 1] = [f"alter {source} dc={level!r}"]
        lines = [line.replace("wrdata ac.txt", f"wrdata direct{index}.txt") for line in lines] + [".endc", ".end"]
        (folder / "direct.sp").write_text("\n".join(lines) + "\n")
        subprocess.run(["ngspice", "-b", "direct.sp"], cwd=folder, env=environment, capture_output=True, check=True)
        figures.append(response.measure_table(read_wrdata(folder / f"direct{index}.txt", 3, "frequency")))
    return figures


@pytest.fixture(scope="module")
def small_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("small")
    environment = bench_environment(folder, CELLS)
    code, stdout, stderr = run_sensitivity(environment, "--jobs", "2")
    assert code == 0, stderr
    with open(folder / "run" / "sensitivity.csv") as stream:
        rows = {row["position"] + "." + row["device"]: row for row in csv.DictReader(stream)}
    return folder, environment, stdout, rows


def test_follower_moves_the_output_by_its_step(small_run):
    _, _, stdout, rows = small_run
    follower = rows["xfol.xf"]
    sigma_mv = 1e3 * nfet_sigma(4, 2)
    assert float(follower["sigma_vth_mv"]) == pytest.approx(sigma_mv, rel=1e-5)
    assert float(follower["area_um2"]) == pytest.approx(8) and float(follower["nf"]) == 2

    # Only the follower's drain voltage changes, so the output moves by the step less under 2 %
    assert -1.0 <= float(follower["vout_per_sigma"]) / sigma_mv <= -0.98
    assert float(follower["vout_share_pct"]) == pytest.approx(100, abs=1e-6)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", stdout))
    assert float(figures["vout_sigma_mv"]) == pytest.approx(-float(follower["vout_per_sigma"]), rel=1e-4)
    assert float(figures["devices"]) == 2


def test_damper_matches_a_direct_run(small_run):
    folder, environment, stdout, rows = small_run
    damper = rows["xdamp.xr"]
    sigma = nfet_sigma(1, 1, 2)
    assert float(damper["sigma_vth_mv"]) == pytest.approx(1e3 * sigma, rel=1e-5)
    assert float(damper["area_um2"]) == pytest.approx(2) and float(damper["mult"]) == 2

    # A threshold step of +sigma is the gate voltage less sigma
    nominal, raised, lowered = direct_runs(folder, environment, "v.xdut.xdamp.vgate", [1.5, 1.5 - sigma, 1.5 + sigma])
    f3db = 100 * 0.5 * (raised["f3db_hz"] - lowered["f3db_hz"]) / nominal["f3db_hz"]
    q = 0.5 * (raised["q"] - lowered["q"])
    print(f"damper per sigma: f3db {f3db:.6g} %, Q {q:.6g}")
    assert f3db < 0 and q < 0
    assert float(damper["f3db_per_sigma"]) == pytest.approx(f3db, rel=1e-4)
    assert float(damper["q_per_sigma"]) == pytest.approx(q, rel=1e-4)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", stdout))
    assert float(figures["f3db_hz"]) == pytest.approx(nominal["f3db_hz"], rel=1e-5)


def test_tables_are_written(small_run):
    folder, _, _, rows = small_run
    text = (folder / "run" / "sensitivity.rst").read_text()
    assert text.startswith("Threshold mismatch sensitivity\n")
    for heading in ("Totals", "-3 dB frequency", "Gain at 2 Hz", "Q of the pole pair", "Output level"):
        assert f"\n{heading}\n" in text
    assert sum(float(row["f3db_share_pct"]) for row in rows.values()) == pytest.approx(100)


def test_unreadable_netlist_line_fails(tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text(CELLS.read_text().replace("xf vdd in out out sky130", "xf vdd in out sky130"))
    code, stdout, stderr = run_sensitivity(bench_environment(tmp_path, cells))
    assert code != 0 and stdout == ""
    assert "xfol.xf: 3 nodes on a MOS, 4 expected" in stderr


def test_missing_kit_constant_fails(tmp_path):
    header = small_kit_header(tmp_path, ".param MC_MM_SWITCH=0\n")
    code, stdout, stderr = run_sensitivity(bench_environment(tmp_path, CELLS, header))
    assert code != 0 and stdout == ""
    assert "does not define mismatch_factor" in stderr


def test_run_without_its_analysis_fails(tmp_path):
    (tmp_path / "sensitivity_filter.sp").write_text(FILTER.read_text())
    bench = tmp_path / "bench.sp"
    bench.write_text(BENCH.read_text().replace("ac dec 40 0.5 10k\n", ""))
    environment = bench_environment(tmp_path, CELLS)
    done = subprocess.run([sys.executable, "-m", "analysis.sensitivity", "--bench", str(bench),
                           "--filter", str(tmp_path / "sensitivity_filter.sp")],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode != 0 and done.stdout == ""
    assert "no such vector" in done.stderr


def test_failed_simulation_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(kit_header(tmp_path).read_text().replace("models_bjt.spice", "nokit_bjt.spice"))
    code, stdout, stderr = run_sensitivity(bench_environment(tmp_path, CELLS, header))
    assert code != 0 and stdout == ""
    assert "ngspice" in stderr


@pytest.mark.parametrize("option", [("--jobs", "0"), ("--step", "0"), ("--rows", "0")])
def test_bad_option_fails(tmp_path, option):
    code, stdout, stderr = run_sensitivity(bench_environment(tmp_path, CELLS), *option)
    assert code != 0 and stdout == ""


@pytest.mark.parametrize("variable", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_missing_variable_fails(tmp_path, variable):
    environment = bench_environment(tmp_path, CELLS)
    del environment[variable]
    code, stdout, stderr = run_sensitivity(environment)
    assert code != 0 and stdout == ""
    assert f"{variable} is not set" in stderr
