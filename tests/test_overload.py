"""Overload run figures"""

import os

import numpy as np
import pytest

from coblin import model, overload

VDD = 1.2
RELEASE = 2.0e-6
CASES = os.path.join(os.path.dirname(__file__), "cases")
MODEL_LOG = os.path.join(CASES, "signoff", "coblin", "spec", "model", "tt", "command.log")


def square(times, delay):
    """16 MHz clock between 0 and VDD, high for the first half of each period after delay."""
    return VDD * (((times - delay) * 16e6) % 1.0 < 0.5)


def wave(changes, end=40e-6, port_amp=5e-3, dc=12e-3, swing=0.3, room=(0.15, 0.35)):
    """A record with the given code changes [(time, code)] and known port, OUT and integrators."""
    times = np.arange(0, end, 1e-9)
    port = port_amp * np.sin(2 * np.pi * 60e3 * (times - RELEASE) + np.pi)
    code = np.zeros(times.size, dtype=int)
    for at, value in changes:
        code[times >= at] = value
    record = {
        "time": times,
        "port": port,
        "clk": square(times, 0.3e-9),
        "p1": square(times, 20.3e-9),
        "rstn": VDD * (times >= RELEASE),
        "ovld": VDD * (times >= (changes[0][0] if changes else end)),
    }
    for group in range(1, model.MAX_CODE + 1):
        record[f"t{group}"] = VDD * (group <= model.MAX_CODE - code)

    # give OUT a known DC and swing
    out = dc + swing * np.sin(2 * np.pi * 60e3 * times)
    record["outp"] = 0.45 + out / 2
    record["outn"] = 0.45 - out / 2

    # bring the integrators nearer the rails before the last cycle
    wide = times < end - 20e-6
    for stage in ("int1", "int2"):
        peak = np.where(wide, 0.45 - room[0], 0.45 - room[1]) * np.sin(2 * np.pi * 60e3 * times)
        record[f"{stage}p"] = 0.45 + peak
        record[f"{stage}n"] = 0.45 - peak
    return record


def test_line_code_reads_each_thermometer_code():
    for code in range(model.MAX_CODE + 1):
        assert overload.line_code(model.thermometer(code)) == code


def test_line_code_refuses_a_broken_thermometer():
    levels = list(model.thermometer(2))
    levels[0] = False
    with pytest.raises(ValueError, match="no thermometer code"):
        overload.line_code(levels)


def test_one_step_with_its_time_phase_and_the_lna_figures():
    print("overload: one step from code 0 to 1 at 11.5123 us")
    step = 11.5123e-6
    figures = overload.overload_figures(wave([(step, 1)]), VDD, "r2", MODEL_LOG)
    assert figures["release_code"] == 0
    assert figures["code_changes"] == 1
    assert figures["change1_code"] == 1
    assert figures["change1_us"] == pytest.approx(1e6 * step, abs=2e-3)

    # expect 180 deg at release, where the port falls from zero
    expected_phase = (360 * 60e3 * (step - RELEASE) + 180) % 360
    assert figures["change1_phase_deg"] == pytest.approx(expected_phase, abs=0.5)
    assert figures["port_amp_mv"] == pytest.approx(5.0, rel=1e-3)
    assert figures["final_code"] == 1
    assert figures["expected_code"] == 1
    assert figures["rose_above_expected"] == 0
    assert figures["came_back"] == 0
    assert figures["ovld_end"] == 1
    assert figures["out_dc_mv"] == pytest.approx(12.0, abs=0.2)
    assert figures["out_amp_mv"] == pytest.approx(300.0, rel=2e-3)
    assert "int1_headroom_v" not in figures


def test_an_overshoot_that_comes_back_is_flagged():
    print("overload: steps 0, 1, 2 and back to 1")
    figures = overload.overload_figures(wave([(8e-6, 1), (16.3e-6, 2), (30.2e-6, 1)]), VDD, "r2", MODEL_LOG)
    assert [figures[f"change{number}_code"] for number in (1, 2, 3)] == [1, 2, 1]
    assert figures["highest_code"] == 2
    assert figures["rose_above_expected"] == 1
    assert figures["came_back"] == 1


def test_a_ratchet_that_stays_high_is_flagged():
    figures = overload.overload_figures(wave([(8e-6, 1), (16.3e-6, 2)]), VDD, "r2", MODEL_LOG)
    assert figures["final_code"] == 2
    assert figures["rose_above_expected"] == 1
    assert figures["came_back"] == 0


def test_negative_dc_keeps_its_sign():
    figures = overload.overload_figures(wave([(8e-6, 1)], dc=-30e-3), VDD, "r2", MODEL_LOG)
    assert figures["out_dc_mv"] == pytest.approx(-30.0, abs=0.2)


def test_cold_case_prints_its_port_level_and_both_headrooms():
    print("overload: R3 figures")
    figures = overload.overload_figures(wave([(8e-6, 1)], port_amp=4.5e-3), VDD, "r3", MODEL_LOG)
    assert figures["port_set_mv"] == pytest.approx(4.5)
    for stage in ("int1", "int2"):
        assert figures[f"{stage}_headroom_v"] == pytest.approx(0.15, abs=1e-3)
        assert figures[f"{stage}_headroom_last_v"] == pytest.approx(0.35, abs=1e-3)


def test_a_change_in_reset_has_no_phase():
    figures = overload.overload_figures(wave([(1.2e-6, 3), (8e-6, 1)]), VDD, "r2", MODEL_LOG)
    assert figures["change1_code"] == 3
    assert "change1_phase_deg" not in figures
    assert "change2_phase_deg" in figures


def test_no_change_gives_zero_changes():
    figures = overload.overload_figures(wave([]), VDD, "r2", MODEL_LOG)
    assert figures["code_changes"] == 0
    assert figures["ovld_end"] == 0


def test_missing_model_log_fails_by_name(tmp_path):
    missing = str(tmp_path / "command.log")
    with pytest.raises(ValueError, match="command.log"):
        overload.overload_figures(wave([(8e-6, 1)]), VDD, "r2", missing)


def test_short_record_fails():
    with pytest.raises(ValueError, match="carrier cycle"):
        overload.overload_figures(wave([(8e-6, 1)], end=12e-6), VDD, "r2", MODEL_LOG)


def test_missing_line_fails():
    record = wave([(8e-6, 1)])
    del record["t5"]
    with pytest.raises(ValueError, match="no t5"):
        overload.overload_figures(record, VDD, "r2", MODEL_LOG)


def test_model_steps_the_5mv_case_once_to_code_1():
    print("overload: model run of the 5 mV case at tt")
    params = overload.records.model_parameters(overload.records.read_figures(MODEL_LOG))
    changes, last = overload.model_changes(params, 5e-3, 40e-6)
    assert [code for _, code in changes] == [1]
    assert 4e-6 < changes[0][0] < 20e-6
    assert last == 1
