"""Settling time and headroom of transient records."""

import numpy as np


def settle_time(times, signals, windows, release):
    """Time from `release` until every signal stays inside its (low, high) window to the end.

    signals and windows are dicts keyed by the same names. Raises if a signal is outside its window
    at the last sample, because then it has not settled within the record.
    """
    times = np.asarray(times, dtype=float)
    if set(signals) != set(windows):
        raise ValueError("signals and windows must name the same nodes")
    if not signals:
        raise ValueError("no signal to judge")
    if times.size < 2 or not np.all(np.isfinite(times)):
        raise ValueError("time record is empty or garbled")
    if not times[0] <= release < times[-1]:
        raise ValueError(f"release at {release:g} s lies outside the record")

    last_outside = release
    for name, values in signals.items():
        values = np.asarray(values, dtype=float)
        if values.size != times.size or not np.all(np.isfinite(values)):
            raise ValueError(f"{name}: record is garbled or of the wrong length")
        low, high = windows[name]
        outside = np.nonzero(((values < low) | (values > high)) & (times >= release))[0]
        if outside.size == 0:
            continue
        if outside[-1] == times.size - 1:
            raise ValueError(f"{name} is still outside {low:g}..{high:g} V at the end of the record")
        last_outside = max(last_outside, times[outside[-1] + 1])
    return float(last_outside - release)


def headroom(signals, supply, start=0):
    """Least distance of any of the signals from either rail (0 and supply), from sample `start` on."""
    if not signals:
        raise ValueError("no signal to judge")
    if not supply > 0:
        raise ValueError("supply must be positive")
    least = np.inf
    for name, values in signals.items():
        values = np.asarray(values, dtype=float)[start:]
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise ValueError(f"{name}: record is empty or garbled")
        least = min(least, float(np.min(values)), float(supply - np.max(values)))
    return least
