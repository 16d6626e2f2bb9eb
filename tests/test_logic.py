"""Controller bench helpers"""

import pytest

from coblin import logic

CASE_TEXT = """# two segments
param QUIET_BITS=8
reset att=4 ovr=1
3 bits=10 ovr=0
2 bits=1 att=12
"""


def write(tmp_path, text, name="sample.case"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# Written patterns

def test_case_reads_bits_and_pins_clock_by_clock(tmp_path):
    case = logic.read_case(write(tmp_path, CASE_TEXT))
    assert case.name == "sample"
    assert case.parameters == {"QUIET_BITS": 8}
    assert (case.reset_att, case.reset_override) == (4, True)
    assert case.bits == [1, 0, 1, 1, 1]
    assert case.att == [4, 4, 4, 12, 12]
    assert case.override == [False] * 5
    assert case.rules().quiet_clocks == 256


def test_pins_reach_the_model_after_the_latency(tmp_path):
    case = logic.read_case(write(tmp_path, CASE_TEXT))
    edge_of_clock_3 = logic.START_EDGE + 3 - logic.PIN_LATENCY
    assert case.pins_at_edge(edge_of_clock_3) == (12, False)
    assert case.pins_at_edge(edge_of_clock_3 - 1) == (4, False)
    assert case.pins_at_edge(logic.START_EDGE - logic.PIN_LATENCY - 1) == (4, True)
    assert case.pins_at_edge(1000) == (12, False)


@pytest.mark.parametrize("text, message", [
    ("3 bits=10\n", "reset line must come first"),
    ("reset att=4 ovr=1\n3 bits=12\n", "pattern of 0 and 1"),
    ("reset att=16 ovr=1\n3 bits=1\n", "from 0 to 15"),
    ("reset att=4 ovr=1\n3 bits=1 gain=1\n", "unknown field"),
    ("reset att=4 ovr=1\n3 att=2\n", "no bit pattern"),
    ("reset att=4 ovr=1\n", "no clocks"),
    ("param DEPTH=3\nreset att=4 ovr=1\n3 bits=1\n", "unknown parameter"),
    ("reset att=4 ovr=1\nthree bits=1\n", "whole number"),
])
def test_garbled_case_fails(tmp_path, text, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.read_case(write(tmp_path, text))


def test_written_patterns_all_read():
    cases = logic.all_cases()
    names = {case.name for case in cases}
    assert {"run_15", "run_16", "run_17", "run_32", "quiet", "att_skew"} <= names


# Bench results

def test_results_list_the_failed_cases():
    text = "case a clocks=10 pass\ncase b clocks=12 fail first=clock 3: RTL t 0; model t 1\n"
    assert logic.parse_results(text, ["a", "b"]) == {"b": "clock 3: RTL t 0; model t 1"}
    assert logic.parse_results(text.replace("fail first=clock 3: RTL t 0; model t 1", "pass"), ["b", "a"]) == {}


@pytest.mark.parametrize("text, message", [
    ("case a clocks=10 pass\n", "no result for case b"),
    ("case a clocks=10 pass\ncase b clocks=10 pass\ncase b clocks=10 pass\n", "two results"),
    ("case a clocks=10 pass\ncase b clocks=10 fail\n", "without its first"),
    ("case a clocks=10 pass\ncase b clocks=0 pass\n", "ran no clocks"),
    ("case a clocks=10 pass\ncase b clocks=ten pass\n", "unparsed"),
    ("case a clocks=10 pass\ncase c clocks=10 pass\n", "unknown case"),
])
def test_garbled_results_fail(text, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.parse_results(text, ["a", "b"])


# Reset test log

RESET_LOG = """reset reset_pulse unknown=3 errors=0
reset reset_1_clock miss: at once in reset: T xxxxxxxx
reset reset_1_clock unknown=8 errors=2
reset reset_2_clocks unknown=0 errors=0
reset reset_3_clocks unknown=0 errors=0
reset reset_stopped_clock unknown=0 errors=0
reset done
"""


def test_reset_log_sums_unknown_bits_and_lists_misses():
    unknown, misses = logic.parse_reset(RESET_LOG)
    assert unknown == 11
    assert misses == {"reset_1_clock": "at once in reset: T xxxxxxxx"}


@pytest.mark.parametrize("text, message", [
    (RESET_LOG.replace("reset done\n", ""), "ended early"),
    (RESET_LOG.replace("reset reset_pulse unknown=3 errors=0\n", ""), "reset_pulse"),
    (RESET_LOG.replace("unknown=3", "unknown=three"), "unparsed"),
    (RESET_LOG.replace("reset reset_1_clock miss: at once in reset: T xxxxxxxx\n", ""), "no miss line"),
    (RESET_LOG + "reset reset_pulse unknown=0 errors=0\n", "repeated"),
])
def test_garbled_reset_log_fails(text, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.parse_reset(text)
