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
     - ota_range at ss_cold (RANGE_FIGURES); gain_1k, thd_300mv and offset
       at ss_cold in the sign-off run.
   * - R2
     - The GCT's output-side mismatch is multiplied by Ib1 Rsd / (n UT), so
       100 um2 devices give a worst-of-30 offset near 57 mV.
     - serious
     - Ib1 Rsd near 0.3 V, diodes and quad of at least 200 um2, mirror of at
       least 150 um2, R2 of at least 80 GOhm.
     - gct over 30 seeds at tt (GCT_FIGURES); the offset row at every corner.
   * - R3
     - With the sensor returned to vss the output stays railed for about 4 s
       after power-up, so a 150 ms power-up run reads a railed gain.
     - serious
     - The powerup bench runs 5.1 s from an uncharged sensor with the tone
       from 5.0 s and prints the wake-up time.
     - powerup at tt (POWERUP_FIGURES).
   * - R4
     - vcm = vdd/2 puts supply ripple on att at once while inp follows only
       through 1 GOhm and 1 nF, 48 mV at out for 1 mV of ripple.
     - serious
     - vcm = 1.0 V made from the reference and filtered.
     - psrr and vcm at tt, ss_cold and ff_hot (PSRR_FIGURES).
   * - R5
     - OTA1 with Itail R = 0.5 V steers fully at 0.25 V, -31 dB of THD at
       300 mV peak.
     - serious
     - Split-tail OTA1 with Itail R of at least 1.0 V.
     - ota1_hd3 at ss_cold (HD3_FIGURES); thd_300mv at every corner.
   * - R6
     - The trim procedure turns a railed or garbled response into a code,
       and NaN picks depend on the order of the candidates.
     - serious
     - Validate offset, gain and first-order shape before computing, clamp
       the code, fail outside 10 Hz within 20 %, set Ib2,nom from the
       simulated gm2.
     - The trim procedure's unit tests (flat response, 30 Hz, H(10) above
       Hmid, NaN, truncated log, 7.2 Hz to code 31, both orders); the trim
       bench at ss_cold.
   * - R7
     - The factor 0.6 + 0.025 code spans only -40 % to +37.5 %.
     - minor
     - factor = 0.6 + 0.8 code / 31.
     - Unit test of the code table (0.600 and 1.400); trim_codes at tt
       (TRIMCODE_FIGURES).

2. Second review of the plan
----------------------------

A second reading of the plan and the requirement found the two cases below.
Each was simulated on the channel and is held by a row of the project's own
configuration.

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
     - LEAK_FIX
     - LEAK_COVER
   * - S2
     - A PTAT vcm moves from 0.91 V at 0 C to 1.14 V at 70 C, which pushes a
       300 mV peak output past the 1.35 V top of the output stacks at 1.7 V,
       and no run combines 70 C with 1.7 V.
     - serious
     - VCM_FIX
     - VCM_COVER
