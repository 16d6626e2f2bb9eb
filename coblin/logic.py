"""Controller bench and reset test in Icarus"""

import dataclasses
import glob
import json
import os
import re
import shutil
import subprocess
import sys
import warnings

import numpy as np

from coblin import model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "coblin_ctrl.sv")
BENCH = os.path.join(ROOT, "logic")
RESET_TEST = os.path.join(BENCH, "reset_test.sv")
CASES = os.path.join(ROOT, "tests", "cases", "logic")

# The pins pass two synchroniser stages and the register that holds them for the filter, so the
# model sees a pin sampled at edge k in the clock of edge k + PIN_LATENCY.
PIN_LATENCY = 3

# Edges after RST_N rises: the pin code is on T after LOAD_EDGE, the LNA and the integrators
# leave reset after START_EDGE - 1, and the model's clock 0 is START_EDGE.
LOAD_EDGE = 5
START_EDGE = 7

PARAMETERS = ("RUN_CLOCKS", "QUIET_BITS", "SUM_CLOCKS", "UPPER_ONES", "LOWER_ONES", "APPLY_CLOCKS")
RESET_CASES = ("reset_pulse", "reset_1_clock", "reset_2_clocks", "reset_3_clocks", "reset_stopped_clock")

# tt figures of the model bench in the sign-off run of commit b166600 (its param_ lines)
TT_FIGURES = {
    "temp_c": 27.0, "vdd_v": 1.2, "ref_v": 0.5, "unit_cap_f": 2.10748e-13, "unit_sigma": 0.000847458,
    "cf40_f": 4.0461e-13, "cf20_f": 4.0461e-12, "sum_cap_f": 5.42238e-12, "lna_a0_db": 89.8906,
    "lna_gain40_db": 39.9641, "lna_gain20_db": 19.9662, "lna_bw_hz": 1.25703e6, "lna_hp_hz": 2439.85,
    "lna_noise_v": 1.43949e-8, "cs1_f": 5.02514e-13, "ch1_f": 2.00421e-12, "cs2_f": 2.40156e-13,
    "cdac2_f": 1.20239e-13, "ch2_f": 7.9718e-13, "int1_a0_db": 53.016, "int2_a0_db": 52.5563,
    "int1_tau_s": 2.0553e-9, "int2_tau_s": 2.03576e-9, "comp_offset_v": -3.34354e-5,
}


class LogicError(Exception):
    pass


@dataclasses.dataclass
class Case:
    name: str
    bits: list
    att: list
    override: list
    reset_att: int = model.MAX_CODE
    reset_override: bool = False
    parameters: dict = dataclasses.field(default_factory=dict)

    def rules(self):
        quiet_bits = self.parameters.get("QUIET_BITS", 20)
        return model.Rules(run_clocks=self.parameters.get("RUN_CLOCKS", 16),
                           quiet_clocks=2 ** quiet_bits,
                           sum_clocks=self.parameters.get("SUM_CLOCKS", 16),
                           upper=self.parameters.get("UPPER_ONES", 10),
                           lower=self.parameters.get("LOWER_ONES", 6),
                           apply_clocks=self.parameters.get("APPLY_CLOCKS", 140))

    def pins_at_edge(self, edge):
        """ATT and ATT_OVR driven for the RTL edge `edge` after release (1 is the first)."""
        clock = edge - START_EDGE + PIN_LATENCY
        if clock < 0:
            return self.reset_att, self.reset_override
        clock = min(clock, len(self.bits) - 1)
        return self.att[clock], self.override[clock]


# Written patterns

def parse_fields(words, where):
    fields = {}
    for word in words:
        if "=" not in word:
            raise LogicError(f"{where}: expected NAME=VALUE, got {word!r}")
        key, value = word.split("=", 1)
        if key in fields:
            raise LogicError(f"{where}: {key} given twice")
        fields[key] = value
    return fields


def pin_value(text, low, high, where):
    if not re.fullmatch(r"\d+", text) or not low <= int(text) <= high:
        raise LogicError(f"{where}: {text!r} is not a whole number from {low} to {high}")
    return int(text)


def read_case(path):
    """A written pattern: `param`, `reset` and `COUNT bits=PATTERN att=N ovr=0|1` lines."""
    name = os.path.splitext(os.path.basename(path))[0]
    case = Case(name=name, bits=[], att=[], override=[])
    pattern, att, override = None, None, None
    seen_reset = False
    with open(path) as handle:
        lines = handle.readlines()
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        words = line.split("#", 1)[0].split()
        if not words:
            continue

        # build parameters
        if words[0] == "param":
            for key, value in parse_fields(words[1:], where).items():
                if key not in PARAMETERS:
                    raise LogicError(f"{where}: unknown parameter {key}")
                case.parameters[key] = pin_value(value, 1, 1 << 20, where)
            continue

        # pins held through the reset
        if words[0] == "reset":
            fields = parse_fields(words[1:], where)
            if set(fields) != {"att", "ovr"} or seen_reset or case.bits:
                raise LogicError(f"{where}: one reset line with att and ovr must come before the clocks")
            case.reset_att = pin_value(fields["att"], 0, 15, where)
            case.reset_override = bool(pin_value(fields["ovr"], 0, 1, where))
            att, override = case.reset_att, case.reset_override
            seen_reset = True
            continue

        # clocks
        if not seen_reset:
            raise LogicError(f"{where}: the reset line must come first")
        count = pin_value(words[0], 1, 1 << 22, where)
        fields = parse_fields(words[1:], where)
        unknown = set(fields) - {"bits", "att", "ovr"}
        if unknown:
            raise LogicError(f"{where}: unknown field {', '.join(sorted(unknown))}")
        if "bits" in fields:
            if not re.fullmatch(r"[01]+", fields["bits"]):
                raise LogicError(f"{where}: bits must be a pattern of 0 and 1")
            pattern = fields["bits"]
        if pattern is None:
            raise LogicError(f"{where}: no bit pattern given yet")
        if "att" in fields:
            att = pin_value(fields["att"], 0, 15, where)
        if "ovr" in fields:
            override = bool(pin_value(fields["ovr"], 0, 1, where))
        case.bits += [int(pattern[index % len(pattern)]) for index in range(count)]
        case.att += [att] * count
        case.override += [override] * count

    if not case.bits:
        raise LogicError(f"{path}: no clocks")
    return case


# Bitstreams of the model

def model_case(name, profile, reset_att, reset_override, quiet_bits, seed):
    """Case from a model run over a stepped amplitude profile, (port peak volts, clocks) each."""
    params = model.Parameters.from_figures(TT_FIGURES)
    amplitude = np.concatenate([np.full(int(clocks), value) for value, clocks in profile])
    clocks = amplitude.size
    override = np.zeros(clocks, dtype=bool)
    override[0] = reset_override
    rules = model.Rules(quiet_clocks=2 ** quiet_bits)
    record = model.simulate(params, amplitude, att=reset_att, override=override, rules=rules,
                            rng=np.random.default_rng(seed))
    if not np.any(record["int_rst"]):
        raise LogicError(f"{name}: the model run applies no step up")
    parameters = {} if quiet_bits == 20 else {"QUIET_BITS": quiet_bits}
    return Case(name=name, bits=record["bits"].tolist(), att=[reset_att] * clocks,
                override=override.tolist(), reset_att=reset_att, reset_override=reset_override,
                parameters=parameters)


def ramp(start, stop, clocks, pieces=40):
    levels = np.linspace(start, stop, pieces)
    return [(level, clocks // pieces) for level in levels]


def model_cases():
    """Stepped, ramped and bursty carriers in the 40 dB range, each with its own seed."""
    stepped = [(2e-3, 1000), (20e-3, 5000), (2e-3, 6000)]
    ramped = ramp(0.5e-3, 40e-3, 12000)
    bursty = [(15e-3, 800), (1e-3, 2000)] * 4
    return [
        model_case("model_stepped", stepped, 0, True, 10, seed=11),
        model_case("model_ramped", ramped, 0, True, 20, seed=12),
        model_case("model_bursty", bursty, 8, False, 10, seed=13),
    ]


def all_cases():
    cases = model_cases()
    paths = sorted(glob.glob(os.path.join(CASES, "*.case")))
    if not paths:
        raise LogicError(f"no written patterns in {CASES}")
    cases += [read_case(path) for path in paths]
    names = [case.name for case in cases]
    if len(set(names)) != len(names):
        raise LogicError("two cases share a name")
    return cases


# Results

RESULT = re.compile(r"^case (\S+) clocks=(\d+) (pass|fail)(?: first=(.*))?$")
RESET_RESULT = re.compile(r"^reset (\S+) unknown=(\d+) errors=(\d+)$")
RESET_MISS = re.compile(r"^reset (\S+) miss: (.+)$")


def parse_results(text, expected):
    """Failed case names with their first disagreement, from the bench's result lines."""
    found, misses = set(), {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = RESULT.match(line)
        if not match:
            raise LogicError(f"unparsed result line: {line!r}")
        name, clocks, verdict, first = match.groups()
        if name not in expected:
            raise LogicError(f"result of an unknown case {name}")
        if name in found:
            raise LogicError(f"two results for case {name}")
        if int(clocks) == 0:
            raise LogicError(f"case {name} ran no clocks")
        if verdict == "fail" and not first:
            raise LogicError(f"case {name} failed without its first disagreement")
        found.add(name)
        if verdict == "fail":
            misses[name] = first
    missing = sorted(set(expected) - found)
    if missing:
        raise LogicError(f"no result for case {', '.join(missing)}")
    return misses


def parse_reset(text, expected=RESET_CASES):
    """Unknown output bits and failed checks of the reset test, from its log."""
    unknown, misses, found, done = 0, {}, set(), False
    for line in text.splitlines():
        if not line.startswith("reset "):
            continue
        if line == "reset done":
            done = True
            continue
        match = RESET_MISS.match(line)
        if match:
            name, detail = match.groups()
            if name not in expected:
                raise LogicError(f"miss of an unknown reset case {name}")
            misses.setdefault(name, detail)
            continue
        match = RESET_RESULT.match(line)
        if not match:
            raise LogicError(f"unparsed reset test line: {line!r}")
        name, count, errors = match.group(1), int(match.group(2)), int(match.group(3))
        if name not in expected or name in found:
            raise LogicError(f"unexpected or repeated reset case {name}")
        found.add(name)
        unknown += count
        if errors and name not in misses:
            raise LogicError(f"reset case {name} has {errors} errors but no miss line")
        if not errors:
            misses.pop(name, None)
    missing = sorted(set(expected) - found)
    if missing or not done:
        raise LogicError(f"the reset test ended early, no result for {', '.join(missing) or 'its end'}")
    return unknown, misses


# Runs

def run(command, folder, log_name, environment=None):
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    with open(os.path.join(folder, log_name), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{' '.join(command[:2])} failed, see {os.path.join(folder, log_name)}")
    return result.stdout


def run_bench(cases, folder):
    """Build one image for each parameter set and run its cases through cocotb."""
    warnings.filterwarnings("ignore", message="Python runners")
    from cocotb.runner import get_results, get_runner

    # The runner hands its own sys.path to the simulator's Python.
    for path in (BENCH, ROOT):
        if path not in sys.path:
            sys.path.insert(0, path)

    groups = {}
    for case in cases:
        groups.setdefault(tuple(sorted(case.parameters.items())), []).append(case)

    results_path = os.path.join(folder, "results.txt")
    open(results_path, "w").close()
    for index, (parameters, members) in enumerate(sorted(groups.items())):
        build = os.path.join(folder, f"build_{index}")
        label = " ".join(f"{key}={value}" for key, value in parameters) or "default parameters"
        print(f"logic: building the controller with {label}", flush=True)
        runner = get_runner("icarus")
        runner.build(verilog_sources=[RTL], hdl_toplevel="coblin_ctrl", parameters=dict(parameters),
                     build_dir=build, always=True, log_file=os.path.join(build, "build.log"))
        names = [case.name for case in members]
        group_path = os.path.join(build, "cases.json")
        with open(group_path, "w") as handle:
            json.dump([dataclasses.asdict(case) for case in members], handle)
        print(f"logic: running {', '.join(names)}", flush=True)
        environment = {
            "LOGIC_CASES": group_path,
            "LOGIC_RESULTS": results_path,
        }
        results_xml = runner.test(test_module="ctrl_bench", hdl_toplevel="coblin_ctrl", build_dir=build,
                                  test_dir=build, seed=1, extra_env=environment,
                                  results_xml=os.path.join(build, "results.xml"),
                                  log_file=os.path.join(build, "test.log"))
        tests, failed = get_results(results_xml)
        if tests != 1 or failed:
            raise LogicError(f"the cocotb run ended in an error, see {os.path.join(build, 'test.log')}")
    with open(results_path) as handle:
        return parse_results(handle.read(), [case.name for case in cases])


def run_reset(folder):
    image = os.path.join(folder, "reset_test.vvp")
    run(["iverilog", "-g2012", "-o", image, RESET_TEST, RTL], folder, "reset_build.log")
    print("logic: running the reset test", flush=True)
    return parse_reset(run(["vvp", "-n", image], folder, "reset_test.log"))


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LogicError("give a run folder or set SIGNOFF_DIR")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on the path")

    cases = all_cases()
    misses = run_bench(cases, folder)
    unknown, reset_misses = run_reset(folder)
    misses.update(reset_misses)

    for name, detail in sorted(misses.items()):
        print(f"logic: miss {name}: {detail}")
    print(f"failures = {len(misses)}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (LogicError, OSError, ValueError, ImportError) as error:
        raise SystemExit(f"logic: {error}") from None
