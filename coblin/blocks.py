"""Block parameters for the model"""

import math
import os
import re
import subprocess
import sys

import numpy as np

from coblin import post
from coblin.fit import CLOCK_HZ
from coblin.waves import read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
KIT_MODELS = os.path.join("ihp-sg13g2", "libs.tech", "ngspice", "models")
KIT_CELLS = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")

# reference levels that the benches drive on REFP and REFN
REFP_V = 0.70
REFN_V = 0.20

# capacitors of the model, each a P and N instance of one cell
CAPACITORS = {
    "cs1_f": ("mod", "xsample1p", "xsample1n"),
    "ch1_f": ("mod", "xhold1p", "xhold1n"),
    "cs2_f": ("mod", "xsample2p", "xsample2n"),
    "cdac2_f": ("mod", "xdac2p", "xdac2n"),
    "ch2_f": ("mod", "xhold2p", "xhold2n"),
}
RANGE_UNITS = 9

# loop coefficients must give a2 = 2 b1 c2 within this share, and equal sides within the next
LOOP_TOLERANCE = 0.01
SIDE_TOLERANCE = 0.001

FIGURES = ["temp_c", "vdd_v", "ref_v", "unit_cap_f", "unit_sigma", "cf40_f", "cf20_f", "sum_cap_f",
           "lna_a0_db", "lna_gain40_db", "lna_gain20_db", "lna_bw_hz", "lna_hp_hz", "lna_noise_v",
           "cs1_f", "ch1_f", "cs2_f", "cdac2_f", "ch2_f", "int1_a0_db", "int2_a0_db", "int1_tau_s",
           "int2_tau_s", "comp_offset_v"]

# ngspice log lines that void a run even when it exits with 0
FAILURE_PATTERNS = [
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
]
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def spice_number(text):
    """A SPICE number such as 18.25u or 1.5E-15."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def plain_expression(text):
    """Value of a product or sum of plain numbers, such as 0.9*1.5E-15."""
    text = text.strip().strip("'{}")
    if not re.fullmatch(r"[-+*/().\deE ]+", text):
        raise ValueError(f"not a plain number or product: {text!r}")
    try:
        value = eval(text, {"__builtins__": {}}, {})
    except (SyntaxError, ZeroDivisionError, TypeError):
        raise ValueError(f"unreadable expression: {text!r}") from None
    return float(value)


# Capacitors

def instance_size(path, name):
    """(w, l) in metres of the cap_cmim instance NAME in a SPICE file."""
    with open(path) as handle:
        lines = [line.split(";")[0].split() for line in handle]
    found = [words for words in lines if words and words[0].lower() == name.lower()]
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} instances named {name}, expected one")
    words = found[0]
    if len(words) < 4 or words[3].lower() != "cap_cmim":
        raise ValueError(f"{path}: {name} is not a cap_cmim")
    sizes = {}
    for word in words[4:]:
        key, equals, value = word.partition("=")
        if equals:
            sizes[key.lower()] = spice_number(value)
    if "w" not in sizes or "l" not in sizes:
        raise ValueError(f"{path}: {name} has no w and l")
    if sizes.get("m", 1) != 1:
        raise ValueError(f"{path}: {name} has m={sizes['m']:g}, read as one unit")
    return sizes["w"], sizes["l"]


def corner_section(header):
    """Path of the kit's capacitor corner file and its section, from the corner header."""
    with open(header) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 3 and words[0].lower() == ".lib" and words[1].endswith("cornerCAP.lib"):
                return words[1], words[2]
    raise ValueError(f"{header}: no .lib line of cornerCAP.lib")


def section_lines(path, section):
    lines, inside = [], False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".lib" and len(words) == 2 and words[1].lower() == section.lower():
                inside = True
            elif inside and words[0].lower() == ".endl":
                return lines
            elif inside:
                lines.append(line.strip())
    raise ValueError(f"{path}: no section {section}")


def cmim_model(corner_file, section):
    """Area and fringe capacitance and temperature terms of cap_cmim in one corner section."""
    carea, model_file = None, None
    for line in section_lines(corner_file, section):
        match = re.match(r"\.param\s+cap_carea\s*=\s*(.+)$", line, re.IGNORECASE)
        if match:
            carea = plain_expression(match.group(1))
        match = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if match and "capacitors_mod" in match.group(1):
            model_file = os.path.join(os.path.dirname(corner_file), match.group(1))
    if carea is None or model_file is None:
        raise ValueError(f"{corner_file}: section {section} sets no plain cap_carea or model file")
    with open(model_file) as handle:
        cards = [line for line in handle if re.match(r"\s*\.model\s+cmim_core\s", line, re.IGNORECASE)]
    if len(cards) != 1:
        raise ValueError(f"{model_file}: {len(cards)} cmim_core models, expected one")
    terms = dict(re.findall(r"(\w+)\s*=\s*([^\s)]+)", cards[0]))
    terms = {key.upper(): value for key, value in terms.items()}
    if terms.get("CJ", "").lower() != "cap_carea":
        raise ValueError(f"{model_file}: cmim_core does not take CJ from cap_carea")
    try:
        return {"carea": carea, "cjsw": spice_number(terms["CJSW"]), "tc1": spice_number(terms["TC1"]),
                "tc2": spice_number(terms["TC2"]), "tnom": spice_number(terms["TNOM"]),
                "model_file": model_file}
    except KeyError as missing:
        raise ValueError(f"{model_file}: cmim_core has no {missing.args[0]}") from None


def cmim_capacitance(width, length, model, temp_c):
    """Capacitance of one cap_cmim: area and perimeter terms, with the model's temperature terms."""
    if not (width > 0 and length > 0):
        raise ValueError("a capacitor needs a positive width and length")
    w_um, l_um = width * 1e6, length * 1e6
    nominal = model["carea"] * w_um * l_um + model["cjsw"] * 2 * (w_um + l_um)
    delta = temp_c - model["tnom"]
    return nominal * (1 + model["tc1"] * delta + model["tc2"] * delta * delta)


def cmim_sigma(width, length, kit_models):
    """Relative sigma of one cap_cmim from the kit's mismatch model.

    The kit's mismatch library draws agauss(1, A, 1) for each instance and scales the capacitor by
    1 + (draw - 1)/sqrt(area in um2), so the relative sigma is A over the square root of the area.
    """
    path = os.path.join(kit_models, "capacitors_mod_mismatch.lib")
    with open(path) as handle:
        text = handle.read()
    subcircuit = re.search(r"\.subckt\s+cap_cmim\s.*?\.ends", text, re.IGNORECASE | re.DOTALL)
    if not subcircuit:
        raise ValueError(f"{path}: no cap_cmim subcircuit")
    body = subcircuit.group(0)
    draw = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([^,\s]+)\s*,", body)
    if not draw or "sqrt(l*w*1e12)" not in body:
        raise ValueError(f"{path}: cap_cmim's mismatch is not agauss(1, A, 1) over sqrt(l*w*1e12)")
    return spice_number(draw.group(1)) / math.sqrt(width * length * 1e12)


def side_capacitance(cell, names, model, temp_c):
    """Mean capacitance of the P and N instances of a cell."""
    path = os.path.join(ROOT, "cells", f"{cell}.sp")
    values = [cmim_capacitance(*instance_size(path, name), model, temp_c) for name in names]
    return sum(values) / len(values)


def capacitors(header, temp_c):
    corner_file, section = corner_section(header)
    model = cmim_model(corner_file, section)
    figures = {}
    atten = os.path.join(ROOT, "cells", "atten.sp")
    unit = instance_size(atten, "xunit_p0_01")
    figures["unit_cap_f"] = cmim_capacitance(*unit, model, temp_c)
    figures["unit_sigma"] = cmim_sigma(*unit, os.path.dirname(corner_file))
    figures["cf40_f"] = side_capacitance("lna", ("xfeedback_p", "xfeedback_n"), model, temp_c)
    range_units = [side_capacitance("lna", (f"xrange_p{index}", f"xrange_n{index}"), model, temp_c)
                   for index in range(1, RANGE_UNITS + 1)]
    figures["cf20_f"] = figures["cf40_f"] + sum(range_units)
    for name, (cell, *instances) in CAPACITORS.items():
        figures[name] = side_capacitance(cell, instances, model, temp_c)
    return figures


def loop_coefficients(model, temp_c=27.0):
    """b1, c2 and a2 of each side of the modulator, from the capacitors in cells/mod.sp."""
    path = os.path.join(ROOT, "cells", "mod.sp")
    coefficients = {}
    for side in "pn":
        size = {name: cmim_capacitance(*instance_size(path, f"x{name}{side}"), model, temp_c)
                for name in ("sample1", "hold1", "sample2", "dac2", "hold2")}
        coefficients[side] = {"b1": size["sample1"] / size["hold1"],
                              "c2": size["sample2"] / size["hold2"],
                              "a2": size["dac2"] / size["hold2"]}
    return coefficients


def loop_problems(coefficients):
    """Reasons why the loop's NTF cannot be (1 - z^-1)^2; empty when it can."""
    problems = []
    for side, values in coefficients.items():
        target = 2 * values["b1"] * values["c2"]
        if abs(values["a2"] / target - 1) > LOOP_TOLERANCE:
            problems.append(f"{side.upper()} side has a2 = {values['a2']:.4f} against 2 b1 c2 = {target:.4f}")
    for name in ("b1", "c2", "a2"):
        p_value, n_value = coefficients["p"][name], coefficients["n"][name]
        if abs(p_value / n_value - 1) > SIDE_TOLERANCE:
            problems.append(f"{name} is {p_value:.4f} on the P side and {n_value:.4f} on the N side")
    return problems


def check_loop():
    kit_models = os.path.join(os.environ.get("PDK_ROOT", ""), KIT_MODELS)
    model = cmim_model(os.path.join(kit_models, "cornerCAP.lib"), "cap_typ")
    coefficients = loop_coefficients(model)
    for side, values in coefficients.items():
        for name, value in values.items():
            say(f"{name}_{side}", value)
    problems = loop_problems(coefficients)
    if problems:
        raise SystemExit("loop: " + "; ".join(problems) + ", so no quantiser gain makes the NTF (1 - z^-1)^2")
    print("loop: a2 = 2 b1 c2 on both sides", flush=True)


# Simulation results

def read_figures(text, names, source):
    """Values of the `name = value` lines of a log for each of NAMES, given exactly once."""
    figures = {}
    for name in names:
        lines = [line for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
        if len(lines) != 1:
            raise ValueError(f"{source}: {len(lines)} lines give {name}, expected one")
        text_value = lines[0].split("=", 1)[1].strip()
        try:
            if text_value.lower().lstrip("+-") in ("nan", "inf"):
                value = float(text_value)
            else:
                value = spice_number(text_value)
        except ValueError:
            raise ValueError(f"{source}: unparsed line {lines[0].strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{source}: {name} is not a finite number")
        figures[name] = value
    return figures


def settling_time_constant(times, values, step_time, tail_start, share=0.01):
    """Time constant of a single pole that settles to SHARE of the step in the same time.

    The tail after tail_start is fitted by a line, which takes out the slow droop of the integrator's
    DC resistors, and the step is that line at step_time less the level before the step.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("NaN in the step record")
    before = times < step_time
    tail = times >= tail_start
    if before.sum() < 2 or tail.sum() < 2:
        raise ValueError("the step record does not cover the time before the step and the tail")
    slope, offset = np.polyfit(times[tail], values[tail], 1)
    initial = float(np.mean(values[before]))
    step = slope * step_time + offset - initial
    if abs(step) == 0:
        raise ValueError("the integrator output does not step")
    error = np.abs(values - (slope * times + offset)) / abs(step)
    after = (times >= step_time) & (times < tail_start)
    outside = np.nonzero(after & (error > share))[0]
    if outside.size == 0:
        raise ValueError("the output settles within the first time point after the step")
    settled = times[outside[-1] + 1] - step_time
    return float(settled / math.log(1 / share))


def comparator_offset(input_values, clock, decision, times, vdd, settled=4):
    """Differential input at which the clocked comparator changes its decision, and the width over
    which its decisions are mixed.

    Each decision is read 0.8 of a clock after the rising clock edge that starts it, against the
    input at that edge. The input must rise, and the first and last `settled` decisions must each
    agree. Near its threshold the comparator can alternate or hold its last bit, so the offset is
    the input below which as many decisions fall as it took low ones.
    """
    edges = post.rising_edges(np.asarray(times), np.asarray(clock), vdd / 2)
    period = 1 / CLOCK_HZ
    edges = edges[edges + 0.8 * period <= times[-1]]
    if edges.size < 2 * settled + 1:
        raise ValueError(f"the comparator record holds {edges.size} clocks")
    inputs = np.interp(edges, times, input_values)
    bits = np.interp(edges + 0.8 * period, times, decision) > vdd / 2
    if np.any(np.diff(inputs) < 0):
        raise ValueError("the comparator input must not fall from clock to clock")
    low, high = bits[:settled], bits[-settled:]
    if np.any(low != low[0]) or np.any(high != high[0]) or low[0] == high[0]:
        raise ValueError(f"the comparator does not settle to one decision at each end of the ramp "
                         f"from {1e3 * inputs[0]:.3f} mV to {1e3 * inputs[-1]:.3f} mV")
    count = int(np.sum(bits == low[0]))
    changes = np.nonzero(bits[1:] != bits[:-1])[0]
    mixed = float(inputs[changes[-1] + 1] - inputs[changes[0]])
    return float((inputs[count - 1] + inputs[count]) / 2), mixed


# Runs

def controller_include(folder):
    """Copy of the controller's d_cosim wrapper with $ROOT filled in, as signoff does for a deck."""
    with open(os.path.join(ROOT, "rtl", "coblin_ctrl.sp")) as handle:
        text = handle.read()
    path = os.path.join(folder, "coblin_ctrl.sp")
    with open(path, "w") as handle:
        handle.write(text.replace("$ROOT", ROOT))
    return path


def top_deck(name, header, netlist, body, folder, extra=(), parameters=None):
    """Write NAME.sp in the run folder: the corner header, the cells and one deck of benches/model."""
    kit_cells = os.path.join(os.environ.get("PDK_ROOT", ""), KIT_CELLS)
    lines = [f"* COBLIN model parameters, {name}",
             f".include {header}",
             f".include {netlist}",
             f".include {kit_cells}"]
    lines += [f".include {path}" for path in extra]
    lines += [f".param {key}={value:.9g}" for key, value in (parameters or {}).items()]
    lines += [f".include {os.path.join(DECKS, body)}", ".end", ""]
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return path


def run_deck(deck, folder, log_name=None):
    """Run one deck in the run folder and return its log text."""
    log_path = os.path.join(folder, log_name) if log_name else deck[:-len(".sp")] + ".log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    with open(log_path) as handle:
        text = handle.read()
    name = os.path.basename(deck)
    if result.returncode != 0:
        raise ValueError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
    for line in text.splitlines():
        if any(pattern.search(line) for pattern in FAILURE_PATTERNS):
            raise ValueError(f"{name}: {line.strip()} (see {log_path})")
    return text


def read_record(folder, name, columns):
    """A wrdata record that a deck left in the run folder, with the columns that are used."""
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise ValueError(f"the deck left no {name}")
    record = read_wrdata(path)
    missing = [column for column in columns if column not in record]
    if missing:
        raise ValueError(f"{name} has no " + ", ".join(missing))
    return record


def lna_figures(header, netlist, folder):
    """Gains, open-loop gain, bandwidth, high-pass corner, noise and summing-node capacitance.

    The summing-node capacitance is the OTA's differential input capacitance a side at 60 kHz in
    the closed loop, from the current in the 0 V sources at its inputs. It leaves out the range
    capacitors, which load the summing node in the 40 dB range (cf20_f less cf40_f), and the
    summing node's wire, switches and array wiring, which the closed loop hides.
    """
    print("blocks: LNA in both ranges, code 0", flush=True)
    deck = top_deck("lna", header, netlist, "lna.sp", folder)
    names = ["lna_gain40_db", "lna_gain20_db", "lna_a0_db", "lna_bw_hz", "lna_hp_hz", "lna_noise_v",
             "ota_cin_f"]
    figures = read_figures(run_deck(deck, folder), names, "lna")
    figures["sum_cap_f"] = figures.pop("ota_cin_f")
    return figures


def integrator_figures(header, netlist, folder):
    print("blocks: integrators in their transfer phase", flush=True)
    deck = top_deck("integrators", header, netlist, "integrators.sp", folder)
    figures = read_figures(run_deck(deck, folder), ["int1_a0_db", "int2_a0_db"], "integrators")
    record = read_record(folder, "settle.txt", ["time", "step1", "step2"])
    for stage in ("1", "2"):
        figures[f"int{stage}_tau_s"] = settling_time_constant(record["time"], record[f"step{stage}"],
                                                              5e-9, 35e-9)
    return figures


def comparator_figures(header, netlist, folder, vdd):
    """Offset from a coarse ramp over 40 mV and a fine one over 5 mV about its result."""
    center = 0.0
    for name, span in (("comp_coarse", 40e-3), ("comp_fine", 5e-3)):
        print(f"blocks: comparator, ramp of {1e3 * span:g} mV about {1e3 * center:.3f} mV", flush=True)
        deck = top_deck(name, header, netlist, "comp.sp", folder,
                        parameters={"ramp_center": center, "ramp_span": span})
        run_deck(deck, folder)
        record = read_record(folder, "decisions.txt", ["time", "input", "clock", "decision"])
        center, mixed = comparator_offset(record["input"], record["clock"], record["decision"],
                                          record["time"], vdd)
        print(f"blocks: comparator decisions mixed over {1e3 * mixed:.3f} mV", flush=True)
    return {"comp_offset_v": center}


def characterise(header, netlist, folder):
    """Parameters of the model at the run's corner, in SI units."""
    temp_c = environment_float("SIGNOFF_TEMP")
    vdd = environment_float("SIGNOFF_VDD")
    figures = {"temp_c": temp_c, "vdd_v": vdd, "ref_v": REFP_V - REFN_V}
    figures.update(capacitors(header, temp_c))
    figures.update(lna_figures(header, netlist, folder))
    figures.update(integrator_figures(header, netlist, folder))
    figures.update(comparator_figures(header, netlist, folder, vdd))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError("no figure for " + ", ".join(missing))
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not a finite number")
    return {name: float(figures[name]) for name in FIGURES}


def transistor_run(header, netlist, folder):
    """The 2 mV whole-circuit case of the small bench and its correlation figures."""
    print("blocks: whole-circuit transient, 2 mV, code 0, 40 dB", flush=True)
    deck = top_deck("transistor", header, netlist, "transistor.sp", folder,
                    extra=[controller_include(folder)])
    # The fit reads the CPU time from run.log, as it does in the small bench's folder.
    run_deck(deck, folder, "run.log")
    read_record(folder, "wave.txt", ["time", "port", "bs", "clk", "strobe", "int2p", "int2n"])
    figures = post.whole_circuit_figures("small", folder, environment_float("SIGNOFF_VDD"))
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"transistor run: {name} is not a finite number")
    return figures


def environment_float(name):
    text = os.environ.get(name)
    if text is None:
        raise ValueError(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is not a finite number: {text!r}")
    return value


def main(arguments):
    usage = "usage: python3 -m coblin.blocks [transistor | loop]"
    if len(arguments) > 1 or (arguments and arguments[0] not in ("transistor", "loop")):
        raise SystemExit(usage)
    try:
        if arguments == ["loop"]:
            check_loop()
            return
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        folder = os.environ.get("SIGNOFF_DIR")
        if not (header and netlist and folder and os.path.isdir(folder)):
            raise SystemExit("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
        if arguments == ["transistor"]:
            figures = transistor_run(header, netlist, folder)
        else:
            figures = characterise(header, netlist, folder)
    except (ValueError, OSError) as error:
        raise SystemExit(f"blocks: {error}") from None
    for name, value in figures.items():
        say(name, value)


if __name__ == "__main__":
    main(sys.argv[1:])
