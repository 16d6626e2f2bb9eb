Design review
=============

The plan was reviewed before any circuit existed, by reviewers who saw only the requirements and
the plan and worked concrete cases through it. A second review of the plan added R13 and R14. The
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
     - open: each whole-circuit run takes 23 to 26 minutes of CPU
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
     - ``startup`` prints ``out_offset_mv`` 1 us after release. A mismatch run of it is not in CI
       yet and is listed in ``signoff/pending``.
     - open: the start-up runs stop or do not settle, and the 2 mV run shows about -0.3 V of LNA offset after release at tt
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
     - partly met: the LNA's worst margin over every case, reset included, is 49.7 deg; the start-up runs do not complete yet
   * - R14
     - The start-up bench began from an operating point with VDD present, so a circuit whose
       outputs latch at a rail after power-up would still pass.
     - Could pass a circuit that never starts
     - ``startup`` ramps VDD, the references and IBIAS from zero with RST_N low, and runs a second
       case from both LNA outputs at VDD. Its figure is the worse of the two.
     - ``startup``.
     - open: the tt, slow_cold and fast_hot start-up runs stop with a time step too small, and slow_hot does not settle
