.. =============================================================================
.. datasheet.rst            CONSERV sensor amplifier datasheet
.. =============================================================================

CONSERV AC-coupled piezo sensor amplifier
=========================================

1. Description
--------------

CONSERV is an AC-coupled, single-ended amplifier for a piezoelectric
vibration sensor, built as an analog hard macro on SKY130. It is placed
between the sensor and an ADC and gives 40 dB of gain above a 10 Hz
high-pass corner. The corner is made by a hybrid-mode DC servo after
*Research on Offset Reduction Technique Using Hybrid Mode Servo Method for
Amplifiers* (Miyata, Tanno, Tamura and Toyama, 2016), sections 3.1 and 3.2.
The input is taken as a voltage at the gain OTA and the servo correction
returns as a current into the same node, so the channel needs no subtractor.

The gain is the ratio gm0/gm1 of two source-degenerated folded-cascode OTAs.
A Gilbert-cell transconductor (GCT) integrates the output onto 30 pF of MIM
capacitance, and an OTA attenuator (gm3/gm4 = 1/15) scales the result back
into the negative input of the gain OTA. A second-order low-pass inside the
load OTA's loop limits the band near 4 kHz, ahead of a 20 kS/s sampler, and
a unity-gain buffer drives the ADC input. A pole ahead of the gain OTA cuts
tones near the sensor's mounted resonance. An overload detector on the gain
OTA's output raises the flag ovl, so the ADC's controller can discard the
samples of an overload, and with the pin fr high it also speeds up the
recovery from a shock or a power-up (fast restore, after the fast-restore
section of the AD8232 datasheet). The 5-bit trim word is a set of static
pins, and the detector's few gates are the macro's only logic.

2. Features
-----------

* 40 dB midband gain set by a ratio of two degenerated OTAs
* 10 Hz high-pass corner from a servo integrator, with no input coupling
  capacitor and no subtractor
* Corner trimmed by a static 5-bit word that scales only the servo current,
  over plus or minus 40 % in 32 steps
* Drives a 2 pF ADC input, static or sampled at up to 20 kS/s
* Second-order output low-pass between 3 and 6 kHz, so a 20 kS/s sampler
  folds in about 2 mVrms of noise
* On-chip current reference with start-up, 1.0 V common-mode output for the
  sensor bias, and a filtered copy of it for the servo attenuator
* Overload flag ovl, CMOS level, high while the gain OTA's output leaves its
  window and for about 3 ms after (about 10 ms in fast restore)
* Fast restore (pin fr): a shock or a power-up recovers in tens of
  milliseconds in place of about a second
* Restarts by itself after a brown-out of the supply
* 1.7 to 1.9 V supply, 0 to 70 C
* Devices nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 only

3. Block diagram
----------------

The signal path and the servo loop are shown below.

::

               +---------+ amp  +------------+ ampf  +-----+        out (to ADC, 2 pF)
    inp --RC-->| OTA0 gm0|----->| OTA1 gm1   |------>| BUF |----------+------->
    (sensor) +-|-        |      | load and   |       +-----+          |
             | +---------+ vcm->| low-pass   |                        |
             |                  +------------+                        |
             | att   +---------+    int    +---------+                |
             +-------| OTA4 gm4|<--+-------| GCT gm2 |<---------------+
             |  +----|  load   |   |       +---------+
             |  |    +---------+   30 pF        ^ trim4..0
             +--+----| OTA3 gm3|<--+
                     +---------+
      amp -> detector -> ovl; with fr high, fast: inp to vcm, GCT current x11
      iref -> bias -> every block's bias current, vcm, and vcmq for OTA3 and OTA4

The output follows amp - vcm = (gm0/gm1) (inp - att), and the attenuator
gives att - vcm = (gm3/gm4) (int - vcm). The GCT senses the buffered output,
so the buffer offset is inside the servo loop. The corner is
fc = G1 gm2 / (2 pi G2 C), with G1 = gm0/gm1 and G2 = gm4/gm3.

OTA1 senses amp through two res_high_po strips (R, each the strip of its own
degeneration) onto Cf, and Ca sits on amp. For a current into amp the node
ampf then follows 1 / (gm1 + s (Ca + Cf) + s^2 Ca R Cf), a second-order
low-pass with Q = sqrt(gm1 R Ca Cf) / (Ca + Cf). gm1 R is a ratio of
identical strips and Ca is five units of Cf, so Q stays near 0.72 at every
corner while the corner frequency follows 1 / (R C). The buffer copies ampf
to out.

Above that corner amp still carries gm0 vin / (j w Ca), so a tone near the
sensor's mounted resonance (20 to 30 kHz) swings amp far more than out. A
1 MOhm res_high_po strip and 31.6 pF of cap_mim_m3_1 ahead of OTA0's gate
(RC in the diagram) put a pole near 3 kHz that cuts such a tone before any
stage. The input pair's drains sit under nfet cascodes biased from vss, so
the folding nodes, which follow vdd, do not reach the gate behind that
resistor.

The detector (circuits/detector.sp) compares amp with two thresholds, vdd -
93 mV and vcm - 0.69 V at tt, each a resistor drop carried by a bias current.
A trip fills a 5 pF hold capacitor, which a 1.25 nA sink empties in about
3 ms, and ovl follows the hold node through two inverters. Each side of the
window also has a timer that runs only while that side trips without a
break. A trip of about 100 us on one side, which a shock or a power-up
holds and a tone near the resonance holds only when it is very large, sets
the fast-restore mode if fr is high. The mode lasts until ovl falls, and in
the mode the hold sink drops to 0.42 nA, so ovl stays high about 10 ms after
the last trip. During trips in the mode a follower of about 5 uS, off at all
other times, pulls inp to vcm. Between trips a leg of the trim DAC raises
the GCT's current about elevenfold, so the servo settles its own state while
inp stays where the follower left it. With the mode off the channel is the
same circuit whatever fr is.
4. Pins
-------

The macro ``conserv`` (circuits/conserv.sp) has the pins in the table below.

.. list-table:: Pins
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Type
     - Function
   * - vdd
     - supply
     - Positive supply
   * - vss
     - supply
     - Ground
   * - inp
     - analog input
     - Sensor input, biased externally through 1 GOhm to vcm, sensor
       returned to vss
   * - vcm
     - analog output
     - 1.0 V common-mode level for the sensor bias resistor only, no DC load
   * - out
     - analog output
     - Amplified signal about vcm, into the ADC input
   * - fr
     - digital input
     - Fast restore, CMOS level: high speeds the recovery from an overload
       and from power-up while ovl is high; low leaves the channel as a
       plain servo amplifier
   * - ovl
     - digital output
     - Overload flag, CMOS level into one digital input: high while the
       detector trips and about 3 ms after, whatever fr is
   * - trim4 to trim0
     - digital input
     - Static servo trim word, CMOS levels, servo current factor
       0.6 + 0.8 code / 31

5. Operating conditions
-----------------------

The macro is specified over the conditions in the table below. The
characteristics of section 6 hold at the five corners in the table below.
The last two cross the passives against the transistors, because every bias
current follows the poly resistors while the gate voltages follow the
transistors.

.. list-table:: Corners
   :header-rows: 1
   :widths: 20 14 14 14 38

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.7 V
     - 0 C
     - high
   * - ff_hot
     - ff
     - 1.9 V
     - 70 C
     - low
   * - ss_cold_rlow
     - ss
     - 1.7 V
     - 0 C
     - low
   * - ff_hot_rhigh
     - ff
     - 1.9 V
     - 70 C
     - high

.. list-table:: Operating conditions
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - Supply voltage vdd
     - 1.7 to 1.9 V
     -
   * - Temperature
     - 0 to 70 C
     -
   * - Sensor
     - 1 nF piezo
     - returned to vss, biased through 1 GOhm to vcm
   * - Leakage at inp
     - at most 20 pA
     - either direction, at 70 C
   * - Load on out
     - 2 pF
     - static, or reset to vss between samples at up to 20 kS/s
   * - Output swing
     - vcm plus or minus 0.35 V
     - 300 mV peak for the THD limit
   * - Load on vcm
     - none
     - the sensor bias resistor only
   * - Trim word
     - code 0 to 31
     - static while the macro runs

6. Electrical characteristics
-----------------------------

The tables in this section are generated from one whole sign-off run by
``python3 -m conserv.tables``, which also writes the results table of the
README. The netlist column gives what each figure was simulated on. The
drawn blocks (gct_core, ota_gm0, ota_gm1, ota_buf and the detector) are
extracted from their layouts (wiring capacitance only) in every bench that
contains them. The reference, the bias distribution, ota_gm3, ota_gm4,
gct_output, trim_dac and the integrating capacitor are simulated from their
schematics with junction areas and estimated wire loads, and rows marked
model come from the Verilog-A model. A row that is not met, or whose bench has not run, is
marked unmet with the figure that it has.

.. include:: characteristics.rst

7. Typical curves
-----------------

Each curve below comes from a single-bench run of ``make plots``, and names
its command, the date of the run and its netlist under the plot.

.. figure:: gain_codes.png

   Gain against frequency at trim codes 0, 16 and 31, tt.

.. figure:: noise_density.png

   Input-referred noise density with the 1 nF sensor, tt.

.. figure:: servo_step.png

   Output after a 2 mV step at the input, tt.

.. figure:: powerup.png

   Output after a supply ramp from 0 V with the sensor uncharged, tt, fr
   high. The 1 kHz, 1 mV tone starts at 5.0 s.

.. figure:: shock.png

   Output after a 50 mV step at the sensor's source, with fr high and with
   fr low, tt, against the time after the step on a log scale.

.. figure:: trim_corners.png

   Corner at 27 C of each code that the trim procedure simulates, at the
   five corners, with the picked code boxed.

THD against output amplitude (``make thd-sweep``, doc/thd_sweep.png and
doc/thd_sweep.csv) and the trim yield over many model dies
(``make trim-yield``, doc/trim_yield.png and doc/trim_yield.csv) are sweeps
of the Verilog-A model.

.. figure:: thd_sweep.png

   THD against output amplitude (model).

.. figure:: trim_yield.png

   Corner after trim over 1000 model dies (model, make trim-yield run of
   2026-12-26 on the ten drawn blocks extracted, iref and bias from their
   schematics): all within 8 to 12 Hz, codes 8 to 24.

8. Application information
--------------------------

8.1 Sensor connection
~~~~~~~~~~~~~~~~~~~~~

The sensor is connected between inp and vss, and inp is biased to vcm
through an external 1 GOhm resistor. The sensor must not be returned to
vcm. vcm is a bias level with 32 to 37 uVrms of its own noise from 10 Hz to
1 kHz, and a sensor returned to it carries that noise to inp one to one,
while the attenuator is referred to the quiet copy vcmq. The figure-only
bench ``sensor_vcm`` returns the sensor to vcm, and the table below gives
what it read (``signoff sim signoff/conserv.toml sensor_vcm``, 2026-12-25,
schematic with the extracted gct_core). Both figures miss the limits that
the channel meets with the sensor returned to vss (input noise at most
20 uVrms, out/vdd at most -30 dB).

.. list-table:: Sensor returned to vcm (not supported)
   :header-rows: 1
   :widths: 28 14 14 14 15 15

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_rlow
     - ff_hot_rhigh
   * - Input noise, 10 Hz to 1 kHz
     - 37.0 uVrms
     - 36.8 uVrms
     - 37.7 uVrms
     - 34.5 uVrms
     - 40.5 uVrms
   * - out/vdd at 100 Hz
     - -28.1 dB
     - -27.0 dB
     - -28.8 dB
     - -29.9 dB
     - -26.2 dB
   * - out/vdd at 1 kHz
     - -16.6 dB
     - -15.7 dB
     - -17.6 dB
     - -18.3 dB
     - -15.1 dB

A sensor returned to vss holds 1.0 V across its insulation, so at 70 C its
insulation resistance must stay above 50 GOhm to keep the leakage at inp
within 20 pA. The output offset with 20 pA flowing out of and into inp is
given in section 6. Larger leakage shifts inp by its product with the bias
resistor, and the servo corrects the shift only within its correction range
of about 20 mV at the input. The figure-only bench ``leak_range`` sets 30,
40, 50 and 100 pA out of and into inp. The table below gives the output
offset in mV at 70 C (``signoff sim signoff/conserv.toml leak_range``,
2026-12-25, schematic with the extracted gct_core; ff_hot and ff_hot_rhigh
at their own 70 C, the other corners with ``--at temp=70``).

.. list-table:: Output offset against leakage at inp, 70 C
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - 30 pA out / in
     - 40 pA out / in
     - 50 pA out / in
     - 100 pA out / in
   * - tt
     - -4.4 / +1.8
     - -11.0 / +3.1
     - -230 / +234
     - -801 / +718
   * - ss_cold
     - -4.1 / +2.7
     - -10.9 / +14.1
     - -233 / +456
     - -796 / +623
   * - ff_hot
     - -4.6 / +1.0
     - -10.7 / +1.9
     - -224 / +110
     - -806 / +812
   * - ss_cold_rlow
     - -3.0 / +2.3
     - -8.2 / +22.7
     - -186 / +457
     - -801 / +597
   * - ff_hot_rhigh
     - -6.1 / +1.0
     - -14.3 / +2.2
     - -277 / +156
     - -800 / +838

At 0 C, 40 pA into inp already leaves +380 mV at the output at ss_cold and
+342 mV at ss_cold_rlow, while 30 pA leaves at most +3.8 mV. The largest
leakage that the servo corrects at every corner and temperature is therefore
30 pA, and 50 pA fails everywhere.

8.2 Power-up
~~~~~~~~~~~~

After the supply comes up, the reference starts within the time given in
section 6. The quiet reference vcmq is tied to vcm by a switch from the time
a supply detector trips until a timer runs out, so vcmq follows vcm after
every supply ramp from 10 ms to 1 s. The trip level and the hold time of the
switch are listed in section 6. With the sensor returned to vss and
uncharged, inp charges toward vcm through the 1 GOhm bias with a time
constant of 1 s, and the output settles only once inp is within the servo's
correction range of vcm. With fr high the detector sees amp at a rail during
the wake, and fast restore pulls inp to vcm through its follower, so the
wake-up takes under 200 ms in place of about 3 s. The wake-up times with fr
high and fr low are given in section 6, and the power-up curve of section 7
is taken with fr high.

8.3 Overload and brown-out recovery
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A supply dip clears the vcmq timer, and a fast rise of the supply clears it
too, so the channel restarts after a dip of 10 us as after one of 1 ms. The
recovery times after dips to 0.6 V and 1.2 V, with the sensor charged, are
given in section 6 as the time from the return of the supply until out is
within 30 mV of vcm.

A large shock at the sensor drives amp and out to a rail, and ovl rises.
With fr low the output stays there until inp has returned through the
1 GOhm bias to within the servo's correction range of vcm, then recovers in
the servo's own time: about a second after a 50 mV step. With fr high the
restore follower and the faster servo bring out back within 30 mV of vcm in
tens of milliseconds. Section 6 gives both, as the rows shock_50mv,
shock_200mv, shock_after_burst and wake_shock with fr high and the figures
of the bench restore_slow with fr low, and section 7 draws the 50 mV case.

ovl is high while amp leaves its window and for about 3 ms after (about
10 ms after a fast restore), whatever fr is.

With fr low, the figure-only bench ``restore_slow`` reads the recoveries in
the table below (``signoff sim signoff/conserv.toml restore_slow --corner
tt``, 2026-12-25, schematic with the extracted gct_core). It was run at tt
only, because the whole sign-off runs only the benches of rows and the
5 s transient takes about ten minutes a corner.

.. list-table:: Recovery with fr low, tt
   :header-rows: 1
   :widths: 50 50

   * - Case
     - Back within 30 mV of vcm (50 mV for the wake)
   * - 50 mV step at the sensor's source
     - 0.88 s
   * - 200 mV step at the sensor's source
     - 2.31 s
   * - Power-up, sensor uncharged and returned to vss
     - 3.37 s

The detector's own figures come from its block bench, with the detector
driven directly on amp and a 1 nF sensor on inp (``signoff sim
signoff/conserv.toml detector --corner tt``, 2026-12-25, schematic). They are
listed in the table below.

.. list-table:: Detector figures, tt
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Upper trip level
     - vdd - 93 mV
   * - Lower trip level
     - vcm - 689 mV
   * - ovl hold after a 20 us trip, either side
     - 3.27 ms
   * - ovl hold after a 1 ms trip, fast restore set
     - 9.56 ms
   * - Unbroken trip on one side that sets fast restore
     - 107 us
   * - Restore follower, 10 mV held across it
     - 211 kOhm (about 4.7 uS)
   * - Rail-to-rail square wave on amp at 20 kHz for 1 ms
     - ovl high, fast restore not set

The window lies outside every in-range signal: a 550 mV peak output
at 10 Hz or at 1 kHz does not raise ovl (row ovl_in_range). A tone near the
sensor's mounted resonance that compresses amp costs in-band gain while out
may still look in range, and the row tone_silent_loss counts the cases, of
20 to 80 mV at 20 kHz and 80 mV at 30 kHz at the source, that cost more than
1 dB of 1 kHz gain with ovl low. The ADC's controller discards the samples
taken while ovl is high. A tone that keeps tripping the detector raises
ovl once and holds it (row tone_fr_cycles). A 500 mV tone at 20 kHz sets
fast restore at every corner but ff_hot_rhigh, and the 1 kHz gain then
comes back about 6 ms later than with fr low, so the row tone_release_lag
is not met there yet. Hold fr low where such tones are expected and those 6 ms matter.

Hold fr low where the sensor's charge must not be disturbed: when the
channel shares its sensor with another instrument, when the shock itself is
the measurement (during trips fast restore pulls the signal toward vcm, a
high-pass near 0.8 kHz with the 1 nF sensor), or when samples must not
be lost for 10 ms after each shock. fr may be tied to vdd or driven by the
ADC's controller, and it has no effect while the mode is off.

8.4 Driving an ADC
~~~~~~~~~~~~~~~~~~

The buffer at out drives a 2 pF ADC input, static or a sampling capacitor
that is reset to vss between samples at up to 20 kS/s. The gain on the held
samples and the loop stability of the buffer with the 2 pF load are given in
section 6. The table below lists the figures that size the ADC's track
phase. They come from the figure-only benches ``zout`` (1 A AC current into
out with the 2 pF load) and ``adc_track`` (2 pF reset to vss, then
connected to out through a transmission gate of nfet_01v8 1/0.15 and
pfet_01v8 2/0.15 with 10 ns edges), each run by ``signoff sim`` on
2026-12-25 on the schematic with the extracted gct_core. The track time is
counted from the connecting edge until the capacitor stays within half an
LSB of its final level, with the converter's full scale taken as the 1.8 V
supply (0.88 mV at 10 bits, 0.22 mV at 12 bits). out is held near
vcm + 0.35 V and vcm - 0.35 V at the peaks of a 50 Hz tone, and the longer
of the two is given. The upper level is the slower one at every corner.

.. list-table:: ADC interface
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_rlow
     - ff_hot_rhigh
   * - Output impedance of out at 1 kHz
     - 88 kOhm
     - 97 kOhm
     - 78 kOhm
     - 73 kOhm
     - 104 kOhm
   * - Output impedance of out at 20 kHz
     - 91 kOhm
     - 100 kOhm
     - 81 kOhm
     - 75 kOhm
     - 107 kOhm
   * - Track time, 10-bit settling of 2 pF
     - 2.5 us
     - 3.7 us
     - 1.5 us
     - 3.2 us
     - 2.1 us
   * - Track time, 12-bit settling of 2 pF
     - 2.8 us
     - 5.1 us
     - 1.8 us
     - 17.7 us
     - 2.6 us

The 25 us track phase of a 20 kS/s converter therefore leaves room at
12 bits over the five corners. A resistive load on out must be large
against 100 kOhm. At ss_cold_rlow the buffer rings after connection at the
upper level, which sets the 12-bit time there (3.2 us at 10 bits).

8.5 Output bandwidth and noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A sampling converter folds every part of the output noise into its band, so
the channel is band-limited by the second-order low-pass of section 3,
flat within 0.03 dB to 1 kHz. Its corner follows the product of the poly
resistors and the MIM capacitors, and the output noise from 10 Hz to 10 MHz
is a row of section 6 (``out_noise_wide``). The table below gives both from
the noise_wide bench of the CI sign-off run of commit bf2cd98 on 2026-12-26
(the ten drawn blocks extracted and folded, iref and bias on their
schematics).

.. list-table:: Output bandwidth and wide-band noise
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_rlow
     - ff_hot_rhigh
   * - Upper -3 dB corner
     - 3.25 kHz
     - 2.71 kHz
     - 4.00 kHz
     - 4.40 kHz
     - 2.49 kHz
   * - Output noise, 10 Hz to 10 MHz
     - 2.54 mVrms
     - 2.23 mVrms
     - 2.96 mVrms
     - 2.46 mVrms
     - 2.70 mVrms

At 20 kS/s the samples therefore carry at most 3.0 mVrms of noise, against
about 300 mV peak of signal. A converter sampling faster than 20 kS/s sees
the same noise, and one sampling slower folds it into a narrower band.

8.6 Trim
~~~~~~~~

The corner moves with the MIM capacitance and the resistor sheet value, so
each die is trimmed once at 27 C. The trim procedure (``conserv.trim``)
measures the gain at 200 Hz, 10 Hz and 5 Hz at code 16, computes the corner of
a first-order high-pass, predicts the code that brings it to 10 Hz, and
picks whichever of that code and its two neighbours lies nearest 10 Hz. It
also checks that out sits within 50 mV of vcm, so a channel whose servo is
out of its linear range is refused and not trimmed. The midband gain is
taken at 200 Hz because the input pole and the band limit already take 0.3
to 0.8 dB at 1 kHz, which would read as a corner about 10 % low.

On the simulated channel the procedure is the trim bench of the sign-off
configuration, which runs ``python3 -m conserv.trim --bench`` under signoff,
for example:

::

    signoff sim signoff/conserv.toml trim --corner tt --at temp=27

Its search takes any function that returns the offset and the three gains of
a code, so the same code serves a measurement on a real die. The picked code
is held on trim4 to trim0, and the corner then stays within the limit at 0
and 70 C, as the high-pass corner row of section 6 shows.

8.7 Behavioural model
~~~~~~~~~~~~~~~~~~~~~

model/conserv.va is a Verilog-A model of the macro with the same pins, for
OpenVAF (``make model`` compiles it for ngspice's OSDI loader). It holds the
five transconductors, each gm (u + a2 u^2) with u = vl tanh(v / vl), their
output conductances and capacitances, the load OTA's low-pass (rf1 from amp
to a node flt with cf1, the buffer taking flt), the output buffer, the 30 pF
and R2 on int, the trim factor 0.6 + 0.8 code / 31 read from the trim pins, the vcm
level with its output resistance, white and flicker noise at each block,
and the overload detector (its window, the hold of ovl, the saturation timer
that set fast restore and hold it on a capacitor, the restore follower and the faster servo
between trips). Its parameters are extracted by ``python3 -m conserv.extract`` from
block benches run at the same corner (the ``model_blocks`` bench prints
them), and the ``model`` bench compares it with the transistors at code 16.
Its figures stand in section 6 beside the transistors'.

The model has no supply current, no offsets and no start-up, so it serves
signal, noise, corner and trim studies and not power-up or brown-out. Its
THD at 300 mV and 20 Hz reads about 2 dB below the transistors'
(doc/thd_sweep.csv), and its second harmonic is fitted near the operating
point, so overload waveforms are approximate.

9. Layout
---------

Ten blocks are drawn with klayout.db, one script a block in layout/: the
signal path (ota_gm0 with the input pole, ota_gm1 with the band limit's
capacitors, ota_buf and the detector) and the servo (gct_core, gct_output,
trim_dac, cint, ota_gm3 and ota_gm4). Input pairs, mirrors and the
comparator pairs are common-centroid with a dummy finger at each end. Each
degeneration and threshold resistor is drawn in strips of one unit of the
schematic's width between dummy strips, ota_gm0's at 2.85 um and the others
at 0.35 um, and ota_gm3 and ota_gm4 share one 59.05 um unit, so that gm3/gm4
is a ratio of identical strips. ota_gm1's capacitors are six units of one
array with XCF at its centre. The trim DAC's unit legs form one grid in
which every bit shares the centroid. The sizes of the drawn blocks are given
in the table below, and their areas, wiring capacitance, DRC and LVS results
in section 6, from the runs of ``signoff run signoff/BLOCK.toml`` named
there. The reference and the bias distribution are not drawn yet, so the
area of the whole macro is not known.

.. list-table:: Drawn blocks
   :header-rows: 1
   :widths: 20 30 50

   * - Block
     - Size
     - Row of the block alone
   * - gct_core
     - 44.25 um x 313.95 um
     - GCT offset, sigma of 30 seeds
   * - ota_gm0
     - 141.35 um x 417.14 um
     - gm0 at 1 Hz, 12 to 21 uS
   * - ota_gm1
     - 137.05 um x 392.89 um
     - gm1, 110 to 235 nS
   * - ota_buf
     - 30.25 um x 344.11 um
     - offset in unity gain, sigma of 30 seeds
   * - detector
     - 210.55 um x 215.95 um
     - upper threshold below vdd, 60 to 135 mV
   * - gct_output
     - 53.75 um x 672.29 um
     - offset current into int, sigma of 30 seeds
   * - trim_dac
     - 117.75 um x 389.11 um
     - tail at code 16 over code 0, 1.63 to 1.75
   * - cint
     - 69.75 um x 272.25 um
     - capacitance, 25 to 35 pF
   * - ota_gm3
     - 74.05 um x 460.44 um
     - gm3, 250 to 620 nS
   * - ota_gm4
     - 137.00 um x 438.44 um
     - gm4, 3.8 to 9.4 uS

.. figure:: gct_core.png

   Drawn GCT core, turned by 90 degrees (``make layout-png``).

.. figure:: ota_gm0.png

   Drawn ota_gm0 with the input pole, turned by 90 degrees.

.. figure:: ota_gm1.png

   Drawn ota_gm1 with the band limit's capacitors, turned by 90 degrees.

.. figure:: ota_buf.png

   Drawn output buffer, turned by 90 degrees.

.. figure:: detector.png

   Drawn overload detector, turned by 90 degrees.

.. figure:: gct_output.png

   Drawn GCT output stage, turned by 90 degrees.

.. figure:: trim_dac.png

   Drawn trim DAC, turned by 90 degrees.

.. figure:: cint.png

   Drawn integrating capacitor, turned by 90 degrees.

.. figure:: ota_gm3.png

   Drawn ota_gm3, turned by 90 degrees.

.. figure:: ota_gm4.png

   Drawn ota_gm4, turned by 90 degrees.

The macro has no logic, because the trim word is a set of static pins. It
therefore has no logic testbench and goes through no OpenROAD flow.
