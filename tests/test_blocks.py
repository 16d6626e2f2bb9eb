"""Block characterisation: capacitor reader, log reader and the step and offset measures"""

import os

import numpy as np
import pytest

from coblin import blocks

KIT_MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), blocks.KIT_MODELS)
CORNER_FILE = os.path.join(KIT_MODELS, "cornerCAP.lib")


def write(path, text):
    path.write_text(text)
    return str(path)


# SPICE numbers and instances

def test_spice_numbers():
    assert blocks.spice_number("18.25u") == pytest.approx(18.25e-6)
    assert blocks.spice_number("1.5E-15") == pytest.approx(1.5e-15)
    assert blocks.spice_number("10meg") == pytest.approx(1e7)
    assert blocks.spice_number("3k") == pytest.approx(3e3)
    with pytest.raises(ValueError, match="not a SPICE number"):
        blocks.spice_number("wide")


def test_instance_size_reads_width_and_length(tmp_path):
    path = write(tmp_path / "cell.sp", "* cell\nxhold a b cap_cmim w=36.5u l=20u ; 2 pF\n")
    assert blocks.instance_size(path, "xhold") == pytest.approx((36.5e-6, 20e-6))


def test_instance_size_refuses_a_missing_device(tmp_path):
    path = write(tmp_path / "cell.sp", "xhold a b cap_cmim w=36.5u l=36.5u\n")
    with pytest.raises(ValueError, match="0 instances named xsample"):
        blocks.instance_size(path, "xsample")


def test_instance_size_refuses_other_devices_and_missing_sizes(tmp_path):
    path = write(tmp_path / "cell.sp", "xswitch a b c d sg13_lv_nmos w=1u l=0.13u\nxcap a b cap_cmim w=2u\n")
    with pytest.raises(ValueError, match="not a cap_cmim"):
        blocks.instance_size(path, "xswitch")
    with pytest.raises(ValueError, match="no w and l"):
        blocks.instance_size(path, "xcap")


# Kit capacitance

def test_unit_gives_the_kits_area_and_perimeter_capacitance():
    model = blocks.cmim_model(CORNER_FILE, "cap_typ")
    # 1.5 fF/um2 over 11.8 um squared and 0.04 fF/um over its 47.2 um perimeter
    expected = 1.5e-15 * 11.8 * 11.8 + 40e-18 * 4 * 11.8
    assert blocks.cmim_capacitance(11.8e-6, 11.8e-6, model, 27.0) == pytest.approx(expected, rel=1e-9)


def test_worst_case_cold_matches_ngspice():
    # AC current of one cap_cmim in ngspice at cap_wcs and -20 C
    model = blocks.cmim_model(CORNER_FILE, "cap_wcs")
    assert blocks.cmim_capacitance(11.8e-6, 11.8e-6, model, -20.0) == pytest.approx(2.3159583e-13, rel=1e-6)
    assert blocks.cmim_capacitance(36.5e-6, 36.5e-6, model, -20.0) == pytest.approx(2.2036893e-12, rel=1e-6)


def test_unit_sigma_follows_the_square_root_of_the_area():
    assert blocks.cmim_sigma(11.8e-6, 11.8e-6, KIT_MODELS) == pytest.approx(0.01 / 11.8, rel=1e-9)
    assert blocks.cmim_sigma(23.6e-6, 23.6e-6, KIT_MODELS) == pytest.approx(0.01 / 23.6, rel=1e-9)


def test_corner_section_from_the_header(tmp_path):
    header = write(tmp_path / "header.spice", f"* tt\n.lib {CORNER_FILE} cap_bcs\n.temp 70\n")
    assert blocks.corner_section(header) == (CORNER_FILE, "cap_bcs")
    bare = write(tmp_path / "bare.spice", "* tt\n.temp 70\n")
    with pytest.raises(ValueError, match="no .lib line of cornerCAP.lib"):
        blocks.corner_section(bare)


def test_corner_model_from_a_written_library(tmp_path):
    write(tmp_path / "capacitors_mod.lib",
          ".model cmim_core C (TC1=1E-3 TC2=0 TNOM=27 CJ=cap_carea CJSW=20E-18)\n")
    corner = write(tmp_path / "cornerCAP.lib",
                   ".LIB cap_half\n.param cap_carea = 0.5*2E-15\n.include capacitors_mod.lib\n.ENDL cap_half\n"
                   ".LIB cap_drawn\n.param cap_carea = mc_cap_carea\n.include capacitors_mod.lib\n.ENDL cap_drawn\n")
    model = blocks.cmim_model(corner, "cap_half")
    # 1 fF/um2 over 100 um2, 20 aF/um over 40 um, 1e-3 per degree above 27 C
    assert blocks.cmim_capacitance(10e-6, 10e-6, model, 127.0) == pytest.approx((100e-15 + 0.8e-15) * 1.1)
    with pytest.raises(ValueError, match="not a plain number"):
        blocks.cmim_model(corner, "cap_drawn")
    with pytest.raises(ValueError, match="no section cap_missing"):
        blocks.cmim_model(corner, "cap_missing")


def test_project_capacitors_at_typical(tmp_path):
    header = write(tmp_path / "header.spice", f"* tt\n.lib {CORNER_FILE} cap_typ\n")
    figures = blocks.capacitors(header, 27.0)
    assert figures["unit_cap_f"] == pytest.approx(0.21e-12, rel=0.01)
    assert figures["cf40_f"] == pytest.approx(0.40e-12, rel=0.02)
    assert figures["cf20_f"] == pytest.approx(10 * figures["cf40_f"], rel=1e-9)
    assert figures["cs1_f"] == pytest.approx(0.5e-12, rel=0.01)
    assert figures["ch1_f"] == pytest.approx(2.0e-12, rel=0.01)


# Loop coefficients

def test_loop_with_the_double_zero_passes():
    side = {"b1": 0.25, "c2": 0.30, "a2": 0.15}
    assert blocks.loop_problems({"p": dict(side), "n": dict(side)}) == []


def test_loop_with_a_doubled_first_capacitor_fails():
    side = {"b1": 0.50, "c2": 0.30, "a2": 0.15}
    problems = blocks.loop_problems({"p": dict(side), "n": dict(side)})
    assert len(problems) == 2
    assert "a2 = 0.1500 against 2 b1 c2 = 0.3000" in problems[0]


def test_loop_with_unequal_sides_fails_in_both_orders():
    good = {"b1": 0.25, "c2": 0.30, "a2": 0.15}
    bad = {"b1": 0.25, "c2": 0.31, "a2": 0.155}
    for p_side, n_side in ((good, bad), (bad, good)):
        problems = blocks.loop_problems({"p": p_side, "n": n_side})
        assert any(problem.startswith("c2 is") for problem in problems)


def test_project_loop_holds():
    model = blocks.cmim_model(CORNER_FILE, "cap_typ")
    assert blocks.loop_problems(blocks.loop_coefficients(model)) == []


# Log figures

def test_read_figures_known_answer():
    text = "lna: 40 dB range\ng40 = 3.99e+01\nlna_gain40_db = 39.9641\nlna_bw_hz = 1.257E+06\n"
    figures = blocks.read_figures(text, ["lna_gain40_db", "lna_bw_hz"], "lna")
    assert figures == {"lna_gain40_db": pytest.approx(39.9641), "lna_bw_hz": pytest.approx(1.257e6)}


@pytest.mark.parametrize("text, message", [
    ("lna_bw_hz = 1e6\n", "0 lines give lna_hp_hz"),
    ("lna_hp_hz = \n", "unparsed line"),
    ("lna_hp_hz = nan\n", "not a finite number"),
    ("lna_hp_hz = 1\nlna_hp_hz = 2\n", "2 lines give lna_hp_hz"),
])
def test_read_figures_refuses_garbled_logs(text, message):
    with pytest.raises(ValueError, match=message):
        blocks.read_figures(text, ["lna_hp_hz"], "lna")


# Integrator settling

def step_record(tau, step=-12.5e-3, droop=0.0):
    times = np.arange(0, 60e-9, 10e-12)
    after = np.clip(times - 5e-9, 0, None)
    values = np.where(times >= 5e-9, step * (1 - np.exp(-after / tau)), 0.0) + droop * after
    return times, values


def test_settling_time_constant_known_answer():
    for tau in (1e-9, 2e-9, 4e-9):
        times, values = step_record(tau)
        assert blocks.settling_time_constant(times, values, 5e-9, 35e-9) == pytest.approx(tau, rel=0.02)


def test_settling_time_constant_ignores_the_droop_and_the_sign():
    times, values = step_record(2e-9, step=+15e-3, droop=-1.8e4)
    assert blocks.settling_time_constant(times, values, 5e-9, 35e-9) == pytest.approx(2e-9, rel=0.03)


def test_settling_time_constant_refuses_a_nan_and_a_short_record():
    times, values = step_record(2e-9)
    values[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        blocks.settling_time_constant(times, values, 5e-9, 35e-9)
    times, values = step_record(2e-9)
    with pytest.raises(ValueError, match="does not cover"):
        blocks.settling_time_constant(times[:2000], values[:2000], 5e-9, 35e-9)


# Comparator offset

def comparator_record(offset, inverted=False, span=4e-3, vdd=1.2):
    step = 1 / (16e6 * 64)
    times = np.arange(0, 4.6e-6, step)
    inputs = np.interp(times, [0, 0.5e-6, 4.5e-6, 4.6e-6], [-span / 2, -span / 2, span / 2, span / 2])
    phase = (times * 16e6) % 1
    clock = np.where(phase < 0.5, vdd, 0.0)
    edges = np.floor(times * 16e6) / 16e6
    decided = np.interp(edges, times, inputs) > offset
    if inverted:
        decided = ~decided
    # each decision shows 0.2 of a clock after its edge and holds until the next one
    late = phase < 0.2
    previous = np.interp(edges - 1 / 16e6, times, inputs) > offset
    if inverted:
        previous = ~previous
    decision = np.where(late, previous, decided) * vdd
    return inputs, clock, decision, times


def test_comparator_offset_known_answer_in_both_polarities():
    for offset in (-1.3e-3, 0.7e-3):
        for inverted in (False, True):
            record = comparator_record(offset, inverted)
            found, mixed = blocks.comparator_offset(*record, 1.2)
            assert found == pytest.approx(offset, abs=70e-6)
            assert mixed < 70e-6


def test_comparator_offset_takes_the_middle_of_alternating_decisions():
    inputs, clock, decision, times = comparator_record(-1.0e-3)
    upper = comparator_record(+1.0e-3)[2]
    # alternate between the two thresholds clock by clock
    odd = (np.floor(times * 16e6 - 0.2) % 2).astype(bool)
    mixed_decision = np.where(odd, decision, upper)
    found, mixed = blocks.comparator_offset(inputs, clock, mixed_decision, times, 1.2)
    assert found == pytest.approx(0.0, abs=70e-6)
    assert mixed == pytest.approx(2e-3, abs=0.2e-3)


def test_comparator_offset_refuses_a_ramp_without_a_change():
    record = comparator_record(5e-3)
    with pytest.raises(ValueError, match="does not settle to one decision"):
        blocks.comparator_offset(*record, 1.2)


# Runs

def fake_ngspice(folder, script):
    binary = folder / "bin"
    binary.mkdir()
    tool = binary / "ngspice"
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(0o755)
    return str(binary)


@pytest.mark.parametrize("script, message", [
    ("echo 'lna: range 0'\nexit 1\n", "exited with 1"),
    ("echo 'Error: the LNA is dead at its operating point'\n", "the LNA is dead"),
    ("echo 'doAnalyses: TRAN:  Timestep too small; time = 2e-06'\n", "Timestep too small"),
])
def test_run_deck_fails_on_a_failed_simulation(tmp_path, monkeypatch, script, message):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, script) + os.pathsep + os.environ["PATH"])
    deck = write(tmp_path / "lna.sp", "* deck\n.end\n")
    with pytest.raises(ValueError, match=message):
        blocks.run_deck(deck, str(tmp_path))


def test_characterise_needs_the_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(ValueError, match="SIGNOFF_TEMP is not set"):
        blocks.characterise("header.spice", "cells.spice", str(tmp_path))


def test_figure_list_has_no_repeats():
    assert len(set(blocks.FIGURES)) == len(blocks.FIGURES) == 24


def test_missing_record_and_column_fail_clearly(tmp_path):
    with pytest.raises(ValueError, match="the deck left no settle.txt"):
        blocks.read_record(str(tmp_path), "settle.txt", ["time"])
    write(tmp_path / "settle.txt", "time step1\n0 0\n1e-9 1e-3\n")
    with pytest.raises(ValueError, match="settle.txt has no step2"):
        blocks.read_record(str(tmp_path), "settle.txt", ["time", "step1", "step2"])
