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
     - Every device of L = 20 um has W of at least 0.5 um.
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
   * - An nfet pseudo-resistor left vcmq 15 to 19 mV below vcm.
     - ngspice's gmin of 1 pS across each reverse-biased junction on the
       15 GOhm node.
     - pfets with their n-well on vcm, so every junction on vcmq sits at
       zero bias (offset below 1 mV).
   * - A wide pfet replica gave 33 times the expected conductance.
     - A narrow pfet conducts far more than a wide one of the same W/L.
     - The replica is built from the pseudo-resistor's own unit.
   * - vcmq charged from below at about 1 pA, thousands of seconds at
       power-up.
     - The pfet pseudo-resistor conducts only its replica current when
       vcmq is below vcm.
     - A switch ties vcmq to vcm until a timer node (100 pA into 5 pF) has
       charged to vdd.
   * - vcm spanned 0.965 to 1.037 V over the corners at 0 and 70 C, and
       THD read -39.7 dB at ss_cold, 70 C and 1.7 V.
     - A VGS plus a PTAT drop has zero slope only near 0.75 V, and rose
       0.84 mV/K at 1.0 V.
     - The VGS device is a multiplier (k = 1 + Ra/Rb = 1.46) on a shorter
       PTAT drop, so the slope cancels at 1.0 V (0.986 to 1.016 V).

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

1.4 OTAs
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - OTA0's folding sources delivered 10 % less than their ratio.
     - Width binning of the pfet diode and the sources' finite output
       resistance.
     - pfet diodes of W = 10 um and source widths raised by 11 %.
   * - OTA0's Gm read 14 uS in place of 16 uS.
     - The nfet mirror sat in triode because its cascode bias was low.
     - A narrower, longer cascode bias diode.
   * - OTA4's input noise read 14.9 uVrms against 12 uVrms.
     - Flicker noise of the half-tail sinks, whose gm is large next to
       gm4.
     - A res_high_po source resistor on each half tail and on every copy
       of ib (10.2 uVrms).
   * - The gm4 self-loop had 59.9 degrees of margin at ss_cold.
     - A non-dominant pole inside OTA4 near the 300 kHz crossing.
     - 1 pF of MIM on OTA4's output lowers the crossing (65.9 degrees).

1.5 Channel benches and measurements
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
       9.30 Hz at 10 Hz and 8.54 Hz at 20 Hz, and at code 0 it read 5.35 Hz
       and 3.93 Hz.
     - The GCT mirror pole puts a second pole in the servo loop, which
       peaks the response by 0.1 dB near 150 Hz. A reading well above the
       corner turns that small error into a large one.
     - The second reading is taken at 5 Hz, below the corner, and the two
       must agree within 15 %. A second-order Butterworth high-pass and a
       double pole still fail.
   * - The loop bench printed phase margins of 453 and 421 degrees.
     - The band-pass loop gain starts near +180 degrees, so the unwrapped
       phase was one turn high.
     - The margin is folded into -180 to +180 degrees.

2. Failures met in the repairs of the first channel
---------------------------------------------------

Each failure below was seen in a simulation of the schematic with `signoff
sim` at one corner, or in the drawn core's own sign-off. The row that now
holds each repair is named in the design review, section 4.

2.1 Supply path and vcmq
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - out/vdd read -5.2 dB at 100 Hz at tt, and vcmq/vdd -44.6 dB.
     - The pfet cascodes of OTA3 and OTA4 had their gates on a diode
       referred to vdd and their wells on vdd, so the folding nodes
       followed the supply. The overlap capacitance of the input device
       whose gate is on vcmq then coupled the supply into the 15 GOhm node.
     - Cascode gates referred to vss, wells on their own sources (below).
       vcmq/vdd reads -75.3 to -78.0 dB at 100 Hz over the corners.
   * - With the cascode gates on the pair's source node and the cascodes
       widened to W = 80 um, the gm4 self-loop had 58.2 degrees of margin
       at ss_cold.
     - The wide cascodes load the folding node, and with the well on the
       source the body effect no longer helps, so the folding pole fell
       toward the crossing.
     - OTA4's cascodes are W = 40 um, L = 1 um on a new 25 nA diode referred
       to vss, which replaces a 250 nA branch (65.5 degrees at ss_cold).
       Gates on ib4 gave 62.7 degrees but left the folding source 0.11 V;
       W = 20 um at L = 2 um gave 59.8 degrees. OTA3 keeps its gates on s2.
   * - psrr_1k has 2.2 dB of margin at ss_cold in the sign-off run.
     - With vcmq repaired, the remaining path is att itself (-69 dB at
       ss_cold), not vcmq.
     - None. The row is met at every corner.
   * - A 1 ms dip of the supply to 0.6 V left out more than 30 mV from vcm
       for the whole 400 ms run at tt, with vcmq 463 mV below vcm.
     - vcm collapses in the dip, the junctions on vcmq forward-bias and
       discharge it, and the start-up timer was never re-armed, so only the
       pseudo-resistor's 1 pA recharged vcmq.
     - A supply detector (five pfet and five nfet diode units in series,
       against 0.5 nA) clears the timer while the supply is low, and the
       switch ties vcmq to vcm until the timer runs out.
   * - A 10 us dip to 0.6 V never recovered at tt, with vcmq 12.6 mV above
       vcm after 400 ms.
     - The detector's output is not pulled low within 10 us, so the timer
       was not cleared.
     - 0.2 pF from vdd lifts the gate of a second reset device at every fast
       rise of the supply, and a 50 pA sink lets it down over a few ms. The
       dip bench gained the 10 us dip and its row.
   * - The first detectors tripped at 1.14 V (one pfet and one nfet diode)
       or spread from 1.17 to 1.59 V (one pfet and two nfet diodes) over the
       corners, against the 1.40 to 1.44 V at which vcm settles.
     - Too few units in the stack, or an unequal stack that follows the two
       thresholds differently.
     - Five units of each kind, tripping at 1.35 to 1.56 V on a 1 s ramp.
   * - On a 5 pF timer the switch opened 23 ms after the trip at ff_hot, at
       1.39 V of supply, while vcm was still 2 mV low.
     - The ten-unit source chain delivers about 100 pA and the inverter
       flips near 0.7 V.
     - 10 pF on the timer, a hold of 47 to 92 ms over the corners.
   * - The vcm bench's vcmq_settle_s read 0.70 s at tt and 70 C after the
       switch was made an nfet.
     - vcmq stepped by 1 mV when the switch opened, a step whose sign
       followed the simulator's tolerance. With abstol at 1e-15 A the step
       is 0.21 mV.
     - A smaller switch (W = 0.5 um, L = 0.5 um), 0.165 s.
   * - Four whole channels on the four supply ramps ran for over 15 minutes
       at tt and were stopped.
     - The 1 s ramp with every block of the channel.
     - The ramp bench carries the reference, the bias and the two OTAs on
       vcmq, with int held at vcm. One whole channel on the 1 s ramp agreed
       within 0.17 mV at every corner.

2.2 Output buffer
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With the first buffer the held samples sat 27.6 mV above vcm at tt.
     - At every change from reset to track, 1 pF at out shares its charge
       with the empty 2 pF and out dips to about 0.35 V, then climbs back
       at the 450 nA slew current. The servo holds the mean of out, dips
       included, at vcm, so the level at the sampling instant is high.
     - A slew-boost pfet from vdd to out, gated by the folding node f1,
       which falls only when the tail outruns its source. The held level is
       0.77 mV above vcm at tt and 2.00 mV at ss_cold, settled.
   * - An output branch alone at 1.85 uA with a 1:8 mirror settled in
       2.1 us but read a -3.3 mV offset and a swing of only 0.85 to 1.17 V.
     - Unequal branches turn tail-current changes into a differential
       error.
     - Dropped.
   * - Both folding branches at 900 nA with 2 pF of compensation left the
       held level 19.3 mV high.
     - The slew current of a folded cascode is the smaller of the tail and
       the branch current.
     - Dropped in favour of the slew-boost pfet.
   * - With a 600 nA tail the buffer alone at 1.35 V still read a mean
       shift of -16.4 mV at ss_cold.
     - f1 took about 0.6 us to fall on 150 nA of excess tail.
     - 900 nA tail, 560 nA branches, XMS at W = 6 um (-8.2 mV at ss_cold).
   * - With the wider tail the buffer loop, with the sampling capacitor
       disconnected, had 59.7 degrees of margin at ss_cold.
     - The higher gm moved the crossing toward the folding pole.
     - Compensation 1.5 pF in place of 1 pF (67.0 degrees unloaded, 76.9
       degrees with the 2 pF load).
   * - The adc bench's measurement never ran.
     - The post command passed v(sample) unquoted to the shell.
     - The vector names are quoted in the configuration.
   * - The adc bench took 9.5 minutes for 40 ms at tt.
     - 20 kS/s switching forces steps of 10 ns at every edge.
     - 15 ms, with the gain read from 5 to 15 ms. The fit's straight-line
       term takes up the servo's remaining drift.

2.3 Drawn GCT core
~~~~~~~~~~~~~~~~~~

The drawn core passed its first sign-off with zero DRC errors in KLayout and
Magic, an LVS match and its planted fault caught. No layout failure was
recorded while it was drawn.

3. Failures met in the model, the sweeps and the application benches
----------------------------------------------------------------------

Each failure below was seen in a `signoff sim` run of one bench at tt, or
at the corner named, on the schematic with the extracted gct_core, or in a
run of the Verilog-A model on parameters from such a run.

3.1 Parameter extraction
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first model_blocks run took about 25 minutes at tt, the GCT
       deck alone about 19 minutes, against 20 s for the same decks
       outside signoff.
     - Under the sign-off's HSPICE compatibility mode every .dc point is
       solved as a new operating point, about 0.2 s each.
     - Every sweep is a slow PWL ramp (2 mV a 20 ms step) run as a
       transient and read after linearize. The capacitive current of the
       ramp is a constant sub-pA offset, which the odd-part fit removes.
       The bench takes 15 to 21 s a corner.
   * - The OTA0 and OTA1 decks hung in the output ramp.
     - A 1 MF capacitor on the held reference never passes the
       transient's truncation test.
     - The reference capacitor is 1 pF and is altered to 1 MF for the
       .noise run only.
   * - The GCT's input-referred noise rose from 2.1e-9 V^2/Hz at 3 Hz to
       1.1e-5 V^2/Hz at 10 kHz, so sw + sf/f missed by more than 2x.
     - int was held at a copy of vcm, so the noise of vcm drove the
       30 pF on int.
     - Held nodes sit on a 1 Ohm and 1 MF copy of vcm in the noise run.
       The GCT's own gm has a pole near 500 Hz, so sw2 and sf2 are fitted
       from 1 to 100 Hz, where the servo works.
   * - co4 came out negative at ss_cold (-52 fF) and 109 fF at tt.
     - With inn tied to out, the .ac admittance holds the inn path's gm,
       whose mirror lag cancels the 1.7 pF inn gate capacitance.
     - co is the capacitance of out with inn held plus that of inn with
       out held, each driven alone (co4 = 1.79 pF at tt).
   * - The first extraction stopped with "h3/h1 of the sweep is 0.303".
     - The bisection of vl assumed a negative h3/h1 for a compressive
       curve, which is positive in sine terms.
     - Bracket and bisection reversed, with tests from 50 mV to 3 V.

3.2 Model
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The model's transient stopped with a singular matrix at amp, and a
       6 mV drive put out at 7 V.
     - With zero output capacitance and conductance the node was
       undefined, and nothing held out inside the supply once OTA1
       saturated.
     - Non-zero defaults for go and co, and a soft clamp 50 mV inside
       each rail on amp, out, int and att.
   * - The model's input noise read 33.7 uVrms against 13.9 uVrms for the
       transistors at tt.
     - The model's attenuator took vcm, whose 0.72 uV/rtHz reached att one
       to one, while the macro's OTA3 and OTA4 take vcmq, filtered below
       1 Hz.
     - The attenuator takes the noiseless vcm level (13.0 uVrms).
   * - With vl matched to the third harmonic of each sweep at 0.3 V, the
       model gave -65.6 dB of THD at 300 mV and 1 kHz against -46.3 dB for
       the transistors.
     - OTA1's distortion at that swing is second order (HD2 -46.1 dB, HD3
       -62.0 dB), which a tanh cannot carry.
     - A second-order term gm (u + a2 u^2), u = vl tanh(v / vl), on every
       transconductor, with a2 fitted to the even part of the sweep.
   * - With a2 fitted out to 0.3 V, the model read -43.2 dB against
       -46.3 dB at 300 mV and 1 kHz, and a20 was -1.07 /V.
     - OTA0 is limited near 40 mV, so its even part far out says nothing
       of the millivolts it sees in the channel, where the curvature is
       near zero.
     - a2 is fitted out to 0.3 V or vl / 2, whichever is smaller (a20 =
       0.0017 /V, -45.6 dB at 312 mV).

3.3 Application benches
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The leak_range deck set its own temperature of 70 C, and signoff
       refused it.
     - A deck may not override the corner's temperature, and a bench
       without a row has no `at`.
     - The deck runs at each corner's temperature. The 70 C figures of tt
       and ss come from runs with `--at temp=70`.
   * - adc_track first read 14.4 us for 10-bit settling at tt.
     - The track and reset edges were written as 10 us, not 10 ns.
     - 10 ns edges from two PULSE sources, whose edges are breakpoints
       (6.6 us at tt).

4. Failures met in the five corners and the band limit
------------------------------------------------------

Each failure below was seen in a `signoff sim` run of the schematic, with the
GCT core extracted in the benches that contain it. The two crossing corners
(ss_cold_rlow, ff_hot_rhigh) are those of section 5 of the datasheet.

4.1 vcm generator
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - vcm read 1.034 to 1.038 V at ss_cold_rlow and 0.961 to 0.970 V at
       ff_hot_rhigh, outside 0.97 to 1.03 V.
     - vcm was k VGS + PTAT drop with k = 1.46. The nfet's 16 mV process
       shift and its slope on a current that follows 1/R were both scaled by
       k (about 24 mV and 12 mV either way).
     - A pfet diode as the CTAT part: vcm = a (VSG + I Ra), a = 15/22. The
       pfet's VSG extrapolates to about 1.5 V at 0 K, so a is below 1, and
       the terms fall to 8.5 mV (process) and 8.6 mV (resistors).
   * - Deeper weak inversion of the nfet did not lower k (1.35 to 1.43 for
       one to sixteen units of w36 l8).
     - A weak-inversion VGS at a PTAT current extrapolates to about 0.70 V
       at 0 K at any inversion level.
     - The pfet above.
   * - The first pfet version left the cascoded mirrors 0.4 V at 1.7 V, and
       vcm/vdd at 100 Hz fell to -57 dB at ss_cold_rlow.
     - The pfet's source sat at 1.26 to 1.29 V, above vcm.
     - vcm is the top node of the generator.
   * - With the pfet fed only through Ra, vcm carried 47 to 50 uVrms against
       33 to 38 uVrms before.
     - The pfet's current was the small difference of two currents, which
       raised the reference's noise.
     - The pfet has its own three mirror units (0.75 uA).
   * - A pfet deep in weak inversion (eight units of w36 l8) gave no better
       spread and 25 % more noise.
     - Its slope factor is about 2.2, and it needed a 0.34 V PTAT drop.
     - One w32 l16 pfet in moderate inversion with a 0.22 V drop.

4.2 Trim range
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The procedure picked code 3 at ss_cold_rlow (24 at ff_hot_rhigh),
       outside 4 to 26.
     - The corner goes as 1/(R C), so the crossings of low and high passives
       span 1.83 in servo current against 1.86 for the codes that round to
       4 to 26. ff needed 7 % more current than ss at the same passives.
     - The 7 % came from the poly width, which the ss and ff corners shift
       by 11 nm either way (one w0.35 l300 resistor reads 329.8 kOhm at ss
       and 352.8 kOhm at ff, res high). gm4's resistor now has gm3's width
       and gm0's is wide, so G1 offsets most of Rsd (2.2 % left). The
       integrating capacitor is 31 pF, which centres the word.
   * - Lowering the GCT load-diode current widened the ss to ff spread from
       5.4 to 6.7 %.
     - The GCT's own gain is the same at ss and ff.
     - Dropped.
   * - Fifteen leg-diode units in place of fourteen put ff_hot_rhigh at
       code 26.5.
     - One unit is a 6.7 % step.
     - The capacitor above, a 3.3 % step.
   * - The planted fault gm0_degeneration_long no longer applied.
     - Its patch named OTA0's former resistor line.
     - The patch follows the new line, and gain_1k still fails under it.

4.3 Headroom at ss_cold_rlow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - THD at 300 mV, 70 C and 1.7 V read -32.7 dB at ss_cold_rlow.
     - OTA0's output cascode XMC2 sat 20 mV inside triode at the positive
       peak (vds 48.9 mV, vdsat 68.6 mV). The narrow cascode-bias diode XMPC
       ran in strong inversion at high current and gave the folding source
       0.2 V more than it needed.
     - XMPC near moderate inversion in OTA0, OTA1 and the buffer, so the
       folding source keeps 72 to 110 mV above vdsat over the corners and
       temperatures.
   * - The first fix cost gain: 39.30 dB at ss_cold_rlow and 0 C, and
       38.95 dB with a wider diode.
     - Near vdsat the L = 20 um folding source has only about 1 MOhm,
       which shares the signal current with the cascode's 78 kOhm.
     - OTA0's folding current is doubled (3.2 uA a side), which doubles
       the cascode's gm.
   * - A wider folding source alone left gm0 1.7 to 2.1 % low.
     - Its output resistance levels off near 3 to 5 MOhm whatever the
       width.
     - The doubled current above.

4.4 Band limit
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Output noise from 10 Hz to 10 MHz read 8.0 to 10.6 mVrms, all of it
       folded by a 20 kS/s sampler.
     - The buffer left amp unloaded, so the upper corner was 74 to 110 kHz.
     - A second-order low-pass inside OTA1's load loop (section 3 of the
       datasheet), 2.00 to 2.71 mVrms in the sign-off run.
   * - A MIM capacitor on amp with an RC at the buffer's input put the
       corner at 2.8 kHz and the gain at 39.36 dB at tt.
     - The RC loads the 6 MOhm node, so the two poles split (Q at most
       0.35) and act as one.
     - The RC moved inside OTA1's feedback: the pair senses out through two
       res_high_po strips onto Cf, with Ca on out.
   * - The first sizing gave Q = 0.55 (corner 3.17 kHz, -0.33 dB at 1 kHz).
     - Cf's current also loads amp, so the damping term is (Ca + Cf) / gm1
       and Q is at most sqrt(gm1 R) / 2, at Ca = Cf.
     - R of two strips and Ca of five units of Cf.
   * - With Q = 0.62 every row was met, but the procedure picked code 27 at
       ff_hot_rhigh.
     - The 1 kHz gain fell 0.12 to 0.24 dB, and the procedure takes it as
       the passband, so its corner read up to 7 % low.
     - Q = 0.72, flat to 1 kHz within 0.03 dB.
   * - model_corner rose from 1.0 to 7.3 %.
     - OTA1's fitted output capacitance took in the new capacitors as one
       pole at 3.7 kHz.
     - The model has the node flt with rf1 and cf1, fitted from OTA1's
       block bench driven at inn alone (19.3 MOhm and 1.72 pF at tt).
   * - The noise_wide deck stopped with "no data saved for Noise analysis".
     - A save before .noise leaves the noise analysis no vectors.
     - The save comes after the .noise, before the .ac.

5. Failures met in the overload flag and fast restore
-----------------------------------------------------

Each failure below was seen in a `signoff sim` run of the schematic with the
GCT core extracted, at the corner named.

5.1 Window and input pole
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Before any change, 20 mV at 20 kHz beside 1 mV at 1 kHz cost 3.3 dB
       of gain at ss_cold_rlow with amp between -0.64 and +0.55 V of vcm,
       inside any window that a 550 mV output passes.
     - At 1.7 V and 0 C amp's upper swing compresses from about vdd -
       0.14 V, where a 550 mV output already sits. No threshold can lie
       both above the in-range swing and below that compression.
     - The input pole ahead of OTA0 (2 MOhm, 15.8 pF, near 4 kHz with the
       gate): amp carries a third to a quarter of the tone, and every case
       of the tone row but 80 mV at 20 kHz at ss_cold_rlow now costs under
       0.04 dB. That case costs 8.8 dB and trips ovl.
   * - A window of vdd - 93 mV and vss + 0.25 V left a tone that clipped amp
       at the top undetected, and vcm - 0.64 V put the lower trip 25 mV from
       a 550 mV output at 0 C.
     - Compression on top pushes amp's mean down, so the lower excursion
       shows the overload first. Both drops are PTAT, so the lower one is
       tightest at 0 C.
     - The lower threshold hangs from vcm, 0.69 V below it at 27 C (0.62 V at
       0 C), with XMLP returning to vcm the current that the string takes.
   * - The input pole costs 0.37 to 0.48 dB of 1 kHz gain (39.23 dB at
       ss_cold), and 1.6 % of the signal against the 1 nF sensor.
     - The pole sits near 3.3 kHz at ss_cold (high resistors and
       capacitors) and adds to the band limit's roll-off.
     - Kept, because XRP is as large as the noise row's 2 uVrms margin
       allows at ff_hot_rhigh, and a higher pole lets 40 mV at 20 kHz
       compress amp at ss_cold_rlow again.

5.2 Operating point and servo speed-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With fr high, every channel bench lost its operating point: gmin and
       source stepping failed, and the transient start left vcm at 0.67 V
       and inp at 0 V.
     - Gmin stepping pulls the weak hold node and the logic through the
       mode part of the way, and the eleven- or twenty-one-fold quad tail
       breaks the continuation. A three-and-a-half-fold tail converged at
       tt and failed at ff_hot.
     - The hold node rests at vss, where gmin pulls it, and the benches'
       fixture raises fr 1 us into each run, so the operating point is
       solved with fr low. With ovl low both states are the same circuit.
   * - The first hold timer emptied Ch on a trip and refilled it, so ovl
       and fast rested high under gmin.
     - An idle-high weak node is pulled low by gmin stepping.
     - Ch fills on a trip through a NOR and a pfet, and 1.25 nA empties it.
   * - A 50 mV step up at tt was not back within 30 mV of vcm 120 ms
       later, with fast restore on for the whole overload.
     - The servo ran eleven times faster while amp sat at the rail and
       integrated the rail. int rose 0.11 V while the switch brought inp
       back, so out came off the rail 300 mV below vcm, inside the window.
       ovl then fell and the servo removed the rest at its normal speed.
     - The servo runs fast only between trips, while the switch stays
       closed for the whole mode. shock_50mv read 37.6 ms at tt.
   * - A 500 mV tone at 20 kHz with fr high took 6.25 ms after it stopped
       to give back the 1 kHz gain, against 0.25 ms with fr low, and out
       sat at the upper rail for 3 ms after the tone.
     - Each trip of the tone started the mode, and the faster servo
       integrated the tone's rectified mean during the 3 ms of the tone.
     - The mode is set only by a trip that lasts about 100 us without a
       break, which a shock or a power-up holds and a tone near the
       resonance (under 25 us a half period) does not. A latch keeps it
       until ovl falls. The AD8232 datasheet, section on fast restore,
       likewise starts its timer on a saturated output.
   * - The first saturation timer set the mode after 25 us at tt, which a
       tone's half period nearly reaches.
     - The w = 1 um, l = 8 um pfet source carried about 48 nA, not an
       eighth of the 125 nA of the w = 8 um diode, because of the narrow
       width.
     - Four such units in series. The block bench reads 106 us at tt,
       89 us at ss_cold_rlow and 124 us at ff_hot_rhigh.
   * - With the servo fast only between trips, shock_50mv still read 86 ms
       at tt and 62 ms at ff_hot_rhigh, and the figures moved from run to
       run. out came off the rail 260 mV below vcm and the mode ended with
       out 50 mV away.
     - The 1.1 MOhm switch settled inp with about the servo's own time
       constant, so the faster servo chased a moving inp and overshot. The
       switch also drew its current from vcm, whose output resistance is
       about 0.5 MOhm, so vcm moved by a third of inp's error.
     - The mode and ovl last about 10 ms after the last trip (a second
       sink of ten series units), and inp is pulled to vcm by a follower of
       about 5 uS that runs only in the mode and loads vcm with a gate only.
       A 100 kOhm switch into vcm, tried first, moved vcm by 0.2 V in the
       block bench.
   * - A sustained 500 mV tone at 20 kHz still set the mode in the channel
       and in the block bench, with neither side's timer past 0.12 V.
     - The mode was held in a NOR latch whose nodes carry femtofarads. With
       steps of 1 us or more through the tone, the simulator let the latch
       jump to its other state, which is as valid a solution while ovl is
       high. With 0.5 us steps the block bench never set it.
     - The mode is held on 0.45 pF, set through a pfet once a timer passes
       the threshold of a NOR and cleared while ovl is low. The cleared
       state is the only one at the operating point.
   * - With the follower on for the whole mode, the sustained tone still set
       the mode at tt and ss_cold_rlow, and the 1 kHz gain came back 6.25 ms
       after the tone stopped against 0.25 ms with fr low. shock_50mv read
       80 ms at tt for a step up and under 10 ms in every other case.
     - During the 10 ms tail the follower high-passes the input near
       0.8 kHz, so a mode that a tone sets costs the in-band gain after the
       tone has gone.
     - Tried: the follower only during trips and the faster servo only
       between them. tone_release_lag then read 0 ms at tt, ss_cold_rlow
       and ff_hot_rhigh, but the shocks never settled (120 ms at
       ff_hot_rhigh, and no end within 30 minutes of simulation at tt),
       because the fast servo overshot into the other side of the window
       and the follower then pulled inp the wrong way. The follower runs
       for the whole mode again, and the set path takes two inverters, so
       a timer below the threshold of the NOR cannot charge the store
       little by little. shock_50mv then read 3.5 / 9.6 / 6.3 ms at tt /
       ss_cold_rlow / ff_hot_rhigh. The 500 mV tone still sets the mode at
       tt and ss_cold_rlow, and tone_release_lag stays at 6 ms there after
       four attempts: it stands in signoff/pending.
       The CI run of commit 447a4c7 read tone_release_lag 6 / 5.75 / 6 /
       6 / 0 ms at tt / ss_cold / ff_hot / ss_cold_rlow / ff_hot_rhigh.

5.3 Benches
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The burst and tone that were meant to stop never stopped, and the
       shock after a burst read 190 ms.
     - A switch across a voltage source cannot stop it.
     - The burst and the tone are behavioural sources gated by unit steps.
   * - The in-range bench stopped with an invalid expression after its
       second transient.
     - Each analysis makes a plot of its own, and the first transient's
       measures were no longer in the current plot.
     - Each run's figures are kept as variables.
   * - With the input pole in place the trim procedure picked codes 16 /
       28 / 6 / 5 / 30, outside the trim_code row's 4 to 26 at ss_cold and
       ff_hot_rhigh, and hp_corner still read 10 Hz.
     - The procedure took its midband gain at 1 kHz, where the input pole
       and the band limit now take 0.3 to 0.8 dB. The corner computed from
       it read about 10 % low, so the procedure raised the code.
     - The midband gain is taken at 200 Hz, below both. The codes are 13 /
       23 / 4 / 4 / 24.
   * - The 550 mV bursts ran at the source's default amplitude.
     - A one-point .ac gives a scalar, which cannot be indexed, so the
       scale vector was never made and alter took an empty value.
     - The scale is taken from the scalar.
   * - The loops bench found no 0 dB crossing in any of the three loops,
       and the adc bench lost the tone at ff_hot, in the CI run of commit
       da70dc1.
     - Both benches tied fr to vdd through 1 kOhm. Gmin stepping failed
       through the mode's logic, and ngspice's transient fallback settled
       on a servo with int at 0.06 V and amp at 0.31 V, which the AC
       analysis then linearised.
     - The fixture's fr_drive raises fr 1 us into a transient, so adc,
       adc_track and sensor_vcm solve their operating point with fr low as
       the channel benches do. The loops bench ties fr low: with the mode
       clear, sw is low with fr high too, so the small-signal circuit is the
       same. Phase margins at tt then read 65.3 / 66.8 / 78.2 deg.
   * - wake_fr and wake_shock gave no value at two corners: ngspice had not
       finished after 30 minutes.
     - One deck held two whole channels for 400 ms with 200 us steps.
     - Two benches of one channel each, run for 250 ms, past the 200 ms
       limit, so a channel that never settles reads 250 ms and fails. At tt
       they took 268 s and 383 s.
   * - The planted fault gm0_degeneration_long no longer applied in the CI
       run of commit 1a84f05.
     - Its patch named OTA0's former input-pair lines as context.
     - The patch is made again from the current OTA0.

5.4 Supply rejection across the band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The input pole broke the locked row psrr_1k. The CI run of commit
       da70dc1 (schematic with the extracted gct_core) read out/vdd at
       1 kHz of -14.8 / -15.0 / -14.9 / -17.2 / -12.9 dB at tt / ss_cold /
       ff_hot / ss_cold_rlow / ff_hot_rhigh against at most -30 dB (-33.2 dB
       at tt before the pole).
     - OTA0's folding nodes follow vdd (0.0 dB at f1 at 1 kHz, tt). The
       pair's output conductance carried that onto s1 (-45.6 dB) and XM1's
       drain overlap onto g. Both reach g through XM1's 6 pF of gate, and g
       now sits behind the 2 MOhm of XRP rather than on the 1 nF sensor: g
       read -53.9 dB against -76.4 dB at inp. The same ripple on f2 meets
       att, a low impedance, so the two sides no longer cancel.
     - Drain cascodes XMK1 and XMK2 on the pair, their gates on vk, two
       nfet diodes on vss. The folding nodes still follow vdd and keep
       amp's upper swing; the drains x1 and x2 do not. With an ideal vk
       psrr_1k read -43.8 dB at tt. XMK1 is w = 80 um, l = 0.5 um, so that
       x1 stays 0.2 V or more above s1 at ff_hot_rhigh, while the diode
       stack leaves XMPK 0.25 V at ss_cold_rlow.
   * - With the cascodes psrr_100 at ss_cold_rlow fell from -32.5 to
       -29.9 dB, with an ideal vk too.
     - att carried -67.8 dB of vdd there against -75.5 dB at tt, and att
       reaches OTA0's negative input one to one. A clean supply on OTA4
       alone gave -44.5 dB. OTA4's pfet sources XMP1 and XMP2 (w = 90 um,
       l = 20 um) ran with 1.2 V of vsg and 0.33 V of vsd at ss_cold_rlow,
       in triode. Before the cascodes, part of this cancelled against the
       ripple through XM1.
     - OTA4's vbp pfets are twice as wide, so their vdsat is about 0.7
       times as large. In strong inversion their flicker current does not
       change at a fixed current and length. A lower vbc helped as much at
       ss_cold_rlow, but left XMC2 in triode at ff_hot, where f2 came within
       40 mV of att, and it lost 8 dB there. The ngspice sweep of both
       changes read psrr_100 -42.8 / -36.4 / -41.0 / -32.4 / -44.9 dB and
       psrr_1k -47.5 / -38.3 / -45.2 / -33.9 / -49.1 dB over the five
       corners, and the highest out/vdd from 1 to 10 kHz -38.2 / -36.7 /
       -38.3 / -33.0 / -39.0 dB. ``signoff sim`` psrr read -42.6 / -47.3 dB
       at tt and -32.4 / -33.8 dB at ss_cold_rlow. noise_in read
       15.8 uVrms at tt and 18.2 uVrms at ff_hot_rhigh (18.1 before), so
       the 2 uVrms margin is missed by 0.2 uVrms there.
   * - After the change to OTA4 the trim procedure picked code 3 at
       ss_cold_rlow, outside the trim_code row's 4 to 26 (9.82 Hz at code
       3, 10.20 Hz at code 4).
     - With its pfet sources out of triode OTA4 loads the attenuator less at
       ss_cold_rlow, so the untrimmed corner rose there, while ff_hot_rhigh
       stayed at code 24 (about 23.9 unrounded).
     - The integrating capacitor grows 3 %, to 31.9 pF. ``signoff sim``
       trim then picks 14 / 24 / 5 / 4 / 25 over the five corners, about
       4.3 and 25.4 unrounded at the two crossings.
   * - The CI run on a clean clone of commit 1a84f05 (2026-12-25,
       schematic with the extracted gct_core) read the wide-band output
       noise at 3.018 mVrms at ff_hot against at most 3 mVrms.
     - A breakdown of that ``.noise`` run at ff_hot put XRP's thermal noise
       first (1.27 mVrms at out, as it reaches out at the full gain up to
       the pole), then OTA4's XMP1 and XMP2 (0.93 mVrms each). Widening them
       raised their thermal noise with their gm: 2.980 mVrms with the old
       widths.
     - XRP is 1 MOhm and XCP eight 4 pF tiles (31.6 pF), the same pole.
       ``signoff sim`` read 2.885 mVrms at ff_hot, noise_in 17.8 uVrms at
       ff_hot_rhigh (inside the 2 uVrms margin again), psrr_100 and
       psrr_1k -32.4 and -33.6 dB at ss_cold_rlow, and trim codes 4 and 25
       at the two crossings. XCP now loses 3.1 % of the signal against the
       1 nF sensor: gain_1k reads 39.15 dB at ss_cold.

The rows hold out/vdd at 100 Hz and 1 kHz only, and above 1 kHz out/vdd
rises towards the band limit's corner. The characteristics give it at 2, 5
and 10 kHz and its highest value from 1 to 10 kHz at the five corners. Of
the two paths that carried the ripple, the drain cascodes close the one
through XM1 onto g. The other, OTA4's supply onto att, which reaches OTA0's
negative input one to one, still sets out/vdd at ss_cold_rlow, where OTA4's
pfet sources have the least headroom. A cascode biased from att rather than
from vss, or a supply of OTA3's and OTA4's own filtered from vdd, could cut
it further, and is left for the next revision of OTA4.

5.5 Model
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The model kept ovl high 43 % longer than the transistors after a
       50 mV step (6.2 ms against 4.3 ms, before the longer hold in the
       mode), while the recovery time was within 12 %.
     - The model holds amp at vdd - 50 mV, while OTA0 and OTA1 sag to about
       vdd - 72 mV and below the upper trip level while inp is still 26 mV
       away. The model's amp therefore trips 1.85 ms longer.
     - Left as it is, because the ovl time is a figure and not a row. A
       rail taken from a block bench of amp's swing would fit it.

6. Failures met in drawing the signal path
------------------------------------------

Each failure below was seen in `signoff run signoff/BLOCK.toml --only drawn`
or in the block's own bench on its extracted netlist at tt, unless a channel
run is named.

6.1 Layout checks
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - ota_gm0 failed DRC on licon and mcon width and spacing wherever a
       horizontal tap bar met a vertical one.
     - Both bars carried their own contact rows, which overlapped where the
       bars crossed.
     - The horizontal bars start at the vertical bar's edge and only abut it.
   * - ota_gm0 failed LVS with s1 shorted to s2 after the resistors moved
       above the input core.
     - The s2 row on m2 crossed the s1 track, which now ran up to its own
       row.
     - The s2 row lies above the s1 row.
   * - The planted faults of ota_buf and the detector first came out as
       empty patches.
     - git diff ignores a script that is not yet tracked.
     - The script is staged before the fault's diff is taken, and each patch
       was checked with git apply.
   * - The planted fault of ota_buf failed to build instead of failing LVS.
     - With the pair's gates both on inp, the inn track had no via, and the
       label that was placed on its highest via had none to sit on.
     - Every port track runs down to one row of pins above the ring, so a
       port keeps its label whatever the fault leaves on it.

6.2 Extracted blocks against their schematics
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The extracted ota_buf drew 1.82 uA against 1.69 uA on its schematic
       (block bench, 250 nA of bias included).
     - XMP1 and XMP2 are drawn as six 8 um fingers each against a 10 um
       diode, and in the kit's models a narrower finger carries more current
       for its width. Splitting the schematic's sources into the same
       fingers gave 1.82 uA too.
     - XMPB and XMPB2 are one 8 um finger each, and XMB1 is 8 um (100 nA),
       so the sources copy the diode's own finger six times at 600 nA.
       The block draws 1.74 uA extracted and 1.61 uA on the schematic,
       whose single 48 um device still carries less for its width.
   * - The extracted ota_gm1 draws 0.829 uA against 0.787 uA.
     - XMP1 and XMP2 are four 7.75 um fingers against a 10 um diode (33 nA)
       and the tails two 6 um fingers against XMB0's 10 um fingers (8 nA).
     - None. gm1 is 159.6 nS extracted against 160.0 nS, and the fingers
       stay under 10 um for the latch-up reach of the n-tap ring.
   * - amp coupled 15 fF to cu and 14 fF to cl in the first extracted
       detector.
     - The detector's horizontal m3 lines were in alphabetical order, which
       put amp beside both comparator outputs along the whole block.
     - Bias and slow nets alternate with switching ones in the lines and
       tracks. amp's largest coupling to a signal net is now 4 fF (to cl).
       tripl to tripu and satl to satu keep 14 fF each.
   * - g carries 1.41 pF of wiring to vss in the extracted ota_gm0, 4.5 % of
       the pole capacitor, so the input pole sits about 4 % low.
     - Magic counts the m4 top plates over the eight MIM tiles as m4-to-m3
       area capacitance, although capm lies between them (section 7.2). A
       shared m3 bottom plate under all tiles changed it by 0.02 pF.
     - Every MIM tile's m4 is a 1 um ring round its edge over the via3
       rows (section 7.2). g now carries 0.31 pF.
   * - In the sign-off run of commit 008326f, out/vdd at 1 kHz read
       -36.7 dB at tt and -35.4 dB at ff_hot_rhigh, against -45.8 and
       -50.0 dB with the signal path on its schematics, and the highest
       out/vdd from 1 to 10 kHz reached -29.5 dB at ff_hot. The rows hold
       (-32.7 dB at ss_cold_rlow is the least margin).
     - The extracted ota_gm0 couples g to vdd through 13 fF of wiring. Behind
       the 1 MOhm of XRP that reaches out at the full gain, about -42 dB at
       1 kHz at tt by hand, which adds to the path through OTA4.
     - None in this revision. The g wiring can be kept off the n-well and
       the vdd tracks, or run under an m3 plate on vss, when ota_gm0 is next
       drawn.

6.3 Channel benches
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The in-range bench ran for over 23 minutes at ss_cold_rlow and
       ff_hot_rhigh with the five blocks extracted, near the 30 minute
       time-out. Midband and THD runs took 2.3 times as long as with the
       signal path on its schematics.
     - The extracted netlists hold about 560 devices and 1,600 wiring
       capacitors against about 200 devices. The in-range bench also kept
       its 1 kHz channel running through the 251 ms run at 10 Hz, whose
       step it then set.
     - The 1 kHz channel rests during the 10 Hz run, and the channel's
       configuration triples every time-out (patience = 3).
   * - The model bench's transistor recovery after a 50 mV shock with fr
       high read 12.1 ms at tt in the sign-off run of commit 008326f, against
       3.9 ms in the shock row. Its own deck, rerun by hand, read 2.34 ms.
     - At code 16, out still sits 28.6 mV from vcm 11.7 ms after the step,
       just inside the 30 mV window, so small numerical differences move the
       last crossing by 10 ms. The shock row runs at the trimmed code.
     - None. The figure is not a row, and the bench is left as it is.

6.4 Area
~~~~~~~~

The first ota_buf put its compensation capacitor beside the device column
and took 18,149 um2. Above the pfets it takes 10,409 um2. The first detector
had its capacitors in a row below the devices (56,627 um2), and over the
resistor strips it takes 45,468 um2. Magic extracted every res_high_po strip
with the length of its poly_res marker (350 um in ota_gm1), which the
schematic's lengths follow.

7. Failures met in drawing the servo
------------------------------------

Each failure below was seen in `signoff run signoff/BLOCK.toml --only drawn`,
in the block's own bench on its extracted netlist at tt, or in a named
``signoff sim`` run of the channel with every drawn block extracted.

7.1 Layout checks
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - ota_gm3 failed DRC on licon and mcon spacing at the corners of its
       substrate ring.
     - The tap bar across the block overlapped the ring's side bars, so
       their contact rows came too close.
     - The bar runs between the ring's sides and only abuts them.
   * - ota_gm3 failed DRC on the 5 nm grid (x.1b) at via2 and m3.
     - The y of each m3 jumper between two tracks was computed as the
       middle of their overlap and fell off the grid.
     - The jumper's y is rounded to 0.05 um.
   * - ota_gm4 failed DRC on capm.2b_a and capm.11.
     - The via3 landing of XCC's top plate sat 1.5 um from the MIM. It must
       keep 1.34 um from capm and 1.2 um from the bottom plate's m3.
     - The landing moved to 2.5 um from the tile.
   * - ota_gm4 failed LVS with s1 shorted to s2 (XR1 missing) once XR1
       moved above the input pair.
     - The s2 row on m1 crossed the s1 track, which now came up from
       below. Rows above a column nest the other way round from rows below
       it.
     - The s1 row lies below the s2 row.
   * - The ota_gm3 fault build failed instead of failing LVS.
     - The Makefile listed ota_gm4 in DRAWN before its script existed, so
       ``make layout`` stopped.
     - A block enters DRAWN in the commit that adds its script.

7.2 Extracted blocks against their schematics
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first cint extracted 1.45 pF of wiring on int, and the block
       bench read 37.29 pF at ss_cold against 35.84 pF on the schematic.
     - Magic counts an m4 top plate over a MIM tile as m4-to-m3 area
       capacitance (0.084 fF/um2 against the tile's 2 fF/um2), although
       capm lies between the two and carries the plate's own net. Drawing
       the m4 only along the via3 rows left 0.14 pF. The 1.41 pF on g in
       the extracted ota_gm0 (6.2) had the same cause: with strip plates g
       carried 0.17 pF.
     - The shared MIM primitive draws a 1 um m4 ring round each tile over
       its via3 rows in place of a whole plate, so that the blocks' own
       straps still land on it. int carries 0.36 pF of wiring, g in
       ota_gm0 0.31 pF, and the wiring of ota_gm1, ota_buf and the
       detector fell by 0.21, 0.05 and 0.29 pF.
   * - The first gct_output delivered 186 nA into da against 240 nA on its
       schematic.
     - Mirrors were drawn with other finger widths than their references
       (XMP0 in 3 um fingers against 6 um units, XMB1 in one 4 um finger
       against XMB0's 2 um fingers), and the kit's models are binned by
       width.
     - Every mirror is drawn in its reference's finger width. da then
       carries 247 nA.
   * - gct_output's offset current into int has a sigma of 1.95 pA over 30
       seeds extracted against 1.47 pA on its schematic at tt.
     - A copy of the schematic split into the drawn fingers gives 1.82 pA,
       so most of the rise comes with the narrower fingers in the kit's
       mismatch model.
     - None. The channel's offset is compared in section 7.3.
   * - ota_gm3 and ota_gm4 extract 1.6 % below their schematics' gm.
     - In gm3 the four 12.25 um fingers of XMP1 carry 299 nA against 279 nA
       for the schematic's single 49 um device, and each folded branch
       carries 150 nA against 128 nA. gm4 was not traced.
     - None. gm3/gm4 is 1/15.08 extracted against 1/15.09.
   * - With the drawn ota_gm4, atten_loop_pm fell from 67.6 to 61.0 deg at
       tt and to 55.0 deg at ss_cold_rlow (``signoff sim loops``, all other
       drawn blocks extracted).
     - The mirror branch carries the 2.0 uA of XMP1 less the 1.8 uA half
       tail. Drawn as four 45 um fingers, XMP1 left it 237 nA against
       303 nA on the schematic, and the mirror pole fell with it: gm4's
       phase at 200 kHz read -25.3 deg against -17.3 deg.
     - XMP1 and XMP2 are 200 um (four 50 um fingers), which leaves the
       branch 457 nA extracted. In the CI run of commit 186eda9
       atten_loop_pm reads 69.0 / 67.3 / 70.0 / 65.3 / 72.0 deg over the five
       corners, and noise_in 16.4 uVrms at tt and 18.9 uVrms at
       ff_hot_rhigh, where it read 15.5 and 17.9 before.
   * - With gct_output, trim_dac and cint extracted, the trim procedure
       picked 15 / 26 / 6 / 5 / 27 over the five corners, and with the new
       ota_gm4 16 / 26 / 6 / 6 / 28. The trim_code row allows 4 to 26.
     - The extracted gct_output lowers the corner at code 16 by 3 %
       (10.504 to 10.193 Hz at tt), the extracted cint by 0.4 %, and the
       wider XMP1 raises gm4 1.5 %, which lowers gm3/gm4.
     - The integrating capacitor is 30.2 pF (ten 30 x 49.9 um tiles), and
       the cint_value row's limits follow it to 25 to 35 pF.
       The CI run of commit 186eda9 picks 14 / 24 / 5 / 4 / 25, as before
       the servo was drawn, with 9.91 Hz at code 4 at ss_cold_rlow.
   * - psrr_100 read -28.76 dB at ss_cold_rlow against at most -30 dB
       (``signoff sim psrr``, every drawn block extracted). With gct_output
       on its schematic it read -34.22 dB.
     - A block bench with 1 V of 100 Hz on vdd and int held at 1.0 V put
       45 pA into int extracted against 2.3 pA on the schematic. int ran on
       the m2 track and m3 line beside pg, the output mirror's gate, which
       follows vdd (20 fF), and pg ran beside quiet nets (14 fF to vss). Any
       capacitive current out of pg is carried by XMOD and mirrored into
       int by XMOO.
     - int runs between quiet nets and pg between the pfet biases, which
       follow vdd too. int then takes 12 pA and psrr_100 reads -32.62 dB
       at ss_cold_rlow, -38.66 dB at ss_cold and -45.17 dB at tt.

7.3 Sign-off runs
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - In the CI run on a clean clone of commit 186eda9 (2026-12-26), three
       of the five shock runs (tt among them) and two of the five tone runs
       (ss_cold_rlow among them) ended with ngspice killed, so
       shock_50mv, shock_200mv, shock_after_burst and tone_silent_loss had
       no value and the channel's sign-off failed.
     - The kernel's out-of-memory killer ended them. Each of those benches
       holds five channels, and with every servo block extracted one run
       takes about 3.5 GB. The run used all eight cores, and other
       simulations started beside it took memory too, against 23 GB.
     - .ci/run caps the runs in parallel at one for each 4 GB of memory
       (five here) as well as one a core; with the folded netlists below,
       one for each 2.5 GB.
   * - ``make trim-yield`` on the drawn blocks did not finish. Run beside
       CI, its yield_corners bench hit its 90 minute time-out at all five
       corners, and a second run alone was stopped after 30 minutes.
     - Each corner extracts every block's model parameters at 0, 27 and
       70 C, and the detector's bench alone took about 25 CPU minutes at
       ss_cold and ff_hot with the extracted detector.
     - The sweep's extraction is split. yield_nominal extracts the whole
       model at tt at 0, 27 and 70 C, the only die that needs the buffer and
       detector parameters; yield_corners (five corners) and yield_mismatch
       (30 samples at tt) extract at 27 C only the decks of the parameters
       that the yield varies (vcm, OTA0, OTA1, OTA3, OTA4 and the GCT). The
       three run side by side under ``make -j 3 trim-yield``, on the folded
       netlists of the next row. The run of 2026-12-26 took about 90 minutes
       beside a CI run, most of it the detector's deck (about 25 minutes at
       each of the three temperatures), and trimmed all 1000 dies to within
       8 to 12 Hz with codes 8 to 24.
   * - The CI run on a clean clone of the commits up to 1a69b87 did not
       finish within CI's 7200 s.
     - The kit's transistor subcircuits hold their model cards, so ngspice
       builds a set of cards for every instance, and Magic's netlists hold
       every finger and every dummy as an instance: 745 transistors in the
       ten blocks, where their schematics have 351. A shock run of five
       channels took 3.57 GB and 2,078 s of CPU at tt, and the
       memory cap left five runs in parallel.
     - ``make layout`` folds each set of parallel fingers of Magic's
       netlist (same model, gate, body, width and length, the same two nets
       at drain and source in either order) into one instance with m and
       mult set to the number of fingers, sums the junction areas at each
       net and the perimeters beyond each gate edge (the kit's BSIM4 cards
       take w off each instance's perimeter), and leaves out the 158 dummies
       whose four terminals share one net (conserv/fingers.py): 261
       transistors remain. The kit scales its
       mismatch with 1/sqrt(w l mult), so a folded instance keeps the spread
       of its independent fingers (60 seeds of a w=2 l=1 nfet: 1.85 % of
       drain current for four fingers, 1.93 % folded). The channel's
       configuration names the folded netlists as its blocks' extraction,
       and the sign-off checks each against its schematic and Magic's wiring
       capacitance. At tt, ``signoff sim`` midband read the same gain (39.5112
       and 39.5568 dB) and THD (-55.188 and -55.148 / -55.147 dB) on both
       netlists in 74 s in place of 146 s. shock took 1.63 GB and 1,151 s and
       read 3.896 / 4.346 / 4.446 ms for shock_50mv, shock_200mv and
       shock_after_burst, against 3.910 / 4.360 / 4.510 ms on Magic's
       netlist, a difference of up to 64 us, about one of the bench's 50 us
       time steps. psrr at tt read -45.623 / -37.947 dB at 100 Hz / 1 kHz
       on the folded netlists and -45.638 / -38.030 dB on Magic's; the
       small-signal figures move by up to 0.1 dB. The large-signal recovery
       rows moved more between the CI run of 186eda9 on Magic's netlists and
       the CI runs on the folded ones: brown-out recovery after 1 ms at
       0.6 V read 83.3 / 63.0 / 94.9 / 67.7 / 116.3 ms over the five corners
       against 109.2 / 63.2 / 94.2 / 41.0 / 133.4 ms, and wake_shock at
       ff_hot_rhigh 116.4 against 128.5 ms, all under their 200 ms limit.
       These times end when out stays within 30 mV of vcm for good, after a
       slow tail near that edge, so a small change in the tail moves them by
       tens of milliseconds; they were not rerun on Magic's netlists to tell
       the folding's share from the time step's. .ci/run now allows one run
       for each 2.5 GB. The offset rows read other values seed by seed (-14.4 to 13.2 mV at tt,
       against -18.5 to 10.5 mV on Magic's netlist), because a folded
       instance draws one mismatch value for its fingers where each finger
       drew its own; the kit's spread for the same area is kept.
   * - With the folded netlists, the CI run on a clean clone of commit
       afc8f1f (2026-12-26) passed in 5,320 s, of which the channel's spec
       check took 4,930 s, beside a trim-yield run and two timing runs of
       the shock bench.
     - The sign-off starts the runs of the locked rows first and then
       those of the project's rows in the configuration's order, and the
       rows of the longest benches, tone_hold and shock (about 1,100 to
       1,500 s a run), came near the end of it, so tone_hold at two corners
       started after 57 minutes and ran alone on a nearly idle machine. The
       runs of the spec check add up to about 32,300 s, under 4,100 s on
       eight cores.
     - The rows and benches of tone_hold, shock, adc, tone and dip come
       first in the channel's configuration, and so first in the results
       tables after the locked rows. The CI run on a clean clone of commit
       8791f07 then passed in 4,057 s, its spec check in 3,583 s, with
       nothing else running, and that of commit bf2cd98 (perimeters beyond
       the gate edge kept in the folding) in 5,164 s, its spec check in
       4,690 s, with the same figures; the machine ran the same runs more
       slowly that time.

7.4 Area
~~~~~~~~

The five servo blocks take 195,105 um2 by their bounding boxes, which
brings the ten drawn blocks to 377,684 um2. Most of it lies in the 20 um
long devices of ota_gm4, trim_dac and gct_output, which flicker noise and
matching need, and in the 30 pF capacitor (18,989 um2). ota_gm4 grew from
57,874 to 60,066 um2 with its wider sources.
