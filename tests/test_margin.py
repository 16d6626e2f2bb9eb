"""Phase margin"""

import numpy as np
import pytest

from coblin import margin

FREQUENCY = np.logspace(0, 9, 901)


def two_pole_loop(dc_gain, first_pole, second_pole):
    s = 1j * FREQUENCY
    return dc_gain / ((1 + s / first_pole) * (1 + s / second_pole))


def test_two_pole_known_answer():
    # unity crossing at the second pole gives a margin of 45 degrees
    loop = two_pole_loop(1e4, 1e2, 1e6)
    unity = margin.unity_frequency(FREQUENCY, loop)
    expected = 180 - np.degrees(np.arctan(unity / 1e2) + np.arctan(unity / 1e6))
    assert margin.phase_margin(FREQUENCY, loop) == pytest.approx(expected, abs=0.5)


def test_catches_a_factor_of_two_in_gain():
    low = margin.phase_margin(FREQUENCY, two_pole_loop(1e4, 1e2, 1e6))
    high = margin.phase_margin(FREQUENCY, two_pole_loop(2e4, 1e2, 1e6))
    assert high < low - 5


def test_refuses_a_swapped_sign():
    with pytest.raises(ValueError, match="swapped sign"):
        margin.phase_margin(FREQUENCY, -two_pole_loop(1e4, 1e2, 1e6))


def crossing_twice(first_phase, second_phase):
    """A loop whose gain falls through unity near 1 kHz and again near 1 MHz."""
    log_f = np.log10(FREQUENCY)
    magnitude = 10 ** np.interp(log_f, [0, 3, 4, 5, 6, 9], [1, 0, -0.3, 0.3, 0, -3])
    phase = np.interp(log_f, [0, 3, 4.5, 6, 9], [0, first_phase, -90, second_phase, -170])
    return magnitude * np.exp(1j * np.radians(phase))


def test_picks_the_worst_crossing_in_both_orders():
    assert margin.phase_margin(FREQUENCY, crossing_twice(-100, -150)) == pytest.approx(30, abs=1)
    assert margin.phase_margin(FREQUENCY, crossing_twice(-150, -100)) == pytest.approx(30, abs=1)


def test_no_crossing_gives_180():
    assert margin.phase_margin(FREQUENCY, 0.5 / (1 + 1j * FREQUENCY / 1e3)) == 180.0


def test_refuses_garbled_records():
    with pytest.raises(ValueError, match="NaN"):
        margin.phase_margin(FREQUENCY, np.full(FREQUENCY.size, np.nan, dtype=complex))
    with pytest.raises(ValueError, match="two points"):
        margin.phase_margin([], [])
    with pytest.raises(ValueError, match="still above unity"):
        margin.phase_margin(FREQUENCY, np.full(FREQUENCY.size, 10.0, dtype=complex))


def leading_loop(crossing_phase):
    """A loop whose phase rises from 0 to crossing_phase and crosses unity near 1 MHz."""
    log_f = np.log10(FREQUENCY)
    magnitude = 10 ** np.interp(log_f, [0, 6, 9], [3, 0, -3])
    phase = np.interp(log_f, [0, 6, 9], [0, crossing_phase, crossing_phase])
    return magnitude * np.exp(1j * np.radians(phase))


def test_leading_crossing_counts_its_distance_from_the_critical_point():
    assert margin.phase_margin(FREQUENCY, leading_loop(311)) == pytest.approx(131, abs=1)
    assert margin.phase_margin(FREQUENCY, leading_loop(131)) == pytest.approx(49, abs=1)
    assert margin.phase_margin(FREQUENCY, leading_loop(10)) == pytest.approx(170, abs=1)


def test_lagging_crossing_past_the_critical_point_stays_negative():
    assert margin.phase_margin(FREQUENCY, leading_loop(-220)) == pytest.approx(-40, abs=1)
