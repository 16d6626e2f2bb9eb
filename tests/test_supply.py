"""Supply current with the kit-cell controller"""

import numpy as np
import pytest

from coblin import fit, supply

PERIOD = 1 / fit.CLOCK_HZ
VDD = 1.2


def bench_record(bits, step=PERIOD / 8):
    """Clock and bitstream as the supply bench writes them, each bit set 3 ns after its edge."""
    times = np.arange(0, (len(bits) + 1) * PERIOD, step)
    phase = (times / PERIOD) % 1
    clock = np.where(phase < 0.5, VDD, 0.0)
    index = np.floor(times / PERIOD + 1e-6).astype(int)
    late = np.maximum(index - 1, 0)
    current = np.where(phase * PERIOD >= 3e-9, index, late)
    levels = np.array(list(bits) + [0])[np.minimum(current, len(bits))]
    return times, VDD * levels, clock


def test_header_stops_at_the_cells(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt\n.lib models mos_tt\n.temp 27\n.include cells.spice\nvdd a 0 1\n")
    assert supply.corner_header(deck) == ["* run at tt", ".lib models mos_tt", ".temp 27"]


def test_header_without_cells_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt\n.lib models mos_tt\n")
    with pytest.raises(ValueError, match="cells.spice"):
        supply.corner_header(deck)


def test_clock_bits_read_each_clock():
    pattern = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    times, bitstream, clock = bench_record(pattern)
    read = supply.clock_bits(times, bitstream, clock, VDD, start=0.0, count=8)
    # the first rising edge found is that of the second clock
    assert list(read) == pattern[1:9]


def test_clock_bits_refuse_a_short_record():
    times, bitstream, clock = bench_record([1, 0, 1])
    with pytest.raises(ValueError, match="only"):
        supply.clock_bits(times, bitstream, clock, VDD, start=0.0, count=10)


def test_bit_source_changes_only_on_new_values():
    text = supply.bit_source([1, 1, 0], VDD)
    values = [float(word) for word in text.split()]
    times, levels = values[0::2], values[1::2]
    assert levels == [0.0, 0.0, VDD, VDD, 0.0]
    assert times[1] == pytest.approx(supply.BIT_DELAY_S)
    assert times[3] == pytest.approx(2 * PERIOD + supply.BIT_DELAY_S)


def test_logic_deck_averages_32_clocks_after_settling():
    deck = supply.logic_deck(["* run at tt", ".temp 27"], "/project", [0, 1] * 24, VDD)
    start = (supply.RESET_CLOCKS + supply.SETTLE_CLOCKS) * PERIOD
    stop = start + 32 * PERIOD
    assert f"from={start:.6e} to={stop:.6e}" in deck
    assert ".include /project/build/ctrl/coblin_ctrl.spice" in deck
    assert "xctrl clk rst_n bs att_ovr" in deck


def test_figure_takes_the_last_value():
    log = "idd_logic_ma = 0.01\nother = 3\nidd_logic_ma = 0.02\n"
    assert supply.figure(log, "idd_logic_ma") == 0.02


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="no idd_analog_ma"):
        supply.figure("idd_ma = 0.5\n", "idd_analog_ma")
