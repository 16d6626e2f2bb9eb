"""Settling and headroom"""

import numpy as np
import pytest

from coblin import settle

TIMES = np.linspace(0, 20e-6, 2001)


def decay(start, tau, release=2e-6):
    after = np.clip(TIMES - release, 0, None)
    return 0.45 + (start - 0.45) * np.exp(-after / tau)


def test_settle_known_answer():
    # from 0.95 V a 1 us time constant enters 0.45 +- 0.05 V after ln(10) us
    time = settle.settle_time(TIMES, {"out": decay(0.95, 1e-6)}, {"out": (0.40, 0.50)}, release=2e-6)
    assert time == pytest.approx(np.log(10) * 1e-6, abs=2e-8)


def test_settle_takes_the_slowest_in_both_orders():
    fast, slow = decay(0.95, 1e-6), decay(0.95, 2e-6)
    windows = {"a": (0.40, 0.50), "b": (0.40, 0.50)}
    one = settle.settle_time(TIMES, {"a": fast, "b": slow}, windows, release=2e-6)
    two = settle.settle_time(TIMES, {"a": slow, "b": fast}, windows, release=2e-6)
    assert one == two == pytest.approx(2 * np.log(10) * 1e-6, abs=2e-8)


def test_settle_fails_when_never_settled():
    with pytest.raises(ValueError, match="still outside"):
        settle.settle_time(TIMES, {"out": np.full(TIMES.size, 1.0)}, {"out": (0.4, 0.5)}, release=2e-6)


def test_settle_refuses_garbled_input():
    values = decay(0.95, 1e-6)
    values[5] = np.nan
    with pytest.raises(ValueError, match="garbled"):
        settle.settle_time(TIMES, {"out": values}, {"out": (0.4, 0.5)}, release=2e-6)
    with pytest.raises(ValueError, match="outside the record"):
        settle.settle_time(TIMES, {"out": decay(0.95, 1e-6)}, {"out": (0.4, 0.5)}, release=30e-6)
    with pytest.raises(ValueError, match="no signal"):
        settle.settle_time(TIMES, {}, {}, release=2e-6)


def test_headroom_takes_the_worst_rail_in_both_orders():
    low = np.full(10, 0.20)
    high = np.full(10, 1.05)
    assert settle.headroom({"a": low, "b": high}, 1.2) == pytest.approx(0.15)
    assert settle.headroom({"a": high, "b": low}, 1.2) == pytest.approx(0.15)
    assert settle.headroom({"a": np.full(10, 0.1)}, 1.2) == pytest.approx(0.1)


def test_headroom_refuses_garbled_input():
    with pytest.raises(ValueError, match="empty or garbled"):
        settle.headroom({"a": np.array([])}, 1.2)
    with pytest.raises(ValueError, match="empty or garbled"):
        settle.headroom({"a": np.array([0.5, np.nan])}, 1.2)
