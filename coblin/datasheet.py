"""Datasheet generator"""

import argparse
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np

from coblin import fit, model, records
from coblin.waves import read_wrdata

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
TEMPLATE = "doc/datasheet.md.in"
OUTPUT = "doc/datasheet.md"
LIMITS = "signoff/coblin.limits.toml"
PENDING = "signoff/pending"
CURVES = "sweeps/datasheet.toml"
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")
STEPS = 8

# Name the model and logic rows. Every other measured row simulates the schematic with the
# extracted attenuator, because the configuration gives the attenuator its layout and extracts it.
SOURCES = {
    "model_agree": "model against schematic",
    "sndr_goal": "model",
    "logic_bench": "RTL in Icarus against the model",
    "logic_reset": "RTL in Icarus",
    "flow_setup": "routed controller, slow and fast Liberty",
    "flow_hold": "routed controller, slow and fast Liberty",
    "flow_route": "routed controller",
}
EXTRACTED = "schematic, extracted attenuator"

# pending rows that are no table row
RUN_ROWS = {
    "cpu_time": "simulation time of a whole-circuit run",
    "review_r29": "overload recovery at the slow corners (design review R29)",
    "comparator_clock_gate": "comparator clock gate at the integrator reset",
    "tool_netlist_label": "netlist label of the sign-off table",
}


def progress(text):
    print(f"datasheet: {text}", flush=True)


# Inputs

def read_limits(path=LIMITS):
    """Row name of each `about` text of the locked limits, and each row's entry."""
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: can't be read ({error})") from None
    rows = {}
    for entry in limits.get("spec", []):
        if "name" not in entry or "about" not in entry:
            raise ValueError(f"{path}: a [[spec]] row lacks its name or about text")
        rows[entry["about"]] = entry
    if not rows:
        raise ValueError(f"{path}: no [[spec]] rows")
    return rows


def read_pending(path=PENDING):
    """Reason of each pending row, keyed by the row's last name part."""
    pending = {}
    for number, line in enumerate(records.read_text(path).splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise ValueError(f"{path}:{number}: a row needs a key and a reason")
        key, reason = parts
        pending[key.split(":")[-1]] = reason.strip()
    return pending


def short_reason(reason):
    """The reason up to its figures, which follow the first colon or semicolon.

    A reason that blames the sign-off command keeps its 'tool:' prefix and the clause after it.
    """
    prefix = ""
    if reason.startswith("tool: "):
        prefix, reason = "tool: ", reason[len("tool: "):]
    cut = min((index for index in (reason.find(": "), reason.find("; ")) if index > 0), default=len(reason))
    return prefix + reason[:cut]


def sndr_curve(path):
    """Level (FS) and SNDR with every impairment, without kT/C and ideal, from a model bench log."""
    lines = records.read_text(path).splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("# level (FS), SNDR")]
    if len(starts) != 1:
        raise ValueError(f"{path}: expected one SNDR sweep table, found {len(starts)}")
    rows = []
    for line in lines[starts[0] + 1:]:
        if not line.startswith("# ") or not re.match(r"^# \d", line):
            break
        try:
            numbers = [float(text) for text in line[2:].split()]
        except ValueError:
            raise ValueError(f"{path}: garbled SNDR sweep line {line!r}") from None
        if len(numbers) != 7:
            raise ValueError(f"{path}: SNDR sweep line {line!r} holds {len(numbers)} numbers, expected 7")
        rows.append(numbers[:4])
    if len(rows) < 2:
        raise ValueError(f"{path}: the SNDR sweep table holds {len(rows)} levels")
    return np.array(rows)


def model_log(signoff, corner):
    return os.path.join(signoff, "coblin", "spec", "model", corner, "command.log")


def post_figures(signoff, bench, corner):
    return records.read_figures(os.path.join(signoff, "coblin", "spec", bench, corner, "post.log"))


def circuit_matches(signoff, root="."):
    """Whether the cells and the AC benches' front end here are those of the sign-off run."""
    path = os.path.join(signoff, "coblin", "report.json")
    try:
        with open(path) as handle:
            inputs = json.load(handle)["inputs"]
    except (OSError, ValueError, KeyError) as error:
        raise ValueError(f"{path}: no input list ({error})") from None
    names = [name for name in inputs if name.startswith("cells/") or name == "benches/front.inc"]
    if not names:
        raise ValueError(f"{path}: the input list names no cell")
    for name in names:
        try:
            with open(os.path.join(root, name), "rb") as handle:
                digest = hashlib.sha256(handle.read()).hexdigest()
        except OSError:
            return False
        if digest != inputs[name]:
            return False
    return True


def tree_commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0:
        raise ValueError("git can't name the commit of this tree")
    return result.stdout.strip()


# Tables

def figure_text(value, digits=4):
    return f"{float(value):.{digits}g}"


def characteristics(table, limits, pending):
    """Markdown rows of the electrical characteristics, and the rows that are not met."""
    lines = ["| Row | Condition | Limit | Worst (corner) | Unit | Source | State |",
             "|---|---|---|---|---|---|---|"]
    open_rows, names = [], set()
    for row in table:
        entry = limits.get(row["Row"])
        if entry is None:
            raise ValueError(f"table row {row['Row']!r} matches no row of {LIMITS}")
        name = entry["name"]
        names.add(name)
        measured = bool(row["Worst"])
        worst = f"{figure_text(row['Worst'])} ({row['Where']})" if measured else "not measured"
        source = SOURCES.get(name, EXTRACTED) if measured else "not run"
        lines.append(f"| `{name}` | {row['Row']} | {row['Limit']} | {worst} | {row['Unit']} | {source} | "
                     f"{row['Status']} |")
        if not row["Status"].startswith("met"):
            if name not in pending:
                raise ValueError(f"row {name} is {row['Status']!r} but is not in {PENDING}")
            open_rows.append((f"`{name}`", row["Status"], worst, short_reason(pending[name])))
    return "\n".join(lines), open_rows, names


def open_table(open_rows, pending, figures, table_names):
    """Open checks: rows that are not met, then the pending rows that are no row of the table."""
    rows = list(open_rows)
    for key, reason in pending.items():
        if key not in table_names:
            figure = figures.get(f"pending_{key}", "")
            rows.append((RUN_ROWS.get(key, f"`{key}`"), "open", figure, short_reason(reason)))
    lines = ["| Check | State | Figure of this run | Reason |", "|---|---|---|---|"]
    lines += [f"| {check} | {state} | {figure} | {reason} |" for check, state, figure, reason in rows]
    return "\n".join(lines)


def fill(template, figures):
    """Replace every {{name}}; a placeholder without a figure is an error."""
    missing = sorted(set(PLACEHOLDER.findall(template)) - set(figures))
    if missing:
        raise ValueError(f"no figure for the placeholder {', '.join(missing)}")
    return PLACEHOLDER.sub(lambda match: str(figures[match.group(1)]), template)


# Figures

def value_range(pairs, digits=4):
    values = [value for _, value in pairs]
    return figure_text(min(values), digits), figure_text(max(values), digits)


def run_figures(signoff, values):
    """Figures of the sign-off run that the prose quotes."""
    figures = {}

    # take the model's worst errors
    worst_amp, worst_phase = [], []
    for corner in CORNERS:
        log = records.read_figures(model_log(signoff, corner))
        source = model_log(signoff, corner)
        worst_amp.append((corner, records.need(log, "model_amp_worst_db", source)))
        worst_phase.append((corner, records.need(log, "model_phase_worst_deg", source)))
        if corner == "tt":
            figures["sndr_tt_db"] = f"{records.need(log, 'sndr_db', source):.2f}"
            figures["sndr_level_fs"] = f"{records.need(log, 'sndr_level_fs', source):.3g}"
            figures["onset_tt_fs"] = f"{records.need(log, 'run_onset_fs', source):.3g}"
    corner, amp = max(worst_amp, key=lambda item: abs(item[1]))
    figures["model_amp_worst_db"] = f"{amp:+.3f}"
    figures["model_amp_worst_corner"] = corner
    corner, phase = max(worst_phase, key=lambda item: abs(item[1]))
    figures["model_phase_worst_deg"] = f"{phase:+.2f}"
    figures["model_phase_worst_corner"] = corner

    # collect the CPU of the whole-circuit runs
    cpu, points = [], []
    for bench in ("small", "large"):
        for corner in CORNERS:
            post = post_figures(signoff, bench, corner)
            source = f"{bench} at {corner}"
            cpu.append(records.need(post, "cpu_s", source))
            points.append(records.need(post, "points_per_clock", source))
    figures["cpu_min_s"] = f"{min(cpu):,.0f}"
    figures["cpu_max_s"] = f"{max(cpu):,.0f}"
    figures["points_min"] = f"{min(points):.0f}"
    figures["points_max"] = f"{max(points):.0f}"
    figures["pending_cpu_time"] = f"{figures['cpu_min_s']} to {figures['cpu_max_s']} s against 720 s"

    # span the attenuator steps
    steps = [value for step in range(1, STEPS + 1) for _, value in records.values_of(values, f"atten_step{step}")]
    figures["step_samples"] = len(records.values_of(values, "atten_step1"))
    figures["step_min_db"] = f"{min(steps):.3f}"
    figures["step_max_db"] = f"{max(steps):.3f}"
    return figures


# Plots

def figure():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    plot, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.grid(True, which="both", alpha=0.3)
    return pyplot, plot, axes


def save(pyplot, plot, path):
    plot.tight_layout()
    plot.savefig(path, dpi=100, metadata={"Software": "python3 -m coblin.datasheet"})
    pyplot.close(plot)
    progress(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


def plot_gain(curves, path):
    pyplot, plot, axes = figure()
    for name, label in (("gain40", "40 dB range"), ("gain20", "20 dB range")):
        wave = curves[name]
        axes.semilogx(wave["frequency"], wave["gain"], label=label)
    axes.axvline(fit.CARRIER_HZ, color="grey", linestyle=":")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("OUT over port (dB)")
    axes.set_title("LNA gain at code 0, tt")
    axes.legend()
    save(pyplot, plot, path)


def plot_steps(values, path):
    pyplot, plot, axes = figure()
    codes = np.arange(1, STEPS + 1)
    steps = [np.array([value for _, value in records.values_of(values, f"atten_step{code}")]) for code in codes]
    means = np.array([step.mean() for step in steps])
    low = means - np.array([step.min() for step in steps])
    high = np.array([step.max() for step in steps]) - means
    nominal = [20 * math.log10(model.unit_count(code - 1) / model.unit_count(code)) for code in codes]
    axes.errorbar(codes, means, yerr=[low, high], fmt="o", capsize=4, label="mean, least and greatest")
    axes.plot(codes, nominal, "x", color="grey", label="unit-count ratio")
    axes.set_xlabel("code")
    axes.set_ylabel("step from the code before (dB)")
    axes.set_title(f"Attenuator steps, {steps[0].size} values a step")
    axes.legend()
    save(pyplot, plot, path)


def plot_noise(curves, path):
    pyplot, plot, axes = figure()
    wave = curves["noise"]
    axes.loglog(wave["frequency"], wave["vn"])
    axes.axvline(fit.CARRIER_HZ, color="grey", linestyle=":")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("port-referred noise (nV/rtHz)")
    axes.set_title("Input noise, 40 dB range, code 0, tt")
    save(pyplot, plot, path)


def bitstream_spectrum(params, level, clocks=2 ** 16, seed=1, settle=2048):
    """One-sided spectrum of the model's bitstream in dB of full scale, Hann window."""
    rng = np.random.default_rng(seed)
    signal_bin = model.tone_bin(clocks)
    tone = np.sin(2 * np.pi * signal_bin * np.arange(settle + clocks) / clocks)
    modulator = model.Modulator(params)
    output, _, _ = modulator.run(level * params.ref_v * tone, rng)
    kept = output[settle:] / params.ref_v
    window = np.hanning(clocks + 1)[:-1]
    spectrum = np.abs(np.fft.rfft(kept * window)) / (window.sum() / 2)
    frequency = np.arange(spectrum.size) * fit.CLOCK_HZ / clocks
    return frequency[1:], 20 * np.log10(np.maximum(spectrum[1:], 1e-12))


def plot_spectrum(params, level, path):
    pyplot, plot, axes = figure()
    frequency, power = bitstream_spectrum(params, level)
    axes.semilogx(frequency, power, linewidth=0.6)
    axes.axvline(model.BAND_HZ, color="grey", linestyle=":")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("bitstream (dBFS)")
    axes.set_title(f"Model bitstream at {level:g} of full scale, tt")
    save(pyplot, plot, path)


def plot_sndr(curve, path):
    pyplot, plot, axes = figure()
    for column, label in ((1, "every impairment"), (2, "without kT/C"), (3, "ideal loop")):
        axes.plot(curve[:, 0], curve[:, column], "o-", markersize=3, label=label)
    axes.set_xlabel("input level (of full scale)")
    axes.set_ylabel("SNDR in 100 kHz (dB)")
    axes.set_title("Model SNDR against input level, tt")
    axes.legend()
    save(pyplot, plot, path)


# Curves from the AC and noise decks

def run_curves(out):
    command = ["signoff", "sim", CURVES, "gain_curve", "noise_curve", "--corner", "tt", "--out", out, "-j", "2"]
    progress("running " + " ".join(command))
    if subprocess.run(command).returncode != 0:
        raise ValueError(f"the curve decks failed; see {out}")


def read_curves(out):
    base = os.path.join(out, "spec")
    curves = {
        "gain40": read_wrdata(os.path.join(base, "gain_curve", "tt", "gain40.txt")),
        "gain20": read_wrdata(os.path.join(base, "gain_curve", "tt", "gain20.txt")),
        "noise": read_wrdata(os.path.join(base, "noise_curve", "tt", "noise.txt")),
    }

    # merge the fine sweep across the tank's peak into the log sweep
    peak = read_wrdata(os.path.join(base, "noise_curve", "tt", "noise_peak.txt"))
    noise = curves["noise"]
    if "frequency" not in peak or "vn" not in peak:
        raise ValueError("the fine noise sweep lacks frequency or vn")
    frequency = np.concatenate([noise["frequency"].real, peak["frequency"].real])
    order = np.argsort(frequency)
    curves["noise"] = {"frequency": frequency[order],
                       "vn": np.concatenate([noise["vn"], peak["vn"]])[order]}
    for name, wave in curves.items():
        column = "vn" if name == "noise" else "gain"
        if "frequency" not in wave or column not in wave:
            raise ValueError(f"{name} curve lacks frequency or {column}")
        wave[column] = np.real(wave[column])
    return curves


def curve_at(wave, column, frequency):
    return float(np.interp(math.log(frequency), np.log(wave["frequency"].real), wave[column]))


# Generator

def generate(signoff, commit, curves_out, run_decks=True, template=TEMPLATE, output=OUTPUT, doc="doc"):
    spec = os.path.join(signoff, "coblin", "spec")
    table = records.read_table(os.path.join(spec, "table.md"))
    values = records.read_values(os.path.join(spec, "values.csv"))
    pending = read_pending()
    rows, open_rows, names = characteristics(table, read_limits(), pending)
    figures = run_figures(signoff, values)
    figures.update(commit=commit, characteristics=rows, open_checks=open_table(open_rows, pending, figures, names))

    # run the curves and name their circuit
    if run_decks:
        run_curves(curves_out)
    curves = read_curves(curves_out)
    if circuit_matches(signoff):
        figures["curve_circuit"] = f"the circuit files of the sign-off run (commit {commit})"
    else:
        figures["curve_circuit"] = f"the circuit of commit {tree_commit()}, which differs from that of the run"
    figures["curve_g40_db"] = f"{curve_at(curves['gain40'], 'gain', fit.CARRIER_HZ):.2f}"
    figures["curve_vn_nv"] = f"{curve_at(curves['noise'], 'vn', fit.CARRIER_HZ):.2f}"
    figures["generator"] = f"python3 -m coblin.datasheet (make datasheet RUN={commit})"

    # draw the plots
    tt_log = model_log(signoff, "tt")
    params = records.model_parameters(records.read_figures(tt_log), tt_log)
    plot_gain(curves, os.path.join(doc, "lna_gain.png"))
    plot_steps(values, os.path.join(doc, "atten_steps.png"))
    plot_noise(curves, os.path.join(doc, "input_noise.png"))
    plot_spectrum(params, float(figures["sndr_level_fs"]), os.path.join(doc, "model_spectrum.png"))
    plot_sndr(sndr_curve(tt_log), os.path.join(doc, "model_sndr.png"))

    text = fill(records.read_text(template), figures)
    with open(output, "w") as handle:
        handle.write(text)
    progress(f"wrote {output}")


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m coblin.datasheet")
    parser.add_argument("--signoff", required=True, help="sign-off folder that holds coblin/spec")
    parser.add_argument("--run", required=True, help="commit of that sign-off run")
    parser.add_argument("--curves", default="build/datasheet", help="folder of the curve decks' runs")
    parser.add_argument("--no-sim", action="store_true", help="read the curves of an earlier run")
    options = parser.parse_args(arguments)
    if not re.fullmatch(r"[0-9a-f]{7,40}", options.run):
        raise SystemExit(f"datasheet: --run {options.run!r} is not a commit")
    try:
        generate(options.signoff, options.run, options.curves, run_decks=not options.no_sim)
    except ValueError as error:
        raise SystemExit(f"datasheet: {error}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
