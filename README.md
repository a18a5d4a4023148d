# CONSERV

CONSERV is an AC-coupled amplifier for a piezoelectric vibration sensor, built as a hard macro on SKY130 that sits between the sensor and an ADC. It gives 40 dB of gain above a 10 Hz high-pass corner and runs from 1.7 to 1.9 V over 0 to 70 C. The corner is made by a hybrid-mode DC servo after *Research on Offset Reduction Technique Using Hybrid Mode Servo Method for Amplifiers* (Miyata, Tanno, Tamura and Toyama, 2016), sections 3.1 and 3.2. The input is handled as a voltage at the gain OTA, and the servo's correction returns as a current into the same node, so the channel needs no subtractor. The gain is the ratio gm0/gm1 of two source-degenerated folded-cascode OTAs. A Gilbert-cell transconductor (GCT) integrates the output onto 30 pF of MIM capacitance, and an OTA attenuator (gm3/gm4 = 1/15) scales the result into the input OTA's negative input. A 5-bit trim word scales only the servo current, over plus or minus 40 % in 32 steps.

## 1. Block diagram

```
            +---------+  amp   +-----+           out (to ADC, 2 pF)
 inp ------>| OTA0 gm0|--+---->| BUF |--------------+------->
 (sensor) +-|-        |  |     +-----+              |
          | +---------+  |   +---------+            |
          |              +---| OTA1 gm1|<- vcm      |
          |                  +---------+            |
          | att   +---------+    int    +---------+ |
          +-------| OTA4 gm4|<--+-------| GCT gm2 |<+
          |  +----|  load   |   |       +---------+
          |  |    +---------+   30 pF        ^ trim4..0
          +--+----| OTA3 gm3|<--+
                  +---------+
   iref -> bias -> every block's 250 nA, vcm, and vcmq for OTA3 and OTA4
```

amp - vcm = (gm0/gm1) (inp - att), and att - vcm = (gm3/gm4) (int - vcm). A unity-gain folded-cascode buffer (ota_buf) copies amp to out, because amp has about 6 MOhm of source resistance and a sampled ADC input would load it. The GCT senses the buffered out, so the buffer's offset is inside the servo loop. The servo's corner is fc = G1 gm2 / (2 pi G2 C). The attenuator is referred to vcmq, a copy of vcm filtered below 1 Hz, because att reaches the input one to one.

## 2. Results

All figures below come from one run of `signoff run signoff/conserv.toml` on 2026-12-24 (signoff 1.6c), on the schematic netlists of this revision with junction areas and estimated wire loads. They were taken before the GCT core was drawn, so none of them is extracted (section 6 gives the extracted figures). The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 70 C, resistors and capacitors low). The table lists the specification's rows first and then the project's own rows.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| midband gain, 1 kHz, 1 mV peak | 39 to 41 dB | 39.96 dB | 39.66 dB | 40.17 dB |
| high-pass corner after trim, 0 / 27 / 70 C | 8 to 12 Hz | 9.96 / 9.96 / 10.20 Hz (code 18) | 9.92 / 9.99 / 10.24 Hz (code 28) | 10.03 / 9.99 / 10.21 Hz (code 9) |
| output offset, worst of 30 seeds | within 50 mV | -16.4 to 18.8 mV | -14.9 to 19.9 mV | -17.8 to 17.8 mV |
| THD, 300 mV peak output, 1 kHz | at most -40 dB | -46.4 dB | -45.0 dB | -48.8 dB |
| input noise, 10 Hz to 1 kHz | at most 20 uVrms | 13.7 uVrms | 13.3 uVrms | 14.3 uVrms |
| supply current, reference included | at most 25 uA | 17.5 uA | | |
| gain after power-up from an uncharged sensor | 39 to 41 dB | 39.95 dB (wakes at 3.51 s) | | |
| servo settling after a 2 mV step | at most 100 ms | 35.6 ms | 43.8 ms | 27.7 ms |
| servo undershoot | at most 10 % | 1.29 % | 1.59 % | 0.99 % |
| gm1 load loop phase margin | at least 60 deg | 91.8 deg | 92.3 deg | 91.5 deg |
| gm4 attenuator loop phase margin | at least 60 deg | 66.5 deg | 65.9 deg | 67.4 deg |
| reference start-up, 10 us / 1 ms ramp | at most 200 us | 24 / 72 us | 22 / 44 us | 17 / 76 us |
| model corner against transistors | at most 10 % | not built | | |
| dynamic range (stretch, model) | at least 45 dB | not built | | |
| offset with 20 pA out of and into inp, 70 C | within 50 mV | -3.8 / 0.8 mV | -3.1 / 1.8 mV | -4.2 / -0.1 mV |
| midband gain at 70 C and 1.7 V | 39 to 41 dB | 40.03 dB | 39.93 dB | 40.15 dB |
| THD at 70 C and 1.7 V | at most -40 dB | -44.7 dB | -43.4 dB | -45.6 dB |
| vcm over 0 to 70 C | 0.97 to 1.03 V | 0.996 to 1.002 V | 1.009 to 1.016 V | 0.986 to 0.991 V |

Items that are not built yet are listed in signoff/pending, which CI prints.

## 3. Ports

The macro `conserv` (circuits/conserv.sp) has the ports below.

| port | direction | function |
|---|---|---|
| vdd | supply | 1.7 to 1.9 V |
| vss | supply | ground |
| inp | input | sensor input, biased externally through 1 GOhm to vcm; at most 20 pA of leakage in either direction |
| vcm | output | 1.0 V within 30 mV, for the sensor bias resistor only; no DC load |
| out | output | vcm plus or minus 0.35 V into 2 pF, static or a sampling capacitor reset to vss between samples at up to 20 kS/s |
| trim4 to trim0 | input | static servo trim word, CMOS levels; servo current factor 0.6 + 0.8 code / 31 |

A sensor returned to vss holds 1.0 V across its insulation, so at 70 C its insulation must stay above 50 GOhm to keep the leakage at inp within 20 pA. A sensor returned to vcm holds no DC voltage. After power-up with the sensor returned to vss and uncharged, the output leaves its rail after about 3.5 s at tt and 4.3 s at ss_cold with code 0, because inp charges through the 1 GOhm bias.

The trim code is chosen once at 27 C by the trim procedure (`python3 -m conserv.trim`), which measures the gain at 1 kHz, 10 Hz and 5 Hz and picks the code nearest 10 Hz.

## 4. Setting up and testing

The project needs ngspice 45, the SKY130 kit under $PDK_ROOT, Python 3 and the sign-off command `signoff`. Only a run of `signoff` whose last line reads SIGNOFF PASS is signed off. On a fresh machine:

```
python3 -m pip install -r requirements.txt
make test
```

`make test` runs the project's own tests. `make layout` draws the GCT core into build/gds/gct_core.gds, which every sign-off of the channel needs. `make signoff` draws it and runs the sign-off of every configuration, `make sim` prints the gain, corner, offset and supply current of one run at tt, and `make review` and `make trim-codes` print the design-review figures. CI (`.ci/run`) installs the packages, runs `make test` and `make layout`, signs off every configuration in signoff/ and prints signoff/pending.

## 5. Files

| folder | contents |
|---|---|
| circuits/ | one hand-written subcircuit a block: iref, bias, ota_gm0, ota_gm1, ota_gm3, ota_gm4, gct_core, gct_output, trim_dac, and the parents integrator and conserv |
| benches/ | ngspice benches of the rows, the design-review benches (benches/blocks/) and the bench fixture |
| conserv/ | the trim procedure and the bench measurements |
| tests/ | tests of the trim procedure and the measurements, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| layout/ | the klayout.db script that draws gct_core and the generator of its picture |
| doc/ | the design review, the design notes and the picture of the drawn GCT core |

## 6. Drawn GCT core

The Gilbert-cell core (gct_core) is the one drawn block. The other blocks are simulated from their schematics, and gct_core from the netlist that Magic extracts from its layout, with wiring capacitance only. Its configuration, signoff/gct_core.toml, checks the layout and holds the GCT offset row on the extracted core. A planted fault (tests/faults/quad_gate_on_da.patch) ties both quad gates to da and must be caught by LVS.

The input pair XMIA/XMIB is four fingers a side in the order ABBABAAB, the load diodes XMDA/XMDB and the quad XMQA/XMQB two fingers a side in the order ABBA, and every array has a dummy finger at each end. The eight Rsd strips lie side by side between two dummy strips, with XR1 to XR4 and XR5 to XR8 on one centroid. A substrate tap ring on vss surrounds the core, and every port is labelled on metal in the top cell.

![gct_core](doc/gct_core.png)

The picture is drawn from the GDS by `make layout-png` (layout/gct_core_png.py), turned by 90 degrees.

The table below gives the figures of one `signoff run signoff/gct_core.toml -j 2` (signoff 1.6c) on the extracted core, and of `signoff sim signoff/conserv.toml midband` and `trim` at tt with the extracted core in the channel.

| figure | extracted | schematic | limit |
|---|---|---|---|
| core size | 44.25 um x 313.95 um (13,892 um2) | | |
| DRC errors, KLayout and Magic | 0 and 0 | | 0 |
| LVS | 14 devices and 12 ports match | | match |
| wiring capacitance | 182 fF | | |
| GCT offset, sigma of 30 seeds, tt | 5.53 mV | 6.38 mV | at most 11 mV |
| midband gain, tt | 39.97 dB | 39.97 dB | 39 to 41 dB |
| trim code at 27 C, tt | 13 | 13 | 4 to 26 |
| high-pass corner at code 13, 27 C, tt | 10.02 Hz | 9.99 Hz | 8 to 12 Hz |

The extracted and schematic offsets are different draws, because each finger of the extracted pair takes its own mismatch.
