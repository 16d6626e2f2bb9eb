"""Controller RTL against the model, clock by clock"""

import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

from coblin import logic, model

PERIOD_PS = 62500
RESET_CLOCKS = 3
CODE_8 = "00000000"


def lines(code):
    """T[8:1] of a code as the simulator prints it, T[8] first."""
    return "".join(str(int(level)) for level in reversed(model.thermometer(code)))


def sample(dut):
    return {
        "t": str(dut.t.value),
        "ovld": str(dut.ovld.value),
        "int_rst": str(dut.int_rst.value),
        "lna_rst_n": str(dut.lna_rst_n.value),
    }


def compare(seen, expected):
    return all(seen[name] == value for name, value in expected.items())


def describe(clock, seen, expected):
    rtl = " ".join(f"{name} {value}" for name, value in seen.items())
    want = " ".join(f"{name} {value}" for name, value in expected.items())
    return f"clock {clock}: RTL {rtl}; model {want}"


def drive_pins(dut, case, edge):
    att, override = case.pins_at_edge(edge)
    dut.att.value = att
    dut.att_ovr.value = int(override)


async def run_case(dut, case):
    """Clocks compared and the first disagreement, or None."""
    first = None
    clocks = 0

    def check(clock, expected):
        nonlocal first, clocks
        clocks += 1
        seen = sample(dut)
        if first is None and not compare(seen, expected):
            first = describe(clock, seen, expected)

    # hold reset with the reset pins
    dut.rst_n.value = 0
    dut.bs.value = 0
    drive_pins(dut, case, 0)
    for _ in range(RESET_CLOCKS):
        await FallingEdge(dut.clk)
        check("reset", {"t": CODE_8, "ovld": "0", "int_rst": "1", "lna_rst_n": "0"})

    # release between two edges and follow the internal reset
    controller = model.Controller(case.rules(), att=case.reset_att, override=case.reset_override)
    dut.rst_n.value = 1
    for edge in range(1, logic.START_EDGE):
        drive_pins(dut, case, edge)
        await FallingEdge(dut.clk)
        loaded = edge >= logic.LOAD_EDGE
        released = edge == logic.START_EDGE - 1
        check(edge - logic.START_EDGE, {
            "t": lines(controller.applied) if loaded else CODE_8,
            "ovld": "0",
            "int_rst": "0" if released else "1",
            "lna_rst_n": "1" if released else "0",
        })

    # step the model with the bits and pins of each clock
    for clock, bit in enumerate(case.bits):
        dut.bs.value = bit
        drive_pins(dut, case, logic.START_EDGE + clock)
        await FallingEdge(dut.clk)
        code = controller.clock(bit, case.att[clock], case.override[clock])
        check(clock, {
            "t": lines(code),
            "ovld": str(int(controller.ovld)),
            "int_rst": str(int(controller.int_rst)),
            "lna_rst_n": "1",
        })
    return clocks, first


@cocotb.test()
async def cases(dut):
    with open(os.environ["LOGIC_CASES"]) as handle:
        group = [logic.Case(**entry) for entry in json.load(handle)]
    dut.rst_n.value = 0
    cocotb.start_soon(Clock(dut.clk, PERIOD_PS, units="ps").start())

    for case in group:
        dut._log.info("case %s, %d clocks", case.name, len(case.bits))
        clocks, first = await run_case(dut, case)
        verdict = "pass" if first is None else f"fail first={first}"
        with open(os.environ["LOGIC_RESULTS"], "a") as handle:
            handle.write(f"case {case.name} clocks={clocks} {verdict}\n")
        dut._log.info("case %s: %s", case.name, verdict)
