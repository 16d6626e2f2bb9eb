"""Figures of the transient and loop-gain benches, printed as `name = value`.

Run from a bench's post step: python3 -m coblin.post BENCH, in the project root, with the
bench's run folder in SIGNOFF_DIR.
"""

import glob
import os
import sys

import numpy as np

from coblin import bits, fit, margin, settle
from coblin.waves import read_wrdata

SETTLE_S = 5e-6
LNA_GAIN_40 = 100.0

# nominal attenuation times LNA gain of each whole-circuit case
NOMINAL_GAIN = {
    "small": 10 ** ((40 - 0) / 20),
    "large": 10 ** ((20 - 24) / 20),
}


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise SystemExit("SIGNOFF_DIR is not set to a run folder")
    return folder


def supply_volts():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise SystemExit("SIGNOFF_VDD is not set") from None


def cpu_seconds(folder):
    """ngspice's own analysis time, from the deck's `rusage` lines in run.log.

    A `reset` restarts ngspice's counters, so a deck that runs several cases prints one line after
    each, and the lines add up.
    """
    path = os.path.join(folder, "run.log")
    with open(path) as handle:
        times = [line.split("=")[1] for line in handle if line.startswith("Total analysis time")]
    if not times:
        raise ValueError(f"{path}: no analysis time; the deck must print `rusage all`")
    return sum(float(time) for time in times)


def points_per_clock(times):
    """Accepted time points a clock, from a record that holds every accepted point."""
    times = np.asarray(times, dtype=float)
    if times.size < 2 or not times[-1] > 0:
        raise ValueError("time record is empty")
    return times.size / (times[-1] * fit.CLOCK_HZ)


def rising_edges(times, clock, threshold):
    """Times at which the clock crosses the threshold upwards, interpolated."""
    above = clock >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    return times[index] + share * (times[index + 1] - times[index])


def sample(times, values, at):
    return np.interp(at, times, values)


def whole_circuit(bench, folder):
    """Correlation figures of the small and large cases."""
    wave = read_wrdata(os.path.join(folder, "wave.txt"))
    times, port, bitstream, clock = wave["time"], wave["port"], wave["bs"], wave["clk"]
    vdd = supply_volts()

    # sample the bitstream half a clock after each rising edge, where it is steady
    edges = rising_edges(times, clock, vdd / 2)
    if edges.size < 2:
        raise SystemExit("clock record has no edges")
    period = float(np.median(np.diff(edges)))
    start = fit.rising_zero_crossing(times, port, after=SETTLE_S)
    window = fit.clock_window(edges, start)
    bit_values = (sample(times, bitstream, window + period / 2) > vdd / 2).astype(float)
    port_values = sample(times, port, window)

    figures = fit.correlation(bit_values, port_values, window, NOMINAL_GAIN[bench])
    say("cpu_s", cpu_seconds(folder))
    say("points_per_clock", points_per_clock(times))
    say("window_start_us", 1e6 * window[0])
    for name, value in figures.items():
        say(name, value)

    # compare each bit with the second integrator at the comparator strobe that decided it
    strobes = rising_edges(times, wave["strobe"], vdd / 2)
    decided = bits.decision_times(strobes, window + period / 2)
    integrator = sample(times, wave["int2p"] - wave["int2n"], decided)
    say("bit_errors", bits.bit_errors(bit_values, integrator))

    # integrator swing over the fit window
    if bench == "large":
        first = times >= window[0]
        for stage in ("int1", "int2"):
            outputs = {side: wave[f"{stage}{side}"][first] for side in ("p", "n")}
            say(f"{stage}_headroom_v", settle.headroom(outputs, vdd))


def startup_case(path, vdd):
    """Settling time, LNA offset and reset ripple of one start-up record."""
    wave = read_wrdata(path)
    times = wave["time"]
    release = rising_edges(times, wave["rstn"], vdd / 2)
    if release.size == 0:
        raise ValueError(f"{path}: RST_N never rises in the record")
    release = float(release[-1])

    lna_difference = wave["lnap"] - wave["lnan"]
    error = lna_difference - LNA_GAIN_40 * wave["port"]
    signals = {
        "lnap": wave["lnap"],
        "lnan": wave["lnan"],
        "lna_cm": (wave["lnap"] + wave["lnan"]) / 2,
        "lna_error": error,
    }
    windows = {
        "lnap": (0.20, 0.70),
        "lnan": (0.20, 0.70),
        "lna_cm": (0.40, 0.50),
        "lna_error": (-0.06, 0.06),
    }
    for stage in ("int1", "int2"):
        for side in ("p", "n"):
            signals[f"{stage}{side}"] = wave[f"{stage}{side}"]
            windows[f"{stage}{side}"] = (0.15, vdd - 0.15)

    # ripple of the LNA in reset over the last microsecond before release
    held = (times >= release - 1e-6) & (times < release)
    if not np.any(held):
        raise ValueError(f"{path}: no samples in reset before release")
    ripple = float(np.ptp(lna_difference[held]))
    settled = settle.settle_time(times, signals, windows, release)
    return settled, float(sample(times, error, release + 1e-6)), ripple, times


def startup(folder):
    """Worst settling after power-up or railed outputs, and the LNA offset just after release."""
    files = sorted(glob.glob(os.path.join(folder, "wave_*.txt")))
    if not files:
        raise ValueError("no wave_*.txt records in the run folder")
    vdd = supply_volts()
    worst_settle, worst_offset, worst_ripple = 0.0, 0.0, 0.0
    points, clocks = 0, 0.0
    for path in files:
        case = os.path.basename(path)[len("wave_"):-len(".txt")]
        settled, offset, ripple, times = startup_case(path, vdd)
        say(f"settle_{case}_us", 1e6 * settled)
        say(f"out_offset_{case}_mv", 1e3 * offset)
        worst_settle = max(worst_settle, settled)
        worst_offset = max(worst_offset, abs(offset))
        worst_ripple = max(worst_ripple, ripple)
        points += times.size
        clocks += times[-1] * fit.CLOCK_HZ
    say("settle_us", 1e6 * worst_settle)
    say("out_offset_mv", 1e3 * worst_offset)
    say("reset_pp_mv", 1e3 * worst_ripple)
    say("cpu_s", cpu_seconds(folder))
    say("points_per_clock", points / clocks)


def stability(folder):
    """Worst phase margin of each block's loops."""
    files = sorted(glob.glob(os.path.join(folder, "loop_*.txt")))
    if not files:
        raise SystemExit("no loop_*.txt files in the run folder")
    worst = {}
    for path in files:
        case = os.path.basename(path)[len("loop_"):-len(".txt")]
        block = case.split("_")[0]
        columns = read_wrdata(path)
        complex_names = [name for name, values in columns.items() if np.iscomplexobj(values)]
        if len(complex_names) != 1:
            raise SystemExit(f"{path}: expected one complex loop-gain vector")
        pm = margin.phase_margin(columns["frequency"], columns[complex_names[0]])
        say(f"pm_{case}_deg", pm)
        worst[block] = min(pm, worst.get(block, np.inf))
    for block, pm in worst.items():
        say(f"{block}_pm_deg", pm)


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: python3 -m coblin.post small|large|startup|stability")
    bench = arguments[0]
    folder = run_folder()
    try:
        if bench in NOMINAL_GAIN:
            whole_circuit(bench, folder)
        elif bench == "startup":
            startup(folder)
        elif bench == "stability":
            stability(folder)
        else:
            raise SystemExit(f"unknown bench {bench}")
    except (ValueError, KeyError, OSError) as error:
        raise SystemExit(f"{bench}: {error}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
