# COBLIN

COBLIN is a 60 kHz receive front end for radio-controlled clocks on IHP SG13G2. It takes the
voltage of one of two resonant ferrite rods, attenuates it in 3 dB steps when the signal is strong,
amplifies it by 40 dB or 20 dB with a low-noise amplifier and turns it into a 16 MHz one-bit
bitstream with a second-order delta-sigma modulator. A SystemVerilog controller raises the
attenuation when the bitstream overloads and lowers it again after a quiet spell. The circuits are
hand-written SPICE on the kit's sg13_lv MOS devices, cap_cmim capacitors and rppd resistors.

```
 ANT0P/N --+                 +-------- atten ---------+      lna (Cf 0.4 / 4 pF)       mod (2nd order, 16 MHz)
           |-- sel --INP/INN-| 192 units a side,      |--SP/SN--[ lna_ota ]--OUT--+--[int1]--[int2]--[comp]-- BS
 ANT1P/N --+   (TG)          | steered to SP/SN or VCM|                    C_hold  |     ^ DAC (REFP/REFN)   |
                             +-----------^------------+                           +-----+--------------------+
                                         | T[8:1]                                                           |
 ATT_OVR, ATT[3:0] --------------> ctrl (SystemVerilog) <------------------------------------------- BS ---+
                                         +--> OVLD
 CLK --> clkgen --> P1, P1D, P2, P2D            IBIAS --> bias (cascoded mirror) --> every block
 REFP, REFN --> bias (divider) --> VCM = (REFP + REFN) / 2
```

## Results

The figures below come from the sign-off run of commit ee31e82 (`make check` in a fresh clone),
on the schematic with estimated wire loads. The stability figures come from `signoff sim` runs of
the corrected `stability` bench of commit e12321a at each corner. "stopped" means that ngspice
ended the run with a time step too small before the bench's window ended. That sign-off run took
62 minutes on 8 cores, and each whole-circuit transient took 23 to 26 minutes of CPU.

| row | limit | tt | slow_cold | slow_hot | fast_hot | state |
|---|---|---|---|---|---|---|
| input noise, nV/rtHz | at most 22 (stretch 17) | 12.93 | 11.57 | 14.64 | 14.76 | met |
| LNA gain, 40 dB range, dB | 39 to 41 | 40.20 | 40.20 | 40.05 | 40.21 | met |
| LNA gain, 20 dB range, dB | 19 to 21 | 20.01 | 20.01 | 19.99 | 20.02 | met |
| port capacitance spread, pF | at most 1.0 | 0.157 | 0.126 | 0.321 | 0.153 | met |
| attenuator steps, dB (20 mismatch samples) | 2.7 to 3.3 | | | | | open: the LNA's operating point fails in 18 to 29 of 80 samples |
| 2 mV case, amplitude error, dB | -1.5 to 1.5 | stopped | +0.39 | -5.60 | -2.52 | open |
| 2 mV case, phase error, deg | -15 to 15 | stopped | -5.3 | -19.4 | -17.8 | open |
| 0.15 V case, amplitude error, dB | -1.5 to 1.5 | -0.05 | stopped | -0.03 | stopped | open |
| 0.15 V case, phase error, deg | -15 to 15 | -4.5 | stopped | -4.3 | stopped | open |
| 0.15 V case, first integrator headroom, V | at least 0.15 | 0.304 | stopped | 0.311 | stopped | open |
| 0.15 V case, second integrator headroom, V | at least 0.15 | 0.381 | stopped | 0.383 | stopped | open |
| supply current, mA | at most 1.0 at tt | stopped | | | | open |
| LNA phase margin, deg | at least 45 | 54.8 | 58.9 | 57.0 | 49.7 | met |
| first integrator phase margin, deg | at least 45 | 56.8 | 56.4 | 61.4 | 51.2 | met |
| second integrator phase margin, deg | at least 45 | 61.8 | 64.3 | 65.3 | 56.9 | met |
| start-up settling, us | at most 20 | stopped | stopped | not settled | stopped | open |
| model agreement, SNDR, controller bench, flow | | | | | | not built |

The LNA's open-loop DC gain is 88.1, 88.0, 83.1 and 86.9 dB and its closed-loop bandwidth at 40 dB
and code 0 is 1219, 1146, 917 and 1267 kHz at the four corners. The summing nodes sit at 0.446 to
0.455 V with at most 0.031 nA of input-pair gate current.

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
| BS | output | bitstream, 1 means the input is above the DAC level |
| OVLD | output | high while an overload was seen in the last 2^20 clocks |

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its XSPICE code models and the
Icarus bridge (`ivlng`), Icarus Verilog 13, Yosys with `read_slang`, KLayout with its Python
module, Magic and Netgen, Python 3 with NumPy, SciPy and pytest, and `signoff`, the sign-off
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
| `make startup-mismatch` | runs `startup` at tt with 20 mismatch samples (about 7 hours of CPU) |

## Files

| folder | content |
|---|---|
| `cells/` | one SPICE subcircuit per block; `lna.sp`, `mod.sp` and `coblin.sp` are parents that the benches include |
| `benches/` | ngspice decks, one per sign-off bench; `front.inc` is the front end of the AC benches, `pins.inc`, `clock.inc` and `transient.inc` the pin drive, bench clock and options of the whole-circuit benches |
| `layout/` | the KLayout script that draws the attenuator and the one that renders its picture |
| `rtl/` | the controller in SystemVerilog, its d_cosim wrapper and its synthesis script |
| `coblin/` | measurement code called by the benches' post steps (bitstream fit, bit check, phase margin, settling, headroom, attenuator steps, the controller's supply run) |
| `tests/` | pytest tests of the measurement code |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `doc/` | design notes, the design review and the layout picture |

## Open items

`signoff/pending` lists every row that is not met yet, with its best figure and the reason, and
every part of the specification that is not built yet.
