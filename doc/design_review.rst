Design review
=============

The plan was reviewed before any circuit existed, by reviewers who saw only the requirements and
the plan and worked concrete cases through it. A second review of the plan added R13 and R14. The
first cut was then reviewed from its netlists, its sign-off logs and new runs (R15 to R20), and the
revised plan once more (R21 to R24). The landed design with its corners and drawn attenuator was
reviewed last (R25 to R34); R35 corrects three statements of its documents. The table keeps each
failing case, how serious it is, the fix, and the bench or test that covers it. Every state gives
the figures of the sign-off run of commit 154ea0f (``.ci/run`` in a fresh clone, both
configurations on 8 cores), unless it names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - With 60 to 66 dB of LNA DC gain the summing node is no virtual ground. The port capacitance
       then falls at code 0 but not at code 8, so the spread between the pins reaches 1.2 to 2 pF
       (the specification's limit is 1.0 pF), and step 1 and the 40 dB gain lose most of their margin.
     - Breaks ``cin_spread``
     - Two-stage LNA OTA with at least 80 dB DC gain at every corner and at least 700 kHz of
       closed-loop bandwidth at 40 dB and code 0.
     - ``cin`` at every corner; ``stability`` prints ``lna_a0_db`` and ``lna_bw_khz``; ``atten``
       ratios OUT to the measured port voltage.
     - met: spread 0.013 to 0.152 pF, DC gain 88.1 to 91.0 dB, bandwidth 932 to 1366 kHz at the four corners (sign-off run of commit 154ea0f)
   * - R2
     - An attenuation change takes the removed group's charge off the summing node and leaves an
       output step of (G_old - G_new) times the port voltage. Steps at carrier peaks ratchet the
       controller to code 8 with a large DC offset.
     - Breaks the overload function
     - ``ctrl`` applies every code change at the next carrier zero crossing (sign change of a
       16-clock running sum of BS, time-out 140 clocks). The 20 dB capacitor is switched by its far
       plate. A step is requested only when no change is waiting.
     - The ``logic`` bench with stepped, ramped and bursty model bitstreams, and ``make overload``
       (5 mV at the port, ATT_OVR low, tt).
     - met: ``logic`` bench with no failure (sign-off run of commit 0c359fa); the 5 mV run steps once,
       to the expected code 1, 20 deg after the port's zero crossing, with no ratchet and 39.9 mV of
       DC at OUT at the end (``make overload``, commit 729745a)
   * - R3
     - The LNA clips before 16-clock runs of BS begin, so a strong signal stays clipped with OVLD
       low.
     - Leaves the circuit clipped and unflagged
     - LNA output linear from 0.20 V to 0.70 V a side at slow_cold, sampling kick included.
     - ``make overload`` (0.9 of full scale, ATT_OVR low, slow_cold), and the model.
     - met: the code rose to the expected code 1 9.6 us after the LNA's release, with the LNA inside
       its linear range, and held it to the end, 60 us after the release (``make overload``, commit
       729745a, second attempt; the first stopped at 38.8 us on a time step of 1.25e-20 s)
   * - R4
     - Whole-circuit runs of 10 minutes and a supply bench of 38.5 us on kit cells overrun the CI
       time and signoff's run limit.
     - Breaks the CI aim
     - At most 5 minutes for each whole-circuit transient. Each long bench prints its CPU time. The
       supply bench starts from the reset operating point and averages 32 clocks after 3 us.
     - ``small``, ``large``, ``startup`` and ``supply`` print ``cpu_s``; CI prints the time of the
       whole run.
     - open, out of reach with R16 (listed): each 44.8 us run of ``small`` or ``large`` takes 1,864 to 2,008 s of CPU, and the sign-off of both configurations took 74 minutes (sign-off run of commit 154ea0f)
   * - R5
     - The thin-oxide input pair draws up to 1 nA of gate current, which a pseudo-resistor cannot
       carry. The summing nodes drift to 0.7 to 0.8 V and the gain collapses at the slow corners.
     - Breaks noise, gain, steps and port capacitance at slow corners
     - A DC path across each Cf that carries 1 nA with at most 50 mV of drop at every corner.
     - ``lna_gain`` prints the summing-node DC and the input-pair gate current at every corner.
     - met: summing nodes at 0.433 to 0.460 V, gate current at most 0.61 nA (fast_hot) (sign-off run of commit 154ea0f)
   * - R6
     - Resetting the summing nodes to VCM stores the OTA offset times the noise gain (about 0.2 V)
       on Cf.
     - Costs most of the LNA swing
     - Reset shorts each Cf, so the OTA is in unity feedback and keeps only its own offset.
     - ``startup`` prints ``out_offset_mv`` 1 us after release at every corner. ``make
       startup-mismatch`` reads it at tt in 20 mismatch samples, outside CI.
     - met at tt under mismatch: 6.6 to 14.2 mV in 20 samples (commit e508092)
   * - R7
     - The LNA's current and its input capacitance were inconsistent, so its closed-loop bandwidth
       and phase margin were lower than budgeted.
     - Costs phase margin
     - Input capacitance taken from the pair's area. The Miller capacitor sets the bandwidth.
     - ``stability`` prints ``lna_bw_khz``; ``small`` phase at every corner.
     - met: 932 to 1366 kHz, and the 2 mV phase error is -4.50 to +4.63 deg at the four corners (sign-off run of commit 154ea0f)
   * - R8
     - The noise budget left out the rod tank, whose current through Cin raises the port noise gain
       from 1.2 to 1.31.
     - Minor
     - Budget with the complex factor. The ``noise`` bench keeps the whole tank at the port.
     - ``noise`` at every corner.
     - met: 13.28 to 16.32 nV/rtHz at the four corners (sign-off run of commit 154ea0f)
   * - R9
     - kT/C was budgeted at full scale and 27 C. At the peak input and 70 C, 0.4 pF allows only 77
       to 79 dB.
     - Minor (stretch row)
     - State kT/C at the peak and 70 C and choose the sampling capacitor on the model.
     - The ``model`` bench prints ``sndr_db`` with kT/C at the corner's temperature, and
       ``sndr_no_ktc_db`` without it.
     - met: kT/C of the 0.5 pF sampling capacitor costs 0.8 to 1.2 dB (``sndr_db``
       74.87 to 75.33 dB against 76.02 to 76.11 dB without kT/C) (sign-off run of commit 154ea0f)
   * - R10
     - One two-cycle record scatters by 0.07 dB at 0.4 of full scale, which uses the model
       agreement's margin.
     - Costs a margin
     - A window of exactly 533 clocks from a rising zero crossing of the port. The model averages
       64 records.
     - ``tests/test_fit.py`` refuses 532- and 534-clock windows. The ``model`` bench averages 64
       records from random states.
     - met: single records of the model scatter by 0.018 dB (standard deviation, ``model_amp_spread_db``) at tt, and ``agree_db`` is 0.044 to 0.130 dB (sign-off run of commit 154ea0f)
   * - R11
     - A single-stage folded cascode reaches only 59 to 62 dB on this kit.
     - Breaks gain, port capacitance and step 1
     - Two-stage OTA with at least 80 dB at every corner.
     - ``stability`` prints ``lna_a0_db`` at every corner; ``lna_gain``, ``cin``, ``atten``.
     - met: 88.1 to 91.0 dB (sign-off run of commit 154ea0f)
   * - R12
     - The rod's steady state cannot be set by an operating point, and ``uic`` starts the IP from
       0 V.
     - Breaks the meaning of the whole-circuit rows
     - A current source across the inductor holds its steady-state current until the start time
       and then steps to zero. RST_N is released at that zero crossing.
     - ``small`` and ``large`` print the fitted port amplitude (``port_amp_mv``) and the start of
       the fit window (``window_start_us``).
     - met: the fitted port amplitude reads 1.998 to 1.999 mV in ``small`` and 149.98 to 150.02 mV in ``large`` (sign-off run of commit 154ea0f)
   * - R13
     - In reset the LNA runs at a feedback factor near 1 with Cin, the pair and the load on its
       output, so a compensation sized for 1/120 leaves it ringing. No row looked at that state,
       and every transient released reset from a quiet operating point.
     - Could leave the LNA ringing in reset
     - Extra compensation switched in while RST_N is low. The reset state is a case of
       ``lna_pm_deg``, and ``startup`` holds reset for 5 us with a supply ramp before release and
       prints the ripple in reset (``reset_pp_mv``).
     - ``stability`` (reset case), ``startup``.
     - met: the LNA's worst margin over every case, reset included, is 55.1 deg at slow_cold, and ``startup`` completes at the four corners (sign-off run of commit 154ea0f)
   * - R14
     - The start-up bench began from an operating point with VDD present, so a circuit whose
       outputs latch at a rail after power-up would still pass.
     - Could pass a circuit that never starts
     - ``startup`` ramps VDD, the references and IBIAS from zero with RST_N low, and runs a second
       case from both LNA outputs at VDD. Its figure is the worse of the two.
     - ``startup``.
     - met: ``startup`` completes and settles within 0.044 us at the four corners, the worse of its two cases (sign-off run of commit 154ea0f)
   * - R15
     - Whole-circuit transients stop on a NaN, not on an accuracy limit. A Newton iterate runs away
       in the comparator during a CLK edge that the integrator reached in one long step, and the
       kit's junction model then returns a NaN that every retry restarts from. 7 of 13 runs of the
       first sign-off stopped.
     - Breaks every whole-circuit row
     - Estimated wire loads on every block. The bench clock carries breakpoints before, along and
       after each edge, so that no step strides across an edge. Trapezoidal integration at
       ``reltol=2e-3`` and ``vntol=1e-4``, chosen on modulator probes at three corners and whole runs.
     - ``small`` and ``large`` print ``bit_errors`` (bits that disagree with the second
       integrator's sign by more than 10 mV) and must complete at every corner.
     - met: with ``xtrtol=1`` and the comparator's clock gated while the integrators are reset, every whole-circuit run completes at the four corners with no bit error (sign-off run of commit 154ea0f), and the reset-release deck at the nine crossed corners (commit d88dd42)
   * - R16
     - A whole-circuit run costs 16 minutes of CPU idle and 27 loaded, so the rows need about 70
       minutes of CI on 8 cores before the other checks.
     - Slow CI blocks every landing
     - Fewer points a clock, fewer devices in the front half, and the kit-cell controller kept out of
       the long runs (``supply`` simulates it on its own, fed with the run's bitstream).
     - Each long bench prints ``cpu_s`` and ``points_per_clock``. CI prints the sign-off time.
     - open, out of reach (listed, attempts in the design notes): a 44.8 us run of ``small`` or ``large`` takes 1,864 to 2,008 s of CPU with ``xtrtol=1`` (8 jobs on 8 cores), against 12 minutes, and the sign-off of both configurations took 74 minutes with the model's four transistor runs (sign-off run of commit 154ea0f)
   * - R17
     - The modulator kept sampling the LNA while the LNA was reset, about 4 uA differential, which
       left 0.35 V at the LNA output at release.
     - Breaks ``small`` and ``startup``
     - The first integrator's input switches open while the integrators are reset, and the
       integrators are reset straight from RST_N.
     - ``startup`` prints ``out_offset_mv`` 1 us after release at every corner.
       ``make startup-mismatch`` runs it at 20 samples.
     - met: ``out_offset_mv`` 11.9 to 13.9 mV at the four corners in ``startup`` (sign-off run of commit 154ea0f), 6.6 to 14.2 mV in 20 samples at tt (``make startup-mismatch``, commit e508092)
   * - R18
     - Newton misses the LNA's operating point under mismatch, and the transient fallback leaves
       the LNA railed, because its DC loop settles in milliseconds.
     - Breaks the attenuator rows and every AC row under mismatch
     - A DC path without a nanoamp loop (a long PMOS biased by a follower from a tap of the
       opposite output). Every AC bench prints the summing-node and output DC and stops on a dead
       LNA.
     - ``atten`` at 20 samples at every corner; ``cin``, ``noise``, ``lna_gain``.
     - met: every AC bench finds every operating point at the four corners, ``atten`` in 20 samples in both configurations with a second start at VCM, and each AC and noise analysis of the LNA is checked to use the checked operating point (sign-off run of commit 154ea0f); with one probe per AC run ``stability`` meets its rows at the nine crossed corners too (commit d88dd42)
   * - R19
     - The first cut had an NMOS input pair where a large PMOS pair is specified.
     - The circuit is not the one specified
     - PMOS pair of 2 x 800u/1u in its own well, gates at VCM, with a wide tail in moderate
       inversion.
     - ``noise``, ``stability``, ``lna_gain`` (prints ``tail_sd_v``), ``startup``.
     - met: 13.28 to 16.32 nV/rtHz and at least 55.1 deg of LNA margin at the four corners (sign-off run of commit 154ea0f)
   * - R20
     - Copies made with ``m`` share one mismatch draw, so matched arrays spread like one unit.
     - Misleading mismatch runs
     - Matched devices are separate instances or one device with fingers.
     - ``atten`` under mismatch.
     - met in every cell
   * - R21
     - Summing nodes below VCM do not survive the reset, which puts them on the outputs.
     - High, had it been chosen
     - Gates at VCM with a tail that saturates within 0.14 V at slow_cold.
     - ``lna_gain`` prints ``tail_sd_v`` at every corner.
     - met: ``tail_sd_v`` 0.193 to 0.563 V at the four corners (sign-off run of commit 154ea0f)
   * - R22
     - A planted fault caught only by ``model_agree`` would add a 12-minute transistor run at every
       corner to CI.
     - Medium
     - Aim the model-moving circuit fault at a short test of the project's own.
     - The ``fault_circuit_model`` fault (the first sampling capacitors drawn at 1 pF) is caught by
       ``python3 -m coblin.blocks loop``, which reads the loop's coefficients from the capacitors.
     - met: the sign-off's fault check catches both circuit faults in 12 s (sign-off run of commit 154ea0f)
   * - R23
     - A reset loop damped by a bare resistor keeps the second stage's offset over the first
       stage's gain on the summing nodes, which release multiplies by Cin/Cf.
     - Medium
     - Damping by a series R and C across the first-stage outputs, which keeps the DC gain.
     - The offset 1 us after release at 20 samples at tt (``make startup-mismatch``).
     - met at tt under mismatch: 6.6 to 14.2 mV in 20 samples (commit e508092)
   * - R24
     - Outputs carried to VDD in reset pull the PMOS pair's gates up and turn the pair off.
     - High
     - Fold sinks that copy a replica of the pair.
     - The pulled case of ``startup`` at every corner.
     - met: the pulled case of ``startup`` settles in 0.044 us at the four corners, with the output common mode inside its window (sign-off run of commit 154ea0f)
   * - R25
     - A one-bit second-order loop at OSR 80 peaks near 75.5 dB even when ideal, so no sampling
       capacitor reaches the 80 dB SNDR stretch.
     - Stretch row out of reach in this architecture
     - Keep 0.5 pF. The model prints ``sndr_db`` with every impairment and ``sndr_ideal_db`` for the
       ideal loop, and ``sndr_goal`` stays listed as unmet with its best figure. No circuit is
       changed for it.
     - ``model`` at every corner; ``tests/test_model.py`` (the many-level quantiser's in-band noise,
       the STF's two-clock delay, the bit density of a DC input).
     - stretch row unmet as expected: ``sndr_db`` 74.87 to 75.33 dB and ``sndr_ideal_db`` 75.64 to 75.89 dB at the four corners (sign-off run of commit 154ea0f), listed in ``signoff/pending``
   * - R26
     - The integrator OTAs have 50 to 56 dB of DC gain, below the 0.1 % settling that the plan
       budgeted, and no bench printed it.
     - Minor for SNDR
     - The model takes each OTA's DC gain and settling time constant from its own block simulation
       at the corner. ``stability`` prints ``int1_a0_db`` and ``int2_a0_db``.
     - ``stability`` and the ``model`` bench's printed parameters at every corner.
     - met: ``int1_a0_db`` 50.7 to 53.6 dB and ``int2_a0_db`` 50.3 to 53.1 dB in ``stability``, settling time constants of 1.3 to 2.9 ns in the model's characterisation, at the four corners (sign-off run of commit 154ea0f)
   * - R27
     - Runs of 16 equal bits begin near 0.80 of full scale, and the integrator headroom row is
       judged only at 0.19 of full scale.
     - Medium
     - The model prints the level at which 16-clock runs begin and both integrators' peak swing
       against input level. A whole-circuit run at 0.9 of full scale with ATT_OVR low at slow_cold
       prints both integrators' headroom beside the code.
     - ``model`` at every corner; ``make overload`` (0.9 of full scale, slow_cold).
     - met: 16-clock runs begin at 0.80 to 0.825 of full scale in the model (sign-off run of
       commit 154ea0f), and in the 0.9 of full scale run on transistors at slow_cold the
       integrators keep at least 0.255 V and 0.311 V from either rail, kicks included
       (``make overload``, commit 729745a)
   * - R28
     - ``stability`` drove its differential and common-mode probes in the same AC run, so the
       common-mode leak read as a failing differential loop at slow_cold_high. The reset damping
       hung on one first-stage output only.
     - A false failure
     - One probe per AC analysis (differential voltage and current, common-mode voltage and
       current). The reset damping is split evenly between the first-stage outputs.
     - ``stability`` at every corner and ``make crossed``.
     - met: ``stability`` meets its rows at the four corners (sign-off run of commit 154ea0f) and at the nine crossed ones (commit d88dd42), where slow_cold_high now reads 68.3 deg
   * - R29
     - At the cold corners the DC path's follower is starved, so the path's conductance and the
       LNA's high-pass corner fall, and the design note's premise that gate current makes the
       summing-node side the path's source fails at slow_cold.
     - Medium: slower recovery from a code step at cold
     - The follower is kept. Its current and the high-pass corner are measured at every corner,
       the design note is corrected, and the model shows the recovery after a code step with the
       corner's high-pass corner.
     - The ``model`` bench's ``lna_hp_hz`` and recovery figures at every corner; the overload runs
       (``make overload``).
     - open: the high-pass corner is 0.81 kHz (slow_cold) to 7.4 kHz (fast_hot) in the 40 dB range,
       and the model's stepped runs end a strong step one code high at slow_cold (40 dB range) and
       slow_hot (20 dB range) (sign-off run of commit 154ea0f); on transistors the step to code 1
       leaves 40 to 55 mV at OUT 48 us later with no second step (``make overload``, commit 729745a); listed in
       ``signoff/pending``
   * - R30
     - A step up re-triggers itself, because the run detector keeps counting while ``int_rst``
       holds BS.
     - High
     - Hold the run detector while ``int_rst`` is high.
     - A case of the ``logic`` bench. The model already follows the repaired rule.
     - met: the run-length cases pass, with ``failures`` 0 and ``unknown_outputs`` 0 (sign-off run of
       commit 0c359fa)
   * - R31
     - The code does not load directly in reset, and outputs stay unknown after short resets.
     - High
     - Reset ``applied``, ``t`` and the synchronisers asynchronously to code 8, and hold the
       internal reset until the pin code has passed the synchroniser. Because the pin code can then
       load only after RST_N rises, the controller releases the LNA (``lna_rst_n``) one clock after
       the loaded code is on T, and the whole-circuit benches raise RST_N 5.52 clocks ahead of the
       port's zero crossing.
     - The ``logic`` reset test with short resets, a stopped clock and X on every input.
     - met: the reset test's short, stopped-clock and X cases pass, with ``failures`` 0 and
       ``unknown_outputs`` 0 (sign-off run of commit 0c359fa)
   * - R32
     - ``int_rst`` is combinational, can glitch, and rises one clock before T moves.
     - Medium
     - Drive ``int_rst`` from a register aligned with ``t``.
     - The ``logic`` bench checks ``int_rst`` against T.
     - met: ``int_rst`` agrees with T in every case, with ``failures`` 0 and ``unknown_outputs`` 0
       (sign-off run of commit 0c359fa)
   * - R33
     - The zero-crossing detector has no hysteresis, and ATT is synchronised bit by bit.
     - Low to medium
     - Hysteresis on the 16-clock running sum (at least 10 or at most 6 of 16), ATT taken after two
       equal samples, widths from ``$clog2`` and parameters checked at elaboration.
     - ``logic`` bench cases. The model already follows the repaired rule and carries its lag.
     - met: the crossing, skewed-ATT and quiet cases pass, with ``failures`` 0 and
       ``unknown_outputs`` 0 (sign-off run of commit 0c359fa)
   * - R34
     - The table's states gave figures of older runs than the README's.
     - Minor
     - Every state comes from one sign-off run and names it.
     - Reading this table against that run's ``spec/table.md``.
     - met: every state above names its run
   * - R35
     - The documents gave start-up, whole-circuit and port-capacitance figures without their
       release instant and gain range, and called the clock gate unsimulated.
     - Minor
     - State both conditions; record the gate as seen.
     - None; documents only
     - met
