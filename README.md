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

The figures below come from the sign-off run of commit 154ea0f (`.ci/run` in a fresh clone with an
empty HOME, both configurations side by side on 8 cores), which ended SIGNOFF OPEN on the main
configuration, where only the controller's bench and flow, which are not built yet, stay open, and
SIGNOFF PASS on the attenuator's own. The attenuator is its extracted layout in every bench, every
other block is its schematic with estimated wire loads, and the model rows come from the model.

| row | limit | tt | slow_cold | slow_hot | fast_hot | state |
|---|---|---|---|---|---|---|
| input noise, nV/rtHz | at most 22 (stretch 17) | 14.39 | 13.28 | 16.32 | 16.15 | met, stretch met |
| LNA gain, 40 dB range, dB | 39 to 41 | 39.96 | 39.98 | 39.95 | 39.88 | met |
| LNA gain, 20 dB range, dB | 19 to 21 | 19.97 | 19.94 | 19.92 | 19.98 | met |
| port capacitance spread, pF | at most 1.0 | 0.071 | 0.116 | 0.152 | 0.013 | met |
| attenuator steps, largest deviation from 3 dB over 20 mismatch samples, dB | 0.3 (steps 2.7 to 3.3) | 0.027 | 0.026 | 0.026 | 0.025 | met |
| the same on the array's own configuration (`array_steps`), dB | at most 0.3 | 0.027 | 0.026 | 0.026 | 0.025 | met |
| 2 mV case, amplitude error, dB | -1.5 to 1.5 | +0.061 | +0.072 | +0.036 | -0.001 | met |
| 2 mV case, phase error, deg | -15 to 15 | -1.27 | -4.50 | -4.04 | +4.63 | met |
| 0.15 V case, amplitude error, dB | -1.5 to 1.5 | +0.005 | +0.000 | +0.007 | -0.010 | met |
| 0.15 V case, phase error, deg | -15 to 15 | -3.60 | -3.37 | -3.76 | -4.07 | met |
| 0.15 V case, first integrator headroom, V | at least 0.15 | 0.293 | 0.319 | 0.304 | 0.273 | met |
| 0.15 V case, second integrator headroom, V | at least 0.15 | 0.373 | 0.387 | 0.379 | 0.357 | met |
| supply current, mA | at most 1.0 at tt | 0.613 | | | | met |
| LNA phase margin, deg | at least 45 | 65.2 | 55.1 | 66.4 | 56.3 | met |
| first integrator phase margin, deg | at least 45 | 58.2 | 64.1 | 62.0 | 52.2 | met |
| second integrator phase margin, deg | at least 45 | 62.8 | 67.8 | 65.8 | 57.4 | met |
| start-up settling, us | at most 20 | 0.044 | 0.044 | 0.044 | 0.044 | met |
| model against transistors, 2 mV correlation amplitude, dB | at most 0.5 | 0.109 | 0.130 | 0.113 | 0.044 | met |
| modulator SNDR in 100 kHz on the model, dB | stretch: at least 80 | 75.33 | 75.20 | 75.16 | 74.87 | stretch out of reach (listed) |
| controller bench, reset test, flow | | | | | | not built |

The datasheet (`doc/datasheet.md`, with its plots) gives the figures of the sign-off run of commit
b166600, which repeated those of the table, and lists every check that is not met or was not run.

The attenuator's own configuration passes DRC (0 errors), LVS and the capacitance-only
extraction (5.03 pF of wiring, 166,172 um2). The supply current is 0.580 mA of analog circuit
and 0.033 mA of controller on kit cells. The LNA's open-loop DC gain is 91.0, 90.3, 88.1 and
90.1 dB and its closed-loop bandwidth at 40 dB and code 0 is 1257, 1132, 932 and 1366 kHz at
tt, slow_cold, slow_hot and fast_hot, and the integrator OTAs have 50.3 to 53.6 dB of DC gain.
The summing nodes sit at 0.433 to 0.460 V in `lna_gain` with at most 0.61 nA of input-pair gate
current, and the PMOS tail keeps 0.193 V of source-drain voltage at slow_cold. The start-up bench
leaves 11.9 to 13.9 mV of LNA error against 100 times the port 1 us after reset release, and 6.6
to 14.2 mV in 20 mismatch samples at tt (`make startup-mismatch`, commit e508092).

The model takes its parameters from block simulations at each corner (`coblin/blocks.py`) and
runs its own 2 mV case on transistors for the agreement row. A one-bit second-order loop at
OSR 80 peaks near 75.5 dB even when ideal (75.64 to 75.89 dB in the model), so the 80 dB SNDR
stretch is out of reach for this architecture and stays listed with its best figure. In the
model, runs of 16 equal bits begin at 0.80 to 0.825 of full scale, both integrators keep at least
0.236 V of headroom at 0.9 of full scale, and the worst amplitude and phase errors over both
ranges and all nine codes are -0.106 dB and -5.89 deg. Its stepped runs show a one-code
overshoot at slow_cold and slow_hot, which is listed (`doc/design_notes.rst`, Model section).

Every whole-circuit run completes and reports `bit_errors = 0`: no clock in the fit window has a
bit that disagrees with the sign of the second integrator's output by more than the comparator's
3-sigma offset of 10 mV. A non-zero count would mean that the simulator stepped across a
comparator decision, so the fitted figures could not be trusted. The 44.8 us runs of `small` and
`large` took 1,864 to 2,008 s of CPU at 235 to 243 accepted points a clock, and the model
bench's own transistor runs 1,415 to 1,538 s, with 8 jobs on 8 cores, against the
specification's 12 minutes, which stays out of reach (listed, with its attempts in
`doc/design_notes.rst`). The start-up runs took 699 to 747 s, and the sign-off of both
configurations 4,432 s (74 minutes). With the model bench placed beside the other whole-circuit
benches (commit b166600) a second run gave the same figures in 4,021 s (67 minutes).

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
| ANT0P, ANT0N, ANT1P, ANT1N | analog | two rods, each floating between its P and N pin |
| CLK | input | 16 MHz sampling clock |
| REFP, REFN | analog input | modulator reference, 0.70 V and 0.20 V |
| IBIAS | analog input | 5 uA bias current sunk by the IP |
| RST_N | input | low holds the logic in reset and the LNA and integrators at their operating point |
| ANT_SEL | input | 0 selects rod 0, 1 selects rod 1 |
| GAIN_HI | input | 1 gives 40 dB, 0 gives 20 dB |
| ATT_OVR | input | 1 takes the attenuation from ATT instead of the controller |
| ATT[3:0] | input | attenuation code 0 to 8 (0 to 24 dB), 9 to 15 act as 8 |
| BS | output | bitstream, 1 means the input is above the DAC level; holds its last bit while the integrators are reset |
| OVLD | output | high while an overload was seen in the last 2^20 clocks |

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its XSPICE code models and the
Icarus bridge (`ivlng`), Icarus Verilog 13, Yosys with `read_slang`, KLayout with its Python
module, Magic and Netgen, Python 3 with NumPy, SciPy, Matplotlib and pytest, and `signoff`, the sign-off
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
mismatch). It prints the time that each sign-off took. `.ci/run` installs the Python packages and
calls `make check`.

Other targets:

| target | what it does |
|---|---|
| `make layout` | draws the attenuator from the kit's PCells into `build/layout/atten.gds` |
| `make layout-png` | renders `doc/atten_layout.png` from that GDS |
| `make crossed` | runs `lna_gain`, `noise`, `stability` and the reset-release run of the whole circuit at nine crossed corners outside CI (`sweeps/crossed.toml`) |
| `make startup-mismatch` | reads the LNA's offset 1 us after reset release at tt in 20 mismatch samples (`sweeps/release.toml`, the start-up bench's first case cut short, about 1.5 hours of CPU) |
| `make overload` | runs the two overload runs of the whole circuit with the controller in charge of the code, 5 mV at tt and 0.9 of full scale at slow_cold, side by side (`sweeps/overload.toml`, about 40 minutes of CPU each), into `build/overload-overload_5mv` and `build/overload-overload_cold`; `RUN_DIR` names the sign-off folder whose model logs give the expected code (default `build/signoff`) |
| `make datasheet RUN=COMMIT` | writes `doc/datasheet.md` and its plots from the sign-off run of that commit in `RUN_DIR`, after running the gain and noise curves at tt (`sweeps/datasheet.toml`) |
| `make logic` | runs the controller's cocotb bench against the model and its reset test in Icarus |
| `make flow` | takes the controller through the kit's OpenROAD flow and reports its slack and violations |

The model bench runs as `signoff sim signoff/coblin.toml model --corner tt` (about 26 minutes of
CPU, most of it its transistor run). `python3 -m coblin.blocks loop` reads the modulator's
coefficients from `cells/mod.sp` and fails unless a2 = 2 b1 c2 on both sides, which the NTF's
poles at the origin need.

## Files

| folder | content |
|---|---|
| `cells/` | one SPICE subcircuit per block; `lna.sp`, `mod.sp` and `coblin.sp` are parents that the benches include |
| `benches/` | ngspice decks, one per sign-off bench; `front.inc` is the front end of the AC benches, `pins.inc`, `clock.inc` and `transient.inc` the pin drive, bench clock and options of the whole-circuit benches; `model/` holds the block decks and the transistor run of the model bench; `overload_5mv.sp` and `overload_cold.sp` are the overload runs, and `datasheet/` holds the gain and noise curves of the datasheet |
| `layout/` | the KLayout script that draws the attenuator and the one that renders its picture |
| `rtl/` | the controller in SystemVerilog, its d_cosim wrapper and its synthesis script |
| `coblin/` | measurement code called by the benches' post steps (bitstream fit, bit check, phase margin, settling, headroom, attenuator steps, the controller's supply run), the behavioural model (`model.py`), its block characterisation (`blocks.py`) and the model bench (`model_bench.py`), the overload runs' figures (`overload.py`), the readers of the sign-off records (`records.py`) and the datasheet generator (`datasheet.py`) |
| `tests/` | pytest tests of the measurement code and the model; `cases/faults/` holds the planted faults that the sign-off applies to a copy |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `sweeps/` | runs outside CI: the crossed corners (`make crossed`), the reset-release deck (`make startup-mismatch`), the overload runs (`make overload`) and the datasheet curves (`make datasheet`) |
| `doc/` | design notes, the design review, the datasheet (`datasheet.md`, generated from `datasheet.md.in`) and its plots, and the layout picture |

## Open items

`signoff/pending` lists every row that is not met yet, with its best figure and the reason, and
every part of the specification that is not built yet.
