"""Correlation fit of the bitstream against the port voltage."""

import numpy as np

CLOCK_HZ = 16e6
CARRIER_HZ = 60e3
WINDOW_CLOCKS = 533
FULL_SCALE_V = 0.5


def sine_fit(samples, times, frequency=CARRIER_HZ):
    """Least-squares fit of a sin + b cos + c; returns (amplitude, phase in degrees, offset).

    The phase is that of a sine: x = amplitude * sin(2 pi f t + phase) + offset.
    """
    samples = np.asarray(samples, dtype=float)
    times = np.asarray(times, dtype=float)
    if samples.size == 0:
        raise ValueError("no samples to fit")
    if samples.shape != times.shape:
        raise ValueError(f"{samples.size} samples against {times.size} times")
    if not (np.all(np.isfinite(samples)) and np.all(np.isfinite(times))):
        raise ValueError("NaN or infinite value in the fit window")
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.sin(omega * times), np.cos(omega * times), np.ones_like(times)])
    (sine, cosine, offset), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.hypot(sine, cosine)), float(np.degrees(np.arctan2(cosine, sine))), float(offset)


def bits_to_signs(bits):
    """Map a bitstream of 0/1 (or -1/+1) to -1/+1."""
    bits = np.asarray(bits, dtype=float)
    if not np.all(np.isfinite(bits)):
        raise ValueError("NaN in the bitstream")
    if np.all(np.isin(bits, (0.0, 1.0))):
        return 2 * bits - 1
    if np.all(np.isin(bits, (-1.0, 1.0))):
        return bits
    raise ValueError("bitstream holds values other than 0/1 or -1/+1")


def wrap_degrees(angle):
    return (angle + 180.0) % 360.0 - 180.0


def correlation(bits, port, times, nominal_gain, frequency=CARRIER_HZ):
    """Compare the bitstream with the port voltage over one window of exactly WINDOW_CLOCKS clocks.

    bits, port and times hold one value per clock. nominal_gain is the nominal attenuation
    times the LNA gain (linear). Returns a dict of the fitted figures.
    """
    bits = np.asarray(bits)
    port = np.asarray(port, dtype=float)
    times = np.asarray(times, dtype=float)
    for name, values in (("bitstream", bits), ("port", port), ("time", times)):
        if values.size != WINDOW_CLOCKS:
            raise ValueError(f"{name} record holds {values.size} clocks, the window needs {WINDOW_CLOCKS}")
    if not nominal_gain > 0:
        raise ValueError("nominal gain must be positive")

    # fit both over the same clock times
    signs = bits_to_signs(bits)
    bit_amplitude, bit_phase, _ = sine_fit(signs, times, frequency)
    port_amplitude, port_phase, _ = sine_fit(port, times, frequency)
    if port_amplitude <= 0:
        raise ValueError("port voltage has no carrier")

    nominal = port_amplitude * nominal_gain / FULL_SCALE_V
    return {
        "port_amp_mv": 1e3 * port_amplitude,
        "bs_amp": bit_amplitude,
        "nominal_amp": nominal,
        "amp_err_db": 20 * np.log10(bit_amplitude / nominal),
        "phase_err_deg": wrap_degrees(bit_phase - port_phase),
    }


def rising_zero_crossing(times, values, after=0.0):
    """Time of the first rising zero crossing of values at or after `after`, by linear interpolation."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size < 2 or times.size != values.size:
        raise ValueError("need matching time and value records of two points or more")
    start = np.searchsorted(times, after)
    for index in range(max(start, 1), times.size):
        before, now = values[index - 1], values[index]
        if before < 0 <= now:
            share = -before / (now - before)
            return float(times[index - 1] + share * (times[index] - times[index - 1]))
    raise ValueError(f"no rising zero crossing after {after:g} s")


def clock_window(clock_edges, start_time, count=WINDOW_CLOCKS):
    """The first `count` clock edge times at or after start_time."""
    edges = np.asarray(clock_edges, dtype=float)
    chosen = edges[edges >= start_time][:count]
    if chosen.size != count:
        raise ValueError(f"only {chosen.size} clocks after {start_time:g} s, the window needs {count}")
    return chosen
