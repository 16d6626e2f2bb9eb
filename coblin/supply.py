"""Supply current with the controller on kit cells."""

import os
import subprocess
import sys

import numpy as np

from coblin import fit
from coblin.post import cpu_seconds, rising_edges, run_folder, say, supply_volts
from coblin.waves import read_wrdata

RESET_CLOCKS = 3
# The controller's own reset sequence holds its detectors for seven clocks after the release.
SETTLE_CLOCKS = 12
AVERAGE_CLOCKS = 32
BIT_DELAY_S = 3e-9
OUTPUT_LOAD = "5f"
OUTPUTS = ["t_1", "t_2", "t_3", "t_4", "t_5", "t_6", "t_7", "t_8", "ovld", "int_rst", "lna_rst_n"]


def corner_header(deck_path):
    """The model, option and parameter lines that head the run's deck, up to its cells."""
    lines = []
    with open(deck_path) as handle:
        for line in handle:
            if line.strip().lower().startswith(".include cells.spice"):
                return lines
            lines.append(line.rstrip("\n"))
    raise ValueError(f"{deck_path}: no `.include cells.spice` line ends the corner header")


def clock_bits(times, bitstream, clock, supply, start, count):
    """The bit of each of `count` clocks from `start` on, read half a clock after its rising edge."""
    edges = rising_edges(np.asarray(times), np.asarray(clock), supply / 2)
    edges = edges[edges >= start][:count]
    if edges.size != count:
        raise ValueError(f"only {edges.size} clocks after {start:g} s, the controller needs {count}")
    period = 1 / fit.CLOCK_HZ
    levels = np.interp(edges + period / 2, times, bitstream)
    return (levels > supply / 2).astype(int)


def bit_source(bits, supply, edge=0.2e-9):
    """PWL text of a bitstream that changes BIT_DELAY_S after each clock's rising edge."""
    period = 1 / fit.CLOCK_HZ
    points = [(0.0, 0.0)]
    level = 0.0
    for index, bit in enumerate(bits):
        new = supply * bit
        if new != level:
            at = index * period + BIT_DELAY_S
            points += [(at, level), (at + edge, new)]
            level = new
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def logic_deck(header, root, bits, supply):
    """Deck of the kit-cell controller alone, reset for RESET_CLOCKS and then fed `bits`."""
    period = 1 / fit.CLOCK_HZ
    clocks = RESET_CLOCKS + len(bits)
    release = RESET_CLOCKS * period + 30e-9
    start = (RESET_CLOCKS + SETTLE_CLOCKS) * period
    stop = start + AVERAGE_CLOCKS * period
    stream = bit_source([0] * RESET_CLOCKS + list(bits), supply)
    kit_cells = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                             "spice", "sg13g2_stdcell.spice")
    loads = "\n".join(f"cload_{name} {name} 0 {OUTPUT_LOAD}" for name in OUTPUTS)
    return f"""* COBLIN controller on kit cells
{chr(10).join(header)}
.include {kit_cells}
.include {root}/build/ctrl/coblin_ctrl.spice
.include {root}/benches/transient.inc

vlogic vdd_logic 0 {supply}
.param t_ramp=0
.include {root}/benches/clock.inc
vrst_n rst_n_source 0 pwl(0 0 {release:.6e} 0 {release + 1e-9:.6e} {supply})
rrst_n rst_n_source rst_n 1k
vbs bs 0 pwl({stream})
vatt_ovr att_ovr 0 0
vatt att 0 0
{loads}
xctrl clk rst_n bs att_ovr att att att att {" ".join(OUTPUTS)} vdd_logic 0 coblin_ctrl
.save i(vlogic)

.control
set num_threads=1
tran 10n {clocks * period:.6e}
meas tran idd_logic avg i(vlogic) from={start:.6e} to={stop:.6e}
let idd_logic_ma = -1e3 * idd_logic
echo "idd_logic_ma = $&idd_logic_ma"
rusage all
.endc
.end
"""


def spice_init(folder):
    """A start-up file that loads the kit's compiled device models."""
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set ng_nomodcheck", "set num_threads=1"]
    lines += [f"osdi {os.path.join(models, name)}" for name in
              ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def figure(text, name):
    """The value of the last `name = value` line in text."""
    values = [line.split("=", 1)[1] for line in text.splitlines()
              if line.split("=", 1)[0].strip() == name and "=" in line]
    if not values:
        raise ValueError(f"no {name} in the log")
    return float(values[-1])


def main():
    # The analog run carries the controller in d_cosim, whose bridges draw nothing from VDD, so the
    # kit-cell controller runs here on its own, at the same corner and with the same bitstream.
    folder = run_folder()
    supply = supply_volts()
    root = os.getcwd()
    with open(os.path.join(folder, "run.log")) as handle:
        analog_log = handle.read()
    analog_ma = figure(analog_log, "idd_analog_ma")

    # take the bits of the analog run from its release on
    wave = read_wrdata(os.path.join(folder, "wave.txt"))
    count = SETTLE_CLOCKS + AVERAGE_CLOCKS
    release = rising_edges(wave["time"], wave["rstn"], supply / 2)
    if release.size == 0:
        raise ValueError("RST_N never rises in the analog run")
    bits = clock_bits(wave["time"], wave["bs"], wave["clk"], supply, release[-1], count)
    print(f"supply: {count} bits from the analog run, {int(bits.sum())} ones", flush=True)

    # simulate the kit-cell controller on its own
    logic_folder = os.path.join(folder, "logic")
    os.makedirs(logic_folder, exist_ok=True)
    deck = logic_deck(corner_header(os.path.join(folder, "run.sp")), root, bits, supply)
    with open(os.path.join(logic_folder, "logic.sp"), "w") as handle:
        handle.write(deck)
    spice_init(logic_folder)
    print("supply: simulating the kit-cell controller", flush=True)
    environment = dict(os.environ, SPICE_USERINIT_DIR=logic_folder)
    result = subprocess.run(["ngspice", "-b", "logic.sp"], cwd=logic_folder, env=environment,
                            capture_output=True, text=True)
    with open(os.path.join(logic_folder, "logic.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ValueError(f"the controller run failed, see {logic_folder}/logic.log")
    logic_ma = figure(result.stdout, "idd_logic_ma")

    say("idd_analog_ma", analog_ma)
    say("idd_logic_ma", logic_ma)
    say("idd_ma", analog_ma + logic_ma)
    say("cpu_s", cpu_seconds(folder))
    say("logic_cpu_s", figure(result.stdout, "Total analysis time (seconds)"))
    say("points_per_clock", wave["time"].size / (wave["time"][-1] * fit.CLOCK_HZ))


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        raise SystemExit(f"supply: {error}") from None
