Design notes
============

Each entry is a design failure met while the blocks were built, with its cause and its fix. The
figures come from ngspice runs of the named bench or of a probe circuit on the kit's models.

LNA
---

PMOS input pair does not fit at slow_cold
   The plan asked for a large PMOS input pair. On this kit a PMOS of 400u/1u needs about 0.67 V of
   source-gate voltage for 60 uA at tt, and at slow_cold a 100u/1u PMOS passes only 16 uA at
   0.6 V. With its gate at VCM = 0.45 V the pair's source would sit above VDD = 1.08 V. An NMOS
   400u/1u pair with its gates at VCM passes 60 uA with its source at 0.235 V at slow_cold, which
   leaves room for its tail. Probe circuits on the kit's models also gave the NMOS the lower flicker
   noise: 5.2 nV/rtHz at 20 kHz and 3.3 at 100 kHz for one 400u/1u NMOS at 60 uA, against 9.8 and
   6.3 for the PMOS. The LNA therefore has an NMOS input pair.

Pseudo-resistor cannot carry the gate current
   A subthreshold PMOS pseudo-resistor would need its gate below 0 V at slow_cold, and a single
   NMOS with a fixed gate conducts without limit once the output swings below the summing node.
   The DC path across each Cf is therefore a small degenerated transconductor that pulls the summing
   node towards the opposite output. It acts as about 60 Mohm and never carries more than its tail
   current, so large swings cannot rectify through it.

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
