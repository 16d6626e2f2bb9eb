Design notes
============

Each entry is a design failure met while the blocks were built, with its cause and its fix. The
figures come from ngspice runs of the named bench or of a probe circuit on the kit's models.

LNA
---

The LNA OTA has two stages. An 800u/1u PMOS pair in its own well (body on the common source)
takes 120 uA from a 480u/1u tail and folds into NMOS sinks, with NMOS and PMOS cascodes at
20 uA a side. A PMOS common-source stage with NMOS loads (35 uA a side) gives the output swing,
and its Miller capacitors are switched with the range and in reset. A single folded cascode is
not enough, because on this kit it stops near 62 dB of DC gain and the port capacitance spread
needs at least 80 dB. The `stability` bench gives 91.3 dB at tt.

The fold sinks copy 7/6 of a 1/24 replica of the pair, and a trim driven by the common-mode
loop supplies the rest. When the summing nodes are carried up in reset, the pair and its
replica turn off together, the fold sinks lose their current and the common-mode loop can pull
both outputs off VDD.

The DC path across each Cf is a long PMOS (1u/18u) from the summing node to a tap that carries
a quarter of the opposite output's swing (300 kohm and 100 kohm of rppd to VCM). A PMOS
follower (144u/4u, up to 0.5 uA) holds its gate one source-gate voltage below the tap, so its
conductance at zero bias is 1/650 of the follower's current over kT/q. The input pair's gate
current and the attenuator switches' lift the summing node, which makes the summing-node side
the path's source, so the current it carries grows exponentially with the drop. The circuit
holds no loop and no nanoamp mirror, and every current in it is a ratio of the bias current.

The table gives the `lna_gain` operating point. The summing nodes stay within 50 mV of VCM
(0.445 V at tt) at every corner.

=========  ==========  ==========  ===========  =========  =========
corner     SP (V)      OUT CM (V)  tail VSD (V) Ig (nA)    g40 (dB)
=========  ==========  ==========  ===========  =========  =========
tt         0.438       0.441       0.389        0.22       39.94
slow_cold  0.426       0.389       0.211        0.077      39.95
slow_hot   0.426       0.436       0.269        0.088      39.93
fast_hot   0.463       0.486       0.560        0.64       39.84
=========  ==========  ==========  ===========  =========  =========

PMOS pair headroom at slow_cold
   With its gates at VCM, one 800u/1u device at 60 uA needs 0.365 V of source-gate voltage at
   tt, 0.441 V at slow_cold and 0.284 V at fast_hot (probe circuit, body at source). The common
   source then sits near 0.89 V at slow_cold and leaves about 0.2 V for the tail, which is a
   wide device in moderate inversion. `lna_gain` prints its source-drain voltage
   (``tail_sd_v``, table above). Probe circuits on the kit's models gave 3.5 nV/rtHz at 60 kHz
   for one 400u/1u NMOS at 60 uA, against 6.1 for the PMOS, so the PMOS pair has twice the
   area of the first cut's NMOS pair. The `noise` bench gives 14.0 nV/rtHz at tt and 15.8 at
   fast_hot.

Pseudo-resistor cannot carry the gate current
   A subthreshold MOS pseudo-resistor with a fixed gate carries at most its forward current,
   about G kT/q, in one direction: 0.5 nA at 20 nS, against 0.08 to 0.64 nA of pair gate
   current and more with the attenuator switches. The path's gate therefore follows its
   output-side terminal, so the gate current flows in the direction in which the path's
   current grows exponentially.

Path conductance rises with the gate current
   An exponential path has a conductance of its current over kT/q, about 55 nS at 2 nA, which
   cut the 40 dB gain to 38.8 dB at fast_hot (`lna_gain`). The path now ends on a tap that
   carries a quarter of the output swing, so its feedback is cut by four.

First stage too low at slow_cold
   With a 40u/0.5u output device the first stage sat at 0.38 V at slow_cold, its NMOS cascode
   left saturation and the common-mode loop ran out of range, so the outputs sat at 0.375 V
   (`lna_gain`). A 120u/0.5u output device raises the first stage to about 0.64 V.

Common-mode loop too fast
   With the whole cascode current on the trim devices, the common-mode loop crossed at 8.7 MHz
   with 36 deg of margin at tt (`stability`). The trim now carries half of the cascode current.

Positive common-mode loop through the summing nodes
   With the fold sinks copying only 5/6 of the pair current, a rise of the summing nodes' common
   mode raised the first stage's output current, and the DC path closed that loop back onto the
   summing nodes. The common-mode loop gain read -409 at 1 Hz at tt (`stability`), so the
   operating point that Newton found was unstable. With a full copy the two paths cancel and
   Newton did not converge. The fold sinks now copy 7/6, and the common-mode margin is 66 deg
   at tt.

Floating plates stop Newton
   While the extra Miller capacitors and the reset damping were switched out, their inner
   plates were held only by switch leakage. Newton did not converge at tt in `lna_gain`, and
   ngspice fell back to a transient operating point with the summing nodes about 50 mV high.
   Each idle plate is now shorted to its output by a small switch.

NaN in the operating-point search
   Under mismatch the search still failed in some codes of `atten` at tt, and with
   `set ngdebug` the solver reported NaN from the first gmin step on. The device where it
   starts was not found. With the DC path and its follower in the VDD well instead of a well
   on the tap, the failures of one sample went away, so they sit in the VDD well, and the AC
   benches start with gmin stepping (``noopiter``) from node sets at the tt levels. The
   follower's gate then sits at 0.01 to 0.08 V, so its sink runs in triode at 0.2 to 0.5 uA.

Operating point at the slow corners (open)
   With the node sets at the tt levels, `lna_gain` converges at all four corners and `atten`
   at tt converged in every code of 18 of 20 mismatch samples. The `noise` and `cin` benches
   still fall back to a transient operating point at slow_cold and slow_hot, in some codes of
   `cin` and in the first operating point of `noise`, which leaves the summing nodes near
   0.50 V. Their figures at those corners do not come from the true operating point. Node sets
   without the tail and follower levels, no node sets at all, plain Newton first, and the
   common-mode pair or the replica in the VDD well were each tried on `cin` at slow_cold, and
   none converged in every code.

Reset damping keeps the DC gain (open at slow_cold and fast_hot)
   A 4 kohm resistor in series with 10 pF across the first-stage outputs, switched in while
   RST_N is low, damps the reset loop and leaves the first stage's full gain at DC. Its margin
   at tt is 49 deg in the 40 dB range at code 0 (`stability`), but with 13 pF of extra Miller
   capacitance it was 37 deg at fast_hot (code 0) and 34 deg at slow_cold (20 dB range,
   code 8). 20 pF of extra Miller capacitance and reset switches of twice the width raised
   fast_hot to 43.7 deg. Slow_cold at code 8 stays at 35 deg (20 dB) and 43 deg (40 dB), and
   2 kohm with 20 pF made fast_hot worse (34 deg). This is open.

Common-mode loop at slow_cold (open)
   At slow_cold the `stability` cases of the 40 dB range at code 0 read a common-mode loop
   gain of -218 at 1 Hz, and the differential loop of the 20 dB range at code 0 starts at
   -165 deg, so the operating point found there may be unstable in common mode. The 7/6 copy
   in the fold sinks holds at tt and fast_hot (+540 and +502 at 1 Hz), and the follower's sink,
   in triode at slow_cold, is the first suspect. This is open.

Modulator
---------

Common-mode loop measured with the wrong sign
   Broken at the common-mode amplifier's input, the integrator OTA's common-mode loop showed a
   negative gain at low frequency, because the input pair's low-headroom tail closes a second,
   positive common-mode path through the integrating capacitors. The sense network now sits in
   ``int_ota_cmfb`` and the loop is broken at the OTA outputs, which catches every common-mode
   path. The gain is then positive with 51 to 65 deg of margin.

Wrong bits behind a good fit
   With trapezoidal integration and a truncation tolerance of 15 the simulator stepped across the
   comparator's regeneration, and 7 % of the bits disagreed with the sign of the second integrator
   at inputs up to 84 mV, while the fitted amplitude still read 0.401. Tighter step control gave
   full agreement. A long bench should check the bits against the integrator, not the fit alone.

Reference-step spikes
   The reference plate's step feeds through the integrating and compensation capacitors, about
   0.1 V at the OTA output for a 0.25 V step, which uses up integrator swing. Reference switches
   of about 2 kohm slow the step and roughly halve the spike.

Second integrator too slow at the slow corners
   Its VCM return switch had 8.8 kohm at slow_cold, for 33.6 ns of settling. A 6u/6u
   transmission gate gives 22.9 ns, within the 25 ns of half a clock.

Time step too small at clock edges
   About one modulator run in five stopped with a time step too small at a clock edge. The node
   that ngspice names is only the first in node order. Pad capacitance, reference decoupling,
   dropping the NMOS half of the REFP switches, ``rshunt``, ``itl4`` and ``gmin`` only moved the
   failure. The cause is not found.

Whole circuit
-------------

Operating point of the whole circuit
   With every block in place the operating point failed in gmin stepping, source stepping and the
   transient fallback, with NaN on every node, even where each block converged on its own bench.
   The whole-circuit benches therefore ramp the supply, the references and IBIAS from zero, so the
   operating point is the unpowered circuit, and release RST_N only after the circuit has settled
   in reset.

Unknown controller outputs at power-up
   Before its first clock the controller's registers are unknown, and the bridges drove unknown as
   half the supply. The attenuator switches then sat half on and the LNA's operating point failed.
   The bridges now drive unknown as 0, as registers that power up at 0 would, and the code loads
   within two clocks of reset.

Offset at reset release (open)
   In the 2 mV whole-circuit run at tt the LNA's differential output steps to about -0.3 V when
   RST_N rises and decays only with the 26 us time constant of the DC servo. The modulator then
   runs near 0.6 of full scale with its bits 70 % low, which compresses the carrier and adds phase.
   The same run at slow_cold holds the gain within 0.4 dB, while slow_hot and fast_hot lose 5.6 dB
   and 2.5 dB. The cause has not been isolated yet. The reset switches, the reset compensation and
   the damping switch all change state at release.

Time step too small in the whole circuit (open)
   With trapezoidal integration seven of the thirteen whole-circuit runs of the first sign-off run
   stopped with a time step too small: at tt in the 2 mV case, at slow_cold and fast_hot in the
   0.15 V case, at tt, slow_cold and fast_hot in the start-up bench, and in the supply bench. The
   cause has not been found. Gear integration at
   ``reltol=1e-4`` stopped at the first clock edge in a probe of the same circuit.

Simulation time
   The kit's MOS models make each time point of the whole circuit cost about 25 ms of CPU. ngspice
   also cuts the truncation tolerance to 1 when XSPICE devices are present and limits the step to
   the print step, so 2 us of clocked operation took 3.7 minutes. The whole-circuit decks set
   ``xtrtol=7``, use trapezoidal integration with ``reltol=1e-3`` and print every 10 ns, which cut
   the time points by a factor of three. A run of 44.8 us still takes about half an hour, against
   the aim of 5 minutes.

Attenuator and selector
-----------------------

Narrow attenuator switch fingers
   With 2.1 um fingers the switch threshold rose to 0.53 V at slow_hot, and the switches added
   2.34 nV/rtHz at the port. The switches now use fingers of up to 10 um and 0.4 um of width for
   each unit, which gives 1.75 nV/rtHz.

Selector pass gate too small
   A 60 um pass gate made of 5 um fingers had 108 ohm at slow_hot, about 2.0 nV/rtHz at the port.
   The pass gate is now 80 um of NMOS with 40 um of PMOS, 81 ohm at slow_hot.

Pin bias lifted by gate current
   With two series PMOS in the pin bias, the pass gates' gate current (about 2 nA at fast_hot)
   lifted the pins and raised the bias conductance, for 2.45 nV/rtHz at the port. Three devices in
   series give 2.05 nV/rtHz and keep the pins within 32 mV of VCM.

Attenuator switch gate current
   The attenuator switches draw up to 1.83 nA of gate current into each summing node at fast_hot
   and code 0. It adds shot noise there, and smaller switches would cost thermal noise at
   slow_hot, so the size stays. The LNA's DC path must carry this current as well as its own
   input pair's.

Bias
----

Bias mirror input in weak inversion
   A 6u/4u mirror input sat at 0.33 V while its copy's drain was at 0.71 V, so the outputs were
   12 % high (5.63 uA). Devices of 2u/8u put the input at 0.55 V and give 5.16 uA.
