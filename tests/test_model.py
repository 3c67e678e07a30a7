# Tests of the model bench's decks and block readings

import math
from pathlib import Path

import numpy as np
import pytest

from analysis import bands, model, modelfit
from analysis.spiceio import MeasurementError, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"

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


def write_blocks(folder, currents=CURRENTS, scale=1.0, inp_hz=None, rising=False):
    """Block-run files as ngspice would write them for OTAs with known parameters.

    With rising, the inp conductance grows as the square of the frequency over f0.
    """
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
        growth = (frequency / model.F0_HZ) ** 2 if rising and drive == "p" else 1.0
        for k, part in enumerate(parts):
            value = part["g" + admittance] * growth + w * part["c" + admittance]
            columns += [value.real, value.imag]
            names += [f"i(vi{drive}{k + 1})"] * 2
        write_table(folder / f"model_ac_{drive}.txt", names, np.array(columns).T)
    columns, names = [frequency], ["frequency"]
    for k, part in enumerate(parts):
        value = -(part["go"] + w * part["co"])
        columns += [value.real, value.imag]
        names += [f"i(vout{k + 1})"] * 2
    write_table(folder / "model_ac_o.txt", names, np.array(columns).T)

    # input capacitance away from the common mode, at the read frequency and just above
    for drive in ("p", "n"):
        hz = inp_hz if drive == "p" and inp_hz else model.F0_HZ * scale
        near = model.sweep_point(hz) * np.array([1.0, 1.01, 1.02])
        for index, level in enumerate(model.INPUT_LEVELS):
            columns, names = [near], ["frequency"]
            for k, part in enumerate(parts):
                first, second = part[f"cin{drive}_curve"]
                capacitance = part[f"cin{drive}"] * (1 + first * level + second * level ** 2)
                growth = (near / model.F0_HZ) ** 2 if rising and drive == "p" else 1.0
                value = part["g" + ("inp" if drive == "p" else "inn")] * growth + 2j * math.pi * near * capacitance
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


# Bands

def test_band_line_sets_the_pins_that_decode_to_its_band():
    for band in bands.BANDS.values():
        eeg, emg = model.BAND_PINS[band.name]
        assert model.band_line(band) == f".param eeg={eeg} emg={emg}"
        assert bands.decode(eeg, emg) is band


def test_filter_deck_sets_the_band_after_the_band_file(tmp_path):
    header, cell = tmp_path / "header.spice", tmp_path / "ota.sp"
    lines = model.filter_deck(model.BENCHES / "filter_ac.sp", header, [cell], bands.EMG).splitlines()
    at = lines.index(f'.include "{model.BAND_FILE.resolve()}"')
    assert lines[at + 1] == ".param eeg=0 emg=1"
    assert sum(line.startswith(".param eeg=") for line in lines) == 1

    # a deck without the band file cannot take a band
    bench = tmp_path / "bench.sp"
    bench.write_text("* no band file\n.include ../circuits/lpf.sp\n.end\n")
    with pytest.raises(MeasurementError, match="band.sp"):
        model.filter_deck(bench, header, [cell], bands.EEG)
    assert ".param eeg" not in model.filter_deck(bench, header, [cell])


def test_bias_deck_sets_its_band_and_prints_the_pins(tmp_path):
    deck, wanted = model.bias_deck(tmp_path / "h.spice", tmp_path / "ota.sp", tmp_path / "lpf.sp", ["vprobe_xg1"], bands.EEG)
    lines = deck.splitlines()
    at = lines.index(f'.include "{model.BAND_FILE.resolve()}"')
    assert lines[at + 1] == ".param eeg=1 emg=0"
    assert wanted == ["i(v.xdut.vprobe_xg1)"]
    assert "print i(v.xdut.vprobe_xg1) v(eeg) v(emg) v(vddd) > model_bias_eeg.txt" in lines
    for name in ("capswitch.sp", "okshift.sp"):
        assert f'.include "{(model.CIRCUITS / name).resolve()}"' in lines


WANTED = [f"i(v.xdut.vprobe_x{name})" for name in model.POSITIONS]


def test_bias_reads_each_position_once_the_pins_hold_the_band():
    currents = model.read_bias(CASES / "model_bias_eeg.txt", WANTED, bands.EEG)
    assert currents == pytest.approx([2.13e-9, 2.12e-9, 0.117e-9, 0.986e-9], rel=1e-9)


def test_bias_refuses_pins_of_another_band():
    for band in (bands.ECG, bands.EMG):
        with pytest.raises(MeasurementError, match="pin"):
            model.read_bias(CASES / "model_bias_eeg.txt", WANTED, band)


def test_bias_refuses_a_missing_garbled_or_dead_reading(tmp_path):
    text = (CASES / "model_bias_eeg.txt").read_text()
    path = tmp_path / "model_bias_eeg.txt"
    with pytest.raises(MeasurementError):
        model.read_bias(path, WANTED, bands.EEG)
    path.write_text(text.replace("1.1700000000e-10", "1.17oo"))
    with pytest.raises(MeasurementError):
        model.read_bias(path, WANTED, bands.EEG)
    path.write_text("\n".join(line for line in text.splitlines() if "vprobe_xg4" not in line))
    with pytest.raises(MeasurementError, match="xg4"):
        model.read_bias(path, WANTED, bands.EEG)
    path.write_text(text.replace("1.1700000000e-10", "-1.1700000000e-10"))
    with pytest.raises(MeasurementError, match="no bias"):
        model.read_bias(path, WANTED, bands.EEG)


# Block runs over every band

def test_merge_joins_near_duplicates_whatever_the_order():
    currents = [17.9, 17.9, 0.99, 8.5, 6.4, 6.4, 0.352, 2.97, 23.7, 23.86, 4.6, 20.8]
    runs, where = model.merge_currents(currents)
    assert runs == pytest.approx([0.352, 0.99, 2.97, 4.6, 6.4, 8.5, 17.9, 20.8, math.sqrt(23.7 * 23.86)], rel=1e-12)
    assert [runs[run] for run in where] == pytest.approx(currents, rel=0.004)

    # reversed, the runs are the same and each current keeps its own
    back, where_back = model.merge_currents(currents[::-1])
    assert back == pytest.approx(runs, rel=1e-12)
    assert where_back == where[::-1]

    # two percent apart is two runs
    assert len(model.merge_currents([1.0, 1.02])[0]) == 2


def test_merge_refuses_a_missing_or_dead_current():
    for currents in ([], [1e-9, 0.0], [1e-9, float("nan")]):
        with pytest.raises(MeasurementError):
            model.merge_currents(currents)


def test_loaded_inputs_follow_the_filter_netlist():
    assert model.loaded_inputs(model.FILTER.read_text()) == {"inp": ["g3"], "inn": ["g2", "g4"]}
    moved = model.FILTER.read_text().replace("xg3 vdd vss v1 vcm v2 ib3 ota", "xg3 vdd vss vcm v1 v2 ib3 ota")
    assert model.loaded_inputs(moved) == {"inp": [], "inn": ["g2", "g3", "g4"]}
    with pytest.raises(MeasurementError, match="xg4"):
        model.loaded_inputs("\n".join(line for line in model.FILTER.read_text().splitlines() if not line.startswith("xg4")))


def test_input_frequency_is_the_corner_of_the_loading_band():
    loaded = ["g3"]
    assert model.input_frequency([("emg", "g3")], loaded, 100.0) == 500.0
    assert model.input_frequency([("eeg", "g1"), ("eeg", "g2")], loaded, 100.0) == 100.0
    assert model.input_frequency([("eeg", "g3"), ("eeg", "g4")], loaded, 35.0) == 40.0
    with pytest.raises(MeasurementError):
        model.input_frequency([("ecg", "g3"), ("emg", "g3")], loaded, 100.0)


def test_span_scale_follows_the_current_below_one_unit():
    assert model.span_scale(0.352 * UNIT, UNIT) == pytest.approx(0.352)
    assert model.span_scale(4.6 * UNIT, UNIT) == 1.0
    with pytest.raises(MeasurementError):
        model.span_scale(0.0, UNIT)


def test_readings_take_inp_at_its_own_frequency(tmp_path):
    write_blocks(tmp_path, inp_hz=500.0, rising=True)
    position = model.read_positions(tmp_path, CURRENTS, inp_hz=500.0)[2]
    growth = (model.sweep_point(500.0) / model.F0_HZ) ** 2
    assert position.ginp == pytest.approx(truth(CURRENTS[2])["ginp"] * growth, rel=1e-6)
    assert position.cinp == pytest.approx(truth(CURRENTS[2])["cinp"], rel=1e-6)
    assert position.ginn == pytest.approx(truth(CURRENTS[2])["ginn"], rel=1e-6)

    # at f0 the same sweep gives the conductance at 100 Hz, once the curves are there too
    write_blocks(tmp_path, rising=True)
    assert model.read_positions(tmp_path, CURRENTS)[2].ginp == pytest.approx(truth(CURRENTS[2])["ginp"], rel=1e-6)


def test_readings_below_one_unit_fit_a_shorter_span(tmp_path):
    currents = [0.4 * UNIT, 2 * UNIT]
    write_blocks(tmp_path, currents, scale=0.4)
    low, high = model.read_positions(tmp_path, currents, scale=0.4)
    assert low.transfer_stop == pytest.approx(0.4 * modelfit.FIT_STOP_HZ)
    assert low.gm == pytest.approx(truth(currents[0])["gm"], rel=1e-4)


def test_a_reading_frequency_off_the_sweep_fails(tmp_path):
    write_blocks(tmp_path)
    table = read_wrdata(tmp_path / "model_ac_o.txt", 9, "frequency")
    assert model.index_at(table, model.OUTPUT_HZ) == 0
    with pytest.raises(MeasurementError, match="no point"):
        model.index_at(table, 5e3)
    with pytest.raises(MeasurementError):
        model.read_positions(tmp_path, CURRENTS, inp_hz=500.0)


def test_check_bands_knows_each_band_by_its_ratio_to_ecg():
    nominal = {"ecg": 100.2, "eeg": 40.1, "emg": 473.9}
    model.check_bands(nominal, "transistor")

    # a fault that moves every corner alike keeps the ratios
    model.check_bands({name: 1.9 * value for name, value in nominal.items()}, "model")

    # a band whose pins did not take reads another band's ratio, in either direction
    for name, value in (("eeg", 100.2), ("emg", 100.2), ("eeg", 473.9), ("emg", 40.1)):
        with pytest.raises(MeasurementError, match="did not take"):
            model.check_bands({**nominal, name: value}, "model")
    with pytest.raises(MeasurementError, match="did not take"):
        model.check_bands({**nominal, "ecg": 40.1}, "model")
    with pytest.raises(MeasurementError):
        model.check_bands({**nominal, "emg": float("nan")}, "model")
