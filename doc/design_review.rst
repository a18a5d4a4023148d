.. =============================================================================
.. design_review.rst        Review of the CONSERV plan and its cases
.. =============================================================================

CONSERV design review
=====================

1. Review of the plan
---------------------

The plan was reviewed before any circuit was drawn, by reviewers who had only
the requirement and the plan. Each case below was worked by hand through the
plan, and each fix is now part of the architecture. The table gives the failing
case, its severity, the fix, and the run that covers it. Every figure names the
run that produced it and is a schematic figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, 1.7 V and 0 C a pfet pair has no input range at vcm, and a
       common-tail degeneration collapses OTA1's tail at the output trough.
     - blocker
     - nfet input pairs in weak inversion with split-tail degeneration, vcm
       = 1.0 V from the reference, out and int within 0.65 to 1.35 V.
     - ota_range at ss_cold: linear range plus or minus 34 mV (OTA0), 94 mV
       (OTA4) and the whole 400 mV sweep (OTA1, OTA3). In the sign-off run
       at ss_cold: gain 39.66 dB, THD -45.0 dB, offset at most 19.9 mV.
   * - R2
     - The GCT's output-side mismatch is multiplied by Ib1 Rsd / (n UT), so
       100 um2 devices give a worst-of-30 offset near 57 mV.
     - serious
     - Ib1 Rsd near 0.3 V, diodes and quad of at least 200 um2, mirror of at
       least 150 um2, R2 of at least 80 GOhm.
     - gct over 30 seeds at tt: output-referred offset sigma 6.4 mV, -11.5
       to +10.4 mV; R2 at least 472 GOhm, the floor set by ngspice's gmin.
       The offset row's worst seed is 19.9 mV (ss_cold).
   * - R3
     - With the sensor returned to vss the output stays railed for about 4 s
       after power-up, so a 150 ms power-up run reads a railed gain.
     - serious
     - The powerup bench runs 5.1 s from an uncharged sensor with the tone
       from 5.0 s and prints the wake-up time.
     - powerup at tt: 39.95 dB, output off its rail at 3.51 s. Run once
       outside CI at ss_cold with code 0: 39.63 dB, 4.26 s.
   * - R4
     - vcm = vdd/2 puts supply ripple on att at once while inp follows only
       through 1 GOhm and 1 nF, 48 mV at out for 1 mV of ripple.
     - serious
     - vcm = 1.0 V made from the reference and filtered.
     - psrr: out/vdd -5.2 dB at 100 Hz and -5.4 dB at 1 kHz at tt, at most
       -3.7 dB at ff_hot; a 10 mV supply step moves out by 5.4 mV at tt
       and 6.4 mV at ff_hot. vcm: vcm/vdd at most -57.6 dB at 1 kHz.
   * - R5
     - OTA1 with Itail R = 0.5 V steers fully at 0.25 V, -31 dB of THD at
       300 mV peak.
     - serious
     - Split-tail OTA1 with Itail R of at least 1.0 V.
     - ota1_hd3 at ss_cold: HD3 -65.0 dB, THD -46.1 dB (mostly HD2);
       thd_300mv at most -45.0 dB over the corners.
   * - R6
     - The trim procedure turns a railed or garbled response into a code,
       and NaN picks depend on the order of the candidates.
     - serious
     - Validate offset, gain and first-order shape before computing, clamp
       the code, fail outside 10 Hz within 20 %, set Ib2,nom from the
       simulated gm2.
     - The trim procedure's unit tests (flat response, 30 Hz, H(10) above
       Hmid, NaN, truncated log, 7.2 Hz to code 31, both orders); the trim
       bench at ss_cold, where the picked code is 28 (9.99 Hz).
   * - R7
     - The factor 0.6 + 0.025 code spans only -40 % to +37.5 %.
     - minor
     - factor = 0.6 + 0.8 code / 31.
     - Unit test of the code table (0.600 and 1.400); trim_codes at tt:
       5.35, 9.46 and 13.22 Hz at codes 0, 16 and 31, a ratio of 2.47
       against the GCT's gm2 ratio of 2.33, because the servo's second
       pole moves the corner.

2. Second review of the plan
----------------------------

A second reading of the plan and the requirement found the two cases below.
Each was simulated on the channel and is held by a row of the project's own
configuration. Every figure is a schematic figure of the sign-off run of
2026-12-24 unless the table names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The servo cancels only about 20 mV at the input, 20 pA through the
       1 GOhm bias. A sensor returned to vss holds 1.0 V, so 20 GOhm of
       insulation pulls inp down by 48 mV and rails the output, and no bench
       draws any current from inp.
     - serious
     - The servo was measured to hold leakage up to 40 pA at 70 C on a
       nominal die and to rail at 60 pA. The port table states at most
       20 pA at inp, which asks for 50 GOhm of sensor insulation when the
       sensor is returned to vss; a sensor returned to vcm holds no DC
       voltage.
     - Row offset_leak: 20 pA out of and into inp at 70 C at every corner,
       worst -4.2 mV (ff_hot).
   * - S2
     - A PTAT vcm moves from 0.91 V at 0 C to 1.14 V at 70 C, which pushes a
       300 mV peak output past the 1.35 V top of the output stacks at 1.7 V,
       and no run combines 70 C with 1.7 V.
     - serious
     - The case held: vcm spanned 0.965 to 1.037 V and THD read -39.7 dB
       at ss_cold, 70 C and 1.7 V. vcm is now a VGS multiplied by 1.46
       plus a PTAT drop, which cancels the slope at 1.0 V.
     - Rows vcm_level (0.986 to 1.016 V over the corners at 0, 27 and
       70 C), gain_1k_70c_1v7 (39.93 to 40.15 dB) and thd_300mv_70c_1v7
       (at most -43.4 dB).

3. Change after the review
--------------------------

The first simulation of the whole channel found one fault that the plan had
budgeted but not met, and its fix changes the plan's bias distribution.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - vcm carried 53 uVrms of flicker noise in band, against the plan's
       3 uVrms, and the channel's input noise read 50.7 uVrms at tt.
     - serious
     - OTA3 and OTA4 are referred to vcmq, vcm filtered below 1 Hz by a
       replica-biased pfet pseudo-resistor of about 15 GOhm and 20 pF, with
       a timed switch that ties vcmq to vcm at power-up. Every other vcm
       user is unchanged.
     - noise_in at every corner (at most 14.3 uVrms); vcm bench: vcmq noise
       1.0 to 1.9 uVrms, vcmq within 1.0 mV of vcm.

4. Review of the first channel
------------------------------

The channel that met every locked row on the schematic was read again, with
its netlists, benches and waveforms, and run where a case needed it. The cases
below are faults that no row caught. Each now has a row of the project's own
configuration, except F4 and F7, which are held by a test and by the notes.
Every figure in the last column comes from the sign-off run of 2026-12-25
(signoff 1.6c) with the GCT core simulated from its extracted layout and every
other block from its schematic, unless the cell names another run. The
failing cases were run on the channel before the repairs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The supply reached the input through vcmq. At tt and 100 Hz vcmq/vdd
       was -44.6 dB against -69.2 dB for vcm, att followed vcmq one to one,
       and out/vdd read -5.2 dB at 100 Hz and -5.4 dB at 1 kHz. With vcmq
       held ideal, out/vdd read -40.8 dB.
     - serious
     - The pfet cascodes of OTA3 and OTA4 take their gates from nodes
       referred to vss (OTA3 its source node s2, OTA4 a new 25 nA diode)
       and have their wells on their own sources, so the folding nodes no
       longer follow vdd into the input device on vcmq.
     - Rows psrr_100 and psrr_1k: -52.2 / -33.2 dB at tt, -50.0 / -32.2 dB
       at ss_cold, -50.4 / -34.3 dB at ff_hot. A 10 mV supply step moves
       out by 3.6 mV at tt for the 10 us of its edge and by 0.07 mV after
       it.
   * - F2
     - No restart after a brown-out. A dip of vdd to 0.6 V for 1 ms, sensor
       charged, kept out more than 30 mV from vcm for 4.3 s at tt (4.9 s at
       ss_cold), and vcmq was still 12 mV (31 mV) off vcm 5 s later.
     - serious
     - A supply detector of five pfet and five nfet diode units clears the
       vcmq timer while the supply is low, and a 0.2 pF capacitor from vdd
       clears it at every fast rise, so the switch ties vcmq to vcm again
       after any dip.
     - Bench dip. Rows dip_recover_06, dip_recover_12 and
       dip_recover_06_short: 57.7 / 3.7 / 12.7 ms at tt, 70.0 / 0.10 /
       12.0 ms at ss_cold, 44.7 / 0.05 / 15.2 ms at ff_hot, against at most
       200 ms.
   * - F3
     - The trim range was off centre. The procedure picked code 18 at tt,
       28 at ss_cold and 9 at ff_hot, leaving 6 % of servo current at one
       end of the word.
     - moderate
     - The trim DAC's leg unit is 14 diodes in place of 16, which raises
       Ib2,nom by about 14 %.
     - Row trim_code: 13 at tt, 21 at ss_cold and 5 at ff_hot, within 4 to
       26. The corner after trim is 9.94 to 10.33 Hz over the corners and
       0 to 70 C.
   * - F5
     - A slow supply ramp stranded vcmq. The timer started with the
       reference near 1.2 V, before vcm settled near 1.3 V, and the pfet
       start-up switch never had more than about 1.0 V of Vsg. At ss_cold
       with a 300 ms ramp, vcmq was 916 mV below vcm at 400 ms and within
       20 mV only at 8.8 s.
     - serious
     - The timer starts when the supply detector trips (1.35 to 1.56 V over
       the corners) and holds for 47 to 92 ms. The switch is an nfet in an
       isolated p-well on vcm with its gate driven to vdd, 0.7 to 0.9 V
       above its source over the supply range.
     - Bench ramp. Rows ramp_vcmq_10m, ramp_vcmq_100m, ramp_vcmq_300m and
       ramp_vcmq_1s: vcmq is within 5 mV of vcm when the supply reaches
       90 % on every ramp at every corner (0 ms against at most 50 ms).
   * - F6
     - The ADC's sampling capacitor loaded a 6 MOhm output. With 2 pF reset
       to vcm at 10 kS/s the midband gain at tt read 38.95 dB, and reset to
       vss, out was still 62 mV off after 50 us of tracking at ss_cold.
     - serious
     - A unity-gain folded-cascode buffer, ota_buf, drives out from the
       gain node amp, with a slew-boost pfet for the reset-to-track edge.
       The GCT senses the buffered out. The buffer draws 1.7 uA.
     - Bench adc. Row adc_gain: 40.00 / 39.70 / 40.20 dB at tt / ss_cold /
       ff_hot. Row buf_loop_pm: 78.5 / 76.9 / 79.7 deg. Row
       buf_sampled_shift: -5.1 / -8.2 / -2.8 mV. Supply current 19.0 uA at
       tt, and every locked row met.
   * - F4
     - The loops bench rebuilt the top level without the wire loads of vcmq
       and the bias lines.
     - minor
     - The loops bench carries every element of the macro, apart from its
       three probes, and both files say that they are kept equal.
     - The project's test of the loops bench, which fails on any other
       difference. Row atten_loop_pm: 67.5 / 65.6 / 68.7 deg.
   * - F7
     - The design notes said that every device of L = 20 um has W of at
       least 0.55 um, but six have 0.5 um, and OTA0's input pair was said to
       carry 4 nA per square against its 5 nA.
     - minor
     - The note says W of at least 0.5 um and the comment 5 nA per square.
     - Read against the netlists. Not a simulated figure.

5. Review of the drawn core and the model
-----------------------------------------

The channel that met every row with the drawn GCT core and the model was read
again and run at the three corners and at two new crossings of the passives
against the transistors. The cases below are the faults found that no row
caught, and each has a row of the project's own configuration or a stated
connection. Every figure in the last column comes from the sign-off run of
2026-12-25 (signoff 1.6c) at the five corners tt / ss_cold / ff_hot /
ss_cold_rlow / ff_hot_rhigh, with the GCT core simulated from its extracted
layout and every other block from its schematic, unless the cell names
another run. The failing cases were run on the channel before the repairs.
The fast-restore case F9 is repaired with the overload flag in section 6.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F8
     - Wideband noise folded into the ADC. With the buffer in place the
       upper -3 dB corner was 89 kHz at tt (74 kHz ss_cold, 110 kHz
       ff_hot), and the output noise from 10 Hz to 10 MHz was 9.17 mVrms
       at tt (10.6 mVrms ff_hot), all of which a 20 kS/s sampler folds into
       its band.
     - serious
     - A second-order low-pass inside OTA1's load loop: the pair senses
       amp through two strips of its own degeneration resistor onto 1.25 pF,
       with 6.25 pF on amp, so Q stays near 0.72 and the buffer copies the
       filtered node. The 1 kHz gain moves by at most 0.03 dB.
     - Bench noise_wide. Row out_noise_wide: 2.30 / 2.00 / 2.71 / 2.22 /
       2.46 mVrms against at most 3.0 mVrms. Upper corner 4.30 / 3.51 /
       5.41 / 5.96 / 3.19 kHz. Row gain_1k: 40.00 / 39.71 / 40.30 / 39.88 /
       40.15 dB. Row load_loop_pm: 65.1 to 65.5 deg.
   * - F10
     - A sensor returned to vcm failed the noise row. vcm carries 33 to
       38 uVrms from 10 Hz to 1 kHz and reaches inp one to one, while att
       is referred to the quiet vcmq: input noise 38.1 uVrms at tt, and
       out/vdd at 1 kHz -19.6 dB.
     - serious
     - The sensor returns to vss only. The datasheet and the README state
       it with the reason and the figures of the vcm return.
     - Figure-only bench sensor_vcm (``signoff sim``, 2026-12-25): with the
       vcm return, input noise 37.0 / 36.8 / 37.7 / 34.5 / 40.5 uVrms and
       out/vdd at 1 kHz -16.6 / -15.7 / -17.6 / -18.3 / -15.1 dB. The rows
       noise_in and psrr_1k run with the return on vss: 14.2 / 13.6 / 15.0
       / 12.7 / 16.2 uVrms and -33.2 / -32.3 / -33.7 / -33.9 / -31.3 dB.
   * - F11
     - The sign-off never crossed the passives against the transistors.
       With the crossings as corners, three rows failed: THD at 300 mV,
       70 C and 1.7 V -32.7 dB at ss_cold_rlow; vcm 1.034 to 1.038 V at
       ss_cold_rlow and 0.961 to 0.970 V at ff_hot_rhigh; trim code 3 at
       ss_cold_rlow.
     - moderate
     - ss_cold_rlow and ff_hot_rhigh are locked corners of every row. vcm is
       made from a pfet's VSG, whose process spread is smaller and which is
       scaled by 15/22 rather than multiplied by 1.46. The cascode-bias
       diodes of OTA0, OTA1 and the buffer run near moderate inversion, and
       OTA0's folding current is doubled. gm4's and gm0's resistors follow
       the poly width of gm3 and gm1, and the integrating capacitor is
       31 pF, which centres the trim word.
     - Row vcm_level: 0.981 to 1.018 V over the five corners and 0, 27 and
       70 C. Row thd_300mv_70c_1v7: -44.38 / -44.36 / -44.51 / -43.81 /
       -44.67 dB. Row trim_code: 14 / 24 / 5 / 4 / 25. Row hp_corner: 9.87
       to 10.21 Hz. Every other row is met at the five corners.

6. Review of the band limit and the five corners
------------------------------------------------

The channel with the band limit and the five corners was run again with
tones near the sensor's mounted resonance, supply ripple across the band,
and a shock and a power-up with the sensor returned to vss. The cases below
were found, together with F9 of the previous review, and each now has rows
of the project's own configuration or a figure of the datasheet. Every
figure in the last column comes from the sign-off run of .ci/run on a clean
clone of commit 447a4c7 (2026-12-25) at the five
corners tt / ss_cold / ff_hot / ss_cold_rlow / ff_hot_rhigh, with the GCT
core simulated from its extracted layout and every other block from its
schematic, unless the cell names another run. The failing cases were run on
the channel before the repairs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F9
     - A 50 mV step at the sensor's source railed out, and out was back
       within 30 mV of vcm 0.86 s later at tt (0.54 to 1.22 s over the five
       corners). Power-up with the sensor uncharged and returned to vss
       waited 3.27 s, because inp returns only through the 1 GOhm bias.
     - serious
     - The pin fr and an overload detector on amp. With fr high, a trip
       that holds one side of the window for about 100 us sets the mode.
       In the mode a follower that runs only then pulls inp to vcm, the
       servo runs about eleven times faster between trips, and the mode
       and ovl last about 10 ms after the last trip. With fr low the
       channel is the plain servo amplifier.
     - Row shock_50mv: 3.6 / 5.0 / 9.7 / 9.3 / 6.4 ms (limit 50 ms). Row
       shock_200mv: 4.1 / 5.5 / 10.1 / 9.6 / 6.9 ms (limit 100 ms). Row
       shock_after_burst: 4.7 / 5.9 / 10.2 / 9.3 / 3.4 ms. Row wake_fr:
       86.7 / 123.8 / 58.0 / 79.9 / 93.6 ms, and row wake_shock: 87.8 /
       122.4 / 51.5 / 74.8 / 93.9 ms (limit 200 ms). Row gain_1k_fr_low:
       39.54 / 39.15 / 39.92 / 39.56 / 39.48 dB. With fr low at tt
       (``signoff sim`` restore_slow, same commit): 0.88 s and 2.31 s after
       the two steps, wake 3.37 s.
   * - F12
     - With 1 mV at 1 kHz and a 40 mV tone at 20 kHz at the source, the
       1 kHz gain fell to 31.5 dB at tt with out between 0.72 and 1.15 V,
       inside its range, so the ADC could not tell the bad samples. 80 mV
       at 30 kHz gave 19.8 dB.
     - serious
     - A pole ahead of OTA0 (1 MOhm res_high_po, 31.6 pF cap_mim_m3_1,
       near 3 kHz with the gate) cuts the tone before any stage, within the
       noise rows' margins. The detector raises ovl while amp leaves a
       window from vdd - 93 mV to vcm - 0.69 V (tt), which lies outside
       every in-range signal, and holds it about 3 ms.
     - Row tone_silent_loss: 0 at every corner. The 1 kHz gain beside
       20 / 40 / 80 mV at 20 kHz and 80 mV at 30 kHz reads 39.54 / 39.53 /
       39.52 / 39.53 dB at tt (39.54 dB alone), and at ss_cold_rlow 80 mV at
       20 kHz costs 6.1 dB with ovl high. Row ovl_in_range: 0 at every
       corner, with 557 to 569 mV peak at 1 kHz and 587 to 602 mV at 10 Hz.
       Row noise_in: 15.4 / 14.9 / 16.2 / 13.7 / 17.8 uVrms, inside the
       2 uVrms margin. Row tone_fr_cycles: 1 at every corner. Row
       tone_release_lag: 6 / 5.75 / 6 / 6 / 0 ms, which stands in
       signoff/pending.
   * - F13
     - out/vdd was held at 100 Hz and 1 kHz only, while the band runs to
       3 to 6 kHz: -27.6 dB at 2 kHz at tt, and a peak of -21.9 dB near
       5 kHz at ss_cold_rlow.
     - minor
     - No row. The psrr bench reports out/vdd at 2, 5 and 10 kHz and its
       highest value from 1 to 10 kHz, and the datasheet gives them at the
       five corners. The input pole had made the locked row psrr_1k fail
       (-14.8 / -15.0 / -14.9 / -17.2 / -12.9 dB in the run of commit
       da70dc1), through XM1's drain overlap onto the gate behind the
       pole's resistor. OTA0's input pair now has drain cascodes biased from
       vss, and OTA4's pfet sources are wider so that they leave triode at
       ss_cold_rlow (design notes, section 5.4).
     - Rows psrr_100 and psrr_1k: -42.7 / -36.4 / -43.2 / -32.4 / -48.6 dB
       and -45.8 / -37.4 / -46.6 / -33.6 / -50.0 dB. out/vdd at 2 / 5 /
       10 kHz: -43.0 / -38.0 / -37.3 dB at tt. The highest value from 1 to
       10 kHz: -37.3 / -35.2 / -37.0 / -31.9 / -38.6 dB.
   * - F14
     - The locked offset row named tt, ss_cold and ff_hot only. 30 seeds
       at the crossings read -23.1 to +15.6 mV, inside 50 mV, with no gate.
     - moderate
     - The locked offset row was to run at all five corners, 30 seeds
       each. It names no corners, and the sign-off command runs a row with
       samples at the typical corner only, so it holds tt alone. The own
       row offset_corners runs the same 30 seeds at the other four
       corners.
     - Row offset: -16.2 to +6.8 mV over 30 seeds at tt. Row
       offset_corners, in the .ci/run on a clean clone of commit 989b8cd
       (2026-12-25): -14.4 to +7.8 / -18.2 to +5.8 / -13.5 to +7.7 /
       -19.8 to +5.3 mV at ss_cold / ff_hot / ss_cold_rlow / ff_hot_rhigh.
