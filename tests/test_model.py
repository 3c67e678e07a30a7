# Tests of the model bench's decks and block readings

import math

import numpy as np
import pytest

from analysis import model, modelfit
from analysis.spiceio import MeasurementError

UNIT = 0.2377e-9
CURRENTS = [17.7 * UNIT, 17.7 * UNIT, 0.99 * UNIT, 8.4 * UNIT]


def truth(amps):
    units = amps / UNIT
    return {"gm": 2.74e-9 * units ** 0.88, "pole": 450 * units ** 0.85, "pole_ratio": 2.5, "vl": 0.36 * units ** 0.1,
            "even": (-0.18, 0.9, 0.19, -0.8), "vos": 4e-4, "go": 16e-12 * units ** 0.8, "co": 0.2e-12,
            "cinp": 2.4e-12, "cinn": 2.3e-12, "cinp_curve": (-0.27, 0.12), "cinn_curve": (-0.25, 0.1), "ginp": 1e-13, "ginn": 2e-13, "knees": (2e-12 * units, 0.04, 1e-12 * units, 0.05),
            "white": 1e-27 * units, "flicker": 1e-25 * units, "diode": 0.3 + 0.045 * math.log(units)}


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_blocks(folder, currents=CURRENTS):
    """Block-run files as ngspice would write them for OTAs with known parameters."""
    count = len(currents)
    parts = [truth(amps) for amps in currents]
    (folder / "model_op.txt").write_text("".join(f"v(vdd)-v(b{k + 1}) = {part['diode']!r}\n" for k, part in enumerate(parts)))

    # ac runs: sourced output current, then the input currents
    frequency = np.logspace(0, 3, 61)
    w = 2j * math.pi * frequency
    for drive, sign, admittance in (("p", 1, "inp"), ("n", -1, "inn")):
        columns = [frequency]
        names = ["frequency"]
        for k, part in enumerate(parts):
            value = sign * part["gm"] * modelfit.lag_response(frequency, part["pole"], part["pole_ratio"])
            columns += [value.real, value.imag]
            names += [f"i(vout{k + 1})"] * 2
        for k, part in enumerate(parts):
            value = part["g" + admittance] + w * part["c" + admittance]
            columns += [value.real, value.imag]
            names += [f"i(vi{drive}{k + 1})"] * 2
        write_table(folder / f"model_ac_{drive}.txt", names, np.array(columns).T)
    columns, names = [frequency], ["frequency"]
    for k, part in enumerate(parts):
        value = -(part["go"] + w * part["co"])
        columns += [value.real, value.imag]
        names += [f"i(vout{k + 1})"] * 2
    write_table(folder / "model_ac_o.txt", names, np.array(columns).T)

    # input capacitance away from the common mode, at f0 and just above
    near = model.F0_HZ * np.array([1.0, 1.01, 1.02])
    for drive in ("p", "n"):
        for index, level in enumerate(model.INPUT_LEVELS):
            columns, names = [near], ["frequency"]
            for k, part in enumerate(parts):
                first, second = part[f"cin{drive}_curve"]
                capacitance = part[f"cin{drive}"] * (1 + first * level + second * level ** 2)
                value = part["g" + ("inp" if drive == "p" else "inn")] + 2j * math.pi * near * capacitance
                columns += [value.real, value.imag]
                names += [f"i(vi{drive}{k + 1})"] * 2
            write_table(folder / f"model_in_{drive}_{index}.txt", names, np.array(columns).T)

    # dc sweeps
    level = np.round(np.arange(0.24, 0.7601, 0.01), 9)
    x = level - 0.5
    zero = np.zeros_like(x)
    for drive in ("p", "n"):
        columns = [level]
        for part in parts:
            arguments = (part["vl"], part["even"][0], part["even"][1], part["even"][2], part["even"][3], part["vos"])
            columns.append(part["gm"] * (modelfit.drive(x, zero, *arguments) if drive == "p" else modelfit.drive(zero, x, *arguments)))
        write_table(folder / f"model_dc_{drive}.txt", ["v-sweep"] + [f"i(vout{k + 1})" for k in range(count)], np.array(columns).T)
    columns = [level] + [-(part["go"] * x + modelfit.output_knees(x, *part["knees"])) for part in parts]
    write_table(folder / "model_dc_o.txt", ["v-sweep"] + [f"i(vout{k + 1})" for k in range(count)], np.array(columns).T)

    # compliance runs, Gm 1 % lower at the upper output level
    small = np.round(np.arange(0.49, 0.5101, 0.005), 9)
    for index, factor in enumerate((1.0, 1.0, 0.99)):
        columns = [small] + [factor * part["gm"] * (small - 0.5) for part in parts]
        write_table(folder / f"model_comp_{index}.txt", ["v-sweep"] + [f"i(vout{k + 1})" for k in range(count)], np.array(columns).T)

    # output current noise through the sensing gain
    noise_frequency = np.logspace(math.log10(0.5), 3, 36)
    for k, part in enumerate(parts):
        density = np.sqrt(part["white"] + part["flicker"] / noise_frequency) * model.NOISE_GAIN
        write_table(folder / f"model_noise_{k + 1}.txt", ["frequency", "onoise_spectrum"], np.array([noise_frequency, density]).T)


def test_block_readings_recover_known_parameters(tmp_path):
    write_blocks(tmp_path)
    positions = model.read_positions(tmp_path, CURRENTS)
    for position, amps in zip(positions, CURRENTS):
        part = truth(amps)
        assert position.gm == pytest.approx(part["gm"], rel=1e-4)
        # above the fitted band the two poles trade off, so compare their lag at 100 and 400 Hz
        for frequency in (100.0, 400.0):
            found = modelfit.lag_response(frequency, position.pole, position.pole_ratio)
            assert found == pytest.approx(modelfit.lag_response(frequency, part["pole"], part["pole_ratio"]), rel=1e-4)
        if amps < 2 * UNIT:
            assert position.pole == pytest.approx(part["pole"], rel=1e-3)
            assert position.pole_ratio == pytest.approx(part["pole_ratio"], rel=1e-3)
        assert position.vl == pytest.approx(part["vl"], rel=1e-3)
        assert (position.h2p, position.h2n) == pytest.approx((part["even"][0], part["even"][2]), abs=1e-3)
        assert position.vos == pytest.approx(part["vos"], abs=1e-6)
        assert position.go == pytest.approx(part["go"], rel=1e-6)
        assert position.co == pytest.approx(part["co"], rel=1e-6)
        assert (position.cinp, position.cinn) == pytest.approx((part["cinp"], part["cinn"]), rel=1e-6)
        assert (position.cinp1, position.cinp2) == pytest.approx(part["cinp_curve"], rel=1e-3)
        assert (position.cinn1, position.cinn2) == pytest.approx(part["cinn_curve"], rel=1e-3)
        assert position.comp1 == pytest.approx(-0.02, rel=1e-3)
        assert position.white == pytest.approx(part["white"], rel=1e-3)
        assert position.flicker == pytest.approx(part["flicker"], rel=1e-3)
        assert position.diode_volts == pytest.approx(part["diode"])

    # the card from these positions gives back G3's Gm and G4's upper knee
    card = modelfit.fit_card(positions, UNIT)
    assert modelfit.card_value(card, "gm", CURRENTS[2]) == pytest.approx(truth(CURRENTS[2])["gm"], rel=1e-3)
    assert modelfit.card_value(card, "knee_hi", CURRENTS[3]) == pytest.approx(truth(CURRENTS[3])["knees"][0], rel=0.02)


def test_truncated_block_output_fails(tmp_path):
    write_blocks(tmp_path)
    path = tmp_path / "model_ac_p.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2] + [lines[2][:40]]) + "\n")
    with pytest.raises(MeasurementError):
        model.read_positions(tmp_path, CURRENTS)


def test_garbled_or_missing_block_output_fails(tmp_path):
    write_blocks(tmp_path)
    path = tmp_path / "model_dc_n.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasurementError):
        model.read_positions(tmp_path, CURRENTS)
    write_blocks(tmp_path)
    (tmp_path / "model_noise_3.txt").unlink()
    with pytest.raises(MeasurementError):
        model.read_positions(tmp_path, CURRENTS)


def test_a_transfer_that_does_not_fit_fails_the_readings(tmp_path):
    write_blocks(tmp_path)
    path = tmp_path / "model_ac_p.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    for row in rows[1:]:
        row[1] = f"{float(row[1]) * (1 + 0.2 * math.sin(float(row[0]))):.12e}"
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(modelfit.FitError):
        model.read_positions(tmp_path, CURRENTS)


def test_probed_filter_puts_a_source_on_each_bias_pin():
    text, probes = model.probed_filter(model.FILTER.read_text())
    assert probes == [f"vprobe_x{name}" for name in model.POSITIONS]
    assert "xg3 vdd vss v1 vcm v2 ib3_xg3 ota" in text
    assert "vprobe_xg3 ib3_xg3 ib3 0" in text


def test_probed_filter_refuses_a_missing_position():
    text = "\n".join(line for line in model.FILTER.read_text().splitlines() if not line.startswith("xg4"))
    with pytest.raises(MeasurementError, match="xg4"):
        model.probed_filter(text)


def test_filter_deck_keeps_the_bench_and_resolves_its_includes(tmp_path):
    header, cell = tmp_path / "header.spice", tmp_path / "ota.sp"
    deck = model.filter_deck(model.BENCHES / "filter_ac.sp", header, [cell])
    lines = deck.splitlines()
    assert lines[0] == "* filter ac response"
    assert lines[1] == f'.include "{header.resolve()}"'
    assert f'.include "{(model.CIRCUITS / "lpf.sp").resolve()}"' in lines
    assert "wrdata ac.txt v(out)" in lines


def test_an_unknown_card_parameter_fails():
    with pytest.raises(MeasurementError, match="bogus"):
        model.check_card_read("unrecognized parameter (bogus) - ignored", "x.log")
    model.check_card_read("Note: all is well", "x.log")
