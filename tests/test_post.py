"""Bench post scripts on synthetic run folders"""

import subprocess
import sys

import numpy as np
import pytest

from coblin import fit

ROOT = __file__.rsplit("/tests/", 1)[0]
VDD = 1.2


def write_wave(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def run_post(bench, folder):
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, "-m", "coblin.post", bench], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def small_case(folder, gain=100.0, lag_clocks=2, integrator_sign=1.0, bit_shift=0):
    """Clock, port and the bitstream of a first-order loop fed by gain times the port.

    The loop state stands for the second integrator (0.1 V a unit), and the comparator strobe
    rises an eighth of a clock after the clock. bit_shift moves the bits by whole clocks.
    """
    step = 1 / (8 * fit.CLOCK_HZ)
    times = np.arange(0, 42e-6, step)
    port = -2e-3 * np.sin(2 * np.pi * fit.CARRIER_HZ * times)
    clock = np.where((times * fit.CLOCK_HZ) % 1 < 0.5, VDD, 0.0)
    clock_times = np.arange(0, 42e-6, 1 / fit.CLOCK_HZ)
    signal = np.interp(clock_times - lag_clocks / fit.CLOCK_HZ, times, port) * gain / fit.FULL_SCALE_V
    state, bits, states = 0.0, [], []
    for value in signal:
        bit = 1.0 if state >= 0 else -1.0
        bits.append(bit)
        states.append(state)
        state += value - bit
    levels = np.roll(np.array(bits) > 0, bit_shift)
    clock_index = np.minimum(np.floor(times * fit.CLOCK_HZ + 1e-6).astype(int), levels.size - 1)
    bitstream = VDD * levels[clock_index]
    strobe = np.where(((times * fit.CLOCK_HZ) % 1 >= 0.125) & ((times * fit.CLOCK_HZ) % 1 < 0.625),
                      VDD, 0.0)
    integrator = 0.1 * integrator_sign * np.array(states)[clock_index]
    write_wave(folder / "wave.txt", {"time": times, "port": port, "bs": bitstream, "clk": clock,
                                     "strobe": strobe, "int2p": VDD / 2 + integrator / 2,
                                     "int2n": VDD / 2 - integrator / 2})
    (folder / "run.log").write_text("Total analysis time (seconds) = 12.5\n")


def test_small_known_answer(tmp_path):
    small_case(tmp_path)
    code, figures, error = run_post("small", tmp_path)
    assert code == 0, error
    assert figures["port_amp_mv"] == pytest.approx(2.0, rel=1e-3)
    assert abs(figures["amp_err_db"]) < 0.5
    # two clocks of delay at 60 kHz lag by 2.7 degrees
    assert figures["phase_err_deg"] == pytest.approx(-2.7 - 0.5 * 1.35, abs=2.0)
    assert figures["cpu_s"] == 12.5
    assert figures["points_per_clock"] == pytest.approx(8.0, rel=0.01)
    assert figures["bit_errors"] == 0


def test_small_counts_bits_against_a_swapped_integrator(tmp_path):
    small_case(tmp_path, integrator_sign=-1.0)
    code, figures, error = run_post("small", tmp_path)
    assert code == 0, error
    # every clock whose integrator lies outside the offset band disagrees
    assert figures["bit_errors"] > 0.8 * fit.WINDOW_CLOCKS


def test_small_counts_bits_a_clock_late(tmp_path):
    small_case(tmp_path, bit_shift=1)
    code, figures, error = run_post("small", tmp_path)
    assert code == 0, error
    assert figures["bit_errors"] > 0.2 * fit.WINDOW_CLOCKS


def test_small_catches_half_the_gain(tmp_path):
    small_case(tmp_path, gain=50.0)
    code, figures, error = run_post("small", tmp_path)
    assert code == 0, error
    assert figures["amp_err_db"] == pytest.approx(-6.0, abs=0.6)


def test_small_catches_an_inverted_bitstream(tmp_path):
    small_case(tmp_path, gain=-100.0)
    code, figures, error = run_post("small", tmp_path)
    assert code == 0, error
    assert abs(figures["phase_err_deg"]) > 170


def test_small_fails_on_a_missing_column(tmp_path):
    small_case(tmp_path)
    lines = (tmp_path / "wave.txt").read_text().splitlines()
    (tmp_path / "wave.txt").write_text("\n".join(" ".join(line.split()[:3]) for line in lines) + "\n")
    code, figures, error = run_post("small", tmp_path)
    assert code != 0 and "clk" in error
    assert "amp_err_db" not in figures


def test_small_fails_on_a_short_record(tmp_path):
    small_case(tmp_path)
    lines = (tmp_path / "wave.txt").read_text().splitlines()
    (tmp_path / "wave.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    code, _, error = run_post("small", tmp_path)
    assert code != 0 and "533" in error


def test_small_fails_without_cpu_time(tmp_path):
    small_case(tmp_path)
    (tmp_path / "run.log").write_text("no timing here\n")
    code, _, error = run_post("small", tmp_path)
    assert code != 0 and "rusage" in error


def test_stability_takes_the_worst_file(tmp_path):
    frequency = np.logspace(0, 9, 400)
    for name, second_pole in (("lna_a", 1e6), ("lna_b", 1e7), ("int1_a", 1e7)):
        loop = 1e4 / ((1 + 1j * frequency / 1e2) * (1 + 1j * frequency / second_pole))
        with open(tmp_path / f"loop_{name}.txt", "w") as handle:
            handle.write("frequency T T\n")
            for f, value in zip(frequency, loop):
                handle.write(f"{f:.8e} {value.real:.8e} {value.imag:.8e}\n")
    code, figures, error = run_post("stability", tmp_path)
    assert code == 0, error
    assert figures["lna_pm_deg"] == pytest.approx(figures["pm_lna_a_deg"])
    assert figures["lna_pm_deg"] < figures["pm_lna_b_deg"]
    assert figures["int1_pm_deg"] == pytest.approx(figures["pm_int1_a_deg"])


def test_stability_fails_without_files(tmp_path):
    code, _, error = run_post("stability", tmp_path)
    assert code != 0 and "loop_" in error


def startup_case(folder, name, offset=0.02, settle_s=3e-6):
    """Start-up record: release at 4 us, LNA offset decaying from `offset`, integrators at mid-rail."""
    times = np.arange(0, 24e-6, 1 / (4 * fit.CLOCK_HZ))
    release = 4e-6
    rstn = np.where(times >= release, VDD, 0.0)
    port = 2e-3 * np.sin(2 * np.pi * fit.CARRIER_HZ * (times - release))
    after = np.clip(times - release, 0, None)
    error = np.where(times >= release, offset * np.exp(-after / 0.5e-6), 0.0)
    # hold the LNA outside its window until settle_s after release
    error = np.where((times >= release) & (after < settle_s), 0.5, error)
    difference = 100 * port + error
    columns = {"time": times, "port": port, "rstn": rstn,
               "lnap": 0.45 + difference / 2, "lnan": 0.45 - difference / 2}
    for stage in ("int1", "int2"):
        columns[f"{stage}p"] = np.full_like(times, VDD / 2)
        columns[f"{stage}n"] = np.full_like(times, VDD / 2)
    write_wave(folder / f"wave_{name}.txt", columns)


def test_startup_known_answer(tmp_path):
    startup_case(tmp_path, "ramp", offset=0.02, settle_s=0.0)
    startup_case(tmp_path, "pulled", offset=-0.01, settle_s=0.8e-6)
    # each case's reset restarts ngspice's counters, so the two lines add up
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 40\n"
                                      "Total analysis time (seconds) = 25\n")
    code, figures, error = run_post("startup", tmp_path)
    assert code == 0, error
    assert figures["settle_pulled_us"] == pytest.approx(0.8, abs=0.03)
    assert figures["settle_ramp_us"] < 0.05
    assert figures["settle_us"] == pytest.approx(0.8, abs=0.03)
    # 1 us after release the offset has decayed by exp(-2) in both cases
    assert figures["out_offset_ramp_mv"] == pytest.approx(20 * np.exp(-2), rel=0.05)
    assert figures["out_offset_pulled_mv"] == pytest.approx(-10 * np.exp(-2), rel=0.05)
    assert figures["out_offset_mv"] == pytest.approx(20 * np.exp(-2), rel=0.05)
    assert figures["points_per_clock"] == pytest.approx(4.0, rel=0.01)
    assert figures["cpu_s"] == 65


def test_startup_fails_without_records(tmp_path):
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 40\n")
    code, _, error = run_post("startup", tmp_path)
    assert code != 0 and "wave_" in error


def test_small_fails_without_the_strobe(tmp_path):
    small_case(tmp_path)
    lines = (tmp_path / "wave.txt").read_text().splitlines()
    (tmp_path / "wave.txt").write_text("\n".join(" ".join(line.split()[:4]) for line in lines) + "\n")
    code, figures, error = run_post("small", tmp_path)
    assert code != 0 and "strobe" in error
    assert "bit_errors" not in figures
