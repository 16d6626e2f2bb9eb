# COBLIN

COBLIN is a 60 kHz receive front end for radio-controlled clocks on IHP SG13G2. The signal of one of
two ferrite-rod antennas is selected, attenuated by 0 to 24 dB in 3 dB steps, amplified by 40 dB
or 20 dB in a low-noise amplifier and converted by a second-order one-bit delta-sigma modulator
clocked at 16 MHz. A SystemVerilog controller steps the attenuation up when the bitstream
saturates and back down after a long quiet spell. The circuits are hand-written SPICE on the
kit's sg13_lv MOS devices, cap_cmim capacitors and rppd resistors.

```
               ANT_SEL                            GAIN_HI                     REFP, REFN
                  |                                  |                            |
 ANT0P/N ---+  +------+  +--------------+  +-------------------+  +---------------------------+
            +--| sel  |--|   atten      |--|  lna              |--|  mod                      |--> BS
 ANT1P/N ---+  | (TG) |  | 192 units    |  |  folded cascode,  |  |  two SC integrators,      |
               +------+  | a side       |  |  Cf 0.4 or 4 pF   |  |  StrongARM comparator     |
                         +--------------+  +-------------------+  +---------------------------+
                                ^                  ^ LNA reset          ^ integrator reset  |
                                | T[8:1]           |                    |                   | BS
                         +------------------------------------------------------------+    |
 ATT_OVR, ATT[3:0] ----->|  ctrl: run detector, quiet count, zero-crossing timing,    |<---+
 RST_N ----------------->|  override, thermometer decoder                             |--> OVLD
                         +------------------------------------------------------------+
 CLK --> clkgen (P1, P1D, P2, P2D, comparator clock)     IBIAS --> bias --> every block
```

## Results

The figures below come from the sign-off run of commit 0c359fa (`.ci/run` in a fresh clone with an
empty HOME, both configurations side by side on 8 cores), which ended SIGNOFF PASS on both
configurations. The attenuator is its extracted layout in every bench, every other block is its
schematic with estimated wire loads, the model rows come from the model, the controller's rows
from its RTL in Icarus and its routed layout.

| row | limit | tt | slow_cold | slow_hot | fast_hot | state |
|---|---|---|---|---|---|---|
| input noise, nV/rtHz | at most 22 (stretch 17) | 14.39 | 13.28 | 16.32 | 16.15 | met, stretch met |
| LNA gain, 40 dB range, dB | 39 to 41 | 39.96 | 39.98 | 39.95 | 39.88 | met |
| LNA gain, 20 dB range, dB | 19 to 21 | 19.97 | 19.94 | 19.92 | 19.98 | met |
| port capacitance spread over the nine codes, 40 dB range, pF | at most 1.0 | 0.071 | 0.116 | 0.152 | 0.013 | met |
| attenuator steps, largest deviation from 3 dB over 20 mismatch samples, dB | 0.3 (steps 2.7 to 3.3) | 0.027 | 0.026 | 0.026 | 0.025 | met |
| the same on the array's own configuration (`array_steps`), dB | at most 0.3 | 0.027 | 0.026 | 0.026 | 0.025 | met |
| 2 mV case, amplitude error, dB | -1.5 to 1.5 | +0.057 | +0.067 | +0.043 | -0.013 | met |
| 2 mV case, phase error, deg | -15 to 15 | -0.24 | -3.82 | -4.76 | +5.43 | met |
| 0.15 V case, amplitude error, dB | -1.5 to 1.5 | -0.005 | -0.004 | +0.002 | -0.019 | met |
| 0.15 V case, phase error, deg | -15 to 15 | -3.63 | -3.37 | -3.77 | -3.59 | met |
| 0.15 V case, first integrator headroom, V | at least 0.15 | 0.292 | 0.317 | 0.314 | 0.276 | met |
| 0.15 V case, second integrator headroom, V | at least 0.15 | 0.372 | 0.387 | 0.383 | 0.359 | met |
| supply current, mA | at most 1.0 at tt | 0.618 | | | | met |
| LNA phase margin, deg | at least 45 | 65.2 | 55.1 | 66.4 | 56.3 | met |
| first integrator phase margin, deg | at least 45 | 58.2 | 64.1 | 62.0 | 52.2 | met |
| second integrator phase margin, deg | at least 45 | 62.8 | 67.8 | 65.8 | 57.4 | met |
| start-up settling, us | at most 20 | 0.0017 | 0.0020 | 0.0020 | 0.0016 | met |
| model against transistors, 2 mV correlation amplitude, dB | at most 0.5 | 0.105 | 0.125 | 0.120 | 0.032 | met |
| modulator SNDR in 100 kHz on the model, dB | stretch: at least 80 | 75.33 | 75.20 | 75.16 | 74.87 | stretch out of reach (listed) |
| controller bench failures, unknown outputs after reset | 0 and 0 | 0, 0 | | | | met |
| routed controller: setup slack, hold slack (ns), violations | at least 0, at least 0, 0 | 29.88, 0.102, 0 | | | | met |

Start-up and the whole-circuit rows (the 2 mV and 0.15 V cases, the supply current and the model's
transistor run) were taken with the LNA leaving reset on a zero crossing of the port, RST_N raised
5.52 clocks ahead of it. Released at another instant, the LNA keeps its gain times the port voltage
of that instant as an output offset, which decays with the high-pass corner (time constant up to
0.29 ms in the 40 dB range and ten times longer in the 20 dB range), so released on the port's peak
at tt its error stays outside the start-up window for longer than 20 us (datasheet, Electrical
characteristics). The port-capacitance spread of the 20 dB range is not measured.

The datasheet (`doc/datasheet.md`, with its plots) is generated from the same run and lists every
check that is not met or was not run. The four planted faults (the first sampling capacitor, the
LNA's feedback capacitor, a track of the array's dummy ring and the controller's run length) each
failed their check on a copy in that run.

The attenuator's own configuration passes DRC (0 errors), LVS and the capacitance-only
extraction (166,172 um2). The supply current is 0.580 mA of analog circuit and 0.038 mA of
controller on kit cells. The start-up bench leaves 4.0 to 16.4 mV of LNA error against 100 times
the port 1 us after reset release. The controller's flow routes 474 cells with 29.88 ns of setup
and 0.102 ns of hold slack at the slow and fast corners with a 5 % derate. In the sign-off run of
commit 154ea0f, whose analog circuits are those of this run, the LNA's open-loop DC gain was 91.0,
90.3, 88.1 and 90.1 dB and its closed-loop bandwidth at 40 dB and code 0 1257, 1132, 932 and
1366 kHz at tt, slow_cold, slow_hot and fast_hot, the integrator OTAs had 50.3 to 53.6 dB of DC
gain, the summing nodes sat at 0.433 to 0.460 V in `lna_gain` with at most 0.61 nA of input-pair
gate current, and the PMOS tail kept 0.193 V of source-drain voltage at slow_cold. Under mismatch
the reset-release error was 6.6 to 14.2 mV in 20 samples at tt (`make startup-mismatch`, commit
e508092, with the LNA released by RST_N).

The model takes its parameters from block simulations at each corner (`coblin/blocks.py`) and
runs its own 2 mV case on transistors for the agreement row. A one-bit second-order loop at
OSR 80 peaks near 75.5 dB even when ideal (75.64 to 75.89 dB in the model), so the 80 dB SNDR
stretch is out of reach for this architecture and stays listed with its best figure. In the
model, runs of 16 equal bits begin at 0.80 to 0.825 of full scale, both integrators keep at least
0.236 V of headroom at 0.9 of full scale, and the worst amplitude and phase errors over both
ranges and all nine codes are -0.106 dB and -5.89 deg. Its stepped runs show a one-code
overshoot at slow_cold and slow_hot, which is listed (`doc/design_notes.rst`, Model section).
On transistors with the controller in charge (`make overload`, commit 729745a), 5 mV at tt and
4.5 mV at slow_cold each step once to the expected code 1 and hold it with no ratchet.

Every whole-circuit run completes and reports `bit_errors = 0`: no clock in the fit window has a
bit that disagrees with the sign of the second integrator's output by more than the comparator's
3-sigma offset of 10 mV. A non-zero count would mean that the simulator stepped across a
comparator decision, so the fitted figures could not be trusted. The 44.8 us runs of `small` and
`large` took 2,569 to 2,773 s of CPU at 235 to 243 accepted points a clock, the model bench's own
transistor runs 1,762 to 1,908 s and the start-up runs 784 to 882 s, with the sign-off's 8 jobs
on 8 cores and one more simulation beside them, against the specification's 12 minutes, which
stays out of reach (listed, with its attempts in `doc/design_notes.rst`). The run of commit
154ea0f, with nothing beside it, took 1,864 to 2,008 s for `small` and `large`. The sign-off of
both configurations took 5,895 s (98 minutes) and the whole of `make check` 5,907 s.

The sign-off prints a note that an operating point of `atten`, `lna_gain` and `stability`
converged only by ngspice's transient fallback. In these benches the fallback is cut to 10 ps,
so that its result reads as a dead LNA. Each such case was retried, first by Newton with gmin
stepping first and, in `atten`, then from a second start with every LNA node at VCM, and its
figure comes from the retry that found the operating point. Every AC and noise analysis of the
LNA is checked to use the operating point that the bench checked. The integrator loops of `stability`
are settled by a 20 us power-up transient instead, because Newton misses their operating point
at every corner, and their outputs and summing nodes are checked to lie within 0.1 V of 0.45 V.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| ANT0P, ANT0N, ANT1P, ANT1N | analog | rod inputs, each rod connected across its P and N pins |
| CLK | input | 16 MHz sampling clock |
| REFP, REFN | analog input | modulator reference, 0.70 V and 0.20 V |
| IBIAS | analog input | 5 uA bias current sunk by the IP |
| RST_N | input | low sets code 8 at once and holds the LNA and integrators at their operating point; the LNA is released at the sixth clock edge after RST_N rises, once the pin code or code 8 is applied, and keeps the port voltage of that instant, times its gain, as an output offset |
| ANT_SEL | input | low selects rod 0, high selects rod 1 |
| GAIN_HI | input | high: 40 dB LNA gain, low: 20 dB |
| ATT_OVR | input | high: the attenuation code comes from ATT, not from the controller |
| ATT[3:0] | input | attenuation code in 3 dB steps, 0 (0 dB) to 8 (24 dB); 9 to 15 are read as 8 |
| BS | output | one-bit modulator output, high for a positive quantiser decision; holds its last bit while the integrators are reset |
| OVLD | output | set by an overload, cleared after 2^20 clocks without one |

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its XSPICE code models and the
Icarus bridge (`ivlng`), Icarus Verilog 13, Yosys with `read_slang`, KLayout with its Python
module, Magic and Netgen, Python 3 with NumPy, SciPy, Matplotlib, cocotb and pytest, the kit's stock OpenROAD flow under `$FLOW_HOME`, and `signoff`, the sign-off
command that the project is judged by. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, so the
design is not finished.

Two commands do all the set-up on a fresh machine:

```
make sim      # the 2 mV whole-circuit bench at the typical corner, printing its figures
make check    # the tests and the whole sign-off, as CI runs them
```

`make sim` builds the controller for d_cosim and the attenuator's layout, then runs `signoff sim
signoff/coblin.toml small --corner tt`. `make check` runs `pytest`, builds the same, and then runs
`signoff run` on both configurations side by side: `signoff/coblin.toml` simulates every bench at
every corner of the specification and compares each figure with its limit, and
`signoff/atten.toml` checks the drawn attenuator (DRC, LVS, extraction and its steps under
mismatch). It prints the time that each sign-off took. `.ci/run` installs the Python packages,
calls `make check` and prints `signoff/pending`.

Other targets:

| target | what it does |
|---|---|
| `make layout` | draws the attenuator from the kit's PCells into `build/layout/atten.gds` |
| `make layout-png` | renders `doc/atten_layout.png` from that GDS |
| `make crossed` | runs `lna_gain`, `noise`, `stability` and the reset-release run of the whole circuit at nine crossed corners outside CI (`sweeps/crossed.toml`) |
| `make startup-mismatch` | reads the LNA's offset 1 us after reset release at tt in 20 mismatch samples (`sweeps/release.toml`, the start-up bench's first case cut short, about 1.5 hours of CPU) |
| `make overload` | runs the two overload runs of the whole circuit with the controller in charge of the code, 5 mV at tt and 0.9 of full scale at slow_cold, side by side (`sweeps/overload.toml`, about 50 to 65 minutes of CPU each), into `build/overload-overload_5mv` and `build/overload-overload_cold`; `RUN_DIR` names the sign-off folder whose model logs give the expected code (default `build/signoff`) |
| `make datasheet RUN=COMMIT` | writes `doc/datasheet.md` and its plots from the sign-off run of that commit in `RUN_DIR`, after running the gain and noise curves at tt (`sweeps/datasheet.toml`) |
| `make logic` | runs the controller's cocotb bench against the model and its reset test in Icarus |
| `make flow` | takes the controller through the kit's OpenROAD flow and reports its slack and violations |
| `make flow-png` | renders `doc/ctrl_layout.png` from the flow's GDS |

The model bench runs as `signoff sim signoff/coblin.toml model --corner tt` (about 26 minutes of
CPU, most of it its transistor run). `python3 -m coblin.blocks loop` reads the modulator's
coefficients from `cells/mod.sp` and fails unless a2 = 2 b1 c2 on both sides, which the NTF's
poles at the origin need.

## Files

| folder | content |
|---|---|
| `cells/` | one SPICE subcircuit per block; `lna.sp`, `mod.sp` and `coblin.sp` are parents that the benches include |
| `benches/` | ngspice decks, one per sign-off bench; `front.inc` is the front end of the AC benches, `pins.inc`, `clock.inc` and `transient.inc` the pin drive, bench clock and options of the whole-circuit benches; `model/` holds the block decks and the transistor run of the model bench; `overload_5mv.sp` and `overload_cold.sp` are the overload runs, and `datasheet/` holds the gain and noise curves of the datasheet |
| `layout/` | the KLayout script that draws the attenuator and the one that renders a layout picture |
| `rtl/` | the controller in SystemVerilog, its d_cosim wrapper and its synthesis script |
| `logic/` | the controller's cocotb bench against the model and its reset test in Icarus, run by `python3 -m coblin.logic` |
| `flow/` | the controller's configuration, constraints and hooks for the kit's stock OpenROAD flow, and `run.sh`, run by `python3 -m coblin.flow` |
| `coblin/` | measurement code called by the benches' post steps (bitstream fit, bit check, phase margin, settling, headroom, attenuator steps, the controller's supply run), the behavioural model (`model.py`), its block characterisation (`blocks.py`) and the model bench (`model_bench.py`), the overload runs' figures (`overload.py`), the readers of the sign-off records (`records.py`), the datasheet generator (`datasheet.py`), and the commands of the `logic` and `flow` benches (`logic.py`, `flow.py`) |
| `tests/` | pytest tests of the measurement code and the model; `cases/faults/` holds the planted faults that the sign-off applies to a copy, `cases/logic/` the written patterns of the controller's bench, and `cases/signoff/` short sign-off records for the datasheet's tests |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `sweeps/` | runs outside CI: the crossed corners (`make crossed`), the reset-release deck (`make startup-mismatch`), the overload runs (`make overload`) and the datasheet curves (`make datasheet`) |
| `doc/` | design notes, the design review, the datasheet (`datasheet.md`, generated from `datasheet.md.in`) and its plots, and the layout pictures |

## Open items

`signoff/pending` lists every row that is not met yet, with its best figure and the reason, and
the findings that are not mended. CI prints it at its end. Every part of the specification is
built. The open rows are the simulation time of a whole-circuit run and the SNDR stretch, both
out of reach, the one-code overshoot of the model's stepped runs at the slow corners (R29), the
comparator clock gate at the integrator reset (seen passing a short pulse in a step up at tt,
with no row missed), and the sign-off table's netlist label.
