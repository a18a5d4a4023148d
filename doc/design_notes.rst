.. =============================================================================
.. design_notes.rst         Design failures met and their fixes
.. =============================================================================

CONSERV design notes
====================

1. Failures met in the first cut
--------------------------------

Each failure below was seen in a simulation of the schematic. The note gives
what failed, its cause and its fix, grouped by block.

1.1 Kit and simulator
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A device with L above 20 um stopped ngspice with "could not find a
       valid modelname".
     - The kit bins nfet_01v8 and pfet_01v8 only up to L = 20 um.
     - Long devices are series stacks of units of at most 20 um.
   * - A pfet of W = 0.42 um at L = 20 um aborted ngspice at ss and 0 C
       with a fatal BSIM parameter check (negative Pclm).
     - The narrow, long bin is outside the model's valid range at ss.
     - Every device of L = 20 um has W of at least 0.55 um.
   * - Mirror ratios made of different widths came out 2x off and drifted
       20 % from tt to ss_cold.
     - Devices of different widths fall in different model bins, so current
       does not scale with W.
     - Every ratio that matters is built from identical unit devices in
       series or in parallel.
   * - The GCT's output resistance read 480 GOhm at every corner.
     - ngspice's default gmin of 1e-12 S on each junction loads int.
     - The figure is a floor. With gmin at 1e-15 S, R2 reads 9.5 to 13 TOhm.

1.2 Reference and bias
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The start-up pull-up drew 180 nA after start-up.
     - Its gate was tied to vss.
     - Three long pfets in series with their gate on the core's nfet gate,
       which turns them nearly off once the core runs (about 45 nA).
   * - vcm rejected supply ripple by only 27 dB.
     - The uncascoded mirror drain of the reference core followed vdd.
     - An nfet cascode on that drain, with its own bias diode (55 dB).
   * - The cascoded mirrors could hold the core off at power-up.
     - With the core off, the cascode gate sits near vdd - |Vth|.
     - The start-up circuit pulls the cascode gate down too.
   * - Input-referred noise of the channel was 50.7 uVrms at tt against
       20 uVrms.
     - vcm carried 53 uVrms of flicker noise from the reference current on
       its PTAT drop, and OTA4 puts vcm on att at once while inp follows it
       only through 1 GOhm and 1 nF.
     - The attenuator (OTA3 and OTA4) takes vcmq, a copy of vcm filtered
       below 1 Hz by a replica-biased MOS pseudo-resistor and a MIM
       capacitor. vcm itself still serves the port, OTA1 and the integrator.

1.3 Gilbert-cell integrator
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The folding pfets had 10 mV across them.
     - The cascode gate bias was too close to vdd.
     - A short, wide cascode and a three-device pfet diode for its gate,
       which leave about 0.28 V on the folding sources at every corner.
   * - The output mirror capped int near 1.23 V at ss_cold.
     - A long bias diode left only 0.37 V of source-drain voltage.
     - A short bias diode, which leaves 0.13 V on the mirror.
   * - The trim ratio gm2(31)/gm2(0) came out 2.307.
     - The switched legs deliver about 1 % less per unit than the fixed
       legs.
     - 23 fixed units in place of 23.25 (ratio 2.327 at tt).

1.4 Channel benches and measurements
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The trim procedure read "h10 printed twice" and missed an ngspice
       error.
     - ngspice's meas line and the print line shared a name, and the error
       went to standard error, which was not read.
     - Measures and printed figures have different names, and both streams
       of ngspice are checked.
   * - The 1 kHz gain of the trim run failed with "out of interval".
     - The .ac sweep ended exactly at 1 kHz.
     - The sweep runs from 5 Hz to 2 kHz.
   * - The first-order check rejected the channel at tt: the corner read
       9.30 Hz at 10 Hz and 8.54 Hz at 20 Hz.
     - The GCT mirror pole puts a second pole in the servo loop, which
       peaks the response by 0.15 dB near 150 Hz.
     - The two readings must agree within 15 %. A second-order
       Butterworth high-pass differs by 50 % and still fails.
   * - The loop bench printed phase margins of 453 and 421 degrees.
     - The band-pass loop gain starts near +180 degrees, so the unwrapped
       phase was one turn high.
     - The margin is folded into -180 to +180 degrees.
