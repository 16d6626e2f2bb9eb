"""Bitstream against the sign of the second integrator."""

import numpy as np

from coblin.fit import bits_to_signs

# Three sigma of the comparator's input-pair threshold mismatch: the kit's 2.2 mV um for the
# 4u/0.2u PMOS gives 2.5 mV a device and 3.5 mV for the pair.
COMPARATOR_OFFSET_V = 10e-3


def decision_times(strobe_edges, read_times):
    """The last comparator strobe edge before each read of the bitstream."""
    strobe_edges = np.asarray(strobe_edges, dtype=float)
    read_times = np.asarray(read_times, dtype=float)
    if strobe_edges.size == 0:
        raise ValueError("comparator strobe has no edges")
    if np.any(np.diff(strobe_edges) <= 0):
        raise ValueError("comparator strobe edges must rise in time")
    index = np.searchsorted(strobe_edges, read_times, side="right") - 1
    if np.any(index < 0):
        raise ValueError("a bit is read before the first comparator strobe")
    return strobe_edges[index]


def bit_errors(bits, integrator, offset=COMPARATOR_OFFSET_V):
    """Count the clocks whose bit disagrees with the integrator's sign by more than `offset`.

    bits holds one bit a clock (0/1 or -1/+1, 1 for a positive input); integrator holds the
    second integrator's differential output at each decision, in volts.
    """
    bits = np.asarray(bits, dtype=float)
    integrator = np.asarray(integrator, dtype=float)
    if bits.size == 0:
        raise ValueError("no bits to check")
    if bits.shape != integrator.shape:
        raise ValueError(f"{bits.size} bits against {integrator.size} integrator samples")
    if not np.all(np.isfinite(integrator)):
        raise ValueError("NaN or infinite value in the integrator record")
    if not offset >= 0:
        raise ValueError("offset must not be negative")
    signs = bits_to_signs(bits)
    wrong = (signs * integrator < 0) & (np.abs(integrator) > offset)
    return int(np.count_nonzero(wrong))
