"""Phase margin from a loop-gain sweep."""

import numpy as np


def phase_margin(frequency, loop_gain):
    """Worst phase margin in degrees over every downward unity crossing of |T|.

    loop_gain is the complex return ratio, positive real at low frequency for a negative-feedback
    loop. A loop whose gain never exceeds unity has no crossing and gives 180 degrees. A lagging
    crossing gives 180 degrees plus its phase, and a leading one its distance from the nearest
    odd multiple of 180 degrees.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 2 or frequency.size != loop_gain.size:
        raise ValueError("need matching frequency and loop-gain records of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop_gain))):
        raise ValueError("NaN or infinite value in the loop gain")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise")

    # check the feedback sign at the lowest frequency
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    magnitude = np.abs(loop_gain)
    if magnitude[0] > 1 and abs(phase[0]) > 90:
        raise ValueError(f"loop gain starts at {phase[0]:.0f} deg: positive feedback or a swapped sign")
    phase -= 360.0 * np.round(phase[0] / 360.0)

    # interpolate the phase at each downward crossing in log frequency
    margins = []
    for index in np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]:
        low, high = np.log10(magnitude[index]), np.log10(magnitude[index + 1])
        share = low / (low - high)
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        if crossing_phase > 0:
            # A loop that leads at its crossing is as near the critical point as its angle
            # from the nearest odd multiple of 180 degrees.
            wrapped = (crossing_phase + 180.0) % 360.0 - 180.0
            margins.append(180.0 - abs(wrapped))
        else:
            margins.append(180.0 + crossing_phase)
    if magnitude[-1] >= 1:
        raise ValueError("loop gain is still above unity at the highest frequency")
    return min(margins) if margins else 180.0


def unity_frequency(frequency, loop_gain):
    """Frequency of the last downward unity crossing of |T| (log interpolation)."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(loop_gain, dtype=complex))
    crossings = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if crossings.size == 0:
        raise ValueError("loop gain never crosses unity")
    index = crossings[-1]
    low, high = np.log10(magnitude[index]), np.log10(magnitude[index + 1])
    share = low / (low - high)
    span = np.log10(frequency[index + 1]) - np.log10(frequency[index])
    return float(10 ** (np.log10(frequency[index]) + share * span))
