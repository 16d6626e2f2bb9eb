Design notes
============

Each entry is a design failure met while the blocks were built, with its cause and its fix. The
figures come from ngspice runs of the named bench or of a probe circuit on the kit's models.

LNA
---

The LNA OTA has two stages. A 800u/1u PMOS pair in its own well (body on the common source)
takes 120 uA from a 480u/1u tail and folds into NMOS sinks with NMOS and PMOS cascodes. A PMOS
common-source stage with NMOS loads (35 uA a side) gives the output swing, and its Miller
capacitors are switched with the range and in reset. A single folded cascode was not kept,
because on this kit it stops near 62 dB of DC gain, and the port capacitance spread needs at
least 80 dB.

PMOS pair headroom at slow_cold
   With its gates at VCM, each 800u/1u device at 60 uA needs 0.365 V of source-gate voltage at
   tt, 0.441 V at slow_cold and 0.284 V at fast_hot (probe circuit, body at source). The common
   source then sits at 0.89 V at slow_cold and leaves about 0.19 V for the tail. The tail is a
   wide device in moderate inversion, and `lna_gain` prints its source-drain voltage
   (``tail_sd_v``): 0.36 V at tt, 0.23 V at slow_cold, 0.24 V at slow_hot and 0.58 V at
   fast_hot. An NMOS pair of the same area would have less flicker noise: probe circuits on the
   kit's models gave 3.5 nV/rtHz at 60 kHz for one 400u/1u NMOS at 60 uA, against 6.1 for the
   PMOS, so the PMOS pair has twice the area of the first cut's NMOS pair. The `noise` bench
   gives 14.2 nV/rtHz at tt.

Pseudo-resistor cannot carry the gate current
   A subthreshold MOS pseudo-resistor with a fixed gate carries at most its forward current,
   about G kT/q, in one direction: 0.5 nA at 20 nS, against 0.2 to 0.7 nA of pair gate current
   and up to about 2 nA with the attenuator switches. The DC path is therefore a long PMOS whose
   gate follows its output-side terminal through a PMOS follower at 0.5 uA. The gate current
   lifts the summing node, which becomes the source, so the path's current grows exponentially
   with the drop. Its conductance at zero bias tracks the follower's current over kT/q.

Path conductance rises with the gate current
   An exponential path has a conductance of its current over kT/q, about 55 nS at 2 nA, which
   cut the 40 dB gain to 38.8 dB at fast_hot (`lna_gain`). The path now ends on a tap that
   carries a quarter of the output swing (300 kohm and 100 kohm of rppd to VCM), so its
   feedback is cut by four, and the gain is 39.7 dB at fast_hot.

First stage too low at slow_cold
   With a 40u/0.5u output device the first stage sat at 0.38 V at slow_cold, its NMOS cascode
   left saturation and the common-mode loop ran out of range, so the outputs sat at 0.375 V.
   A 120u/0.5u output device raises the first stage to about 0.64 V at slow_hot.

Common-mode loop too fast
   With the whole cascode current on the trim devices, the common-mode loop crossed at 8.7 MHz
   with 36 deg of margin at tt. Half of that current now comes from fixed sinks, which gives
   60 deg at tt.

Reset damping keeps the DC gain
   A 4 kohm resistor in series with 10 pF across the first-stage outputs, switched in while
   RST_N is low, damps the reset loop (60 deg at tt in the 40 dB range) and leaves the first
   stage's full gain at DC.

Operating point not found by Newton (open)
   Newton does not find the operating point of the standalone OTA from the default start. The
   AC benches therefore set nodes near their design levels (summing nodes, outputs, first
   stage, fold, tail, bias and common-mode nodes, DC-path taps). With those, gmin stepping
   converges in `lna_gain` at all four corners and in `noise` at tt, and the summing nodes sit
   at 0.408 to 0.444 V. Under mismatch it still fails: in two samples of `atten` at tt ngspice
   fell back to a transient operating point, which leaves the summing nodes near 0.47 V and the
   outputs 15 to 30 mV apart, and the steps then read 2.15 to 4.14 dB. Holding the common-mode
   trim fixed, removing the replica, or a smaller pair each let gmin stepping converge without
   node sets, so the replica's common-mode path together with the common-mode loop is the
   suspect. This is open.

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
