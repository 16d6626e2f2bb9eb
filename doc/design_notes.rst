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
needs at least 80 dB. The `stability` bench gives 91.1 dB at tt.

The fold sinks copy 7/6 of a 1/24 replica of the pair, and a trim driven by the common-mode
loop supplies the rest. When the summing nodes are carried up in reset, the pair and its
replica turn off together, the fold sinks lose their current and the common-mode loop can pull
both outputs off VDD.

The DC path across each Cf is a long PMOS (1u/18u) from the summing node to a tap that carries
a quarter of the opposite output's swing (300 kohm and 100 kohm of rppd to VCM). A PMOS
follower (144u/4u) holds its gate one source-gate voltage below the tap, so the path's
conductance at zero bias is 1/650 of the follower's current over kT/q. The follower's sink is a
tenth of the NMOS unit (0.5 uA in saturation), but the follower's gate sits at only 10 to 90 mV,
so the sink runs in triode and the follower carries 55 to 434 nA. The circuit holds no loop and
no nanoamp mirror, and every current in it is a ratio of the bias current.

Where the gate current of the input pair and the attenuator switches is large, it lifts the
summing node above the tap. The summing-node side is then the path's source, and the current
that the path carries grows exponentially with the drop. That holds at tt, slow_hot, fast_hot
and slow_cold_high. At slow_cold it does not: the summing node sits 85 uV below the tap and the
path carries 0.3 pA the other way, so the path works at zero bias with a conductance set by the
starved follower. The high-pass corner of the 40 dB range therefore falls from 7.45 kHz at
fast_hot to 0.81 kHz at slow_cold and 0.55 kHz at slow_cold_high. The slowest time constant is
0.29 ms in the 40 dB range, so a DC step left by a code change decays to 5 % within 0.9 ms. In
the 20 dB range Cf is ten times larger, so the corner is ten times lower (81 Hz at slow_cold) and
the recovery ten times slower. The model's stepped runs (Model section) end a strong step one
code high at slow_cold in the 40 dB range and at slow_hot in the 20 dB range. The slow_hot case
arises with a follower that carries 228 nA, close to its current at tt, so more follower
headroom would not cure it, and the follower keeps its size. The overshoot comes from the DC
that a step applied after the true zero crossing leaves at the output, which is the
controller's to reduce, and it stays listed in ``signoff/pending`` until then.

The table gives the follower's current and the high-pass corner from an AC sweep of OUT over
the port (0.1 Hz to 100 kHz, 40 dB range, code 0) from the operating point that `lna_gain`
finds, in a deck kept outside the repository, on the circuit of commit d88dd42. The corner is
where the gain falls 3 dB below its peak. The path current is positive from the summing node
to the tap.

==============  =============  =========  =========  =============  ===============
corner          follower (nA)  gate (mV)  path (pA)  SP - tap (mV)  high-pass (kHz)
==============  =============  =========  =========  =============  ===============
tt              255            49.8       289        10.3           2.44
slow_cold       99.7           19.6       -0.325     -0.085         0.806
slow_hot        228            59.3       15.7       0.966          1.26
fast_hot        434            89.2       2169       36.0           7.45
slow_cold_high  55.2           9.8        51.6       6.9            0.548
==============  =============  =========  =========  =============  ===============

The table gives the `lna_gain` operating point in the sign-off run of commit 927f429. The summing
nodes stay within 50 mV of VCM (0.445 V at tt) at every corner.

=========  ==========  ==========  ============  =========  =========
corner     SP (V)      OUT CM (V)  tail VSD (V)  Ig (nA)    g40 (dB)
=========  ==========  ==========  ============  =========  =========
tt         0.445       0.471       0.383         0.24       39.96
slow_cold  0.445       0.464       0.193         0.084      39.98
slow_hot   0.433       0.463       0.262         0.095      39.95
fast_hot   0.460       0.477       0.563         0.61       39.88
=========  ==========  ==========  ============  =========  =========

PMOS pair headroom at slow_cold
   With its gates at VCM, one 800u/1u device at 60 uA needs 0.365 V of source-gate voltage at
   tt, 0.441 V at slow_cold and 0.284 V at fast_hot (probe circuit, body at source). The common
   source then sits near 0.89 V at slow_cold and leaves about 0.2 V for the tail, which is a
   wide device in moderate inversion. `lna_gain` prints its source-drain voltage
   (``tail_sd_v``, table above). Probe circuits on the kit's models gave 3.5 nV/rtHz at 60 kHz
   for one 400u/1u NMOS at 60 uA, against 6.1 for the PMOS, so the PMOS pair has twice the
   area of the first cut's NMOS pair. The `noise` bench gives 14.4 nV/rtHz at tt and 16.2 at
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
   benches started with gmin stepping (``noopiter``) from node sets at the tt levels. The
   follower's gate then sits at 10 to 90 mV, so its sink runs in triode and the follower
   carries 55 nA (slow_cold_high) to 434 nA (fast_hot) instead of 0.5 uA (DC path table
   above).

Operating point at the slow corners
   Gmin stepping that starts straight from the node sets (``noopiter``) failed in the first
   operating point of `noise` and `cin` at slow_cold and slow_hot and fell back to a transient
   one. When the plain Newton run goes first, gmin stepping continues from its last iterate and
   converges. `noise` at slow_cold and slow_hot and `lna_gain` at all four corners now find the
   operating point without the transient fallback. `cin` still falls back at code 3 at
   slow_cold and in its first operating point at slow_hot, where the summing nodes land near
   0.48 V and the bench stops on its dead-LNA check. At tt `cin` falls back at code 3 with and
   without ``noopiter``, and without it the transient operating point fails, so the row gives
   no value. `stability` falls back in several of its LNA cases at slow_cold and
   slow_hot and in the first operating point of the integrator sweep at tt and fast_hot. It
   prints no DC levels, so its margins from those cases are not known to come from the true
   operating point. This is open.

Operating points in the sign-off run
   In the sign-off run of commit 448a28a the ``stability`` bench stopped at slow_cold and slow_hot
   on an operating point that neither Newton nor the transient fallback found, so it printed no
   margin there, for the LNA or the integrators. ``cin`` gave no value at tt (code 3) and at
   slow_hot (a dead LNA at code 0). The ``atten`` bench lost 12 of 20 samples at slow_cold, 7 at
   slow_hot and 2 at fast_hot in the main configuration, and 23 of 80 in the array's own, where
   one slow_hot sample passed the dead-LNA check after a transient operating point and read a
   step error of 3.01 dB. Every sample at tt found its operating point directly.

Newton loses a true operating point
   The lost operating points are a Newton problem, not a second state of the circuit. In the
   failing runs the iterate turned to NaN during gmin stepping, and the transient fallback then
   failed or stopped after 10 us with the DC path unsettled. Sample 19 of ``atten`` at slow_cold
   missed its operating point at code 1 by every method (plain Newton, gmin stepping first,
   source stepping, a gentler gmin factor, the KLU solver), yet a 1.5 ms transient from its
   code-0 operating point through the code change ended at SP 0.441 V and OUT 0.439 and 0.441 V,
   a healthy LNA. The same bench netlist found every operating point that it missed at tt and
   slow_hot once 0 V sources were placed between the summing nodes and the OTA inputs, as
   ``lna_gain`` already had them; they only read the gate current. The AC benches now place the
   LNA that way, cut the transient fallback to 10 ps so that a missed operating point reads as
   a dead LNA, check the levels of every operating point (every code in ``atten`` and ``cin``,
   both ranges in ``lna_gain``, every case in ``stability``) and retry once with gmin stepping
   first. A dead LNA still stops the bench.

Transient fallback passed as an operating point
   ``cin`` at slow_cold fell back to a transient operating point at code 3 and still printed a
   spread of 0.116 pF, because it checked the levels at code 0 only. Each code's operating
   point is now found and checked before its AC run, which follows the same path.

Operating point missed in one mismatch sample at slow_cold
   With the benches above, ``atten`` at 20 samples found every operating point at slow_hot and
   fast_hot (commit 378a1a5) and lost one sample at slow_cold (commit b78d279): sample 14 at
   code 0, by plain Newton, gmin stepping and source stepping. In the array's own
   configuration, whose netlist order differs, the same sample missed its operating point at
   code 1 instead. More gmin and source steps (100 each) failed the same way. Node sets of
   0.44 V on the summing nodes and 0.45 V on the outputs failed. A DC sweep of RST_N from 0 V,
   where the reset case converges by gmin stepping, to VDD in 20 mV steps ended at SP 0.438 V,
   OUT 0.4385 V and 0.4377 V and VCM 0.447 V, so the sample has a healthy operating point that
   continuation reaches; but ngspice's AC analysis starts its own operating-point search afresh
   and misses it again. A 20 ms transient operating point in 10 us steps ended in NaN.

   The start decides, not the circuit. With node sets on every node at the levels that the
   sweep of RST_N reached, plain Newton converged at once, and node sets on the LNA and the bias
   (61 nodes) were enough for code 1 in the array's configuration. Node sets on the LNA alone
   were not: the bias then fell to its zero-current state, with VCM at 16 mV. Moving the bench's
   node sets from the levels of tt to VCM on every LNA node, with VCM, REFP and REFN at their
   own levels, found sample 14 in both configurations but lost sample 10 at code 0 in the
   array's, which the levels of tt find. Any one start leaves some sample whose Newton path goes
   astray.

   The bench therefore tries two starts. The node sets are parameters, and when the levels of
   tt fail by plain Newton and by gmin stepping, ``atten`` moves every start to VCM with
   ``alterparam``, resets the circuit, clears the code's lines again and repeats both searches.
   A reset run gives the same operating point as a fresh one to 11 digits, so the mismatch
   sample is kept. VCM, REFP and REFN carry node sets at their own levels in ``atten``. With
   these benches (commit e508092, one configuration and corner at a time) ``atten`` found every
   operating point in 20 samples at the four corners in both configurations. Sample 14 at
   slow_cold took the second start at code 1 in the main configuration, and the steps read
   2.978 to 3.027 dB, the largest deviation from 3 dB 0.027 dB at tt.

   In that commit the node sets on the references stood in every AC bench, and two crossed
   corners then went wrong. ``stability`` at slow_cold_high read a loop gain starting at
   -129 deg. ``lna_gain`` at slow_hot_bcs printed levels from an operating point where the bias
   had fallen and taken VCM to 0.09 V, with SP, SN and OUT within 0.1 V of it, so its checks,
   which compare the LNA's levels with VCM, passed it. The node sets on the references are now
   in ``atten`` alone, and every AC bench also rejects an operating point whose VCM lies more
   than 50 mV from 0.45 V. The same ``lna_gain`` run showed that ngspice's AC analysis repeats
   the operating-point search from its own state: the checked ``op`` run had fallen back to a
   transient, while the AC's search converged by gmin stepping and gave 39.95 dB, so the checks
   had read the ``op`` run and not the operating point that the AC analysis used. Every AC and
   noise analysis of the front end's benches now keeps its operating point (``keepopinfo``), and
   the bench stops when that operating point's summing nodes and outputs differ from the checked
   ``op`` run by more than 1 mV in sum. The integrator loops of ``stability``, which a transient
   settles, are not compared that way. With the check (commit ec3ebce), ``atten``, ``cin``,
   ``noise``, ``lna_gain`` and ``stability`` met every row at the four corners, ``atten`` in 20
   samples.

Fold copy at unequal drain voltage
   At fast_hot the output common mode sat at 0.520 V in ``lna_gain`` (0.52 V in ``startup``,
   outside its 0.40 to 0.50 V window). The 1u/6u cascode reference held the fold nodes at
   0.45 V while the replica diode sat at 0.30 V, so the fold sinks copied 5.6 % above their
   ratio (96.8 uA against 14 times 6.55 uA). The trim had to fall to 6.9 uA against 13 uA at
   balance and the common-mode amplifier ran near the end of its range (3.1 against 9.9 uA).
   At slow_cold the error had the other sign and the outputs sat at 0.415 V. A cascode on the
   replica diode could not help, because the diode's gate sits below the fold level. The
   cascode reference is now a cascode-density diode stacked on an NMOS unit, so the fold nodes
   follow the replica diode's own level at every corner, and the output common mode sits 15 to
   32 mV above VCM at all four corners.

Miller branch switch nearly off at slow_cold
   The 30 pF branch for the 20 dB range and reset hangs on the first-stage level, near
   VDD - 0.4 V, so its 8u/0.13u PMOS switch had about 0.6 V of source-gate voltage against a
   threshold near 0.55 V at slow_cold and barely conducted. The 30 pF then acted through a large
   resistance, the loop crossed near 30 MHz and the margin fell to 33.1 deg (reset, 20 dB range,
   code 8) and 34.7 deg (20 dB range, code 8) in a reduced ``stability`` deck. A fixed 500 ohm
   in place of the switch gave 79 deg at slow_cold and 53 deg at fast_hot in reset, and a 64 um
   switch alone fell to 46.9 deg at fast_hot, where the branch needs some series resistance. The
   switch is now 64u/0.13u in eight fingers in series with 2u/7u of rppd (about 0.9 kohm).

Phase margin read past 180 degrees
   Some loops lead by more than 180 degrees between 1 Hz and their crossover (the 20 dB range
   at code 8 at tt, whose phase rises through 180 degrees near 3 kHz), and the margin was read
   as 180 degrees plus that phase, 491 deg. A leading crossing now counts as its distance from
   the nearest odd multiple of 180 degrees (131 deg in that case), while a lagging one keeps
   180 degrees plus its phase.

Integrator loops in the stability bench
   The integrator loops of ``stability`` never reached their operating point by Newton, at any
   corner and even with the front end unpowered, and their margins in the sign-off run came
   from the 10 us transient fallback. With the fallback cut to 10 ps their outputs read 0.21 to
   0.25 V and int2's common-mode loop started at -174 deg. They are now settled by a 20 us
   power-up transient, with 1 Mohm instead of 10 Gohm across the hold capacitors so that the
   summing nodes settle within it, and every output and summing node is checked to lie within
   0.1 V of 0.45 V.

Reset damping keeps the DC gain
   A 4 kohm resistor in series with 10 pF across the first-stage outputs, switched in while
   RST_N is low, damps the reset loop and leaves the first stage's full gain at DC. Its margin
   at tt is 49 deg in the 40 dB range at code 0 (`stability`), but with 13 pF of extra Miller
   capacitance it was 37 deg at fast_hot (code 0) and 34 deg at slow_cold (20 dB range,
   code 8). 20 pF of extra Miller capacitance and reset switches of twice the width raised
   fast_hot to 43.7 deg. 2 kohm with 20 pF made fast_hot worse (34 deg). 30 pF of extra Miller
   capacitance gives 51.1 deg at fast_hot in reset (40 dB range, code 0), where the same case
   read 43.7 deg with 20 pF, and a PMOS switch of four times the width in series with the extra
   capacitors made it worse (41.9 deg). At slow_cold the 30 pF leave 34.6 deg in reset (20 dB
   range, code 8, crossover near 32 MHz) and 42.2 deg in reset (40 dB range, code 8). The cause
   was the branch's switch (next entry).

Fold sinks near triode at slow_cold
   With a 1u/4u NMOS cascode reference the fold nodes sat at 0.25 V at slow_cold, where the fold
   sinks (0.13 V of saturation voltage) copied only 13.0 of their 14 replica units, so they
   carried 1.09 of the pair current instead of 7/6. The trim had to carry 14.6 uA, the
   common-mode amplifier sat off balance with the outputs 56 mV below VCM, and the `stability`
   cases of the 40 dB range at code 0 read a common-mode loop gain of -218 at 1 Hz. The
   follower's sink, also in triode, was not the cause. A 1u/6u reference lifts the fold nodes to
   0.30 V at slow_cold, and the same case reads +914 at 1 Hz with 70.7 deg of common-mode
   margin. A 1u/8u reference overshoots at fast_hot, where the outputs rise to 0.55 V and
   `lna_gain` stops on its dead-LNA check.

Common-mode probe read in the differential loop gain
   The ``stability`` bench drove the differential probe and the common-mode probe in the same
   AC run, once with voltage and once with current injection. The common-mode drive leaks into
   the differential reading at about 2.6e-4, which swamps the differential loop gain near DC,
   where the DC path leaves that gain at a few thousand. At slow_cold_high the 40 dB case at
   code 0 read -123 deg at 1 Hz (commit ec3ebce) and gave no margin. Each case now runs four AC
   analyses, each with one probe driven (differential voltage, differential current,
   common-mode voltage, common-mode current), and combines the voltage and current runs of each
   loop. The integrator loops keep a circuit copy for each probe, so they needed no change.
   With one probe per analysis (commit d88dd42) every case at slow_cold_high reads a
   differential loop gain of 4704 to 4723 at 1 Hz, within 1.8 deg of 0 deg, and the worst LNA
   margin there is 68.3 deg.

Reset damping on one side
   The reset damping was switched onto o1a and parked on o1b, so its switch and its parking
   switch loaded the two first-stage outputs unequally, which can leave a differential offset
   and turn common mode into differential. The network is now split evenly: a 16u/0.13u PMOS
   switch, 2 kohm of rppd and a parking switch to VCM on each side, with the 10 pF capacitor
   between the two halves. In reset the series path is the same 4 kohm and 10 pF through two
   switches of twice the width, so the reset loop keeps its margin. In ``stability`` at tt the
   reset cases give 66.2 to 87.5 deg (commit d88dd42), against 66.1 to 87.5 deg for the same
   benches on the one-sided network of commit c35749d. The worst reset margins at the four
   corners are 66.2 deg (tt), 55.1 deg (slow_cold), 72.2 deg (slow_hot) and 56.3 deg (fast_hot).
   ``lna_gain`` at tt gives the same levels within 10 uV and the same gains (39.96 dB and
   19.97 dB), and the reset-release deck at tt leaves 9.31 mV of LNA error 1 us after release,
   against 9.02 mV on the one-sided network. A DC operating point in reset at tt, from a deck
   kept outside the repository, gives 0.022 uV of output offset with the one-sided network and
   0.0005 uV with the split one.

First cut with an NMOS input pair
   The first cut had an NMOS input pair and a nanoamp DC servo (a differential transconductor
   and a common-mode servo, about 70 MOS) as the DC path. It met the noise, gain, port
   capacitance and margin rows at every corner, but Newton missed its operating point in 18 to 29
   of 80 mismatch samples of ``atten``, and the specification asks for a PMOS pair. It was
   replaced by the circuit above. The failures met while it was built follow, each with the fix
   that the first cut carried.

Hidden common-mode loop in the keep-alive bias
   The keep-alive bias of the fold sources first sensed the outputs, and its sink's output
   resistance formed a second common-mode loop with only about 6 dB of gain. Its gates now sit on
   the summing nodes.

Common-mode feedback on the summing nodes
   Sensing the common mode at the summing nodes held them within 15 mV of VCM, but the output common
   mode then recovered only through the nanoamp DC path, in milliseconds, and the operating point
   did not converge at the slow corners. The common-mode feedback senses the outputs.

Servo without degeneration saturates
   Without degeneration the DC-path transconductor saturated and the operating point did not
   converge at slow_cold. Diode-connected devices under its pair widen its linear range to about
   0.15 V.

Ringing in reset
   With Cf shorted the output carries up to 40 pF and the Miller loop rang. A damping resistor
   across the first-stage outputs and the 13 pF of the 20 dB range, both switched in while RST_N is
   low, hold the reset loop's margin at 59 deg or more at tt.

Latch states through the summing-node common mode
   The summing-node common mode followed the output common mode, directly through the reset
   switches and through the DC path out of reset, and the pair's common-mode current fed back
   positively. A fold source fixed at 77.5 uA with a 0 to 10 uA trim could not cover the pair
   being off or its tail surging, so the LNA latched with both outputs at VDD at slow_cold and the
   operating point failed in reset. The fold sources are now biased from a replica of the pair
   with a 0 to 20 uA trim, the DC path is split into a differential servo that carries no common
   mode and a common-mode servo that holds the summing nodes at VCM, and both outputs recover from
   either rail at every corner.

Nanoamp mirrors at fast_hot
   At fast_hot a 1u/2u NMOS leaks 3.4 nA at zero gate voltage, so a single nanoamp mirror moved the
   high-pass corner to 12.8 kHz. The servo currents are now made from stacks of unit devices, and
   the servo's mirrors run at 5 nA with the division only at its outputs, which also cured the
   failing operating point at slow_cold for codes 1 to 7.

Rectifying common-mode sense
   The weak-inversion sense pairs of the common-mode loop regulated the peak of the outputs rather
   than their mean, so at 0.6 V differential the output common mode fell to 0.31 V. Two 1 Mohm
   rppd resistors now average the outputs into one sense node, and each side then stays within
   0.215 V to 0.714 V at 0.5 V differential at slow_cold.

Output drive in triode at fast_hot
   At fast_hot the first stage sat at 0.29 V and left its NMOS cascode in triode, which held the
   DC gain to 80.2 dB. A 8u/1u output drive device raises that level and gives 86.9 dB. The nulling
   resistor grew to keep the 20 dB range's margin.

Noise curve stepped over the tank's peak
   The datasheet's noise curve first ran one log sweep of 20 points a decade and read
   13.51 nV/rtHz at 60 kHz by interpolation, against 14.39 nV/rtHz from the ``noise`` bench at tt.
   The rod's tank carries the LNA's input noise current back into 67.9 kohm only within about
   500 Hz of resonance, so the port-referred noise has a narrow peak that the sweep stepped over.
   The deck (``benches/datasheet/noise.sp``) now adds a sweep of 81 points from 58 kHz to 62 kHz
   and reads 14.395 nV/rtHz at exactly 60 kHz.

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
   The stop was reproduced in a probe deck of the bias, clock generator and modulator alone, fed
   from an ideal differential source in the deck, with ``reltol=2e-3`` and ``vntol=1e-4``. At
   fast_hot it stopped at 4.8125 us, exactly at the start of a CLK rise, and the run repeats it.
   Every node was quiet and finite at the last accepted point, which the integrator had reached in
   one step of 6.8 ns. The same runs show the precursor of the stop: without a stop, the comparator's
   SR latch flipped at the start of some CLK rises, while the comparator was still in reset, and
   the flipped DAC gating kicked both integrators by about 0.1 V. This happened with trapezoidal and
   with Gear integration alike (4 of 33 bit changes in 5 us at tt, 6 of 104 in 11 us at fast_hot
   with Gear). Breakpoints every 0.25 ns on the CLK ramp alone moved the stop into the middle of the
   ramp (4.438 us), where the clock buffer switches, and a breakpoint 1 ns before each edge alone
   left the stop at the edge's start. The bench clock now carries both (see the whole-circuit
   section), and the wire loads below are in place. The probe then ran 12 us at fast_hot and at
   slow_cold with no stop, no spurious latch change and no bit that disagreed with the second
   integrator.

Bare regenerative and switched nodes
   The comparator, clock generator, integrator OTAs, selector and bias carried no wire loads, so
   their internal nodes had only device capacitance. Each cell now states how its loads were
   estimated (0.1 fF per um of Metal1 or Metal2 over the routes of its expected floor plan) and
   carries them on every internal net, from 0.5 fF on a NOR series node to 30 fF on a block's bias
   line.

Charge drawn from the LNA in reset
   With the bitstream stuck at one value in reset, the sampling capacitors carried REFP or REFN to
   the LNA every clock, about 4 uA differential, which the LNA's reset loop had to hold and which
   left 0.35 V at its output at release. The first integrator's input switches are now gated by
   the integrator reset (a NOR and a NAND, one gate delay each), so the modulator draws no charge
   from the LNA while it is reset. RST_N sets the controller's integrator reset register
   asynchronously, so that the reset holds from power-up on and does not wait for the first clock.

Matched copies drawn with m
   The integrator OTAs' mirror copies (tail, class-A sinks, first-stage loads and the
   common-mode tail) were ``m`` copies, which share one mismatch draw. They are now single devices
   with fingers. The second OTA has its own file, and the common-mode loop that both OTAs share is
   a cell of its own. The integrator loops of the ``stability`` deck, run on their own after this
   change and the wire loads, give these margins (deg):

   .. list-table::
      :header-rows: 1

      * - Corner
        - int1 differential
        - int1 common mode
        - int2 differential
        - int2 common mode
      * - tt
        - 90.6
        - 57.6
        - 85.4
        - 62.2
      * - slow_cold
        - 101.1
        - 53.4
        - 92.9
        - 56.9
      * - slow_hot
        - 95.6
        - 62.2
        - 89.0
        - 65.7
      * - fast_hot
        - 82.8
        - 52.0
        - 79.8
        - 57.3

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
   The bridges now drive unknown as 0, as registers that power up at 0 would, and RST_N sets
   every register of the controller asynchronously, so code 8 stands from the start of reset.

Offset at reset release
   In the 2 mV whole-circuit run at tt the LNA's differential output stepped to about -0.3 V when
   RST_N rose and decayed only with the 26 us time constant of the DC servo, so the modulator ran
   near 0.6 of full scale with its bits 70 % low. The cause was the modulator's sampling in reset
   (see the modulator's charge entry). With the sampling stopped in reset, a 4.1 us slice of the
   2 mV bench at tt holds the LNA's differential output at 0.0 mV in reset, and 1 us after release
   the output differs from 100 times the port voltage by 11.5 mV. The full bench at tt gives
   amp_err_db = +0.03 and phase_err_deg = -5.4 with no bit error. A 5.1 us slice of each
   ``startup`` case at tt gives the same 11.5 mV after the supply ramp, and 42.1 mV after the
   outputs were carried to the rail, where the LNA still holds -12 mV 0.2 us before release. The
   full ``startup`` bench has not been run at any corner yet.

Time step too small in the whole circuit
   Seven of the thirteen whole-circuit runs of the first sign-off run stopped with a time step too
   small. The cause is the one found in the modulator probe: the integrator reached a CLK edge from
   a long step and then either stopped on a NaN or flipped the comparator's SR latch. The bench
   clock (``benches/clock.inc``, shared by every whole-circuit deck and by the controller's supply
   run) now puts a breakpoint 1 ns before each edge, every 0.25 ns along it and three in the
   1.5 ns after it, and the decks share one option line (``benches/transient.inc``): trapezoidal
   integration, ``reltol=2e-3``, ``vntol=1e-4``, ``abstol=1e-10``, ``xtrtol=7``. Gear
   integration at the same tolerances showed the same spurious latch changes and needed 30 % more
   iterations, so it is not used. The evidence for the choice is the set of runs below. Each
   completed, and ``bit_errors`` counts the clocks whose bit disagrees with the second integrator
   by more than 10 mV at the comparator's strobe. The 10 mV is three sigma of the comparator
   pair's threshold mismatch (the kit's 2.2 mV um over 4u/0.2u gives 3.5 mV for the pair), so a
   disagreement beyond it cannot come from a real comparator. The operating-point tolerance of
   the other benches (``reltol=1e-4``) stays in the ``[spice]`` section of the configuration, and
   ``benches/transient.inc`` overrides it for the whole-circuit transients only.

   .. list-table::
      :header-rows: 1

      * - Run
        - Corner
        - Simulated
        - Result
      * - Modulator probe, 0.4 of full scale
        - fast_hot, slow_cold
        - 12 us each
        - complete, no bit error, no spurious latch change
      * - Modulator probe, 0.8 of full scale
        - tt
        - 12 us
        - complete, no bit error, no spurious latch change
      * - ``small``
        - tt
        - 44.8 us
        - complete, amp_err_db +0.03, phase_err_deg -5.4, bit_errors 0
      * - ``large``
        - tt
        - 44.8 us
        - complete, amp_err_db -0.03, phase_err_deg -2.9, bit_errors 0, headroom 0.30 V and
          0.38 V
      * - ``supply``
        - tt
        - 6.05 us and the controller's own run
        - complete, idd_ma 0.591
      * - ``small``, first 16 us
        - fast_hot
        - 16 us
        - complete, no bit error in the 203 clocks after release, 126 points a clock, 894 s
      * - ``small``, first 12 us
        - slow_cold
        - 12 us
        - complete, no bit error in the 139 clocks after release, 648 s
      * - ``startup``, first 5.1 us of each case
        - tt
        - 5.1 us twice
        - complete

NaN in the comparator when its latch resolves late
   In the sign-off run of commit 448a28a the 2 mV bench stopped on a NaN at slow_cold at
   3.07 us, 40 ns after RST_N rose, and at fast_hot at 22.25 us, 1.6 ns after a CLK rise. The
   sign-off deck, cut just after the failing time, reproduces each stop (about 90 s of CPU at
   slow_cold). Run with floating-point traps enabled (``feenableexcept(FE_INVALID)`` from a small
   library loaded before ngspice) and under a debugger, the first invalid operation of both runs
   is a square root of a negative number in the kit's PSP103 junction model, in a device of the
   comparator's inverter on ``latchp`` (``xmod.xcomp.xclearbar``), at 3.066783 us and
   22.251633 us. The step fails at that time, so this is the operation that propagates.

   The Newton iterates of the failing step were read from the model's inputs on every iteration.
   At slow_cold the second integrator had just left reset and gave the StrongARM almost no input,
   so 1.5 ns after its clock rose the latch still sat near its metastable point (``latchp``
   0.52 V, ``latchn`` 0.55 V). The step that followed (0.30 ns) was accepted although the latch imbalance
   grew from 36 mV to 454 mV over it. The next step (0.38 ns) started Newton from there, and its
   first update moved ``latchp`` to -3860 V and ``latchn`` to +1427 V. An update that size means a
   nearly singular Jacobian: with a step near twice the latch's regeneration time constant, the
   trapezoidal rule's capacitive term cancels the latch's negative conductance. By the 19th
   iteration ``clearbar`` stood at -1.6e8 V, and the junction model then returned NaN. The OSDI
   devices start every retry from the last iterate rather than from a prediction, so no shorter
   step could recover. The fast_hot stop is the same, in the same device, 0.2 ns after the
   comparator's clock rose, with ``clearbar`` at -1.9e15 V in the NaN iterate. Wire loads do not
   explain it, because the latch nodes already carry theirs.

   The decks set ``xtrtol=7``, which kept ngspice's usual truncation tolerance although XSPICE
   devices are present. With ``xtrtol=1``, the value ngspice itself takes when they are present,
   the truncation test holds the step to a fraction of the latch's time constant once its
   imbalance starts to grow, so Newton starts close to the answer. The attempts below were run on
   decks cut just past a stop (CPU on a machine shared with other simulations), and then on whole
   runs.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Deck, corner
        - Result
      * - ``xtrtol=7`` (the sign-off setting of commit 448a28a)
        - ``small`` cut at 3.5 us, slow_cold
        - stopped at 3.0664 us, as in the sign-off run
      * - ``xtrtol=3``
        - ``small`` cut at 3.5 us, slow_cold
        - stopped at 2.754 us
      * - ``xtrtol=2``
        - ``small`` cut at 3.5 us, slow_cold
        - complete, 106 s
      * - ``xtrtol=7``, ``chgtol=1e-16``
        - ``small`` cut at 3.5 us, slow_cold
        - complete, 131 s
      * - Gear, ``xtrtol=7``
        - ``small`` cut at 3.5 us, slow_cold
        - complete, 93 s
      * - Gear, ``xtrtol=7``
        - whole ``small`` at tt, slow_cold, fast_hot (commit 33b9b1e)
        - tt complete (1711 s, 173 points a clock), slow_cold complete (1789 s, 177 points a
          clock), fast_hot stopped at 39.25 us
      * - Bench clock with breakpoints every 0.5 ns up to 8 ns after each rise, ``xtrtol=7``
        - ``small`` cut at 3.5 us, slow_cold; ``small`` cut at 22.4 us, fast_hot
        - slow_cold complete (88 s); fast_hot stopped at 9.377 us, earlier than without them
      * - ``xtrtol=1`` (chosen)
        - whole ``small`` at slow_cold and fast_hot (commit 33b9b1e with ``xtrtol=1``)
        - slow_cold complete, 2246 s, 239 points a clock, amp_err_db +0.068, phase_err_deg
          -4.30, no bit error; fast_hot complete, 2153 s, 233 points a clock, +0.029 dB,
          +7.73 deg, no bit error
      * - ``xtrtol=1`` (chosen)
        - whole ``startup`` at tt and fast_hot (commit 1596a2d)
        - complete and met at both, 1012 s and 1054 s, 218 and 219 points a clock

   Only the strict tolerance completed every whole run it was given, so the whole-circuit decks
   use it. It was not proof against every step sequence. At the crossed corner slow_hot_bcs the
   reset-release deck stopped at 3.0038 us, 3.8 ns after a CLK rise while the integrators were
   reset and the comparator's input was exactly zero, so its latch started from its metastable
   point. On that deck cut at 3.3 us, ``xtrtol=1`` with breakpoints every 0.5 ns up to 8 ns
   after each rise, Gear at ``xtrtol=1`` and ``xtrtol=1`` with ``chgtol=1e-16`` each completed.
   In the sign-off run of commit 927f429 the 2 mV bench at slow_cold stopped at 1.566 us, in
   reset, 3.6 ns after a CLK rise, the same zero-input case, although the same bench had
   completed at ``xtrtol=1`` before the LNA's fold reference and Miller branch changed (commit
   33b9b1e with ``xtrtol=1``, +0.068 dB and -4.30 deg). On that deck cut at 2.0 us, breakpoints
   every 0.5 ns up to 8 ns after each rise (46 s) and Gear (59 s), each at ``xtrtol=1``, ran
   through, but the breakpoints would add about 15 % to each run's points.

   The zero-input case exists only because the comparator kept deciding while the integrators
   were reset, each decision starting from the latch's metastable point and giving a bit of
   noise. A trial on the same slow_cold deck cut at 3.6 us, with the comparator's clock gated by
   reset, ran through reset and release at ``xtrtol=1`` (108 s). The modulator now gates the
   comparator's clock with the integrators' reset (a kit NAND and inverter in front of its clock
   pin), so BS holds its last bit while they are reset, at power-up and for the two clocks after
   a step up. Every whole run of ``small`` and ``large`` then completed at the four corners
   with no bit error (commit 6aaa5cf, one bench and corner at a time), ``startup`` completed
   and met its row at the four corners, and the reset-release deck completed at the nine
   crossed ones. The 2 mV run at
   slow_cold gave +0.070 dB and -4.51 deg, and against the sign-off run of commit
   bf38f88 the other figures moved by at most 0.006 dB in amplitude, 0.03 deg in phase and 6 mV
   in integrator swing.

Supply bench stopped while the kit-cell flip-flops resolved
   With the controller's 4,188 kit-cell MOS in the whole circuit, the ``supply`` bench stopped at
   0.40 us, as VDD ramped through 0.48 V, and every iteration cost about 15 times as much. The
   whole-circuit run now carries the controller in d_cosim, and the post script
   (``coblin.supply``) simulates the kit-cell netlist on its own at the run's corner, at full
   supply, clocked by the bench clock and fed with the run's own bitstream: 3 clocks in reset,
   5 to settle, then 32 averaged. Its first cut, with a plain pulse clock, stopped at 0.94 us on a
   CLK edge as the modulator had; with the bench clock's breakpoints it completes. At tt the analog
   part draws 0.558 mA and the controller 0.034 mA, 0.591 mA in all (the specification allows
   1.0 mA). The analog run took 304 s of CPU and the controller's 1035 s.

Start-up ramp overridden
   The ``startup`` deck set a 2 us supply ramp, but the pin drive defined the ramp time again
   after it, and ngspice keeps the last definition, so the bench ramped in 1 us (VDD read 1.2 V at
   1.5 us). Each deck now sets the ramp time and the pin drive only uses it.

Second start-up case with a dead controller
   The ``startup`` deck ran its pulled case as a second transient after ``reset``. The
   controller's co-simulation can't be started twice in one ngspice session, so the second run
   warned of mismatched port counts and ran with a dead controller: the integrators were not reset
   and the attenuation code was wrong, so the LNA output followed the port at a fraction of its
   gain. Both cases now run in one transient. After the first release RST_N falls again, both LNA
   outputs are pulled to VDD while the LNA is reset, and the second release comes at the port's
   next zero crossing. The post script splits the record at the fall of RST_N.

Pulled start-up case carried past the rail
   The pulled case drove 200 uA from VDD into each LNA output. The PMOS-pair LNA's output stage
   sinks less than that in reset, so the ideal current sources carried both outputs to 1.6 V,
   0.4 V above VDD, and forward-biased the output devices' drain junctions. After release the
   LNA then ran at about half its gain for several microseconds (an error of -95 mV against 100
   times the port 7 us after release at tt), which no fault in the product can cause. The bench
   now closes a 1 kohm switch from VDD to each output for the pull, which carries them to 1.15 V.
   The LNA returns to 0.453 V within 1.2 us, still in reset, and the pulled case at tt settles
   within one clock of release with -11.9 mV of error 1 us after it (``signoff sim`` of ``startup`` at tt, commit ecc5a11,
   767 s of CPU).

Start-up error judged at the sampling instants
   The start-up bench compared the LNA's continuous differential output with 100 times the port.
   Between sampling instants the sampling capacitors and the DAC kick the outputs by up to 0.1 V,
   which settles before phase 1 falls, so the error crossed the 60 mV window on every clock and
   the settling time depended on where a kick landed. The post script now reads the LNA's
   outputs, common mode and error at each fall of phase 1, where the modulator takes its sample,
   and the integrators over the whole record.

Start-up under mismatch
   ``make startup-mismatch`` runs the start-up bench's first case, cut 1.17 us after RST_N rises
   (``benches/release.sp`` in ``sweeps/release.toml``), at tt with 20 mismatch samples, and
   prints ``out_offset_mv``: the LNA's differential output less 100 times the port voltage at the
   first sampling instant 1 us after release. The whole start-up bench would need about 5 hours of
   CPU for the same samples, and the offset at release does not depend on the part that is cut. At
   commit 84d3da4 the 20 samples read 7.8 to 14.1 mV (mean 10.3 mV, standard deviation 2.2 mV),
   against 9.0 mV without mismatch, at 107 to 156 s of CPU each. Most of the offset is the
   signal path's own error 1 us after release (the high-pass corner's phase lead on a port that
   rises from its zero crossing), so the reset leaves the OTA's offset at the output, not the
   offset times the noise gain. Every sample stays well inside the bench's 60 mV error window.
   With the comparator's clock gated in reset (commit e508092) the same 20 samples read 6.6 to
   14.2 mV (mean 10.0 mV, standard deviation 2.1 mV) at 97 to 113 s of CPU each.

Simulation time (out of reach)
   A whole-circuit run must take at most 12 minutes of CPU on an idle core. The ``small`` and
   ``large`` runs of the sign-off of commit 448a28a took 2346 to 2523 s at 140 accepted points a
   clock (4.0 Newton iterations a point), with ``xtrtol=7`` and eight jobs on eight cores. The
   figures below come from the same decks, cut to a few microseconds, on a machine shared with
   other simulations, so only ratios between them mean much.

   A profile of a 2 us slice at tt puts 57 % of the CPU time in the PSP103 evaluation and 15 % in
   the math library it calls, and 24 % in ngspice itself (matrix, capacitors, bridges). The device
   time splits by the number of MOS in each block:

   =====================================  =====
   block                                  MOS
   =====================================  =====
   modulator (switches, gating, OTAs,     131
   comparator)
   attenuator (extracted)                 80
   LNA                                    63
   clock generator                        50
   kit buffers of the top level           76
   selector                               28
   bias                                   12
   =====================================  =====

   Most points fall at the clock edges. Over the last 525 clocks of the 0.15 V run at tt, the
   rising edge took 20 points a clock on its 1 ns ramp and 44 in the 4 ns after it, and the
   falling edge 20 and 38. The rest of each clock took about 21. With ``xtrtol=1`` the 1.6 ns
   after each edge, where the clock generator, the switches and the comparator move, takes 70 and
   63 points a clock instead of 36 and 32 (6 us slices at tt, clocks after reset release).

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Bench, corner
        - Result
      * - Plain PWL clock (breakpoints only at the ends of each ramp), ``xtrtol=7``
        - ``small`` cut at 6 us, tt
        - stopped at 2.3125 us, at a CLK rise
      * - Reference: bench clock, ``xtrtol=7``
        - ``small`` cut at 6 us, tt
        - 184 s, 121 points a clock (11618 accepted, 1121 rejected)
      * - Bench clock, ``xtrtol=1`` (the NaN cure)
        - ``small`` cut at 6 us, tt
        - 383 s, 203 points a clock (19535 accepted, 4831 rejected)
      * - Plain PWL clock, ``xtrtol=1``
        - ``small`` cut at 6 us, tt
        - complete, 401 s, 165 points a clock (15847 accepted, 6143 rejected), so the
          breakpoints are kept
      * - Whole runs, ``xtrtol=7`` against ``xtrtol=1``
        - ``small``, six to eight simulations on eight cores
        - tt at ``xtrtol=7`` (commit 378a1a5): 1325 s, 139 points a clock; slow_cold and fast_hot at
          ``xtrtol=1`` (commit 33b9b1e with it): 2246 s and 2153 s, 239 and 233 points a clock

   In the sign-off run of commit eace94b, with ``xtrtol=1`` and eight jobs on eight cores, the
   44.8 us runs took 1911 to 2074 s of CPU at 233 to 241 points a clock, the start-up runs 749
   to 808 s, and the sign-off of both configurations 53 minutes. The run of commit 927f429, on a
   machine that also ran the cut decks of the NaN entry, gave the same figures in 71 minutes.

   No block of the modulator, clock generator, selector or bias holds parallel devices that could
   be merged into fingers. The extracted attenuator lists each switch of codes 6 to 8 as two or
   three parallel devices, 16 of its 80 MOS, which merged into fingers would save about 3 % of
   the device time. The 12-minute budget stays out of reach: the strict truncation tolerance that
   keeps the comparator's decisions finite costs about 1.7 times the points and the CPU of a run,
   and the device count of the continuously simulated circuit leaves no large cut without a
   change to the circuit.

   Three kinds of attempt are recorded above and under the NaN entry: a clock without the extra
   breakpoints, the loose truncation tolerance, and Gear integration. Each either stopped a whole
   run on a NaN or left it above 12 minutes. The best whole run took 1325 s (tt, ``xtrtol=7``,
   which stops at slow_cold and fast_hot). In the sign-off run of commit b4b0d93, with the
   comparator's clock gated in reset, the 44.8 us runs took 1642 to 1766 s at 235 to 243 points
   a clock, the start-up runs 634 to 666 s, and the sign-off of both configurations 47 minutes.
   The row stays listed as unmet with those figures.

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

Layout
------

Only the attenuator is drawn. ``make layout`` runs a KLayout script that places the kit's cmim,
nmos, pmos, ptap1 and ntap1 PCells, draws straight routes between them and writes
``build/layout/atten.gds``. ``make layout-png`` draws the picture below from that file. Before it
writes, the script counts the units of every group and checks that each group's centroid lies on
the centre of the array.

.. image:: atten_layout.png
   :width: 480

The units of 11.8 um sit at a pitch of 14 um in 17 rows of 23, inside a ring of dummy units. Groups
of 5 and 7 units can be centred only on a grid with an odd number of rows and columns, so the grid
has 391 places for 384 units. The centre place and three pairs in the centre column hold dummies.
Every other unit is paired with the unit mirrored through the centre, and each of the four odd
groups puts three units on the centre row in columns that sum to zero. The centroid of every group,
and of each side, is therefore exactly the centre of the array.

Each bottom plate (Metal5) reaches its port through a Metal3 line under its row. Each top plate
(TopMetal1) reaches a TopMetal2 track over its column, with at most three tracks a column. The P
tracks leave the array at the bottom and the N tracks at the top, so that every dummy of the ring
keeps a free track position for its own tie. The plate buses run on TopMetal1 below and above the
array, and the N buses come down the right-hand side on TopMetal2. Below the buses, eight slices
hold the four steering switches of each group and its inverter pair, with the supply, summing-node
and VCM rails under them. The dummies have both plates on VSS, so LVS drops them as shorted
devices.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Check
     - Result
   * - DRC, kit deck and maximal rule set, one thread
     - 0 errors
   * - LVS (Magic and netgen)
     - match
   * - Size
     - 400.8 um x 414.6 um, 166,172 um\ :sup:`2`
   * - Extracted wiring capacitance
     - 5034 fF
   * - INP or INN to VSS
     - 607 fF each
   * - INP to INN
     - 562 fF

The extracted array gives the steps of the schematic when the summing nodes are held by ideal
sources (a probe circuit at tt). The largest difference is 0.002 dB, because the bottom plate of
every unit couples about 1 fF to its own top-plate net, which scales with the unit count. With the
kit's mismatch models, 20 samples of the same probe give a largest deviation from 3 dB of 0.028 dB
on the extraction and 0.027 dB on the schematic, of which 0.025 dB is the rounding of the unit
counts.

The benches that name the attenuator gave these figures at tt without mismatch. The schematic
now carries no wire loads, so its port capacitance lacks the plates' substrate capacitance and the
coupling between the two ports. In the ``cin`` runs the LNA's operating point fell back to a
transient one at five (extraction) and six (schematic) of the nine codes.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Figure at tt
     - Schematic
     - Extraction
   * - ``noise.vn_nv`` (nV/rtHz)
     - 12.855
     - 13.163
   * - ``cin.c0_pf`` (pF)
     - 20.216
     - 21.232
   * - ``cin.spread_pf`` (pF)
     - 0.163
     - 0.128
   * - ``atten`` steps (dB)
     - 2.938 to 3.078
     - 2.890 to 3.159

Port lines under the plates of the other side
   The first cut ran both port lines of each row on 1 um of Metal4 under every unit, and the
   extraction gave 1.07 pF from INP to INN. The port lines now run on 0.5 um of Metal3, which
   halves that to 0.56 pF. What is left does not change with the code and only adds to the port
   capacitance.

Steps at tt read the LNA's operating point (open)
   In the ``atten`` bench at tt the operating point of the LNA fails and falls back to a transient
   operating point in five of the nine codes, on the schematic (codes 0 to 3 and 6) and on the
   extraction (codes 3 to 7). The steps then scatter from 2.938 dB to 3.078 dB on the schematic
   and from 2.890 dB to 3.159 dB on the extraction, while the array alone stays within 0.002 dB of
   its schematic. In 20 mismatch samples of the bench at tt on the extraction, with the bias,
   selector and LNA cells included, the operating point fell back in every sample, the gain at
   code 0 was below 1 in 13 of them, and only one sample kept every step within 0.36 dB of 3 dB.
   The steps on the extraction are therefore not a figure of the array until the LNA's operating
   point converges at every code.

Controller layout
-----------------

The controller is placed and routed by the kit's stock OpenROAD flow (OpenROAD-flow-scripts,
platform ihp-sg13g2). ``make flow`` runs it and prints its figures, and the ``flow`` bench of the
sign-off runs the same command (``python3 -m coblin.flow``). The script ``flow/run.sh`` clears
``build/flow``, runs the flow from synthesis to the ``finish`` target with ``flow/config.mk``,
runs the flow's DRC on the final GDS and then runs the same deck once more without its density
rules. Every result, report and log of the flow stays under ``build/flow``, and the flow's own
output goes to ``build/flow/flow.log``. The run takes about 2.5 minutes on 2 cores.

Synthesis reads ``rtl/coblin_ctrl.sv`` with Yosys's ``read_slang`` (``SYNTH_HDL_FRONTEND =
slang``). The constraints in ``flow/constraints.sdc`` name only ``clk`` and ``bs``, so a port
that the RTL gains is constrained with its group without any change to the flow. The clock is
62.5 ns (16 MHz), and every path is timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
corners together with a 5 % derate on cells and nets, early and late.

=======================  =========  =========  ====================================================
Ports                    max (ns)   min (ns)   reason
=======================  =========  =========  ====================================================
``bs`` (input)           5.0        0          comparator on the same clock, decides within 2 ns
other inputs             15.625     0          chip pins, synchronised or asynchronous resets
every output             31.25      0          attenuator, integrator reset and OVLD, used in the
                                               next clock phase
=======================  =========  =========  ====================================================

The inputs are driven by ``sg13g2_buf_4`` and every output carries 50 fF. Each setting that
departs from the platform's defaults is listed below.

=============================  ===================================================================
Setting                        Value
=============================  ===================================================================
``CORNERS``                    slow and fast, with the platform's slow and fast Liberty
``CORE_UTILIZATION``           40 %
``CTS_CLUSTER_SIZE``           8, the kit's fanout limit
``CTS_BUF_DISTANCE``           20 um
``MAKE_TRACKS``                ``flow/tracks.tcl``, Metal1 to Metal5 at 0.48 um in x and 0.42 um in y
``FASTROUTE_TCL``              ``flow/fastroute.tcl``, layer adjustment 0.3
``SKIP_CTS_REPAIR_TIMING``     1, with ``flow/post_cts.tcl`` as ``POST_CTS_TCL``
``HOLD_SLACK_MARGIN``          0.1 ns
``FILL_CELLS``                 ``sg13g2_fill_1`` and ``sg13g2_fill_2``
``POST_FINAL_REPORT_TCL``      ``flow/corners.tcl``
``OR_SEED``, ``NUM_CORES``     1 and 2
=============================  ===================================================================

After the clock tree is built, ``flow/post_cts.tcl`` sets ``::clock_tree_built``, reads the SDC
again from ``COBLIN_SDC`` (the flow has unset ``SDC_FILE`` by then), repairs setup and hold on
the propagated clock and legalises the placement. The SDC turns the clock to propagated when that
variable is set. ``flow/corners.tcl`` writes the worst setup and hold slack of each corner from
the final timing, after extraction, to ``6_corner_slack.rpt``.

Figures
~~~~~~~

The bench reads these reports under ``build/flow/reports/ihp-sg13g2/coblin_ctrl/base`` and
``build/flow/logs/ihp-sg13g2/coblin_ctrl/base``. A missing report, a line that does not parse, a
corner without a timed path or a flow that stops ends the bench with an error and no figure.

========================  ========================================================================
Figure                    Source
========================  ========================================================================
``setup_slack_ns``        lowest of the slow and fast corners in ``6_corner_slack.rpt``, which
                          must agree within 0.01 ns with ``finish__timing__setup__ws`` in
                          ``6_report.json``, and ``6_final.sdc`` must carry the 5 % derates
``hold_slack_ns``         as above, with ``finish__timing__hold__ws``
``router_violations``     ``detailedroute__route__drc_errors`` in ``5_2_route.json``, which must
                          equal the count of violations listed in ``5_route_drc.rpt``
``drc_violations``        items in ``6_drc_no_density.lyrdb``
``route_violations``      ``router_violations`` plus ``drc_violations``
``density_violations``    items in the flow's ``6_drc.lyrdb`` less those above, judged by no row
``cells``, areas          ``finish__design__instance__count__stdcell``, ``__area__stdcell`` and
                          ``finish__design__core__area`` in ``6_report.json``
``run_time_s``            wall time of ``flow/run.sh``
========================  ========================================================================

The ``flow`` bench at commit 729745a (the repaired controller's RTL) printed the figures below.

=========================  =============  =============  =============
Figure                     slow           fast           worst
=========================  =============  =============  =============
Setup slack (ns)           29.877         30.679         29.877
Hold slack (ns)            0.2402         0.1019         0.1019
=========================  =============  =============  =============

=========================  ===================================
Figure                     Value
=========================  ===================================
Router violations          0
DRC violations             0
Density rule violations    15 (not judged)
Cells                      474, 9,573 um\ :sup:`2`
Core area                  18,942 um\ :sup:`2`
Run time                   183 s
=========================  ===================================

The worst setup path is the recovery check of RST_N at the run detector's registers, so its
slack is set by the port budget of RST_N rather than by the logic. After the clock tree, 25
endpoints missed hold at the 0.1 ns margin, and the repair added 13 hold buffers. The detailed
router cleared its last violations in its fourth pass.

.. image:: ctrl_layout.png
   :width: 400

``make flow-png`` draws the picture with ``layout/plot.py`` from the GDS that ``make flow`` leaves in
``build/flow``. The picture above comes from the ``flow`` bench run at commit 729745a.

Global density rules in the flow's DRC
   The first run of the flow's DRC reported 15 errors, all of them global density rules over the
   whole layout (``AFil``, ``GFil``, ``M1.j/k`` to ``M5.j/k``, ``M1Fil`` to ``M5Fil``,
   ``TM1.c/d`` and ``TM2.c/d``). These rules apply to a whole chip, whose Activ, GatPoly and metal
   fill is placed at assembly, and a 164 um block cannot reach 35 % Activ density on its own.
   The deck is therefore run a second time with ``densityRules=false``, ``route_violations``
   counts that run, and the density count is printed as ``density_violations`` for the record.

Crossed corners
---------------

``make crossed`` runs the front end's shortest benches (``lna_gain``, ``noise`` and
``stability``) and the reset-release deck at nine corners that the specification's ranges allow
beside the four of the sign-off, defined in ``sweeps/crossed.toml``. A run at commit d88dd42,
with one probe driven in each AC analysis of ``stability`` and the split reset damping, gave the
figures below (``vn_nv`` in nV/rtHz, gains in dB, ``tail_sd_v`` in V).

==============  =====================  =====  =====  =====  =========  =============
corner          process, supply, temp  vn_nv  g40    g20    tail_sd_v  SP - VCM (mV)
==============  =====================  =====  =====  =====  =========  =============
fast_hot_low    ff, 1.08 V, 70 C       16.13  39.90  19.97  0.353      -9.0
fast_cold       ff, 1.32 V, -20 C      13.09  39.92  20.00  0.505      +11.5
slow_cold_high  ss, 1.32 V, -20 C      12.72  39.99  19.96  0.412      +9.1
slow_hot_bcs    ss, 1.08 V, 70 C, bcs  16.42  39.95  19.96  0.259      -10.6
fast_hot_wcs    ff, 1.32 V, 70 C, wcs  15.78  39.92  19.94  0.568      +11.8
sf_cold         sf, 1.08 V, -20 C      13.14  39.95  19.97  0.264      -5.5
fs_cold         fs, 1.08 V, -20 C      12.95  39.98  19.97  0.213      -2.2
sf_hot          sf, 1.32 V, 70 C       15.71  39.95  19.96  0.553      +0.8
fs_hot          fs, 1.32 V, 70 C       15.75  39.96  19.96  0.489      +16.0
==============  =====================  =====  =====  =====  =========  =============

Every figure meets its row, and the 17 nV/rtHz goal too. The summing nodes sit within 16 mV of
VCM. Plain Newton missed the operating point of the 20 dB range of ``lna_gain`` at sf_cold,
the first one of ``noise`` at slow_hot_bcs and that of the 40 dB case at code 1 of
``stability`` at slow_hot_bcs, and the retry with gmin stepping found each of them. An earlier run of commit 448a28a's benches, whose
operating point fell back to a transient, left the LNA dead in ``noise`` at slow_hot_bcs and
sf_cold and found no operating point in ``lna_gain`` at fs_cold.

The ``stability`` bench of the same run meets every 45 deg row at all nine corners. The table
gives each block's worst margin in degrees, the LNA's closed-loop bandwidth at 40 dB and code 0,
and the open-loop DC gains of the LNA and of the integrator OTAs.

==============  ====  ====  ====  ==========  =========  ==========  ==========
corner          LNA   int1  int2  lna_bw_khz  lna_a0_db  int1_a0_db  int2_a0_db
==============  ====  ====  ====  ==========  =========  ==========  ==========
fast_hot_low    56.4  52.7  57.6  1240        88.5       50.8        50.3
fast_cold       63.8  53.8  59.0  1746        94.2       56.0        55.6
slow_cold_high  68.3  63.7  67.9  1331        93.0       56.2        55.9
slow_hot_bcs    62.2  52.5  57.3  1110        88.0       50.4        50.0
fast_hot_wcs    65.8  62.0  66.2  1136        90.2       53.9        53.5
sf_cold         65.9  59.3  63.6  1325        90.7       53.5        53.1
fs_cold         65.9  60.1  64.3  1322        90.8       52.7        52.3
sf_hot          60.6  57.0  61.6  1185        90.6       53.9        53.5
fs_hot          61.9  57.5  62.1  1178        91.5       53.3        52.9
==============  ====  ====  ====  ==========  =========  ==========  ==========

At slow_cold_high the benches of commit ec3ebce had given no margin, because the LNA's
differential loop gain in the 40 dB case at code 0 started at -123 deg at 1 Hz. That reading
came from the common-mode probe, which the bench drove in the same AC run (see the LNA entry on
the common-mode probe). With one probe per analysis, every case there reads a differential loop
gain of 4704 to 4723 at 1 Hz, within 1.8 deg of 0 deg, and the reset cases read about 4.0e4.
The worst margin at that corner is 68.3 deg, in the common-mode loop.

The reset-release deck (``benches/release.sp``, the start-up bench's first case cut 1.17 us after
release) runs the whole circuit, comparator and clock generator included, at the same nine
corners. At commit f2ac32b it completed at eight of them, with 6.8 mV (fast_cold) to 12.8 mV
(fast_hot_wcs) of LNA error 1 us after release and 124 to 130 s of CPU each. At slow_hot_bcs it
stopped with a time step too small at 2.004 us, as the supply ramp ends, which is the same kind
of stop as those of the 2 mV bench at slow_cold and fast_hot. With the strict truncation tolerance of the whole-circuit
decks (commit 1596a2d) it again completed at the same eight corners, with 6.5 mV (fast_cold) to
11.3 mV (fast_hot_wcs) of LNA error 1 us after release and 144 to 263 s of CPU each, and stopped
at slow_hot_bcs at 3.0038 us, in reset, 3.8 ns after a CLK rise (see the NaN entry under the
whole circuit). With the comparator's clock gated by the integrators' reset (commit 6aaa5cf)
the deck completed at all nine corners, with 6.5 mV (fast_cold) to 11.3 mV (fast_hot_wcs) of
LNA error 1 us after release, 10.9 mV at slow_hot_bcs, and 121 to 140 s of CPU each.

At commit d88dd42, with the split reset damping, the deck completed at all nine corners
(``signoff sim sweeps/crossed.toml release``, two at a time). The table gives the LNA error
1 us after release in mV and the CPU time of each run in seconds.

==============  =============  =====
corner          out_offset_mv  cpu_s
==============  =============  =====
fast_hot_low    11.4           138
fast_cold       7.3            150
slow_cold_high  8.2            159
slow_hot_bcs    10.9           157
fast_hot_wcs    12.0           153
sf_cold         9.3            155
fs_cold         8.9            140
sf_hot          10.0           144
fs_hot          10.2           174
==============  =============  =====

Controller
----------

The controller (``rtl/coblin_ctrl.sv``) holds the attenuation code and drives T[8:1], OVLD, the
integrator reset and the LNA reset, each from its own register. Every register is reset
asynchronously by RST_N, so the outputs are known from the first edge of RST_N on, with or
without a clock. The rules that it follows are listed in the Model section, and the model's
``Controller`` class is the reference that the ``logic`` bench checks it against.

=============  =========  ==================================================================
port           direction  function
=============  =========  ==================================================================
clk            input      16 MHz clock, from the CLK pin buffer
rst_n          input      RST_N pin, asynchronous reset while low
bs             input      bitstream from the comparator
att_ovr        input      ATT_OVR pin, synchronised
att[3:0]       input      ATT pins, synchronised and taken after two equal samples
t[8:1]         output     thermometer lines of the applied code, T[g] high when g <= 8 - code
ovld           output     high from an overload until the next quiet count
int_rst        output     integrator reset, high in reset and for two clocks from a step up
lna_rst_n      output     LNA reset, low until one clock after the pin code is on T
=============  =========  ==================================================================

============  =======  ==============================================================
parameter     default  meaning
============  =======  ==============================================================
RUN_CLOCKS    16       equal bits that make an overload, at least 2
QUIET_BITS    20       2^QUIET_BITS clocks without an overload ask a step down
SUM_CLOCKS    16       length of the running sum of BS, even
UPPER_ONES    10       sum at or above which the carrier is taken as positive
LOWER_ONES    6        sum at or below which the carrier is taken as negative
APPLY_CLOCKS  140      clocks after which a waiting change is applied without a crossing
MAX_CODE      8        largest code, which must be 8
============  =======  ==============================================================

A parameter outside these bounds stops the elaboration in Icarus and in Yosys ``read_slang``.
The widths of the counters follow from the parameters through ``$clog2``.

Reset sequence
~~~~~~~~~~~~~~

While RST_N is low, T shows code 8 (every line low), OVLD is low, ``int_rst`` is high and
``lna_rst_n`` is low. After RST_N rises, the table gives what happens at each rising edge of the
clock.

======  ==================================================================================
edge    event
======  ==================================================================================
1 to 2  ATT and ATT_OVR pass the two synchroniser stages
3 to 4  ATT is compared with its previous sample and taken into the pin code when equal
5       the applied code loads the pin code (ATT_OVR high) or code 8, and T follows
6       ``lna_rst_n`` rises and ``int_rst`` falls, so the LNA and the integrators start
7       the run detector, the quiet count and the crossing detector take their first bit
======  ==================================================================================

The detectors wait for edge 7 because BS holds a stale bit until the comparator is clocked again.
The ``logic`` bench takes edge 7 as the model's clock 0, and the pins reach the model three
clocks after the edge that samples them.

LNA reset from the controller
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan releases the LNA with RST_N and loads the pin code while RST_N is low, with the
synchronisers running in reset. Once the synchronisers are held in asynchronous reset, the pin
code can pass them only after RST_N has risen. With the LNA reset taken from the RST_N pin
buffer, as the top level first did, the code would change from 8 to the pin code five clocks after
the LNA had left reset and leave (G_old - G_new) v_port on its output, about 90 times the port
voltage for a change from 8 to 0 (the design review's R2). The plan is wrong on this point. The
LNA's reset in ``cells/coblin.sp`` is therefore driven by ``lna_rst_n`` through a kit buffer
(``sg13g2_buf_2``), so the LNA leaves reset one clock after the loaded code is on T, while the
integrators stay reset until the same edge.

Bench release against the port's zero crossing
   The LNA now leaves reset at the sixth clock edge after RST_N rises, about 0.35 us later. The
   whole-circuit benches released RST_N at a zero crossing of the port, so the LNA started on a
   port that had already moved and kept G v_port at its release as a DC step, which only the DC
   path across Cf removes. The reset-release deck at tt read 33.9 mV of LNA error 1 us after the
   release (``signoff sim sweeps/release.toml release``, commit 937f93c), against 9.31 mV with the
   LNA released by RST_N (commit d88dd42, LNA section). ``benches/pins.inc`` now raises RST_N
   5.52 clocks ahead of ``t_start``, which lies on a clock edge, so the controller releases the LNA
   on the port's zero crossing as before, and RST_N still rises 30 ns after a clock edge. The same
   deck then reads 9.84 mV at tt (commit 729745a).

With the benches aligned, the whole-circuit benches at tt (``signoff sim``, commit 729745a, seven
runs side by side) gave these figures. The start-up bench's settling time is now the time to the
first sampling instant after RST_N rises, because the outputs never leave their windows, and the
bench takes it as printed.

=====================  =================================================  ==================
bench                  figures at tt                                      CPU (s)
=====================  =================================================  ==================
``small``              amp_err_db +0.057, phase_err_deg -0.24, no bit      2,048
                       error
``large``              amp_err_db -0.005, phase_err_deg -3.63, headroom    2,077
                       0.291 V and 0.372 V
``model``              agree_db 0.105 (model -0.048 dB, transistors        2,036 (transistor
                       +0.057 dB), phase difference -3.56 deg              run)
``startup``            settle_us 0.0017, out_offset_mv 9.84 after the      760
                       supply ramp and -7.87 after the pulled outputs
``supply``             0.618 mA (0.580 mA analog, 0.038 mA controller)     310 and 776
=====================  =================================================  ==================

Before that alignment, the 2 mV whole-circuit bench at tt (``signoff sim signoff/coblin.toml
small``, commit 458d5c4, extracted attenuator) gave amp_err_db = +0.145 and phase_err_deg = -1.92 with no bit error, in
2,181 s of CPU at 235.5 accepted points a clock. The sign-off run of commit b166600, with the LNA
released by RST_N, gave +0.061 and -1.27 at tt.

Logic bench
~~~~~~~~~~~

``python3 -m coblin.logic`` (the ``logic`` command bench, no corners) builds the RTL with
iverilog into the run folder, runs the cocotb bench (``logic/ctrl_bench.py``) and the reset test
(``logic/reset_test.sv``), and prints ``failures`` and ``unknown_outputs``. A case fails if T,
OVLD, ``int_rst`` or ``lna_rst_n`` disagrees with the model in any clock, and the command prints
the first disagreeing clock of every failed case. A missing tool, a build error, a crash, a case
without a result or an unparsed line ends the command with an error instead of a figure.

The bench feeds BS clock by clock from these sources:

- model bitstreams at tt (figures of the ``model`` bench in the sign-off run of commit b166600)
  for a stepped, a ramped and a bursty carrier in the 40 dB range, the stepped and bursty ones
  with a quiet count of 2^10 clocks,
- written patterns in ``tests/cases/logic/``: runs of 15, 16, 17 and 32 clocks, a run that the
  frozen bitstream of the integrator reset would stretch to 16, the override codes 0 to 15, ATT
  changes between 7 and 8 skewed one bit a clock, and quiet spells with ``QUIET_BITS = 8``.

The reset test starts with every input unknown, then gives resets shorter than a clock and of 1,
2 and 3 clocks, and a reset asserted and released with the clock stopped. It counts every output
bit that is X or Z in and after each reset, and checks code 8 at once in reset and the pin code
or code 8 after the internal reset.

The run of commit bbcfc7d gave ``failures = 0`` and ``unknown_outputs = 0`` in about 30 s of CPU.
With the planted fault (``tests/cases/faults/fault_logic.patch``, a run of 15 taken as an overload)
every one of the 11 bench cases failed, and the reset test still passed.

Run detector counted the frozen bitstream
   While ``int_rst`` holds the integrators, the comparator is not clocked and BS holds its last
   bit. The run detector kept counting it, so a step up applied by the time-out 14 clocks into a
   run completed a 16-clock run during the integrator reset and asked a second step (the design
   review's R30). The detector is now held at length 0 with its last bit following BS while
   ``int_rst`` is high. The ``frozen_stretch`` case covers it.

Code not loaded in reset
   The applied code, T and the pin synchronisers had no reset, so the code passed two
   synchroniser stages and two registers before it reached T, and a reset shorter than a clock
   or one with the clock stopped left T unknown or at its old code (R31). Every register now has
   an asynchronous reset to code 8, and the internal reset is held until the pin code has passed
   the synchroniser and the two-sample filter.

Glitch and early edge on the integrator reset
   ``int_rst`` was a NAND of RST_N and a two-bit counter whose step from 2 to 1 flips both bits,
   and it rose one clock before T moved (R32). It is now one register, set in the edge that steps
   T up and held by a second register for the next clock.

No hysteresis on the crossing detector
   Without hysteresis the idle bitstream, whose 16-clock sum wanders between 7 and 9, gave false
   crossings (247 per 100 carrier periods in the design review's R33, 5,283 in the model at tt),
   and ATT was synchronised bit by bit, so a skewed change from 7 to 8 could pass 0. The sum now has to reach 10 or fall to 6, and a
   new ATT is taken after two equal samples. A model sweep at tt (figures of the sign-off run of
   commit b166600, four seeds of 100 carrier periods with no signal, one run of 4,000 clocks at
   each level) gave these figures for other thresholds. The lag runs from the port's zero crossing
   to the first clock of the new code, so it holds the modulator's delay. Every setting without
   false crossings lags at least as much as 10 and 6.

   ======  ======  =====  ==========================  ===================================
   sum     upper   lower  crossings per 100 periods   lag at 0.3, 0.5, 0.8 of full scale
   ======  ======  =====  ==========================  ===================================
   16      10      6      0                           42.6, 33.1, 27.6 deg
   16      9       7      5283                        18.9, 18.7, 18.9 deg
   16      11      5      0                           76.6, 49.9, 37.1 deg
   12      8       4      0                           47.3, 34.9, 28.1 deg
   8       6       2      0                           63.3, 41.2, 32.0 deg
   8       5       3      5345                        30.5, 12.9, 12.3 deg
   ======  ======  =====  ==========================  ===================================

Model
-----

The behavioural model (``coblin/model.py``) runs the front end clock by clock at 16 MHz, with
NumPy and SciPy alone. The ``model`` bench (``python3 -m coblin.model_bench``) runs it once per
corner. It first has the block characterisation simulate every block at that corner and runs the
2 mV whole-circuit case on transistors, then builds the model from the block figures and compares
the two. Every figure that the bench prints comes from the model, except the parameters
(``param_``) and the transistor figures (``tr_``).

The model contains these blocks:

- The attenuator connects 12 fixed units and the groups of 5, 7, 10, 14, 20, 28, 40 and 56 units
  whose line T[g] is high (g <= 8 - code). Each of the 192 units of each side carries its own
  relative error, drawn from ``unit_sigma`` with the bench's seed.
- The LNA gain is the connected array over Cf, reduced by the loop gain A0 times the feedback
  factor. The feedback factor counts Cf, the connected units, ``sum_cap_f`` and, in the 40 dB
  range, the idle range capacitor. The closed-loop pole is the gain-bandwidth of the 40 dB range at
  code 0 times the feedback factor, and the DC path across Cf is a first-order high-pass whose
  corner scales with 1/Cf between ranges. Both are discretised at the clock with a first-order
  hold.
- When the applied code changes, Cf keeps its charge, so the output carries
  (G_old - G_new) v_port(t0) until the DC path removes it.
- The modulator is the second-order CIFB loop with two delaying integrators, with
  b1 = ``cs1_f``/``ch1_f``, c2 = ``cs2_f``/``ch2_f`` and a2 = ``cdac2_f``/``ch2_f`` and a full scale of
  ``ref_v``. Each integrator leaks and loses gain by its OTA's DC gain and feedback factor, and
  keeps exp(-T/2/tau) of each step unsettled. kT/C of both phases and both sides is added on every
  sampling capacitor at ``temp_c``, and the comparator has the offset ``comp_offset_v``.
- The controller follows the rules of the overload logic in the list below.

The controller rules are:

- 16 equal bits ask for a step up by one code (at most 8) and set OVLD. An overload while a change
  waits asks for nothing more.
- After ``quiet_clocks`` clocks (2^20) without an overload it asks for a step down (at least 0) and
  clears OVLD. A bench can shorten this count through ``model.Rules``.
- A change is applied at the next zero crossing, where the sum of the previous 16 bits reaches
  at least 10 or at most 6 ones, or after 140 clocks without one.
- A change decided in clock n drives T and the LNA from clock n + 1. A step up holds both
  integrators in reset in clocks n + 1 and n + 2, where BS holds its last bit and the run detector
  is held at length 0.
- With ATT_OVR high the code follows ATT, read as at most 8 and taken after two equal samples.
  Reset loads code 8, or ATT with ATT_OVR high.

``model.simulate`` takes a port amplitude per clock (stepped, ramped or bursty) and returns, per
clock, ``bits``, ``code``, ``t`` (T[1] to T[8]), ``ovld``, ``int_rst``, ``int1``, ``int2``, ``lna``,
``port`` and ``crossing``. You can drive the controller's testbench from these arrays.

The LNA's input noise is a white estimate from the ``.noise`` density at 60 kHz, because ngspice
has no periodic noise analysis. The 20 dB range shares the gain-bandwidth of the 40 dB range,
although its switched Miller capacitor lowers it, so the model's phase in that range is
optimistic by up to about 2.5 deg. No block figure gives that range's bandwidth yet.

Parameters
~~~~~~~~~~

The block characterisation must deliver exactly these names, as floats in SI units. The model
refuses a missing, unknown, non-numeric or non-finite figure, and a figure outside its plausible
range (a capacitance in pF, for example), and the message names the figure.

.. list-table::
   :header-rows: 1
   :widths: 20 50

   * - Name
     - Figure
   * - ``temp_c``, ``vdd_v``
     - temperature and supply of the corner (checked against ``SIGNOFF_TEMP`` and ``SIGNOFF_VDD``)
   * - ``ref_v``
     - REFP - REFN, the modulator's full scale
   * - ``unit_cap_f``, ``unit_sigma``
     - one attenuator unit and its relative mismatch sigma
   * - ``cf40_f``, ``cf20_f``
     - feedback capacitance of one side in the 40 dB and 20 dB ranges
   * - ``sum_cap_f``
     - summing-node capacitance of one side besides the array (input pair, switches, wires)
   * - ``lna_a0_db``
     - open-loop DC gain of the LNA OTA
   * - ``lna_gain40_db``, ``lna_gain20_db``
     - measured gain at 60 kHz and code 0, printed beside the model's own for comparison
   * - ``lna_bw_hz``, ``lna_hp_hz``
     - closed-loop bandwidth and high-pass corner at 40 dB and code 0
   * - ``lna_noise_v``
     - port-referred input noise at 60 kHz (V/rtHz)
   * - ``cs1_f``, ``ch1_f``, ``cs2_f``, ``cdac2_f``, ``ch2_f``
     - modulator capacitors of one side
   * - ``int1_a0_db``, ``int2_a0_db``, ``int1_tau_s``, ``int2_tau_s``
     - DC gain of each integrator OTA and its settling time constant in the transfer phase
   * - ``comp_offset_v``
     - comparator offset at the second integrator's output

Bench figures
~~~~~~~~~~~~~

The bench prints every parameter as ``param_NAME`` and every transistor figure as ``tr_NAME``.
It exits non-zero when a block simulation fails, a figure is missing or garbled, the corner's
temperature or supply disagrees, or the transistor run has a bit that disagrees with its second
integrator.

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - Figure
     - Meaning
   * - ``agree_db``
     - magnitude of the model's mean amplitude error minus the transistors', 2 mV case, 64 records
       from random integrator states, each released from reset at a port zero crossing as the
       transistor bench is
   * - ``phase_diff_deg``
     - the same for the phase error
   * - ``sndr_db``, ``sndr_no_ktc_db``, ``sndr_ideal_db``
     - peak SNDR in 100 kHz over inputs of 0.3 to 0.95 of full scale, with every impairment, without
       kT/C, and for the ideal loop (2^16 clocks, periodic Hann window, tone on bin 245, noise from
       bin 3 to 100 kHz, four records a level). The LNA is not in these records.
   * - ``run_onset_fs``
     - lowest level of that sweep with a run of 16 equal bits
   * - ``int1_peak_fsNN_v``, ``int1_headroom_fsNN_v``
     - differential peak of each integrator at NN % of full scale, and the room left on one side
       to the nearer rail around 0.45 V
   * - ``table_amp_rR_cC_db``, ``table_phase_rR_cC_deg``
     - mean amplitude and phase error for range R and code C at 0.4 of full scale
   * - ``model_amp_worst_db``, ``model_phase_worst_deg``
     - the largest of that table in magnitude
   * - ``zc_lag_deg``
     - lag of a code change behind the true zero crossing of the port, at the run onset
   * - ``step_dcR_mv``, ``recoveryR_us``
     - DC left by a step up applied at that lag, and its decay below 1 % of full scale at ``hpR_hz``
   * - ``steppedR_X_final_code``
     - code at the end of each step of a stepped run (0.4, 2 and 0.6 of full scale at code 0)
       under the rules, with a quiet count of 2^14, beside the expected code
   * - ``steppedR_overshoot_codes``
     - highest code during the strong step above the expected one, a ratchet if not zero

Known answers
~~~~~~~~~~~~~

``tests/test_model.py`` holds these known answers:

- A many-level quantiser in the same loop leaves pi^4/(5 OSR^5) times step^2/12 in band, within
  1 dB.
- The one-bit loop delays the tone by 2.00 clocks (within 0.05), and a DC input x gives the bit
  density (1 + x)/2 (within 0.002).
- kT/C of one capacitor is kT/C at 27 C and 70 C, and the first integrator's kT/C gives
  4 kT/Cs1/OSR in band within 0.5 dB at -20 C and 70 C.
- With no mismatch the attenuator gives the unit-count ratios exactly, and a unit sigma of 1 %
  spreads the code-8 ratio by 0.2 %, within 20 %.
- A code change leaves (G_old - G_new) v_port(t0), which falls to 1/e in the DC path's time
  constant, and the closed-loop pole lags by its own phase within 0.05 deg.
- With the LNA's poles out of the way, the bitstream lags the port by two and a half clocks
  (3.4 deg) within 0.2 deg: two clocks of the loop and the half clock by which the modulator
  samples ahead of the edge.
- In the controller, 16 equal bits ask one step and 15 don't, a change waits for a crossing or 140
  clocks, an overload in the integrators' reset does not ask again, sums of 7 to 9 ones cross
  nothing, the quiet count steps down, codes 9 to 15 read as 8 and a one-clock ATT glitch is not
  taken.

Results of the sign-off run
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives the ``model`` bench's figures in the sign-off run of commit 154ea0f. The model's
parameters come from the block characterisation at each corner, and ``tr_`` figures come from the
bench's own transistor run.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - 2 mV amplitude error, transistors and model mean (dB)
     - +0.061, -0.049
     - +0.072, -0.058
     - +0.036, -0.077
     - -0.001, -0.045
   * - ``agree_db`` (row: at most 0.5)
     - 0.109
     - 0.130
     - 0.113
     - 0.044
   * - ``phase_diff_deg``
     - -2.49
     - -1.12
     - -1.82
     - -3.22
   * - ``sndr_db``, ``sndr_no_ktc_db``, ``sndr_ideal_db``
     - 75.33, 76.10, 75.64
     - 75.20, 76.02, 75.89
     - 75.16, 76.09, 75.89
     - 74.87, 76.11, 75.82
   * - ``run_onset_fs``
     - 0.825
     - 0.800
     - 0.825
     - 0.825
   * - int1 and int2 headroom at 0.9 of full scale (V)
     - 0.237, 0.246
     - 0.246, 0.249
     - 0.245, 0.243
     - 0.236, 0.239
   * - worst amplitude and phase error over ranges and codes
     - -0.094 dB, -3.83 deg
     - -0.100 dB, -5.63 deg
     - -0.106 dB, -5.89 deg
     - -0.090 dB, +3.11 deg
   * - high-pass corner, 40 dB and 20 dB ranges (Hz)
     - 2440, 244
     - 806, 81
     - 1262, 126
     - 7424, 742
   * - lag of a step behind the zero crossing, DC it leaves (40 dB range)
     - 26.8 deg, 54 mV
     - 29.4 deg, 57 mV
     - 29.3 deg, 59 mV
     - 22.2 deg, 45 mV
   * - recovery below 1 % of full scale, 40 dB and 20 dB ranges (us)
     - 155, 1555
     - 481, 4815
     - 311, 3109
     - 47, 473
   * - stepped runs: code above the expected one at the end of the strong step, 40 dB and 20 dB
     - 0, 0
     - 1, 0
     - 0, 1
     - 0, 0
   * - CPU of the transistor run and of the model (s)
     - 1452, 30
     - 1538, 30
     - 1497, 30
     - 1415, 31

The stepped runs use a quiet count of 2^14 clocks, so a step
down follows 1 ms of quiet instead of 65 ms. In each of them the code returns to 0 once the signal
falls, with no ratchet. The strong step (2.0 of full scale at code 0) leaves 0.71 of full scale at
the expected code 3, 0.1 below the run onset, so the DC that a step up leaves at the output (0.09
to 0.12 of full scale) and its slow decay at slow_cold and in the 20 dB range at slow_hot set off
one more step up. The comparator offset reads -33 uV at every corner, which is the resolution of
its ramp, so the true systematic offset is smaller.

Fit window opened on the release transient
   The first records released the LNA 85 clocks ahead of the window, with the port at 0.9 of its
   peak, and the mean amplitude error read +0.63 dB at 2 mV. Cf empties in reset, so a release away
   from a zero crossing starts the DC path with an offset of G v_port that decays over about 26 us,
   across the fit window. The records now release at a falling zero crossing, as the transistor
   benches do, and open the window half a carrier period later.

In-band noise leaked from half the clock
   With a rectangular window the many-level loop's in-band noise read 19.8 dB above its known
   answer, because the window's sidelobes carried the shaped noise near 8 MHz into the band. The
   in-band power and the SNDR now use a periodic Hann window, and the answer is met within 0.5 dB.

SNDR of one record scatters
   One 2^16-clock record of the ideal loop gave 74.2 to 77.1 dB at neighbouring levels, because
   the one-bit loop's tones depend on its starting state. Each level now sums the signal and noise
   of four records from random integrator states.

Overload runs
-------------

The two overload runs put the controller in charge of the attenuation code on transistors, which
no locked row does (design review R2 and R3). ``make overload`` runs both side by side outside CI
(``sweeps/overload.toml``), and the post script ``python3 -m coblin.overload`` prints their
figures. Each deck holds ATT_OVR high and ATT at code 0 through reset, so the code loads as 0 and
the controller's automatic code follows it, then drops ATT_OVR 0.5 us (8 clocks) after the
controller has released the LNA. ``benches/pins.inc`` drives ATT_OVR from a constant source, so the deck turns that source
into a PWL with ``alter`` before the transient, and the pin keeps its 1 kohm source and gets a
1 ns edge. The port leaves zero falling where the controller releases the LNA, as in the other
whole-circuit runs.

==============  =========  ========================================  =============
deck            corner     port amplitude                            expected code
==============  =========  ========================================  =============
overload_5mv    tt         5 mV, 1.0 of full scale at code 0         1
overload_cold   slow_cold  4.5 mV, 0.45 V at the LNA output, code 0  1
==============  =========  ========================================  =============

The 4.5 mV of the cold run is 0.9 of the 0.5 V reference over the nominal gain of 100. The
expected code is that of ``coblin.model.expected_code``: the lowest code that keeps the modulator
below the run onset that the model bench printed at the same corner. The post script reads it
from the model log of the sign-off folder named by ``COBLIN_SIGNOFF`` (``RUN_DIR`` of the make
target), and fails when that log is missing.

The runs were sized on the model (``python3 -m coblin.overload model``) with the parameters of the
sign-off run of commit b166600, four seeds each. At tt the 5 mV case steps to code 1 at 9.44 to
9.50 us after release and stays there for 400 us. At slow_cold the 4.5 mV case steps to code 1
at 9.50 to 9.75 us, or at 18.0 us in one seed, and stays there too. A ratchet would show as a
second step at the next carrier peaks, while the DC that the first step left decays (time
constant 65 us at tt and 197 us at slow_cold). Each deck therefore stops 60 us after release,
2.5 carrier cycles after the latest step of the model, which at the 1,494 to 1,630 s of a
44.8 us run in that sign-off comes to about 2,100 to 2,300 s of CPU. The decks save only the
nodes that the post script reads.

Each run prints these figures:

=================================  ===========================================================
figure                             meaning
=================================  ===========================================================
``port_set_mv``                    cold run only: port amplitude set from the gain and reference
``port_amp_mv``                    port amplitude fitted from release to the end
``release_code``                   applied code at the first clock after release
``changeN_us``, ``changeN_code``   time and new code of each change of the applied code
``changeN_phase_deg``              port phase at a change after release, 0 at a rising crossing
``final_code``, ``expected_code``  applied code at the end, and the model's
``highest_code``                   highest applied code after release
``rose_above_expected``            1 if the code ever exceeded the expected code
``came_back``                      1 if it then returned to the expected code or below
``ovld_end``                       OVLD at the end of the run
``out_dc_mv``, ``out_amp_mv``      OUT's differential DC and amplitude over the last carrier cycle
``intN_headroom_v``                cold run only: least distance of either output from a rail
``intN_headroom_last_v``           the same over the last carrier cycle
``cpu_s``, ``points_per_clock``    CPU time and accepted points a clock
=================================  ===========================================================

The applied code is read from the eight T lines inside the circuit half a clock after each CLK
edge, and a pattern that is no thermometer code stops the script. A change is timed at the
first T line that crosses mid-supply. OUT is read at each fall of phase 1, where the modulator
samples it, because the sampling kicks between those instants reach 0.1 V. Its DC and amplitude
come from a sine fit over the last carrier cycle.

Short trial runs of both decks, stopped at 21 us (18 us after release) with ``--at t_stop=21u``
on the controller of commit 75a6fa4 and the model logs of the sign-off run of commit b166600,
gave the figures below. In both the code loaded from 8 to 0 in reset at 1.19 us, ATT_OVR fell at
3.53 us and the controller applied its first step 14 to 20 deg after the port's rising zero
crossing. The last carrier cycle of these records still holds the time before the step, so their
OUT amplitudes are no figure of code 1.

=====================  =============  ==============
figure                 overload_5mv   overload_cold
=====================  =============  ==============
corner                 tt             slow_cold
``port_amp_mv``        5.00           4.50
step to code 1 (us)    12.00          12.25
its port phase (deg)   14.3           19.6
``final_code``         1              1
``expected_code``      1              1
``ovld_end``           1              1
``out_dc_mv``          +10.6          -8.1
int1, int2 headroom    not printed    0.263, 0.344 V
``cpu_s``              941            1,012
``points_per_clock``   224            230
=====================  =============  ==============

The full runs, with the repaired controller and the LNA released on the port's zero crossing
(``make overload``, commit 729745a, with the model logs of the sign-off run of commit b166600),
gave the figures below. The first cold run stopped early (see the failure below), and the
figures of the cold run are those of its second attempt, in which ATT_OVR fell one clock later
(``signoff sim sweeps/overload.toml overload_cold --corner slow_cold --at t_auto=3.5625u``, same
commit). The post script of commit 0c359fa read both records, because it times the runs from the
LNA's release rather than from RST_N, where the applied code is still the reset code 8.

=====================  =============  ===============================
figure                 overload_5mv   overload_cold
=====================  =============  ===============================
corner                 tt             slow_cold
``port_amp_mv``        5.00           4.50
``release_code``       0              0
step to code 1 (us)    12.25          12.63
its port phase (deg)   20.3           28.3
``final_code``         1              1
``expected_code``      1              1
``highest_code``       1              1
``ovld_end``           1              1
``out_dc_mv``          +39.9          +55.3
``out_amp_mv``         356            319
int1 headroom (V)      not printed    0.255 (0.275 in the last cycle)
int2 headroom (V)      not printed    0.311 (0.365 in the last cycle)
``cpu_s``              3,066          3,875
``points_per_clock``   233            239
=====================  =============  ===============================

In both runs the controller applied one step, to the expected code 1, at the first zero crossing
after the first runs of 16 equal bits, and held it to the end, 60 us after the LNA's release,
with no ratchet. The step left the charge step of the design review's R2 on OUT,
(G_0 - G_1) v_port at the step, about 51 mV at tt and 62 mV at slow_cold, because the crossing
detector applies the step 20 to 28 deg after the port's zero crossing. The DC path then removes
it with the high-pass corner's time constant, and OUT's peak (DC plus amplitude, 0.40 V at tt and
0.37 V at slow_cold at the end) stays below the run onset (0.825 and 0.80 of the 0.5 V full
scale, 0.41 V and 0.40 V), so no second step follows. OVLD stays high, as it must until 2^20
quiet clocks have passed. In the cold run the code rose 9.6 us after the LNA's release, while the
LNA output was still inside its linear range, and both integrators kept at least 0.25 V from
either rail, sampling kicks included (R3, R27).

Failure: cold run stopped on a time step of 1.25e-20 s
   The first slow_cold run stopped at 38.8 us (35.8 us after the LNA's release) with "Timestep
   too small ... cause unrecorded", which in this circuit has been a NaN of the kit's junction
   model on a runaway Newton iterate (see "NaN in the comparator when its latch resolves late" in
   the modulator's notes). Its record up to the stop gave the same step (12.63 us, 28.3 deg), code
   1 to the stop, 63.3 mV of DC at OUT there and the same least headroom (0.255 V and 0.311 V),
   in 1,891 s of CPU. Whether a run stops depends on its step sequence, so the second attempt
   dropped ATT_OVR one clock later, and it ran to the end.
