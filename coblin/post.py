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


def whole_circuit_figures(bench, folder, vdd):
    """Correlation figures of the small and large cases, in the order they are printed."""
    wave = read_wrdata(os.path.join(folder, "wave.txt"))
    times, port, bitstream, clock = wave["time"], wave["port"], wave["bs"], wave["clk"]

    # sample the bitstream half a clock after each rising edge, where it is steady
    edges = rising_edges(times, clock, vdd / 2)
    if edges.size < 2:
        raise ValueError("clock record has no edges")
    period = float(np.median(np.diff(edges)))
    start = fit.rising_zero_crossing(times, port, after=SETTLE_S)
    window = fit.clock_window(edges, start)
    bit_values = (sample(times, bitstream, window + period / 2) > vdd / 2).astype(float)
    port_values = sample(times, port, window)

    figures = {
        "cpu_s": cpu_seconds(folder),
        "points_per_clock": points_per_clock(times),
        "window_start_us": 1e6 * window[0],
    }
    figures.update(fit.correlation(bit_values, port_values, window, NOMINAL_GAIN[bench]))

    # compare each bit with the second integrator at the comparator strobe that decided it
    strobes = rising_edges(times, wave["strobe"], vdd / 2)
    decided = bits.decision_times(strobes, window + period / 2)
    integrator = sample(times, wave["int2p"] - wave["int2n"], decided)
    figures["bit_errors"] = bits.bit_errors(bit_values, integrator)

    # integrator swing over the fit window
    if bench == "large":
        first = times >= window[0]
        for stage in ("int1", "int2"):
            outputs = {side: wave[f"{stage}{side}"][first] for side in ("p", "n")}
            figures[f"{stage}_headroom_v"] = settle.headroom(outputs, vdd)
    return figures


def whole_circuit(bench, folder):
    for name, value in whole_circuit_figures(bench, folder, supply_volts()).items():
        say(name, value)


def lna_error(wave):
    """LNA output difference against 100 times the port voltage."""
    return wave["lnap"] - wave["lnan"] - LNA_GAIN_40 * wave["port"]


def release_time(wave, vdd):
    release = rising_edges(wave["time"], wave["rstn"], vdd / 2)
    if release.size != 1:
        raise ValueError(f"a start-up case needs one release of RST_N, found {release.size}")
    return float(release[0])


def sampling_instants(wave, release, vdd):
    """Falls of phase 1 after the release, where the modulator samples the LNA.

    Between those instants the sampling and DAC charge kicks the LNA outputs by up to 0.1 V, and
    that kick has settled before the sampling capacitor lets go.
    """
    if "p1" not in wave:
        raise ValueError("no phase 1 record (p1) to find the LNA's sampling instants")
    instants = rising_edges(wave["time"], -wave["p1"], -vdd / 2)
    instants = instants[instants > release]
    if instants.size < 2:
        raise ValueError("phase 1 does not fall after the release")
    return instants


def offset_after_release(times, error, instants, release):
    """LNA error at the first sampling instant at least 1 us after the release."""
    later = instants[instants >= release + 1e-6]
    if later.size == 0:
        raise ValueError("the record ends within 1 us of the release")
    return float(sample(times, error, later[0]))


def startup_case(wave, vdd):
    """Settling time, LNA offset and reset ripple of one start-up case: one release of RST_N."""
    times = wave["time"]
    release = release_time(wave, vdd)
    instants = sampling_instants(wave, release, vdd)
    lna_difference = wave["lnap"] - wave["lnan"]
    error = lna_error(wave)
    lna_signals = {
        "lnap": wave["lnap"],
        "lnan": wave["lnan"],
        "lna_cm": (wave["lnap"] + wave["lnan"]) / 2,
        "lna_error": error,
    }
    lna_windows = {
        "lnap": (0.20, 0.70),
        "lnan": (0.20, 0.70),
        "lna_cm": (0.40, 0.50),
        "lna_error": (-0.06, 0.06),
    }
    sampled = {name: sample(times, values, instants) for name, values in lna_signals.items()}
    lna_settled = settle.settle_time(instants, sampled, lna_windows, instants[0])
    lna_settled += instants[0] - release

    # integrators over the whole record
    signals, windows = {}, {}
    for stage in ("int1", "int2"):
        for side in ("p", "n"):
            signals[f"{stage}{side}"] = wave[f"{stage}{side}"]
            windows[f"{stage}{side}"] = (0.15, vdd - 0.15)
    settled = max(lna_settled, settle.settle_time(times, signals, windows, release))

    # ripple of the LNA in reset over the last microsecond before release
    held = (times >= release - 1e-6) & (times < release)
    if not np.any(held):
        raise ValueError("no samples in reset before release")
    ripple = float(np.ptp(lna_difference[held]))
    return settled, offset_after_release(times, error, instants, release), ripple


def startup(folder):
    """Worst settling after power-up and after railed outputs, and the LNA offset after release.

    The record holds both cases: the supply ramp up to the first release, and a second reset with
    the LNA outputs pulled to the rail up to the second release. The fall of RST_N between them
    splits the record.
    """
    path = os.path.join(folder, "wave.txt")
    if not os.path.isfile(path):
        raise ValueError("no wave.txt record in the run folder")
    wave = read_wrdata(path)
    vdd = supply_volts()
    times = wave["time"]
    falls = rising_edges(times, -wave["rstn"], -vdd / 2)
    if falls.size != 1:
        raise ValueError(f"{path}: RST_N must fall once between the two cases, found {falls.size}")
    cases = {"ramp": times < falls[0], "pulled": times >= falls[0]}

    worst_settle, worst_offset, worst_ripple = 0.0, 0.0, 0.0
    for case, part in cases.items():
        settled, offset, ripple = startup_case({name: values[part] for name, values in wave.items()}, vdd)
        say(f"settle_{case}_us", 1e6 * settled)
        say(f"out_offset_{case}_mv", 1e3 * offset)
        worst_settle = max(worst_settle, settled)
        worst_offset = max(worst_offset, abs(offset))
        worst_ripple = max(worst_ripple, ripple)
    say("settle_us", 1e6 * worst_settle)
    say("out_offset_mv", 1e3 * worst_offset)
    say("reset_pp_mv", 1e3 * worst_ripple)
    say("cpu_s", cpu_seconds(folder))
    say("points_per_clock", points_per_clock(times))


def release(folder):
    """LNA offset 1 us after the first release of RST_N, for the start-up runs under mismatch."""
    wave = read_wrdata(os.path.join(folder, "wave.txt"))
    vdd = supply_volts()
    times = wave["time"]
    released = release_time(wave, vdd)
    offset = offset_after_release(times, lna_error(wave), sampling_instants(wave, released, vdd),
                                  released)
    say("out_offset_mv", 1e3 * offset)
    say("cpu_s", cpu_seconds(folder))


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
        raise SystemExit("usage: python3 -m coblin.post small|large|startup|release|stability")
    bench = arguments[0]
    folder = run_folder()
    try:
        if bench in NOMINAL_GAIN:
            whole_circuit(bench, folder)
        elif bench == "startup":
            startup(folder)
        elif bench == "release":
            release(folder)
        elif bench == "stability":
            stability(folder)
        else:
            raise SystemExit(f"unknown bench {bench}")
    except (ValueError, KeyError, OSError) as error:
        raise SystemExit(f"{bench}: {error}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
