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


OFFSET_DECAY = np.exp(-(1e-6 + 0.25 / fit.CLOCK_HZ) / 0.5e-6)


def startup_part(times, release, offset, settle_s):
    """LNA difference after one release: the port times 100, plus an offset decaying from `offset`,
    held outside its window until settle_s after release."""
    port = 2e-3 * np.sin(2 * np.pi * fit.CARRIER_HZ * (times - release))
    after = np.clip(times - release, 0, None)
    error = np.where(times >= release, offset * np.exp(-after / 0.5e-6), 0.0)
    error = np.where((times >= release) & (after < settle_s), 0.5, error)
    return port, 100 * port + error


def startup_record(folder, ramp=(0.02, 0.0), pulled=(-0.01, 0.8e-6), glitch=False, kick=0.0):
    """Start-up record: release at 4 us, RST_N low again from 9.5 us, release at 12 us, end at 20 us.

    Each case is (offset, settle_s). The integrators sit at mid-rail. A glitch puts RST_N high
    from 10.0 to 10.5 us. Phase 1 falls a quarter clock after each whole clock. A kick
    adds to the LNA difference from 0.4 to 0.9 of every clock, so it is gone at each fall.
    """
    falls = (9.5e-6,)
    steps = np.arange(int(round(20e-6 * 16 * fit.CLOCK_HZ)))
    times = steps / (16 * fit.CLOCK_HZ)
    rstn = np.where((times >= 4e-6) & (times < falls[0]), VDD, 0.0)
    if glitch:
        rstn = np.where((times >= 10e-6) & (times < 10.5e-6), VDD, rstn)
    rstn = np.where(times >= 12e-6, VDD, rstn)
    phase = (steps % 16) / 16
    p1 = np.where((phase >= 0.75) | (phase < 0.25), VDD, 0.0)
    first = startup_part(times, 4e-6, *ramp)
    second = startup_part(times, 12e-6, *pulled)
    port = np.where(times < falls[0], first[0], second[0])
    difference = np.where(times < falls[0], first[1], second[1])
    difference = difference + np.where((phase > 0.4) & (phase < 0.9), kick, 0.0)
    columns = {"time": times, "port": port, "rstn": rstn, "p1": p1,
               "lnap": 0.45 + difference / 2, "lnan": 0.45 - difference / 2}
    for stage in ("int1", "int2"):
        columns[f"{stage}p"] = np.full_like(times, VDD / 2)
        columns[f"{stage}n"] = np.full_like(times, VDD / 2)
    write_wave(folder / "wave.txt", columns)
    (folder / "run.log").write_text("Total analysis time (seconds) = 65\n")


def test_startup_known_answer(tmp_path):
    # settling is judged at the sampling instants, so it resolves one clock (62.5 ns)
    startup_record(tmp_path)
    code, figures, error = run_post("startup", tmp_path)
    assert code == 0, error
    assert figures["settle_pulled_us"] == pytest.approx(0.8, abs=0.07)
    assert figures["settle_ramp_us"] < 0.07
    assert figures["settle_us"] == pytest.approx(0.8, abs=0.07)
    # the offset is read at the fall of phase 1 a quarter clock after 1 us
    assert figures["out_offset_ramp_mv"] == pytest.approx(20 * OFFSET_DECAY, rel=0.02)
    assert figures["out_offset_pulled_mv"] == pytest.approx(-10 * OFFSET_DECAY, rel=0.02)
    assert figures["out_offset_mv"] == pytest.approx(20 * OFFSET_DECAY, rel=0.02)
    assert figures["points_per_clock"] == pytest.approx(16.0, rel=0.01)
    assert figures["cpu_s"] == 65


def test_startup_ignores_kicks_between_sampling_instants(tmp_path):
    startup_record(tmp_path, kick=0.2)
    code, figures, error = run_post("startup", tmp_path)
    assert code == 0, error
    assert figures["settle_us"] == pytest.approx(0.8, abs=0.07)
    assert figures["out_offset_pulled_mv"] == pytest.approx(-10 * OFFSET_DECAY, rel=0.02)


def test_startup_worst_case_in_either_order(tmp_path):
    startup_record(tmp_path, ramp=(0.01, 0.9e-6), pulled=(-0.03, 0.2e-6))
    code, figures, error = run_post("startup", tmp_path)
    assert code == 0, error
    assert figures["settle_us"] == pytest.approx(0.9, abs=0.07)
    assert figures["out_offset_mv"] == pytest.approx(30 * OFFSET_DECAY, rel=0.02)


def test_startup_fails_when_not_settled(tmp_path):
    startup_record(tmp_path, pulled=(-0.01, 9e-6))
    code, figures, error = run_post("startup", tmp_path)
    assert code != 0 and "still outside" in error
    assert "settle_us" not in figures


def test_startup_fails_without_a_second_reset(tmp_path):
    startup_record(tmp_path, glitch=True)
    code, _, error = run_post("startup", tmp_path)
    assert code != 0 and "fall once" in error


def test_startup_fails_without_phase_one(tmp_path):
    startup_record(tmp_path)
    lines = (tmp_path / "wave.txt").read_text().splitlines()
    header = lines[0].split()
    keep = [index for index, name in enumerate(header) if name != "p1"]
    (tmp_path / "wave.txt").write_text(
        "\n".join(" ".join(line.split()[index] for index in keep) for line in lines) + "\n")
    code, _, error = run_post("startup", tmp_path)
    assert code != 0 and "phase 1" in error


def first_case_only(folder):
    """Cut a start-up record before RST_N falls, leaving the release after the supply ramp."""
    lines = (folder / "wave.txt").read_text().splitlines()
    kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) < 9e-6]
    (folder / "wave.txt").write_text("\n".join(kept) + "\n")


def test_release_known_answer(tmp_path):
    startup_record(tmp_path, ramp=(-0.02, 0.0))
    first_case_only(tmp_path)
    code, figures, error = run_post("release", tmp_path)
    assert code == 0, error
    assert figures["out_offset_mv"] == pytest.approx(-20 * OFFSET_DECAY, rel=0.02)


def test_release_fails_on_a_record_with_two_releases(tmp_path):
    startup_record(tmp_path)
    code, _, error = run_post("release", tmp_path)
    assert code != 0 and "one release" in error


def test_startup_fails_without_records(tmp_path):
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 40\n")
    code, _, error = run_post("startup", tmp_path)
    assert code != 0 and "wave.txt" in error


def test_small_fails_without_the_strobe(tmp_path):
    small_case(tmp_path)
    lines = (tmp_path / "wave.txt").read_text().splitlines()
    (tmp_path / "wave.txt").write_text("\n".join(" ".join(line.split()[:4]) for line in lines) + "\n")
    code, figures, error = run_post("small", tmp_path)
    assert code != 0 and "strobe" in error
    assert "bit_errors" not in figures
