"""Worst attenuator step"""

import math
import subprocess
import sys

import pytest

from coblin import steps

ROOT = __file__.rsplit("/tests/", 1)[0]
NOMINAL = [2.995, 3.025, 2.995, 3.025, 2.995, 3.025, 2.995, 3.025]


def write_steps(folder, values, names=None):
    names = names or [f"step{index}_db" for index in range(1, len(values) + 1)]
    path = folder / "steps.txt"
    path.write_text("".join(f"{name} = {value}\n" for name, value in zip(names, values)))
    return path


def run_steps(folder):
    environment = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "coblin.steps"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_known_answer():
    # the ideal unit counts give 0.025 dB at every other step
    assert steps.worst_error(NOMINAL) == pytest.approx(0.025, abs=1e-9)


def test_catches_a_factor_of_two_and_a_sign():
    doubled = [2 * step for step in NOMINAL]
    assert steps.worst_error(doubled) == pytest.approx(3.05, abs=1e-9)
    negated = [-step for step in NOMINAL]
    assert steps.worst_error(negated) == pytest.approx(6.025, abs=1e-9)


def test_picks_the_worst_in_both_orders():
    low_first = [2.6, 3.0, 3.0, 3.0, 3.0, 3.0, 3.0, 3.2]
    assert steps.worst_error(low_first) == pytest.approx(0.4, abs=1e-9)
    assert steps.worst_error(low_first[::-1]) == pytest.approx(0.4, abs=1e-9)
    high_first = [3.45, 3.0, 3.0, 3.0, 3.0, 3.0, 3.0, 2.8]
    assert steps.worst_error(high_first) == pytest.approx(0.45, abs=1e-9)
    assert steps.worst_error(high_first[::-1]) == pytest.approx(0.45, abs=1e-9)


def test_refuses_seven_steps():
    with pytest.raises(ValueError, match="need 8 steps"):
        steps.worst_error(NOMINAL[:7])


def test_refuses_nan():
    with pytest.raises(ValueError, match="finite"):
        steps.worst_error(NOMINAL[:7] + [math.nan])


def test_reads_the_file_in_step_order(tmp_path):
    names = [f"step{index}_db" for index in range(8, 0, -1)]
    path = write_steps(tmp_path, NOMINAL[::-1], names)
    assert steps.read_steps(path) == NOMINAL


def test_file_missing_a_step(tmp_path):
    path = write_steps(tmp_path, NOMINAL[:7])
    with pytest.raises(ValueError, match="need step1_db to step8_db"):
        steps.read_steps(path)


def test_file_with_nan(tmp_path):
    path = write_steps(tmp_path, NOMINAL[:7] + ["nan"])
    with pytest.raises(ValueError, match="not a finite number"):
        steps.read_steps(path)


def test_file_with_garbled_value(tmp_path):
    path = write_steps(tmp_path, NOMINAL[:7] + ["3.0x"])
    with pytest.raises(ValueError, match="unreadable step"):
        steps.read_steps(path)


def test_empty_file(tmp_path):
    (tmp_path / "steps.txt").write_text("")
    with pytest.raises(ValueError, match="found none"):
        steps.read_steps(tmp_path / "steps.txt")


def test_post_step_prints_the_worst(tmp_path):
    write_steps(tmp_path, [3.0, 3.0, 3.1, 3.0, 2.85, 3.0, 3.0, 3.0])
    result = run_steps(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "step_err_db = 0.15" in result.stdout


def test_post_step_fails_without_a_file(tmp_path):
    result = run_steps(tmp_path)
    assert result.returncode != 0
    assert "steps.txt" in result.stderr
    assert "step_err_db" not in result.stdout


def test_post_step_fails_on_an_empty_file(tmp_path):
    (tmp_path / "steps.txt").write_text("")
    result = run_steps(tmp_path)
    assert result.returncode != 0
    assert "found none" in result.stderr
