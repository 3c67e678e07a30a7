# Error budget arithmetic

import math

import numpy as np
import pytest

from analysis import budget


CHOSEN = budget.PLACEMENTS[budget.CHOSEN]
BUILT = budget.PLACEMENTS[budget.BUILT]
BARE = budget.Placement(CHOSEN.units, CHOSEN.damping_node, well_capacitance=0.0, gate_capacitance=0.0)


def test_chosen_placement_is_butterworth_at_100_hz():
    print("checking Q and the -3 dB point of the chosen units on bare capacitors")
    assert BARE.quality() == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert budget.f3db(BARE) == pytest.approx(100.0, rel=0.005)


def test_well_capacitance_on_v1_raises_q():
    print("checking that the two wells on V1 raise Q and more G4 units lower it")
    assert CHOSEN.quality() > BARE.quality()
    more = budget.PLACEMENTS["18:18:1:8.5, damping on V1"]
    assert more.quality() == pytest.approx(CHOSEN.quality() * 6 / 8.5, rel=1e-9)


def test_lag_of_g3_raises_q():
    print("checking that a late G3 raises Q, and more for a later one")
    bare = budget.loop_q(CHOSEN)[0]
    late = budget.loop_q(CHOSEN, 10.0)[0]
    later = budget.loop_q(CHOSEN, 20.0)[0]
    assert bare == pytest.approx(CHOSEN.quality(), rel=0.01)
    assert bare < late < later
    assert later / bare > 1.25


def test_lag_scales_with_units():
    print("checking that the lag falls as an OTA's units rise")
    frequency = np.array([100.0])
    s = 2j * math.pi * frequency
    gms = BUILT.lagged(s, [1.0, 1.0, 1.0, 1.0], 18.0)
    assert np.degrees(-np.angle(gms[2]))[0] == pytest.approx(18.0, rel=1e-6)
    assert np.degrees(-np.angle(gms[0]))[0] == pytest.approx(np.degrees(np.arctan(np.tan(np.radians(18)) / 18)), rel=1e-6)


def test_built_q_near_butterworth():
    print("checking the budget's Q of the built units at every corner")
    for corner, quality in budget.q_spread(BUILT).items():
        assert 0.62 < quality < 0.8, corner


def test_unit_gm_matches_hand_value():
    print("checking the unit transconductance against a hand calculation")
    c1, c2 = CHOSEN.node_capacitances()
    expected = 2 * math.pi * 100 * math.sqrt(c1 * c2 / 18)
    assert CHOSEN.unit_gm() == pytest.approx(expected, rel=1e-9)
    assert 1.5e-9 < CHOSEN.unit_gm() < 2.0e-9


def test_dc_gain_is_unity():
    print("checking the passband gain at 0.01 Hz")
    assert abs(CHOSEN.response([0.01])[0]) == pytest.approx(1.0, rel=1e-4)


def test_damping_on_v1_lowers_input_noise():
    print("comparing the plan's placement with damping on V1")
    plan, _ = budget.noise(budget.PLACEMENTS["1:1:2:2, damping on V2"], 0.35)
    moved, _ = budget.noise(budget.PLACEMENTS["8:8:1:4, damping on V1"], 0.35)
    assert moved < 0.6 * plan


def test_noise_scales_with_square_root_of_linear_range():
    print("checking that input noise follows sqrt(V_L) when white noise dominates")
    low, _ = budget.noise(CHOSEN, 0.2)
    high, _ = budget.noise(CHOSEN, 0.8)
    assert high / low == pytest.approx(2.0, rel=0.05)


def test_white_noise_integral_matches_hand_value():
    print("integrating a flat density against the closed form")
    frequency = np.logspace(math.log10(0.5), math.log10(250), 4000)
    assert np.trapezoid(np.full_like(frequency, 1e-12), frequency) == pytest.approx(1e-12 * 249.5, rel=1e-6)


def test_tanh_loop_third_harmonic_falls_with_square_of_range():
    print("checking that HD3 falls four times when V_L doubles")
    narrow = budget.loop_harmonics(CHOSEN, 0.4, celsius=27.0)[3]
    wide = budget.loop_harmonics(CHOSEN, 0.8, celsius=27.0)[3]
    assert narrow / wide == pytest.approx(4.0, rel=0.1)


def test_symmetric_otas_make_no_second_harmonic():
    print("checking that tanh OTAs alone give no HD2")
    harmonics = budget.loop_harmonics(CHOSEN, 0.35, single_ended_hd2=0.0)
    assert harmonics[2] < 0.01 * harmonics[3]


def test_common_mode_slope_sets_second_harmonic():
    print("checking that HD2 follows the single-ended slope, whatever its sign")
    small = budget.loop_harmonics(CHOSEN, 0.35, single_ended_hd2=0.1)[2]
    large = budget.loop_harmonics(CHOSEN, 0.35, single_ended_hd2=0.2)[2]
    negative = budget.loop_harmonics(CHOSEN, 0.35, single_ended_hd2=-0.2)[2]
    assert large / small == pytest.approx(2.0, rel=0.05)
    assert negative == pytest.approx(large, rel=0.05)


def test_cold_raises_distortion():
    print("checking that 0 C distorts more than 27 C")
    cold = budget.loop_harmonics(CHOSEN, 0.35, celsius=0.0)[3]
    room = budget.loop_harmonics(CHOSEN, 0.35, celsius=27.0)[3]
    assert cold / room == pytest.approx((300.15 / 273.15) ** 2, rel=0.05)


def test_orders_add_in_quadrature():
    print("checking that second-order shares add and orders add in quadrature")
    total, harmonics = budget.thd_budget(CHOSEN, 0.35, well_hd2=0.3, buffer_hd2=0.1, single_ended_hd2=0.0)
    assert harmonics[2] == pytest.approx(0.4, abs=0.01)
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for value in harmonics.values())))
    assert total < harmonics[2] + harmonics[3]


def test_thirty_sample_bound():
    print("checking the 95 % bound on a 30-sample sigma")
    assert budget.sigma_bound(6e-3) == pytest.approx(4.95e-3, abs=0.02e-3)


def test_output_offset_weights():
    print("checking the output offset weights of G1 to G4")
    placement = budget.Placement((8, 8, 1, 4), 1)
    assert budget.output_offset(placement, 1.0, 0.0) == pytest.approx(math.sqrt(2.5))
    plan = budget.Placement((1, 1, 2, 2), 2)
    assert budget.output_offset(plan, 1.0, 0.0) == pytest.approx(math.sqrt(2))


def test_pelgrom_halves_with_four_times_area():
    print("checking the area law of mismatch")
    assert budget.pelgrom("nfet_01v8", 400) == pytest.approx(budget.pelgrom("nfet_01v8", 100) / 2)


def test_cap_corners_move_f3db_inversely():
    print("checking that high MIM capacitance lowers the corner")
    nominal = budget.f3db(CHOSEN)
    high = budget.f3db(CHOSEN, scale_c=budget.MIM_HIGH)
    assert high < nominal
    assert nominal / high == pytest.approx(budget.MIM_HIGH, rel=0.03)


def synthetic_table(process_fs=0.9, warm=1.1):
    """f3db of a filter with known factors: 100 Hz at tt and 27 C."""
    process = {"tt": 1.0, "ss_cold": 1.0, "ff_hot": 1.0, "fs_cold": process_fs, "sf_hot": 1.05}
    return {corner: {celsius: 100.0 / budget.CORNER_CAPACITANCE[corner] * process[corner] * (warm if celsius == 70 else 1.0)
                     for celsius in (0, 27, 70)} for corner in process}


def test_f3db_factors_recover_a_known_split():
    print("checking the split of f3db into MIM, process and temperature")
    factors = budget.f3db_factors(synthetic_table())
    assert factors["fs_cold"]["mim"] == pytest.approx(1 / budget.MIM_HIGH)
    assert factors["fs_cold"]["process"] == pytest.approx(0.9)
    assert factors["sf_hot"]["process"] == pytest.approx(1.05)
    assert factors["tt"]["temperature"][70] == pytest.approx(1.1)
    assert factors["tt"]["temperature"][0] == pytest.approx(1.0)


def test_margins_pick_the_extremes_in_either_order():
    print("checking the lowest and highest f3db and their margins")
    table = {"tt": {0: 80.0, 27: 100.0, 70: 126.0}, "ff_hot": {0: 75.0, 27: 110.0, 70: 120.0}}
    (lowest, low_at), (highest, high_at), low_margin, high_margin = budget.f3db_margins(table)
    assert (lowest, low_at, highest, high_at) == (75.0, "ff_hot 0 C", 126.0, "tt 70 C")
    assert low_margin == pytest.approx(75 / 70 - 1)
    assert high_margin == pytest.approx(140 / 126 - 1)
    swapped = {"tt": {0: 75.0, 27: 100.0, 70: 120.0}, "ff_hot": {0: 80.0, 27: 110.0, 70: 126.0}}
    assert budget.f3db_margins(swapped)[0][1] == "tt 0 C"
    assert budget.f3db_margins(swapped)[1][1] == "ff_hot 70 C"


def test_sigma_allowed_is_the_tighter_margin_over_three():
    table = {"tt": {27: 77.0}, "ff_hot": {27: 140 / 1.05}}
    assert budget.sigma_allowed(table) == pytest.approx(math.log(1.05) / 3)
    assert budget.sigma_allowed({"tt": {27: 70.0}}) == pytest.approx(0.0, abs=1e-12)


def test_built_spread_leaves_room_for_its_mismatch():
    print("checking the measured spread against the mismatch budget")
    assert budget.F3DB_SIGMA <= budget.F3DB_SIGMA_CEILING
    assert budget.F3DB_SIGMA <= budget.sigma_allowed()


def test_factors_refuse_a_table_without_tt_or_a_corner():
    with pytest.raises(ValueError):
        budget.f3db_factors({"ss_cold": {27: 90.0}})
    with pytest.raises(ValueError):
        budget.f3db_factors({"tt": {27: 100.0}, "xx_cold": {27: 90.0}})
    with pytest.raises(ValueError):
        budget.f3db_margins({})


def test_power_under_limit():
    print("checking the power estimate")
    assert budget.power(BUILT, budget.LINEAR_RANGE) < 0.4e-6


def test_v1_gain_at_corner_is_g1_over_g4():
    print("checking the V1 swing at f0 against g1/g4")
    f0 = math.sqrt(BARE.gms()[1] * BARE.gms()[2]) / (2 * math.pi * budget.CAPACITOR)
    assert abs(budget.v1_gain(BARE, [f0])[0]) == pytest.approx(18 / 6, rel=1e-6)
    assert abs(budget.v1_gain(BARE, [0.01])[0]) < 1e-3


def test_v2_slew_halves_with_twice_the_range():
    print("checking the start-up slew time of V2")
    assert budget.v2_slew_ms(BUILT, 0.2) == pytest.approx(2 * budget.v2_slew_ms(BUILT, 0.4))
    assert budget.v2_slew_ms(BUILT, 0.35) > 5.0


def test_gm_window_keeps_every_corner_and_catches_twice_the_gm():
    print("checking the window of the one-unit Gm")
    low, high = budget.gm_window()
    for corner, gm in budget.GM_UNIT_NS.items():
        assert low < gm < high
    narrow = budget.gm_window(low_hz=85.0, high_hz=125.0)
    assert low < narrow[0] < narrow[1] < high
    assert 2 * min(budget.GM_UNIT_NS.values()) > high


def test_gm_window_known_answer():
    table = {corner: {budget.CORNER_TEMPERATURE[corner]: 100.0} for corner in budget.CORNER_TEMPERATURE}
    gm = {corner: 2.0 for corner in table}
    gm["sf_hot"] = 2.5
    # f3db per nS is 50 everywhere but sf_hot, where it is 40
    assert budget.gm_window(table, gm) == pytest.approx((70 / 40, 140 / 50))
    gm["sf_hot"] = 0.0
    with pytest.raises(ValueError):
        budget.gm_window(table, gm)


def test_row_window_is_centred_and_never_wider():
    low, high = budget.row_window((1.0, 4.0), width=2.0)
    assert math.sqrt(low * high) == pytest.approx(2.0)
    assert high / low == pytest.approx(2.0)
    assert budget.row_window((1.0, 1.5), width=2.0) == pytest.approx((1.0, 1.5))
    low, high = budget.row_window(budget.gm_window())
    assert high / low <= budget.GM_ROW_WIDTH + 1e-12
    with pytest.raises(ValueError):
        budget.row_window((2.0, 1.0))
