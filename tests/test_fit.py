"""Correlation fit"""

import numpy as np
import pytest

from coblin import fit

PERIOD = 1 / fit.CLOCK_HZ


def first_order_bits(amplitude, phase_deg, count=fit.WINDOW_CLOCKS, start=0.0):
    """Bitstream of a first-order delta-sigma loop fed by amplitude * sin(wt + phase) of full scale 1."""
    times = start + PERIOD * np.arange(count)
    signal = amplitude * np.sin(2 * np.pi * fit.CARRIER_HZ * times + np.radians(phase_deg))
    state, bits = 0.0, []
    for value in signal:
        bit = 1.0 if state >= 0 else -1.0
        bits.append(bit)
        state += value - bit
    return times, np.array(bits), signal


def test_sine_fit_known_answer():
    times = PERIOD * np.arange(fit.WINDOW_CLOCKS)
    values = 0.3 * np.sin(2 * np.pi * fit.CARRIER_HZ * times + np.radians(40)) + 0.05
    amplitude, phase, offset = fit.sine_fit(values, times)
    assert amplitude == pytest.approx(0.3, rel=1e-9)
    assert phase == pytest.approx(40, abs=1e-6)
    assert offset == pytest.approx(0.05, abs=1e-9)


def test_correlation_known_bitstream():
    times, bits, signal = first_order_bits(0.4, 0.0)
    port = 2e-3 * signal / 0.4
    figures = fit.correlation((bits + 1) / 2, port, times, nominal_gain=100.0)
    assert figures["bs_amp"] == pytest.approx(0.4, abs=0.02)
    assert abs(figures["amp_err_db"]) < 0.5
    assert abs(figures["phase_err_deg"]) < 3


def test_correlation_catches_a_factor_of_two():
    times, bits, signal = first_order_bits(0.4, 0.0)
    port = 2e-3 * signal / 0.4
    figures = fit.correlation(bits, port, times, nominal_gain=200.0)
    assert figures["amp_err_db"] == pytest.approx(-6.0, abs=0.5)


def test_correlation_catches_a_swapped_sign():
    times, bits, signal = first_order_bits(0.4, 0.0)
    port = 2e-3 * signal / 0.4
    figures = fit.correlation(-bits, port, times, nominal_gain=100.0)
    assert abs(figures["phase_err_deg"]) > 170


def test_correlation_measures_a_lag():
    times, bits, _ = first_order_bits(0.4, -10.0)
    port = 2e-3 * np.sin(2 * np.pi * fit.CARRIER_HZ * times)
    figures = fit.correlation(bits, port, times, nominal_gain=100.0)
    assert figures["phase_err_deg"] == pytest.approx(-10, abs=2)


@pytest.mark.parametrize("count", [532, 534, 0])
def test_correlation_refuses_a_wrong_window(count):
    times, bits, signal = first_order_bits(0.4, 0.0, count=max(count, 1))
    times, bits, signal = times[:count], bits[:count], signal[:count]
    with pytest.raises(ValueError, match="533"):
        fit.correlation(bits, signal, times, nominal_gain=100.0)


def test_correlation_refuses_nan():
    times, bits, signal = first_order_bits(0.4, 0.0)
    signal = signal.copy()
    signal[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        fit.correlation(bits, signal, times, nominal_gain=100.0)


def test_bits_refuse_other_values():
    with pytest.raises(ValueError, match="values other than"):
        fit.bits_to_signs([0, 1, 0.5])


def test_rising_zero_crossing_ignores_falling_ones():
    times = np.linspace(0, 1e-4, 20001)
    values = np.sin(2 * np.pi * fit.CARRIER_HZ * times + np.pi)
    crossing = fit.rising_zero_crossing(times, values, after=1e-6)
    assert crossing == pytest.approx(0.5 / fit.CARRIER_HZ, abs=1e-8)


def test_rising_zero_crossing_missing():
    times = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError, match="no rising zero crossing"):
        fit.rising_zero_crossing(times, np.ones_like(times))


def test_clock_window_needs_enough_clocks():
    edges = PERIOD * np.arange(600)
    assert fit.clock_window(edges, 10 * PERIOD).size == fit.WINDOW_CLOCKS
    with pytest.raises(ValueError, match="needs 533"):
        fit.clock_window(edges, 100 * PERIOD)
