"""Model bench"""

import importlib
import math
import os
import sys
import time

import numpy as np

from coblin import fit, model
from coblin.post import say

DEFAULT_SEED = 1
LEVELS = tuple(np.round(np.arange(0.30, 0.951, 0.025), 3))
SWING_LEVELS = (0.6, 0.7, 0.8, 0.9)
TABLE_LEVEL = 0.4
RECOVERY_FS = 0.01
LAG_LEVEL = 0.8
TRANSISTOR_FIGURES = ("port_amp_mv", "bs_amp", "nominal_amp", "amp_err_db", "phase_err_deg", "bit_errors", "cpu_s")

# Stepped run with a short quiet count: (name, level at code 0 in full scales, length in quiet counts)
QUIET_CLOCKS = 2 ** 14
STEPS = (("a", 0.4, 9.25), ("b", 2.0, 0.75), ("c", 0.6, 4.25))


def progress(text):
    print(f"# {text}", flush=True)


def environment():
    """Run folder, corner files and seed from signoff's variables."""
    settings = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise SystemExit(f"model: {name} is not set")
        settings[name] = value
    if not os.path.isdir(settings["SIGNOFF_DIR"]):
        raise SystemExit(f"model: SIGNOFF_DIR {settings['SIGNOFF_DIR']} is not a folder")

    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    try:
        settings["seed"] = int(seed) if seed else DEFAULT_SEED
    except ValueError:
        raise SystemExit(f"model: SIGNOFF_SEED is not an integer: {seed!r}") from None
    settings["corner"] = os.environ.get("SIGNOFF_CORNER", "")
    return settings


def check_corner(params):
    """The block figures must come from the corner that signoff runs."""
    for name, field, tolerance in (("SIGNOFF_TEMP", "temp_c", 0.5), ("SIGNOFF_VDD", "vdd_v", 1e-3)):
        text = os.environ.get(name)
        if not text:
            continue
        try:
            wanted = float(text)
        except ValueError:
            raise ValueError(f"{name} is not a number: {text!r}") from None
        value = getattr(params, field)
        if abs(value - wanted) > tolerance:
            raise ValueError(f"block figure {field} = {value:g} does not match {name} = {wanted:g}")


def check_transistor(figures):
    """The transistor run's figures, each present and finite, with no wrong bit in its window."""
    if not isinstance(figures, dict):
        raise ValueError("the transistor run returned no dict of figures")
    checked = {}
    for name in TRANSISTOR_FIGURES:
        if name not in figures:
            raise ValueError(f"transistor figure {name} is missing")
        try:
            value = float(figures[name])
        except (TypeError, ValueError):
            raise ValueError(f"transistor figure {name} is not a number: {figures[name]!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"transistor figure {name} is not finite")
        checked[name] = value
    if checked["port_amp_mv"] <= 0:
        raise ValueError("transistor figure port_amp_mv must be positive")
    if checked["bit_errors"] != 0:
        raise ValueError(f"the transistor run has {checked['bit_errors']:g} bits that disagree with its "
                         "second integrator, so its fit can't be compared")
    return checked


def load_blocks():
    try:
        return importlib.import_module("coblin.blocks")
    except ImportError as error:
        raise SystemExit(f"model: the block characterisation can't be loaded: {error}") from None


def agreement(params, transistor, seed, records):
    """Model mean at the transistor run's port amplitude, code 0, 40 dB range."""
    mean = model.mean_correlation(params, 1e-3 * transistor["port_amp_mv"], code=0, gain_high=True,
                                  records=records, seed=seed)
    say("model_port_amp_mv", mean["port_amp_mv"])
    say("model_bs_amp", mean["bs_amp"])
    say("model_amp_err_db", mean["amp_err_db"])
    say("model_phase_err_deg", mean["phase_err_deg"])
    say("model_amp_spread_db", mean["amp_spread_db"])
    say("agree_db", abs(mean["amp_err_db"] - transistor["amp_err_db"]))
    say("phase_diff_deg", fit.wrap_degrees(mean["phase_err_deg"] - transistor["phase_err_deg"]))


def spectrum(params, seed, clocks, levels):
    """SNDR sweeps with every impairment, without kT/C and ideal; run onset and integrator swing."""
    sweeps = {}
    for name, impairments, thermal in (("full", True, True), ("no_ktc", True, False), ("ideal", False, False)):
        progress(f"SNDR sweep ({name}), {len(levels)} levels of {clocks} clocks")
        sweeps[name] = model.sweep(params, levels, clocks=clocks, impairments=impairments, thermal=thermal,
                                   seed=seed)

    progress("level (FS), SNDR full, no kT/C, ideal (dB), longest run, int1 and int2 peaks (V)")
    for full, bare, ideal in zip(sweeps["full"], sweeps["no_ktc"], sweeps["ideal"]):
        progress(f"{full['level']:.3f} {full['sndr_db']:.2f} {bare['sndr_db']:.2f} {ideal['sndr_db']:.2f} "
                 f"{full['longest_run']} {full['int1_peak_v']:.3f} {full['int2_peak_v']:.3f}")

    best = max(sweeps["full"], key=lambda entry: entry["sndr_db"])
    say("sndr_db", best["sndr_db"])
    say("sndr_level_fs", best["level"])
    say("sndr_no_ktc_db", max(entry["sndr_db"] for entry in sweeps["no_ktc"]))
    say("sndr_ideal_db", max(entry["sndr_db"] for entry in sweeps["ideal"]))

    # first 16-clock runs
    onset = model.run_onset(sweeps["full"])
    if onset is None:
        progress(f"no 16-clock run up to {levels[-1]:.3f} of full scale")
    else:
        say("run_onset_fs", onset)
    ideal_onset = model.run_onset(sweeps["ideal"])
    if ideal_onset is not None:
        say("run_onset_ideal_fs", ideal_onset)

    # integrator swing, differential peak and headroom of one side
    for level in SWING_LEVELS:
        entry = min(sweeps["full"], key=lambda item: abs(item["level"] - level))
        tag = f"fs{round(100 * entry['level'])}"
        for stage in ("int1", "int2"):
            peak = entry[f"{stage}_peak_v"]
            say(f"{stage}_peak_{tag}_v", peak)
            say(f"{stage}_headroom_{tag}_v", model.headroom(peak, params.vdd_v))
    return onset


def code_table(params, seed, records):
    progress(f"range and code table at {TABLE_LEVEL} of full scale, {records} records each")
    table = model.range_code_table(params, level=TABLE_LEVEL, records=records, seed=seed)
    for (range_db, code), entry in table.items():
        say(f"table_amp_r{range_db:.0f}_c{code}_db", entry["amp_err_db"])
        say(f"table_phase_r{range_db:.0f}_c{code}_deg", entry["phase_err_deg"])
    say("model_amp_worst_db", model.worst(entry["amp_err_db"] for entry in table.values()))
    say("model_phase_worst_deg", model.worst(entry["phase_err_deg"] for entry in table.values()))


def recovery(params, seed, onset, quiet_clocks):
    """Detector lag, DC after a step up and its decay, and a stepped run under the rules."""
    progress("zero-crossing lag and recovery after a step up")
    level = onset if onset is not None else LAG_LEVEL
    port_amp = level * params.ref_v / model.nominal_gain(0, True)
    clocks = 8 * int(2 * model.HALF_CARRIER_CLOCKS)
    record = model.simulate(params, np.full(clocks, port_amp), att=0, override=True,
                            rng=np.random.default_rng(seed))
    lag = model.crossing_lag(record)
    say("zc_lag_clocks", lag)
    say("zc_lag_deg", 360 * model.CARRIER_HZ * lag * model.PERIOD_S)
    for gain_high in (True, False):
        step = model.step_recovery(params, gain_high, level, lag, threshold_fs=RECOVERY_FS)
        range_db = model.RANGE_DB[gain_high]
        say(f"hp{range_db:.0f}_hz", step["hp_hz"])
        say(f"step_dc{range_db:.0f}_mv", 1e3 * step["dc_v"])
        say(f"recovery{range_db:.0f}_us", 1e6 * step["recovery_s"])

    # stepped amplitude, controller in charge
    rules = model.Rules(quiet_clocks=quiet_clocks)
    reference = onset if onset is not None else LAG_LEVEL
    lengths = [int(quiets * quiet_clocks) for _, _, quiets in STEPS]
    ends = np.cumsum(lengths) - 1
    tail = int(round(20 * model.HALF_CARRIER_CLOCKS))
    for gain_high in (True, False):
        range_db = model.RANGE_DB[gain_high]
        progress(f"stepped run in the {range_db:.0f} dB range, quiet count {quiet_clocks} clocks")
        scale = params.ref_v / model.nominal_gain(0, gain_high)
        profile = [(level * scale, clocks) for (_, level, _), clocks in zip(STEPS, lengths)]
        run = model.stepped_run(params, profile, gain_high=gain_high, rules=rules, seed=seed)
        misses = 0
        for (name, level, _), end, length in zip(STEPS, ends, lengths):
            final = int(run["code"][end])
            highest = int(run["code"][end + 1 - length:end + 1].max())
            expected = model.expected_code(params, level * scale, gain_high, reference)
            misses += final != expected
            progress(f"step {name}: {1e3 * level * scale:.3g} mV, code {final}, highest {highest}, "
                     f"expected {expected}")
            say(f"stepped{range_db:.0f}_{name}_final_code", final)
            say(f"stepped{range_db:.0f}_{name}_expected_code", expected)

            # a ratchet shows as a code above the expected one while the signal is strong
            if name == "b":
                say(f"stepped{range_db:.0f}_overshoot_codes", highest - expected)
        say(f"stepped{range_db:.0f}_code_misses", misses)

        # LNA DC over the last ten carrier periods
        say(f"stepped{range_db:.0f}_lna_dc_mv", 1e3 * float(np.mean(run["lna"][-tail:])))


def run_bench(params, transistor, seed, records=64, sndr_clocks=2 ** 16, levels=LEVELS,
              quiet_clocks=QUIET_CLOCKS):
    start = time.process_time()
    say("model_seed", seed)
    for name, value in params.as_dict().items():
        say(f"param_{name}", value)

    # loop coefficients and LNA gain from the parameters
    rng = np.random.default_rng(seed)
    attenuator = model.Attenuator(params, rng)
    modulator = model.Modulator(params)
    say("coef_b1", modulator.b1)
    say("coef_c2", modulator.c2)
    say("coef_a2", modulator.a2)
    for gain_high in (True, False):
        amplifier = model.Amplifier(params, attenuator, gain_high)
        say(f"lna_gain{model.RANGE_DB[gain_high]:.0f}_model_db", 20 * math.log10(amplifier.gain[0]))

    for name, value in transistor.items():
        say(f"tr_{name}", value)

    progress(f"model against the transistor run, {records} records")
    agreement(params, transistor, seed, records)
    onset = spectrum(params, seed, sndr_clocks, levels)
    code_table(params, seed, records)
    recovery(params, seed, onset, quiet_clocks)
    say("model_cpu_s", time.process_time() - start)


def main():
    settings = environment()
    blocks = load_blocks()
    header, netlist, folder = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], settings["SIGNOFF_DIR"]
    try:
        progress(f"block characterisation at {settings['corner'] or 'an unnamed corner'}")
        params = model.Parameters.from_figures(blocks.characterise(header, netlist, folder))
        check_corner(params)
        progress("transistor run of the 2 mV case")
        transistor = check_transistor(blocks.transistor_run(header, netlist, folder))
        run_bench(params, transistor, settings["seed"])
    except ValueError as error:
        raise SystemExit(f"model: {error}") from None


if __name__ == "__main__":
    main()
