Design review
=============

The plan was reviewed before any circuit existed, by reviewers who saw only the requirements and
the plan and worked concrete cases through it. A second review of the plan added R13 and R14. The
first cut was then reviewed from its netlists, its sign-off logs and new runs (R15 to R20), and the
revised plan once more (R21 to R24). The
table keeps each failing case, how serious it is, the fix, and the bench or test that covers it.
The state column gives the figures of the sign-off run named in the README, except the margins and
bandwidths, which come from ``signoff sim`` runs of the corrected ``stability`` bench at each corner.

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
     - met: spread 0.13 to 0.32 pF, DC gain 83 to 88 dB, bandwidth 917 to 1267 kHz at every corner
   * - R2
     - An attenuation change takes the removed group's charge off the summing node and leaves an
       output step of (G_old - G_new) times the port voltage. Steps at carrier peaks ratchet the
       controller to code 8 with a large DC offset.
     - Breaks the overload function
     - ``ctrl`` applies every code change at the next carrier zero crossing (sign change of a
       16-clock running sum of BS, time-out 140 clocks). The 20 dB capacitor is switched by its far
       plate. A step is requested only when no change is waiting.
     - Not built yet: the controller's bench against the model and a whole-circuit run with
       ATT_OVR low at 5 mV. Listed in ``signoff/pending``.
     - open
   * - R3
     - The LNA clips before 16-clock runs of BS begin, so a strong signal stays clipped with OVLD
       low.
     - Leaves the circuit clipped and unflagged
     - LNA output linear from 0.20 V to 0.70 V a side at slow_cold, sampling kick included.
     - Not built yet: a whole-circuit run at 0.9 of full scale with ATT_OVR low at slow_cold, and
       the model. Listed in ``signoff/pending``.
     - open
   * - R4
     - Whole-circuit runs of 10 minutes and a supply bench of 38.5 us on kit cells overrun the CI
       time and signoff's run limit.
     - Breaks the CI aim
     - At most 5 minutes for each whole-circuit transient. Each long bench prints its CPU time. The
       supply bench starts from the reset operating point and averages 32 clocks after 3 us.
     - ``small``, ``large``, ``startup`` and ``supply`` print ``cpu_s``; CI prints the time of the
       whole run.
     - open, out of reach with R16 (listed): each 44.8 us run takes 1,642 to 1,766 s of CPU in the sign-off run of commit b4b0d93; the sign-off of both configurations took 47 minutes
   * - R5
     - The thin-oxide input pair draws up to 1 nA of gate current, which a pseudo-resistor cannot
       carry. The summing nodes drift to 0.7 to 0.8 V and the gain collapses at the slow corners.
     - Breaks noise, gain, steps and port capacitance at slow corners
     - A DC path across each Cf that carries 1 nA with at most 50 mV of drop at every corner.
     - ``lna_gain`` prints the summing-node DC and the input-pair gate current at every corner.
     - met: summing nodes at 0.446 to 0.455 V, gate current at most 0.031 nA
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
     - met: 917 to 1267 kHz; the 2 mV phase is met only at slow_cold
   * - R8
     - The noise budget left out the rod tank, whose current through Cin raises the port noise gain
       from 1.2 to 1.31.
     - Minor
     - Budget with the complex factor. The ``noise`` bench keeps the whole tank at the port.
     - ``noise`` at every corner.
     - met: 11.6 to 14.8 nV/rtHz
   * - R9
     - kT/C was budgeted at full scale and 27 C. At the peak input and 70 C, 0.4 pF allows only 77
       to 79 dB.
     - Minor (stretch row)
     - State kT/C at the peak and 70 C and choose the sampling capacitor on the model.
     - Not built yet: the model's ``sndr_db``. Listed in ``signoff/pending``.
     - open
   * - R10
     - One two-cycle record scatters by 0.07 dB at 0.4 of full scale, which uses the model
       agreement's margin.
     - Costs a margin
     - A window of exactly 533 clocks from a rising zero crossing of the port. The model averages
       64 records.
     - ``tests/test_fit.py`` refuses 532- and 534-clock windows. The model part is not built yet.
     - partly covered
   * - R11
     - A single-stage folded cascode reaches only 59 to 62 dB on this kit.
     - Breaks gain, port capacitance and step 1
     - Two-stage OTA with at least 80 dB at every corner.
     - ``stability`` prints ``lna_a0_db`` at every corner; ``lna_gain``, ``cin``, ``atten``.
     - met: 83 to 88 dB
   * - R12
     - The rod's steady state cannot be set by an operating point, and ``uic`` starts the IP from
       0 V.
     - Breaks the meaning of the whole-circuit rows
     - A current source across the inductor holds its steady-state current until the start time
       and then steps to zero. RST_N is released at that zero crossing.
     - ``small`` and ``large`` print the fitted port amplitude (``port_amp_mv``) and the start of
       the fit window (``window_start_us``).
     - met: the fitted port amplitude reads 1.986 to 2.002 mV
   * - R13
     - In reset the LNA runs at a feedback factor near 1 with Cin, the pair and the load on its
       output, so a compensation sized for 1/120 leaves it ringing. No row looked at that state,
       and every transient released reset from a quiet operating point.
     - Could leave the LNA ringing in reset
     - Extra compensation switched in while RST_N is low. The reset state is a case of
       ``lna_pm_deg``, and ``startup`` holds reset for 5 us with a supply ramp before release and
       prints the ripple in reset (``reset_pp_mv``).
     - ``stability`` (reset case), ``startup``.
     - met: the LNA's worst margin over every case, reset included, is 55.2 deg at slow_cold, and ``startup`` completes at the four corners (sign-off run of commit b4b0d93)
   * - R14
     - The start-up bench began from an operating point with VDD present, so a circuit whose
       outputs latch at a rail after power-up would still pass.
     - Could pass a circuit that never starts
     - ``startup`` ramps VDD, the references and IBIAS from zero with RST_N low, and runs a second
       case from both LNA outputs at VDD. Its figure is the worse of the two.
     - ``startup``.
     - met: ``startup`` completes and settles within 0.044 us at the four corners, the worse of its two cases (sign-off run of commit b4b0d93)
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
     - met: with ``xtrtol=1`` and the comparator's clock gated while the integrators are reset, every whole-circuit run of the sign-off run of commit b4b0d93 completes at the four corners with no bit error, and the reset-release deck at nine crossed corners (commit 6aaa5cf)
   * - R16
     - A whole-circuit run costs 16 minutes of CPU idle and 27 loaded, so the rows need about 70
       minutes of CI on 8 cores before the other checks.
     - Slow CI blocks every landing
     - Fewer points a clock, fewer devices in the front half, and the kit-cell controller kept out of
       the long runs (``supply`` simulates it on its own, fed with the run's bitstream).
     - Each long bench prints ``cpu_s`` and ``points_per_clock``. CI prints the sign-off time.
     - open, out of reach (listed, attempts in the design notes): a 44.8 us run takes 1,642 to 1,766 s of CPU with ``xtrtol=1`` in the sign-off run of commit b4b0d93 (8 jobs on 8 cores), against 12 minutes; the sign-off of both configurations took 47 minutes, inside the aim of 60
   * - R17
     - The modulator kept sampling the LNA while the LNA was reset, about 4 uA differential, which
       left 0.35 V at the LNA output at release.
     - Breaks ``small`` and ``startup``
     - The first integrator's input switches open while the integrators are reset, and the
       integrators are reset straight from RST_N.
     - ``startup`` prints ``out_offset_mv`` 1 us after release at every corner.
       ``make startup-mismatch`` runs it at 20 samples.
     - met: ``out_offset_mv`` 12.2 to 13.9 mV at the four corners in ``startup``, 6.6 to 14.2 mV in 20 samples at tt (commit e508092)
   * - R18
     - Newton misses the LNA's operating point under mismatch, and the transient fallback leaves
       the LNA railed, because its DC loop settles in milliseconds.
     - Breaks the attenuator rows and every AC row under mismatch
     - A DC path without a nanoamp loop (a long PMOS biased by a follower from a tap of the
       opposite output). Every AC bench prints the summing-node and output DC and stops on a dead
       LNA.
     - ``atten`` at 20 samples at every corner; ``cin``, ``noise``, ``lna_gain``.
     - met: every AC bench finds every operating point at the four corners, ``atten`` in 20 samples in both configurations with a second start at VCM, and each AC and noise analysis of the LNA is checked to use the checked operating point (sign-off run of commit b4b0d93); at the crossed corner slow_cold_high ``stability`` reads no LNA margin (open, see the design notes)
   * - R19
     - The first cut had an NMOS input pair where a large PMOS pair is specified.
     - The circuit is not the one specified
     - PMOS pair of 2 x 800u/1u in its own well, gates at VCM, with a wide tail in moderate
       inversion.
     - ``noise``, ``stability``, ``lna_gain`` (prints ``tail_sd_v``), ``startup``.
     - met: 13.3 to 16.3 nV/rtHz and at least 55.2 deg of LNA margin at the four corners (commits b78d279 and 378a1a5)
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
     - met: ``tail_sd_v`` 0.193 to 0.563 V over the corners
   * - R22
     - A planted fault caught only by ``model_agree`` would add a 12-minute transistor run at every
       corner to CI.
     - Medium
     - Aim the model-moving circuit fault at a short test of the project's own.
     - Not built yet: the planted faults come with the model. Listed in ``signoff/pending``.
     - open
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
     - met: the pulled case of ``startup`` settles in 0.044 us at the four corners, with the output common mode inside its window
