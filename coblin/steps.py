"""Worst attenuator step"""

import math
import os
import sys

STEP_DB = 3.0
STEP_COUNT = 8
FILE_NAME = "steps.txt"


def read_steps(path):
    """The eight steps in order, from a file of `stepN_db = value` lines."""
    steps = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            name, equals, value = line.partition("=")
            name = name.strip()
            if not equals or not name.startswith("step") or not name.endswith("_db"):
                raise ValueError(f"{path}:{number}: not a step line: {line.strip()!r}")
            try:
                index = int(name[len("step"):-len("_db")])
                steps_value = float(value)
            except ValueError:
                raise ValueError(f"{path}:{number}: unreadable step: {line.strip()!r}") from None
            if not math.isfinite(steps_value):
                raise ValueError(f"{path}:{number}: {name} is not a finite number")
            if index in steps:
                raise ValueError(f"{path}:{number}: {name} given twice")
            steps[index] = steps_value
    expected = list(range(1, STEP_COUNT + 1))
    if sorted(steps) != expected:
        found = ", ".join(f"step{index}_db" for index in sorted(steps)) or "none"
        raise ValueError(f"{path}: need step1_db to step{STEP_COUNT}_db, found {found}")
    return [steps[index] for index in expected]


def worst_error(steps):
    """Largest deviation of any step from 3 dB."""
    if len(steps) != STEP_COUNT:
        raise ValueError(f"need {STEP_COUNT} steps, got {len(steps)}")
    if not all(math.isfinite(step) for step in steps):
        raise ValueError("a step is not a finite number")
    return max(abs(step - STEP_DB) for step in steps)


def main(arguments):
    # the atten deck leaves steps.txt in the run folder, one `stepN_db = value` line per step
    if arguments:
        raise SystemExit("usage: python3 -m coblin.steps")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise SystemExit("SIGNOFF_DIR is not set to a run folder")
    path = os.path.join(folder, FILE_NAME)
    try:
        steps = read_steps(path)
        error = worst_error(steps)
    except (ValueError, OSError) as problem:
        raise SystemExit(f"atten: {problem}") from None
    print(f"steps: read {len(steps)} steps from {path}", flush=True)
    print(f"step_err_db = {error:.6g}", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
