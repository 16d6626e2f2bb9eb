"""Behavioural model"""

import dataclasses
import math

import numpy as np
import pytest

from coblin import fit, model

# plausible tt figures, typed from the README's sign-off run of commit b4b0d93 and the capacitors of the cells
FIGURES = {
    "temp_c": 27.0, "vdd_v": 1.2, "ref_v": 0.5, "unit_cap_f": 0.21e-12, "unit_sigma": 0.001,
    "cf40_f": 0.4032e-12, "cf20_f": 4.032e-12, "sum_cap_f": 6e-12, "lna_a0_db": 91.0,
    "lna_gain40_db": 39.96, "lna_gain20_db": 19.97, "lna_bw_hz": 1.257e6, "lna_hp_hz": 6e3,
    "lna_noise_v": 14.4e-9, "cs1_f": 0.5e-12, "ch1_f": 2.0e-12, "cs2_f": 0.24e-12, "cdac2_f": 0.12e-12,
    "ch2_f": 0.8e-12, "int1_a0_db": 53.0, "int2_a0_db": 53.0, "int1_tau_s": 4e-9, "int2_tau_s": 4e-9,
    "comp_offset_v": 3e-3,
}
PARAMS = model.Parameters.from_figures(FIGURES)
CLOCKS = 2 ** 16


def tone(level, clocks=CLOCKS):
    signal_bin = model.tone_bin(clocks)
    return signal_bin, level * PARAMS.ref_v * np.sin(2 * np.pi * signal_bin * np.arange(clocks) / clocks)


def controller_at(code, rules=model.Rules()):
    """Controller in automatic mode at a code, loaded through the override in reset."""
    controller = model.Controller(rules, att=code, override=True)
    assert controller.applied == code
    return controller


def feed(controller, bits):
    """Clock bits in automatic mode; returns the code after each clock."""
    return [controller.clock(bit) for bit in bits]


# Parameters

def test_parameters_take_every_name():
    assert PARAMS.cs1_f == 0.5e-12
    assert set(PARAMS.as_dict()) == set(FIGURES)


@pytest.mark.parametrize("name", ["cs1_f", "lna_hp_hz", "comp_offset_v"])
def test_missing_parameter_is_named(name):
    figures = dict(FIGURES)
    del figures[name]
    with pytest.raises(ValueError, match=f"{name} missing"):
        model.Parameters.from_figures(figures)


@pytest.mark.parametrize("value", ["abc", None, float("nan"), float("inf"), True])
def test_garbled_parameter_is_named(value):
    figures = dict(FIGURES, int2_tau_s=value)
    with pytest.raises(ValueError, match="int2_tau_s"):
        model.Parameters.from_figures(figures)


def test_parameter_in_the_wrong_unit_is_named():
    figures = dict(FIGURES, ch1_f=2.0)
    with pytest.raises(ValueError, match="ch1_f = 2 lies outside"):
        model.Parameters.from_figures(figures)


def test_unknown_parameter_is_named():
    with pytest.raises(ValueError, match="unknown model parameter lna_gain_db"):
        model.Parameters.from_figures(dict(FIGURES, lna_gain_db=40.0))


def test_range_feedback_must_exceed_the_40db_feedback():
    with pytest.raises(ValueError, match="cf20_f"):
        model.Parameters.from_figures(dict(FIGURES, cf20_f=0.3e-12))


# Attenuator

def test_unit_counts_and_lines():
    assert [model.unit_count(code) for code in range(9)] == [192, 136, 96, 68, 48, 34, 24, 17, 12]
    assert model.thermometer(0) == (True,) * 8
    assert model.thermometer(8) == (False,) * 8
    assert model.thermometer(1) == (True,) * 7 + (False,)
    assert model.thermometer(7) == (True,) + (False,) * 7


def test_attenuator_without_mismatch_gives_the_count_ratios():
    exact = dataclasses.replace(PARAMS, unit_sigma=0.0)
    attenuator = model.Attenuator(exact, np.random.default_rng(5))
    for code in range(9):
        assert attenuator.capacitance(code) / attenuator.capacitance(0) == pytest.approx(
            model.unit_count(code) / 192, rel=1e-12)


def test_mismatch_moves_the_ratio_by_the_expected_order():
    sigma = 0.01
    rough = dataclasses.replace(PARAMS, unit_sigma=sigma)
    rng = np.random.default_rng(7)
    errors = []
    for _ in range(400):
        attenuator = model.Attenuator(rough, rng)
        errors.append(attenuator.capacitance(8) / attenuator.capacitance(0) / (12 / 192) - 1)

    # 12 units against 192, both sides averaged
    expected = sigma * math.sqrt((1 / 12 - 1 / 192) / 2)
    assert np.std(errors) == pytest.approx(expected, rel=0.2)


# LNA

def amplifier(params=PARAMS, gain_high=True):
    exact = dataclasses.replace(params, unit_sigma=0.0)
    return model.Amplifier(exact, model.Attenuator(exact, np.random.default_rng(1)), gain_high)


def test_lna_gain_with_finite_loop_gain():
    lna = amplifier()
    beta = PARAMS.cf40_f / (PARAMS.cf40_f + 192 * PARAMS.unit_cap_f + PARAMS.sum_cap_f
                            + PARAMS.cf20_f - PARAMS.cf40_f)
    a0 = 10 ** (PARAMS.lna_a0_db / 20)
    assert lna.gain[0] == pytest.approx(192 * PARAMS.unit_cap_f / PARAMS.cf40_f / (1 + 1 / (a0 * beta)), rel=1e-9)
    assert lna.gain[8] / lna.gain[0] == pytest.approx(12 / 192, rel=5e-3)


def test_high_pass_corner_scales_with_feedback_capacitance():
    assert amplifier(gain_high=True).hp_hz == pytest.approx(6e3)
    assert amplifier(gain_high=False).hp_hz == pytest.approx(600.0)


def test_closed_loop_pole_lags_by_its_phase():
    params = dataclasses.replace(PARAMS, lna_hp_hz=1e-3, lna_bw_hz=1e6)
    lna = amplifier(params)
    clocks = 4000
    times = np.arange(clocks) * model.PERIOD_S
    port = 1e-3 * np.sin(2 * np.pi * model.CARRIER_HZ * times)
    lna.release(0.0, 0)
    output = np.array([lna.step(value, 0) for value in port])
    later = slice(2000, None)
    amplitude, phase, _ = fit.sine_fit(output[later], times[later])
    _, port_phase, _ = fit.sine_fit(port[later], times[later])
    pole = 1e6
    assert phase - port_phase == pytest.approx(-math.degrees(math.atan(model.CARRIER_HZ / pole)), abs=0.05)
    assert amplitude == pytest.approx(1e-3 * lna.gain[0] / math.hypot(1, model.CARRIER_HZ / pole), rel=1e-3)


def test_code_change_leaves_the_charge_term():
    params = dataclasses.replace(PARAMS, lna_bw_hz=1e9, lna_hp_hz=100.0)
    amplitude = 1e-3
    change = 67
    times = np.arange(26000) * model.PERIOD_S
    port = amplitude * np.sin(2 * np.pi * model.CARRIER_HZ * times)
    stepped, steady = amplifier(params), amplifier(params)
    stepped.release(port[0], 0)
    steady.release(port[0], 0)
    with_change = np.array([stepped.step(value, 0 if index < change else 1) for index, value in enumerate(port)])
    without = np.array([steady.step(value, 0) for value in port])

    # against the same run at code 1, the output carries (G0 - G1) v(t0), which decays with the DC path
    ratio = stepped.gain[1] / stepped.gain[0]
    left = with_change - ratio * without
    decay = math.exp(-model.PERIOD_S * 2 * math.pi * stepped.hp_hz)
    assert port[change] == pytest.approx(amplitude, rel=1e-4)
    assert left[change + 5] == pytest.approx((stepped.gain[0] - stepped.gain[1]) * amplitude * decay ** 5, rel=0.02)
    assert left[change + 5] == pytest.approx((1 - ratio) * without[change] * decay ** 5, rel=0.005)
    later = change + int(round(1 / (2 * math.pi * stepped.hp_hz) / model.PERIOD_S))
    assert left[later] / left[change] == pytest.approx(math.exp(-1), rel=0.01)


# Modulator

def test_many_level_loop_gives_the_linear_in_band_noise():
    modulator = model.Modulator(PARAMS, impairments=False, thermal=False, levels=257)
    _, inputs = tone(0.5)
    output, _, _ = modulator.run(inputs)

    # the STF is exactly two clocks, so what is left is NTF times the quantiser's error
    error = output[2:] - inputs[:-2]
    linear = math.pi ** 4 / (5 * model.OSR ** 5) * modulator.step_v ** 2 / 12
    assert 10 * math.log10(model.inband_power(error) / linear) == pytest.approx(0.0, abs=1.0)


def test_one_bit_loop_delays_by_two_clocks():
    modulator = model.Modulator(PARAMS, impairments=False, thermal=False)
    signal_bin, inputs = tone(0.5)
    output, _, _ = modulator.run(inputs)
    turn = np.angle(np.fft.rfft(output)[signal_bin] / np.fft.rfft(inputs)[signal_bin])
    delay = -turn / (2 * np.pi * signal_bin / CLOCKS)
    assert delay == pytest.approx(2.0, abs=0.05)


@pytest.mark.parametrize("level", [0.3, -0.5])
def test_dc_input_gives_the_bit_density(level):
    modulator = model.Modulator(PARAMS, impairments=False, thermal=False)
    output, _, _ = modulator.run(np.full(2 ** 14, level * PARAMS.ref_v))
    density = float(np.mean(output > 0))
    assert density == pytest.approx((1 + level) / 2, abs=0.002)


def test_ktc_of_one_capacitor():
    assert model.ktc_variance(1e-12, 27.0) == pytest.approx(4.1441e-9, rel=1e-4)
    assert model.ktc_variance(0.5e-12, 70.0) == pytest.approx(9.4755e-9, rel=1e-4)


@pytest.mark.parametrize("temp_c", [-20.0, 70.0])
def test_ktc_sets_the_in_band_noise(temp_c):
    params = dataclasses.replace(PARAMS, temp_c=temp_c)
    modulator = model.Modulator(params, impairments=False, thermal=True, levels=2 ** 16 + 1)
    output, _, _ = modulator.run(np.zeros(4 * CLOCKS), np.random.default_rng(3))

    # both phases and both sides of the first sampling capacitor, white over the Nyquist band
    expected = 4 * model.ktc_variance(params.cs1_f, temp_c) / model.OSR
    assert 10 * math.log10(model.inband_power(output) / expected) == pytest.approx(0.0, abs=0.5)


def test_sndr_of_a_tone_in_white_noise():
    rng = np.random.default_rng(11)
    signal_bin, inputs = tone(0.5)
    sigma = 1e-3
    bins = model.band_bins(CLOCKS) - 3 + 1 - 7
    expected = 10 * math.log10((0.5 * PARAMS.ref_v) ** 2 * CLOCKS / (4 * bins * sigma ** 2))
    measured = model.sndr_db(inputs + sigma * rng.standard_normal(CLOCKS), signal_bin)
    assert measured == pytest.approx(expected, abs=0.3)


def test_tone_outside_the_band_fails():
    with pytest.raises(ValueError, match="outside the band"):
        model.sndr_db(np.zeros(CLOCKS), 1000)


def test_tone_bin_is_odd_and_near_the_carrier():
    signal_bin = model.tone_bin(CLOCKS)
    assert signal_bin % 2 == 1
    assert abs(signal_bin * model.CLOCK_HZ / CLOCKS - model.CARRIER_HZ) < model.CLOCK_HZ / CLOCKS


def test_longest_run():
    assert model.longest_run([0, 0, 1, 1, 1, 0]) == 3
    assert model.longest_run([1, 0, 0, 0, 0]) == 4
    assert model.longest_run([]) == 0


def test_worst_picks_the_largest_magnitude_in_both_orders():
    assert model.worst([0.1, -0.3, 0.2]) == -0.3
    assert model.worst([0.2, -0.3, 0.1][::-1]) == -0.3
    assert model.worst([-0.1, 0.4]) == 0.4
    assert model.worst([0.4, -0.1]) == 0.4
    with pytest.raises(ValueError):
        model.worst([])


def test_headroom_from_the_nearer_rail():
    assert model.headroom(0.4, 1.2) == pytest.approx(0.25)
    assert model.headroom(0.4, 0.8) == pytest.approx(0.15)


# Controller

def test_sixteen_equal_bits_ask_one_step_up():
    controller = controller_at(4)
    feed(controller, [1, 0] * 4 + [1] * 15)
    assert controller.auto_code == 4
    feed(controller, [1])
    assert controller.auto_code == 5
    assert controller.ovld


def test_fifteen_equal_bits_ask_nothing():
    controller = controller_at(4)
    feed(controller, ([0, 1] + [1] * 14 + [0] * 15 + [1]) * 4)
    assert controller.auto_code == 4
    assert not controller.ovld


def test_change_waits_the_time_out_without_a_crossing():
    controller = controller_at(4)
    codes = feed(controller, [1] * 16 + [1] * 139)
    assert codes[-1] == 4
    assert feed(controller, [1]) == [5]


def test_change_applies_at_a_crossing():
    controller = controller_at(4)
    feed(controller, [1] * 16)
    codes = feed(controller, [0] * 20)
    first = codes.index(5)

    # the previous 16 bits fall to 6 ones after 10 zeros
    assert first == 10


def crossings(pattern):
    controller = controller_at(4)
    feed(controller, [1] * 16)
    found = 0
    for bit in pattern * 10:
        controller.clock(bit)
        found += controller.crossing
    return found


def test_hysteresis_ignores_sums_of_7_to_9():
    assert crossings([1] * 9 + [0] * 9) == 0


def test_detector_sees_sums_that_pass_the_thresholds():
    assert crossings([1] * 12 + [0] * 12) == 19


@pytest.mark.parametrize("pause", range(16))
def test_overload_in_integrator_reset_does_not_step_again(pause):
    controller = controller_at(4)
    bits = [1] * 16 + [1] * pause + [0] + [1] * 300
    resets, requested = [], []
    for bit in bits:
        controller.clock(bit)
        resets.append(controller.int_rst)
        requested.append(controller.auto_code)
        if controller.applied == 5 and not controller.int_rst and resets[-2]:
            break
    assert controller.applied == 5
    assert max(requested) == 5

    # after the reset the run starts from nothing: 15 more ones ask nothing, the 16th asks
    feed(controller, [1] * 15)
    assert controller.auto_code == 5
    feed(controller, [1])
    assert controller.auto_code == 6


def test_step_up_resets_the_integrators_for_two_clocks():
    controller = controller_at(4)
    resets = []
    for bit in [1] * 16 + [0] * 14:
        controller.clock(bit)
        resets.append(controller.int_rst)
    first = resets.index(True)
    assert resets[first:first + 3] == [True, True, False]


def test_step_down_after_the_quiet_count():
    rules = model.Rules(quiet_clocks=64)
    controller = model.Controller(rules, att=3, override=True)
    controller.ovld = True
    feed(controller, [1, 0] * 31 + [1])
    assert controller.auto_code == 3
    feed(controller, [0])
    assert controller.auto_code == 2
    assert not controller.ovld


def test_reset_starts_at_code_8():
    assert model.Controller().applied == 8
    assert model.Controller(att=2, override=False).applied == 8


@pytest.mark.parametrize("att", range(9, 16))
def test_override_codes_above_8_read_as_8(att):
    assert model.Controller(att=att, override=True).applied == 8
    controller = model.Controller(att=2, override=True)
    for _ in range(200):
        controller.clock(1, att=att, override=True)
    assert controller.applied == 8


def test_att_needs_two_equal_samples():
    controller = model.Controller(att=7, override=True)
    controller.clock(1, att=0, override=True)
    controller.clock(1, att=8, override=True)
    for _ in range(200):
        controller.clock(1, att=8, override=True)
        assert controller.applied in (7, 8)
    assert controller.applied == 8


# Front end

def test_simulate_returns_every_record_per_clock():
    clocks = 600
    record = model.simulate(PARAMS, np.full(clocks, 2e-3), att=0, override=True, rng=np.random.default_rng(2))
    for name in ("times", "port", "lna", "bits", "code", "ovld", "int_rst", "int1", "int2", "crossing"):
        assert record[name].shape == (clocks,)
    assert record["t"].shape == (clocks, 8)
    assert np.all(record["code"] == 0)
    assert np.all(record["t"])


def test_overload_raises_the_code_without_a_ratchet():
    clocks = 3000
    amplitude = np.full(clocks, 2.0 * PARAMS.ref_v / 100)
    record = model.simulate(PARAMS, amplitude, att=0, override=np.arange(clocks) < 1,
                            rng=np.random.default_rng(2))
    assert record["code"][0] == 0
    assert record["code"][-1] == model.expected_code(PARAMS, amplitude[0], True, 0.8)
    assert record["ovld"][-1]


def test_mean_correlation_at_2mv_meets_the_budget():
    figures = model.mean_correlation(PARAMS, 2e-3, records=16, seed=4)
    assert abs(figures["amp_err_db"]) < 0.3
    assert abs(figures["phase_err_deg"]) < 5
    assert figures["nominal_amp"] == pytest.approx(0.4)


def test_bitstream_lags_the_port_by_two_and_a_half_clocks():
    params = dataclasses.replace(PARAMS, lna_hp_hz=1e-3, lna_bw_hz=1e9, lna_noise_v=0.0)
    figures = model.mean_correlation(params, 2e-3, records=16, seed=4)
    assert figures["phase_err_deg"] == pytest.approx(-2.5 * 360 * model.CARRIER_HZ / model.CLOCK_HZ, abs=0.2)


def test_ranges_share_the_nominal_level():
    high = model.mean_correlation(PARAMS, 2e-3, records=4, seed=4)
    low = model.mean_correlation(PARAMS, 20e-3, gain_high=False, records=4, seed=4)
    assert low["nominal_amp"] == pytest.approx(high["nominal_amp"])
    assert low["amp_err_db"] == pytest.approx(high["amp_err_db"], abs=0.2)


def test_crossing_lag_of_a_synthetic_record():
    clocks = 1000
    port = np.sin(2 * np.pi * np.arange(clocks) / 200.0 + 0.01)
    crossing = np.zeros(clocks, dtype=bool)
    crossing[[105, 205, 305]] = True
    assert model.crossing_lag({"port": port, "crossing": crossing}) == pytest.approx(6.0)


def test_step_recovery_known_answer():
    lag = 10.0
    step = model.step_recovery(PARAMS, True, 0.8, lag, threshold_fs=0.01)
    ratio = 136 / 192
    angle = 2 * math.pi * model.CARRIER_HZ * lag * model.PERIOD_S
    assert step["dc_v"] == pytest.approx(0.8 * 0.5 * math.sin(angle) * (1 - ratio), rel=5e-3)
    tau = 1 / (2 * math.pi * 6e3)
    assert step["recovery_s"] == pytest.approx(tau * math.log(step["dc_v"] / 5e-3), rel=1e-6)


def test_expected_code():
    assert model.expected_code(PARAMS, 2e-3, True, 0.8) == 0
    assert model.expected_code(PARAMS, 10e-3, True, 0.8) == 3
    assert model.expected_code(PARAMS, 10e-3, False, 0.8) == 0
