# Tests of the OTA model fits

import math
import re
from pathlib import Path

import numpy as np
import pytest

from analysis import modelfit
from analysis.modelfit import FitError

VERILOG = Path(__file__).resolve().parent.parent / "model" / "ota.va"


def sweep(span=0.26, step=0.01):
    return np.round(np.arange(-span, span + step / 2, step), 9)


# transfer

def test_transfer_recovers_gm_and_pole():
    frequency = np.logspace(0, 3, 61)
    gm = 2.74e-9 * modelfit.lag_response(frequency, 720.0)
    found_gm, found_pole, found_ratio = modelfit.fit_transfer(frequency, gm)
    assert found_gm == pytest.approx(2.74e-9, rel=1e-4)
    assert found_pole == pytest.approx(720.0, rel=1e-3)
    assert found_ratio == pytest.approx(1.0, abs=0.01)


def test_transfer_recovers_two_distinct_poles():
    frequency = np.logspace(0, 3, 61)
    gm = 2.1e-9 * modelfit.lag_response(frequency, 400.0, 2.6)
    found_gm, found_pole, found_ratio = modelfit.fit_transfer(frequency, gm)
    assert found_gm == pytest.approx(2.1e-9, rel=1e-4)
    assert found_pole == pytest.approx(400.0, rel=1e-3)
    assert found_ratio == pytest.approx(2.6, rel=1e-3)


def test_transfer_tells_a_slow_pole_from_a_fast_one():
    frequency = np.logspace(0, 3, 61)
    slow = modelfit.fit_transfer(frequency, 1e-9 * modelfit.lag_response(frequency, 300.0, 2.0))[1]
    fast = modelfit.fit_transfer(frequency, 1e-9 * modelfit.lag_response(frequency, 3000.0, 2.0))[1]
    assert slow == pytest.approx(300.0, rel=1e-3)
    assert fast == pytest.approx(3000.0, rel=1e-2)


def test_transfer_refuses_a_response_of_another_shape():
    frequency = np.logspace(0, 3, 61)
    one_pole = 2e-9 / (1 + 1j * frequency / 150.0)
    with pytest.raises(FitError, match="miss"):
        modelfit.fit_transfer(frequency, one_pole)


def test_transfer_refuses_garbled_and_short_input():
    frequency = np.logspace(0, 3, 61)
    gm = 1e-9 * modelfit.lag_response(frequency, 700.0)
    gm[5] = np.nan
    with pytest.raises(FitError):
        modelfit.fit_transfer(frequency, gm)
    with pytest.raises(FitError, match="too few"):
        modelfit.fit_transfer(frequency[:5], gm[:5])


# drive

def test_drive_recovers_compression_offset_and_even_order():
    x = sweep()
    zero = np.zeros_like(x)
    truth = (0.36, -0.18, 0.9, 0.21, -0.7, 1.5e-3)
    gm = 2.7e-9
    current_p = gm * modelfit.drive(x, zero, *truth)
    current_n = gm * modelfit.drive(zero, x, *truth)
    found = modelfit.fit_drive(x, current_p, current_n, gm)
    assert found == pytest.approx(truth, rel=2e-3, abs=1e-6)


def test_drive_keeps_each_input_its_own_even_order():
    x = sweep()
    zero = np.zeros_like(x)
    gm = 1e-9
    truth = (0.4, -0.3, 0.0, 0.1, 0.0, 0.0)
    found = modelfit.fit_drive(x, gm * modelfit.drive(x, zero, *truth), gm * modelfit.drive(zero, x, *truth), gm)
    assert found[1] == pytest.approx(-0.3, abs=1e-4)
    assert found[3] == pytest.approx(0.1, abs=1e-4)

    # swap the sweeps, and the terms swap with them
    swapped = (0.4, 0.1, 0.0, -0.3, 0.0, 0.0)
    found = modelfit.fit_drive(x, gm * modelfit.drive(x, zero, *swapped), gm * modelfit.drive(zero, x, *swapped), gm)
    assert found[1] == pytest.approx(0.1, abs=1e-4)
    assert found[3] == pytest.approx(-0.3, abs=1e-4)


def test_drive_refuses_a_short_sweep_and_a_wrong_gm():
    x = sweep(0.1)
    zero = np.zeros_like(x)
    with pytest.raises(FitError, match="cover"):
        modelfit.fit_drive(x, modelfit.drive(x, zero, 0.4, 0, 0, 0, 0, 0), modelfit.drive(zero, x, 0.4, 0, 0, 0, 0, 0), 1.0)
    x = sweep()
    zero = np.zeros_like(x)
    current_p = 2e-9 * modelfit.drive(x, zero, 0.4, 0, 0, 0, 0, 0)
    current_n = 2e-9 * modelfit.drive(zero, x, 0.4, 0, 0, 0, 0, 0)
    with pytest.raises(FitError, match="miss"):
        modelfit.fit_drive(x, current_p, current_n, 1e-9)


# output

UNIT = 0.2377e-9


def knee_sweeps(hi, hi_power, hi_slope, lo, lo_power, lo_slope, units=(1.0, 8.5, 18.0), slope_power=0.0):
    x = sweep()
    sweeps = []
    for count in units:
        knees = (hi * count ** hi_power, hi_slope * count ** slope_power, lo * count ** lo_power, lo_slope)
        sweeps.append((count * UNIT, x, 20e-12 * count * x + modelfit.output_knees(x, *knees)))
    return sweeps


def test_output_recovers_both_knees():
    found = modelfit.fit_output(knee_sweeps(2e-12, 1.0, 0.04, 0.5e-12, 0.8, 0.06), UNIT)
    assert math.exp(found["knee_hi"][0]) == pytest.approx(2e-12, rel=0.02)
    assert found["knee_hi"][1] == pytest.approx(1.0, abs=0.01)
    assert math.exp(found["slope_hi"][0]) == pytest.approx(0.04, rel=0.02)
    assert math.exp(found["knee_lo"][0]) == pytest.approx(0.5e-12, rel=0.05)
    assert math.exp(found["slope_lo"][0]) == pytest.approx(0.06, rel=0.05)

    # the upper and lower knees are told apart
    found = modelfit.fit_output(knee_sweeps(0.5e-12, 0.8, 0.06, 2e-12, 1.0, 0.04), UNIT)
    assert math.exp(found["knee_lo"][0]) == pytest.approx(2e-12, rel=0.02)
    assert math.exp(found["slope_hi"][0]) == pytest.approx(0.06, rel=0.05)


def test_output_recovers_a_slope_that_moves_with_the_bias():
    found = modelfit.fit_output(knee_sweeps(2e-12, 1.5, 0.03, 0.5e-12, 1.0, 0.06, slope_power=0.12), UNIT)
    assert found["slope_hi"][1] == pytest.approx(0.12, abs=0.01)
    assert math.exp(found["slope_hi"][0]) == pytest.approx(0.03, rel=0.03)
    assert found["knee_hi"][1] == pytest.approx(1.5, abs=0.03)

    # a fixed slope reads no power
    found = modelfit.fit_output(knee_sweeps(2e-12, 1.5, 0.03, 0.5e-12, 1.0, 0.06), UNIT)
    assert found["slope_hi"][1] == pytest.approx(0.0, abs=0.01)


def test_output_refuses_a_garbled_or_short_sweep():
    sweeps = knee_sweeps(2e-12, 1.0, 0.04, 0.5e-12, 0.8, 0.06)
    amps, x, current = sweeps[1]
    current = current.copy()
    current[3] = np.inf
    with pytest.raises(FitError):
        modelfit.fit_output([sweeps[0], (amps, x, current)], UNIT)
    with pytest.raises(FitError, match="cover"):
        modelfit.fit_output([(amps, x[:10], sweeps[1][2][:10])], UNIT)
    with pytest.raises(FitError):
        modelfit.fit_output([], UNIT)


def test_compliance_reads_first_and_second_order():
    levels = np.array([-0.25, 0.0, 0.25])
    gms = 1e-9 * (1 + 0.02 * levels - 0.3 * levels ** 2)
    assert modelfit.fit_compliance(levels, gms) == pytest.approx((0.02, -0.3), rel=1e-6)
    with pytest.raises(FitError):
        modelfit.fit_compliance(np.array([-0.25, 0.25]), gms[:2])


def test_admittance_splits_conductance_and_capacitance():
    conductance, capacitance = modelfit.admittance(2e-12 + 1j * 2 * math.pi * 100 * 2.4e-12, 100.0)
    assert conductance == pytest.approx(2e-12)
    assert capacitance == pytest.approx(2.4e-12)
    with pytest.raises(FitError):
        modelfit.admittance(complex(np.nan, 0), 100.0)


# noise

def test_noise_recovers_white_and_flicker():
    frequency = np.logspace(math.log10(0.5), 3, 36)
    density = np.sqrt(4e-27 + 2e-25 / frequency)
    white, flicker = modelfit.fit_noise(frequency, density)
    assert white == pytest.approx(4e-27, rel=1e-3)
    assert flicker == pytest.approx(2e-25, rel=1e-3)


def test_noise_refuses_bad_densities():
    frequency = np.logspace(math.log10(0.5), 3, 36)
    density = np.sqrt(4e-27 + 2e-25 / frequency)
    density[4] = -1.0
    with pytest.raises(FitError):
        modelfit.fit_noise(frequency, density)
    steep = np.sqrt(1e-27 + 1e-24 / frequency ** 3)
    with pytest.raises(FitError, match="miss"):
        modelfit.fit_noise(frequency, steep)


# diode and trends

def test_diode_recovers_its_exponential():
    volts = np.array([0.38, 0.45, 0.47])
    amps = 1e-15 * np.exp(volts / 0.045)
    scale, slope, curve = modelfit.fit_diode(volts, amps)
    assert scale == pytest.approx(1e-15, rel=1e-6)
    assert slope == pytest.approx(0.045, rel=1e-6)
    assert curve == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(FitError):
        modelfit.fit_diode(volts, -amps)


def test_trend_follows_a_power_law_and_refuses_a_stray_position():
    levels = np.log([1.0, 8.5, 18.0])
    values = 2.74e-9 * np.exp(levels) ** 0.88
    coefficients = modelfit.fit_trend(levels, values, logarithmic=True)
    assert coefficients[1] == pytest.approx(0.88, rel=1e-6)
    assert modelfit.evaluate_trend(coefficients, math.log(4.0), True) == pytest.approx(2.74e-9 * 4 ** 0.88, rel=1e-6)
    with pytest.raises(FitError, match="misses"):
        modelfit.fit_trend(np.log([1.0, 2.0, 8.5, 18.0]), [1e-9, 3e-9, 1e-9, 5e-9], logarithmic=True)


# card

def position(amps, unit=0.2377e-9):
    units = amps / unit
    return modelfit.Position(
        amps=amps, diode_volts=0.3 + 0.045 * math.log(units), gm=2.74e-9 * units ** 0.88, pole=720 * units ** 0.85, pole_ratio=2.5,
        vl=0.36 * units ** 0.1, h2p=-0.18, h4p=0.9, h2n=0.18, h4n=-0.9, vos=1e-4, go=16e-12 * units ** 0.8,
        output_x=sweep(), output_current=16e-12 * units * sweep() + modelfit.output_knees(sweep(), 2e-12 * units, 0.04, 1e-12 * units, 0.05),
        comp1=0.0, comp2=-0.05, co=0.1e-12, cinp=2.4e-12, cinp1=-0.27, cinp2=0.1, cinn=2.4e-12, cinn1=-0.27, cinn2=0.1,
        ginp=1e-13, ginn=1e-13, white=1e-27 * units, flicker=1e-25 * units)


def module_parameters():
    text = VERILOG.read_text()
    names = set()
    for line in re.findall(r"parameter real ([^;]+);", text):
        names.update(part.split("=")[0].strip() for part in line.split(","))
    return names


def test_card_sets_every_model_parameter_and_no_other(tmp_path):
    unit = 0.2377e-9
    card = modelfit.fit_card([position(unit * k) for k in (18, 1, 8.5)], unit)
    assert set(card) == module_parameters()
    assert modelfit.card_value(card, "gm", 8.5 * unit) == pytest.approx(2.74e-9 * 8.5 ** 0.88, rel=1e-6)
    assert modelfit.card_value(card, "pole", unit) == pytest.approx(720, rel=1e-6)
    assert modelfit.card_value(card, "knee_hi", 8.5 * unit) == pytest.approx(2e-12 * 8.5, rel=0.02)

    # the card file instances the model in an ota subcircuit
    text = modelfit.write_card(card, tmp_path / "card.sp").read_text()
    assert ".model ota_fit lpf_ota" in text
    assert "n1 vdd vss inp inn out ib ota_fit" in text
    assert f"+ gm_1={card['gm_1']!r}" in text


def test_card_needs_two_positions():
    with pytest.raises(FitError):
        modelfit.fit_card([position(0.2377e-9)], 0.2377e-9)


# card over the bias of every band

BAND_UNITS = (0.352, 0.99, 2.97, 4.6, 6.42, 8.52, 17.9, 20.8, 23.7)


def test_card_fits_an_input_over_the_positions_it_loads():
    unit = 0.2377e-9
    positions = [position(unit * k) for k in BAND_UNITS]
    loads = [0, 1, 3]
    for index, item in enumerate(positions):
        item.ginp = 50e-12 * BAND_UNITS[index] if index in loads else 5e-9 * (index % 2)
    card = modelfit.fit_card(positions, unit, {"inp": loads})
    for index in loads:
        assert modelfit.card_value(card, "ginp", positions[index].amps) == pytest.approx(positions[index].ginp, rel=1e-6)

    # over every position the stray values do not fit
    with pytest.raises(FitError, match="ginp"):
        modelfit.fit_card(positions, unit)
    with pytest.raises(FitError):
        modelfit.fit_card(positions, unit, {"inp": []})
    with pytest.raises(FitError):
        modelfit.fit_card(positions, unit, {"inn": [0, 9]})


def band_positions(unit=0.2377e-9):
    """Positions over the bias of every band, their compliance and offset growing as the bias does."""
    positions = [position(unit * k) for k in BAND_UNITS]
    for item, units in zip(positions, BAND_UNITS):
        item.comp1, item.comp2 = -0.0037 * units, -0.015 * units
        item.vos = -1.5e-3 / units
    return positions


def test_card_follows_a_compliance_and_offset_that_grow_with_the_bias():
    unit = 0.2377e-9
    positions = band_positions(unit)
    card = modelfit.fit_card(positions, unit)
    for item in positions:
        assert np.max(np.abs(modelfit.compliance_error(item, [modelfit.card_value(card, name, item.amps) for name in ("comp1", "comp2")]))) < 0.01
        assert modelfit.card_value(card, "gm", item.amps) == pytest.approx(item.gm, rel=1e-6)

    # alone, the compliance trend misses its largest value by more than 5 %
    with pytest.raises(FitError):
        modelfit.fit_trend(np.log(BAND_UNITS), [item.comp2 for item in positions], logarithmic=False)


def test_card_refuses_a_doubled_compliance_in_either_order():
    unit = 0.2377e-9
    for order in (1, -1):
        positions = band_positions(unit)[::order]
        top = max(positions, key=lambda item: item.amps)
        top.comp1, top.comp2 = 2 * top.comp1, 2 * top.comp2
        with pytest.raises(FitError, match="comp1, comp2"):
            modelfit.fit_card(positions, unit)


def test_lag_fit_takes_a_traded_pole_pair():
    unit = 0.2377e-9
    positions = band_positions(unit)

    # above 400 Hz a high-current position's poles trade off without moving its lag
    frequency = np.logspace(0, math.log10(400), 41)
    high = positions[-1]
    high.pole, high.pole_ratio = modelfit.fit_transfer(
        frequency, 1e-9 * modelfit.lag_response(frequency, high.pole, 2.5) * (1 + 1e-4 * frequency / 400), stop=400)[1:]
    card = modelfit.fit_card(positions, unit)
    for item in positions:
        values = [modelfit.card_value(card, name, item.amps) for name in ("pole", "pole_ratio")]
        assert np.max(np.abs(modelfit.lag_error(item, values))) < 0.005


def test_lag_fit_refuses_half_a_pole_in_either_order():
    unit = 0.2377e-9
    for index in (0, -1):
        positions = band_positions(unit)
        positions[index].pole *= 0.5
        with pytest.raises(FitError, match="pole, pole_ratio"):
            modelfit.fit_card(positions, unit)


def test_lag_error_spans_a_position_s_own_transfer():
    item = position(0.2377e-9 * 0.352)
    item.transfer_stop = 2.0
    assert np.max(np.abs(modelfit.lag_error(item, [item.pole, 2.5 * item.pole_ratio]))) < 0.005
    item.transfer_stop = 400.0
    assert np.max(np.abs(modelfit.lag_error(item, [item.pole, 2.5 * item.pole_ratio]))) > 0.05
    assert np.max(np.abs(modelfit.lag_error(item, [item.pole, item.pole_ratio]))) == 0.0


def test_noise_fit_follows_the_density_where_flicker_is_small():
    unit = 0.2377e-9
    positions = band_positions(unit)

    # flicker with a corner far below the span scatters, and the density still holds
    for item, units in zip(positions, BAND_UNITS):
        item.flicker = 5e-29 * units ** 1.5
    low = positions[0]
    low.flicker *= 3.0
    low.noise_stop = 250.0 * BAND_UNITS[0]
    card = modelfit.fit_card(positions, unit)
    values = [modelfit.card_value(card, name, low.amps) for name in ("white", "flicker")]
    assert np.max(np.abs(np.expm1(modelfit.noise_error(low, values)))) < modelfit.NOISE_TOLERANCE

    # twice the white noise at one position is far outside it
    positions[4].white *= 4.0
    with pytest.raises(FitError, match="white, flicker"):
        modelfit.fit_card(positions, unit)
