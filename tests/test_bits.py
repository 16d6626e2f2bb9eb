"""Bits against the second integrator"""

import numpy as np
import pytest

from coblin import bits


def test_agreeing_bits_count_no_error():
    integrator = np.array([0.2, -0.1, 0.05, -0.3])
    assert bits.bit_errors([1, 0, 1, 0], integrator) == 0


def test_each_wrong_bit_counts_once():
    integrator = np.array([0.2, -0.1, 0.05, -0.3, 0.15])
    assert bits.bit_errors([0, 0, 1, 1, 0], integrator) == 3


def test_swapped_sign_flags_every_clock():
    integrator = np.linspace(-0.3, 0.3, 40)
    integrator = integrator[np.abs(integrator) > 0.02]
    agreeing = (integrator > 0).astype(float)
    assert bits.bit_errors(agreeing, integrator) == 0
    assert bits.bit_errors(1 - agreeing, integrator) == integrator.size


def test_plus_minus_one_bits():
    assert bits.bit_errors([1, -1, -1], np.array([0.1, -0.1, 0.1])) == 1


def test_offset_band_is_not_an_error():
    # wrong by less than the offset in both directions, then by more
    integrator = np.array([0.009, -0.009, 0.011, -0.011])
    assert bits.bit_errors([0, 1, 0, 1], integrator) == 2
    assert bits.bit_errors([0, 1, 0, 1], integrator, offset=0.005) == 4
    assert bits.bit_errors([0, 1, 0, 1], integrator, offset=0.02) == 0


def test_offset_is_the_comparator_three_sigma():
    # 2.2 mV um over 4u/0.2u for each device, sqrt(2) for the pair, three sigma
    pair_sigma = np.sqrt(2) * 2.2e-3 / np.sqrt(4 * 0.2)
    assert bits.COMPARATOR_OFFSET_V == pytest.approx(3 * pair_sigma, rel=0.1)


def test_decision_is_the_last_strobe_before_the_read():
    strobes = np.array([1.0, 2.0, 3.0, 4.0])
    assert list(bits.decision_times(strobes, [1.5, 3.5, 4.2])) == [1.0, 3.0, 4.0]
    assert list(bits.decision_times(strobes, [2.0])) == [2.0]


def test_read_before_any_strobe_fails():
    with pytest.raises(ValueError, match="before the first comparator strobe"):
        bits.decision_times([1.0, 2.0], [0.5, 1.5])


def test_no_strobe_fails():
    with pytest.raises(ValueError, match="no edges"):
        bits.decision_times([], [0.5])


@pytest.mark.parametrize("bad_bits, integrator, message", [
    ([], [], "no bits"),
    ([1, 0], [0.1], "2 bits against 1"),
    ([1, 2], [0.1, 0.1], "other than"),
    ([1, np.nan], [0.1, 0.1], "NaN"),
    ([1, 0], [0.1, np.inf], "NaN"),
])
def test_garbled_input_fails(bad_bits, integrator, message):
    with pytest.raises(ValueError, match=message):
        bits.bit_errors(bad_bits, np.array(integrator, dtype=float))


def test_negative_offset_fails():
    with pytest.raises(ValueError, match="offset"):
        bits.bit_errors([1], np.array([0.1]), offset=-1e-3)
