"""Overload runs"""

import os
import sys

import numpy as np

from coblin import fit, model, records, settle
from coblin.post import (cpu_seconds, points_per_clock, release_time, rising_edges, run_folder, sample,
                         sampling_instants, say, supply_volts)
from coblin.waves import read_wrdata

CARRIER_S = 1 / fit.CARRIER_HZ
AUTO_CLOCKS = 8

# The controller loads the pin code at the fifth clock edge after RST_N rises and releases the
# LNA at the sixth.
LNA_RELEASE_EDGE = 6
MODEL_RUN_S = 400e-6
SEEDS = (1, 2, 3, 4)
LINES = tuple(f"t{group}" for group in range(1, model.MAX_CODE + 1))

# port amplitude of each run, R3 at 0.9 of full scale at the LNA output at code 0
CASES = {
    "r2": {"port_v": 5e-3, "headroom": False},
    "r3": {"port_v": 0.9 * fit.FULL_SCALE_V / model.nominal_gain(0, True), "headroom": True},
}


def progress(text):
    print(f"# {text}", flush=True)


def line_code(levels):
    """Applied code from the eight T levels (booleans, T[1] first); refuses a broken thermometer."""
    levels = tuple(bool(level) for level in levels)
    if len(levels) != model.MAX_CODE:
        raise ValueError(f"{len(levels)} T lines, expected {model.MAX_CODE}")
    code = model.MAX_CODE - sum(levels)
    if levels != model.thermometer(code):
        pattern = "".join("1" if level else "0" for level in levels)
        raise ValueError(f"T[1:8] = {pattern} is no thermometer code")
    return code


def code_history(wave, vdd):
    """Code at each clock, read half a clock after the edge, and the changes with their times.

    A change is timed at the first T line that crosses mid-supply since the clock before.
    """
    times = wave["time"]
    edges = rising_edges(times, wave["clk"], vdd / 2)
    if edges.size < 2:
        raise ValueError("clock record has no edges")
    period = float(np.median(np.diff(edges)))
    reads = edges + period / 2
    reads = reads[reads <= times[-1]]
    levels = np.column_stack([sample(times, wave[name], reads) > vdd / 2 for name in LINES])
    codes = np.array([line_code(row) for row in levels])

    changes = []
    for index in np.flatnonzero(np.diff(codes)) + 1:
        inside = (times >= reads[index - 1]) & (times <= reads[index])
        crossings = [float(reads[index])]
        for name in LINES:
            level = wave[name][inside]
            crossings.extend(rising_edges(times[inside], level, vdd / 2).tolist())
            crossings.extend(rising_edges(times[inside], -level, -vdd / 2).tolist())
        changes.append((min(crossings), int(codes[index])))
    return reads, codes, changes


def port_phase(times, port, start):
    """Fitted port amplitude, and a function giving the port phase in degrees (0 at a rising crossing)."""
    kept = times >= start
    uniform = np.arange(start, times[-1], 1 / fit.CLOCK_HZ)
    if uniform.size < fit.CLOCK_HZ * CARRIER_S:
        raise ValueError("the record holds less than a carrier cycle after release")
    amplitude, phase, _ = fit.sine_fit(sample(times[kept], port[kept], uniform), uniform)
    if not amplitude > 0:
        raise ValueError("port voltage has no carrier")
    return amplitude, lambda at: float((360 * fit.CARRIER_HZ * at + phase) % 360)


def last_cycle(times):
    """Start of the last whole carrier cycle of the record."""
    return times[-1] - CARRIER_S


def lna_cycle(wave, instants):
    """DC and amplitude of OUT's difference at the sampling instants of the last carrier cycle."""
    times = wave["time"]
    chosen = instants[instants >= last_cycle(times)]
    if chosen.size < 0.9 * fit.CLOCK_HZ * CARRIER_S:
        raise ValueError("too few sampling instants in the last carrier cycle")
    difference = sample(times, wave["outp"] - wave["outn"], chosen)
    amplitude, _, offset = fit.sine_fit(difference, chosen)
    return offset, amplitude


def model_log(corner):
    """The model bench's log of the corner in the sign-off folder named by COBLIN_SIGNOFF."""
    folder = os.environ.get("COBLIN_SIGNOFF", "build/signoff")
    if not corner:
        raise ValueError("SIGNOFF_CORNER is not set, so no model log can be chosen")
    return os.path.join(folder, "coblin", "spec", "model", corner, "command.log")


def expectation(path, port_amp):
    """Expected code from the model log's parameters and run onset."""
    figures = records.read_figures(path)
    params = records.model_parameters(figures, path)
    onset = records.need(figures, "run_onset_fs", path)
    return model.expected_code(params, port_amp, True, onset), onset


def lna_release(wave, vdd):
    """Time of the clock edge at which the controller releases the LNA."""
    reset = release_time(wave, vdd)
    edges = rising_edges(wave["time"], wave["clk"], vdd / 2)
    edges = edges[edges > reset]
    if edges.size < LNA_RELEASE_EDGE:
        raise ValueError(f"the record ends before the LNA's release, {LNA_RELEASE_EDGE} clock edges after RST_N")
    return float(edges[LNA_RELEASE_EDGE - 1])


def overload_figures(wave, vdd, case, log_path):
    """Figures of one overload run, in the order they are printed."""
    names = ["time", "port", "clk", "p1", "rstn", "ovld", "outp", "outn", *LINES]
    if CASES[case]["headroom"]:
        names += ["int1p", "int1n", "int2p", "int2n"]
    missing = [name for name in names if name not in wave]
    if missing:
        raise ValueError(f"the record has no {', '.join(missing)}")
    times = wave["time"]
    release = lna_release(wave, vdd)
    if times[-1] - release < CARRIER_S:
        raise ValueError("the record ends less than a carrier cycle after release")

    figures = {}
    if case == "r3":
        figures["port_set_mv"] = 1e3 * CASES[case]["port_v"]
    amplitude, phase_at = port_phase(times, wave["port"], release)
    figures["port_amp_mv"] = 1e3 * amplitude
    figures["release_us"] = 1e6 * release

    # read the code over time
    reads, codes, changes = code_history(wave, vdd)
    after = reads >= release
    if not np.any(after):
        raise ValueError("no clock after release")
    figures["release_code"] = int(codes[np.argmax(after)])
    figures["code_changes"] = len(changes)
    for number, (at, code) in enumerate(changes, 1):
        figures[f"change{number}_us"] = 1e6 * at
        figures[f"change{number}_code"] = code

        # Skip the phase of a change in reset, because the rod is held until release.
        if at >= release:
            figures[f"change{number}_phase_deg"] = phase_at(at)

    # compare with the model's code
    final = int(codes[-1])
    highest = int(codes[after].max())
    expected, onset = expectation(log_path, amplitude)
    figures["final_code"] = final
    figures["expected_code"] = expected
    figures["run_onset_fs"] = onset
    figures["highest_code"] = highest
    figures["rose_above_expected"] = int(highest > expected)
    figures["came_back"] = int(highest > expected and final <= expected)

    # read OVLD and OUT at the end
    figures["ovld_end"] = int(wave["ovld"][-1] > vdd / 2)
    instants = sampling_instants(wave, release, vdd)
    dc, swing = lna_cycle(wave, instants)
    figures["out_dc_mv"] = 1e3 * dc
    figures["out_amp_mv"] = 1e3 * swing

    # measure the integrator headroom
    if CASES[case]["headroom"]:
        first = int(np.searchsorted(times, release))
        last = int(np.searchsorted(times, last_cycle(times)))
        for stage in ("int1", "int2"):
            outputs = {side: wave[f"{stage}{side}"] for side in ("p", "n")}
            figures[f"{stage}_headroom_v"] = settle.headroom(outputs, vdd, start=first)
            figures[f"{stage}_headroom_last_v"] = settle.headroom(outputs, vdd, start=last)
    return figures


def model_changes(params, port_v, duration_s, auto_clocks=AUTO_CLOCKS, seed=1):
    """Code changes of the model's run of a case: [(seconds after release, code)], and the last code.

    The model starts as the decks do, with ATT at 0 and ATT_OVR high for auto_clocks after release,
    and the port falling from zero.
    """
    clocks = int(duration_s * fit.CLOCK_HZ)
    override = np.arange(clocks) < auto_clocks
    record = model.simulate(params, np.full(clocks, port_v), gain_high=True, att=0, override=override,
                            phase_deg=180.0, rng=np.random.default_rng(seed))
    codes = record["code"]
    changes = [(index * model.PERIOD_S, int(codes[index])) for index in np.flatnonzero(np.diff(codes)) + 1]
    return changes, int(codes[-1])


def predict(duration_s=MODEL_RUN_S):
    """The model's code changes for both cases, with the parameters of each case's corner."""
    for case, corner in (("r2", "tt"), ("r3", "slow_cold")):
        path = model_log(corner)
        figures = records.read_figures(path)
        params = records.model_parameters(figures, path)
        port_v = CASES[case]["port_v"]
        expected, _ = expectation(path, port_v)
        progress(f"{case} on the model at {corner}, {1e3 * port_v:.3g} mV, parameters from {path}")
        for seed in SEEDS:
            changes, last = model_changes(params, port_v, duration_s, seed=seed)
            steps = ", ".join(f"{1e6 * at:.2f} us to {code}" for at, code in changes)
            progress(f"seed {seed}: {steps or 'no change'}; last code {last}, expected {expected}")


def run(case, folder):
    vdd = supply_volts()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    path = model_log(corner)
    progress(f"{case} at {corner}, expected code from {path}")
    wave = read_wrdata(os.path.join(folder, "wave.txt"))
    for name, value in overload_figures(wave, vdd, case, path).items():
        say(name, value)
    say("cpu_s", cpu_seconds(folder))
    say("points_per_clock", points_per_clock(wave["time"]))


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in (*CASES, "model"):
        raise SystemExit("usage: python3 -m coblin.overload r2|r3|model")
    case = arguments[0]
    if case == "model":
        try:
            predict()
        except ValueError as error:
            raise SystemExit(f"overload model: {error}") from None
        return
    try:
        run(case, run_folder())
    except (ValueError, KeyError, OSError) as error:
        raise SystemExit(f"overload {case}: {error}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
