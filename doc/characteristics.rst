.. =============================================================================
.. characteristics.rst      Written by python3 -m conserv.tables, not by hand
.. =============================================================================

The figures below come from the run of ``signoff run signoff/conserv.toml`` on 2026-12-25 (signoff 1.6c), which ended in SIGNOFF OPEN, and from the run of ``signoff run signoff/gct_core.toml`` on 2026-12-25, which ended in SIGNOFF PASS. A row over mismatch seeds gives the least and greatest seed at each corner. The channel's electrical characteristics are listed in the table below.

.. list-table:: Electrical characteristics
   :header-rows: 1
   :widths: 16 16 10 9 9 9 9 9 10 6

   * - Parameter
     - Conditions
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_rlow
     - ff_hot_rhigh
     - Netlist
     - Status
   * - Midband gain
     - 1 kHz, 1 mV peak input
     - 39 to 41 dB
     - 39.54 dB
     - 39.15 dB
     - 39.92 dB
     - 39.56 dB
     - 39.48 dB
     - extracted gct_core
     - met
   * - High-pass corner
     - code picked at 27 C, at 0 / 27 / 70 C
     - 8 to 12 Hz
     - 10.05 / 10.01 / 10.21 Hz
     - 10.09 / 10.04 / 10.20 Hz
     - 10.01 / 9.96 / 10.21 Hz
     - 9.99 / 9.90 / 10.10 Hz
     - 9.95 / 9.93 / 10.13 Hz
     - extracted gct_core
     - met
   * - Output offset
     - untrimmed, 30 mismatch seeds
     - within 50 mV
     - -16.2 to 6.8 mV
     - 
     - 
     - 
     - 
     - extracted gct_core
     - met
   * - THD
     - 300 mV peak output, 1 kHz
     - at most -40 dB
     - -45.18 dB
     - -44.24 dB
     - -46.34 dB
     - -44.70 dB
     - -45.95 dB
     - extracted gct_core
     - met
   * - Input noise
     - 10 Hz to 1 kHz, 1 nF sensor
     - at most 20 uVrms
     - 15.4 uVrms
     - 14.9 uVrms
     - 16.2 uVrms
     - 13.7 uVrms
     - 17.8 uVrms
     - extracted gct_core
     - met
   * - Supply current
     - reference and buffer included
     - at most 25 uA
     - 23.1 uA
     - 
     - 
     - 
     - 
     - extracted gct_core
     - met
   * - Model corner against transistors
     - code 16 (model)
     - at most 10 %
     - 3.17 %
     - 
     - 
     - 
     - 
     - model
     - met
   * - Dynamic range (stretch)
     - 1% THD input over noise (model)
     - at least 45 dB
     - 49.62 dB
     - 
     - 
     - 
     - 
     - model
     - stretch, met
   * - Gain after power-up
     - uncharged sensor, code 16
     - 39 to 41 dB
     - 39.54 dB
     - 
     - 
     - 
     - 
     - extracted gct_core
     - met
   * - Servo settling
     - 2 mV input step, to 10% of the jump
     - at most 100 ms
     - 32.7 ms
     - 40.8 ms
     - 25.0 ms
     - 24.1 ms
     - 41.2 ms
     - extracted gct_core
     - met
   * - Servo undershoot
     - 2 mV input step
     - at most 10 %
     - 1.15 %
     - 1.44 %
     - 0.89 %
     - 0.83 %
     - 1.49 %
     - extracted gct_core
     - met
   * - gm1 load loop phase margin
     - 2 pF load
     - at least 60 deg
     - 65.3 deg
     - 65.4 deg
     - 65.3 deg
     - 65.1 deg
     - 65.5 deg
     - extracted gct_core
     - met
   * - gm4 attenuator loop phase margin
     - real load
     - at least 60 deg
     - 66.8 deg
     - 64.1 deg
     - 68.4 deg
     - 62.0 deg
     - 70.5 deg
     - extracted gct_core
     - met
   * - Reference start-up
     - 10 us / 1 ms supply ramp
     - at most 200 us
     - 26.2 / 71.0 us
     - 26.1 / 44.5 us
     - 20.9 / 76.5 us
     - 21.8 / 19.5 us
     - 25.0 / 81.0 us
     - schematic
     - met
   * - Output offset
     - untrimmed, 30 mismatch seeds, corners other than tt
     - within 50 mV
     - 
     - -14.4 to 7.8 mV
     - -18.2 to 5.8 mV
     - -13.5 to 7.7 mV
     - -19.8 to 5.3 mV
     - extracted gct_core
     - met
   * - Output offset with inp leakage
     - 20 pA out of / into inp, 70 C
     - within 50 mV
     - -3.5 / 0.4 mV
     - -3.1 / 1.3 mV
     - -3.8 / -0.3 mV
     - -2.2 / 1.1 mV
     - -5.1 / -0.6 mV
     - extracted gct_core
     - met
   * - Midband gain, hot and low supply
     - 70 C, 1.7 V
     - 39 to 41 dB
     - 39.60 dB
     - 39.27 dB
     - 39.91 dB
     - 39.66 dB
     - 39.46 dB
     - extracted gct_core
     - met
   * - THD, hot and low supply
     - 300 mV peak output, 70 C, 1.7 V
     - at most -40 dB
     - -44.63 dB
     - -44.59 dB
     - -44.80 dB
     - -44.23 dB
     - -44.89 dB
     - extracted gct_core
     - met
   * - vcm level
     - 0 / 27 / 70 C
     - 0.97 to 1.03 V
     - 0.999 / 0.998 / 0.998 V
     - 1.000 / 0.999 / 0.999 V
     - 0.999 / 0.999 / 1.000 V
     - 1.016 / 1.017 / 1.018 V
     - 0.983 / 0.982 / 0.981 V
     - schematic
     - met
   * - Trim code picked
     - 27 C
     - 4 to 26
     - 14
     - 24
     - 5
     - 4
     - 25
     - extracted gct_core
     - met
   * - out/vdd
     - 100 Hz ripple
     - at most -30 dB
     - -42.67 dB
     - -36.45 dB
     - -43.19 dB
     - -32.41 dB
     - -48.61 dB
     - extracted gct_core
     - met
   * - out/vdd
     - 1 kHz ripple
     - at most -30 dB
     - -45.78 dB
     - -37.41 dB
     - -46.58 dB
     - -33.57 dB
     - -50.02 dB
     - extracted gct_core
     - met
   * - Brown-out recovery
     - 1 ms at 0.6 V, sensor charged
     - at most 200 ms
     - 87.2 ms
     - 64.0 ms
     - 90.3 ms
     - 41.6 ms
     - 61.2 ms
     - extracted gct_core
     - met
   * - Brown-out recovery
     - 1 ms at 1.2 V, sensor charged
     - at most 200 ms
     - 0.2 ms
     - 5.5 ms
     - 0.1 ms
     - 7.6 ms
     - 0.2 ms
     - extracted gct_core
     - met
   * - Brown-out recovery
     - 10 us at 0.6 V, sensor charged
     - at most 200 ms
     - 6.9 ms
     - 0.3 ms
     - 9.6 ms
     - 5.6 ms
     - 5.3 ms
     - extracted gct_core
     - met
   * - vcmq settling after ramp
     - 10 ms supply ramp
     - at most 50 ms
     - 0 ms
     - 0 ms
     - 0 ms
     - 0 ms
     - 0 ms
     - schematic
     - met
   * - vcmq settling after ramp
     - 100 ms supply ramp
     - at most 50 ms
     - 0 ms
     - 0 ms
     - 0 ms
     - 0 ms
     - 0 ms
     - schematic
     - met
   * - vcmq settling after ramp
     - 300 ms supply ramp
     - at most 50 ms
     - 0 ms
     - 0 ms
     - 0 ms
     - 0 ms
     - 0 ms
     - schematic
     - met
   * - vcmq settling after ramp
     - 1 s supply ramp
     - at most 50 ms
     - 0 ms
     - 0 ms
     - 0 ms
     - 0 ms
     - 0 ms
     - schematic
     - met
   * - Gain on held samples
     - 2 pF at 20 kS/s, reset to vss
     - 39 to 41 dB
     - 39.54 dB
     - 39.15 dB
     - 39.92 dB
     - 39.56 dB
     - 39.48 dB
     - extracted gct_core
     - met
   * - Output buffer loop phase margin
     - 2 pF load
     - at least 60 deg
     - 78.2 deg
     - 76.8 deg
     - 79.3 deg
     - 75.3 deg
     - 80.5 deg
     - extracted gct_core
     - met
   * - Buffer shift into sampled 2 pF
     - buffer alone, 1.35 V
     - within 15 mV
     - -5.2 mV
     - -8.3 mV
     - -3.0 mV
     - -8.8 mV
     - -2.7 mV
     - schematic
     - met
   * - Output noise, wide band
     - 10 Hz to 10 MHz, 1 nF sensor
     - at most 3 mVrms
     - 2.45 mVrms
     - 2.13 mVrms
     - 2.88 mVrms
     - 2.38 mVrms
     - 2.61 mVrms
     - extracted gct_core
     - met
   * - Tone losses with ovl low
     - 1 mV at 1 kHz beside 20 / 40 / 80 mV at 20 kHz, 80 mV at 30 kHz
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted gct_core
     - met
   * - ovl trips in range
     - 550 mV peak output, 1 kHz and 10 Hz
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted gct_core
     - met
   * - Shock recovery, fr high
     - 50 mV step, to 30 mV of vcm
     - at most 50 ms
     - 3.6 ms
     - 5.0 ms
     - 9.7 ms
     - 9.3 ms
     - 6.4 ms
     - extracted gct_core
     - met
   * - Shock recovery, fr high
     - 200 mV step, to 30 mV of vcm
     - at most 100 ms
     - 4.1 ms
     - 5.5 ms
     - 10.1 ms
     - 9.6 ms
     - 6.9 ms
     - extracted gct_core
     - met
   * - Shock recovery, fr high
     - 50 mV step ending a 10 mV burst
     - at most 50 ms
     - 4.7 ms
     - 5.9 ms
     - 10.2 ms
     - 9.3 ms
     - 3.4 ms
     - extracted gct_core
     - met
   * - Wake-up, fr high
     - uncharged sensor, to 50 mV of vcm
     - at most 200 ms
     - 86.7 ms
     - 123.8 ms
     - 58.0 ms
     - 79.9 ms
     - 93.6 ms
     - extracted gct_core
     - met
   * - Wake-up, fr high
     - 50 mV step 50 ms into power-up
     - at most 200 ms
     - 87.8 ms
     - 122.4 ms
     - 51.5 ms
     - 74.8 ms
     - 93.9 ms
     - extracted gct_core
     - met
   * - Midband gain, fr low
     - 1 kHz, 1 mV peak input
     - 39 to 41 dB
     - 39.54 dB
     - 39.15 dB
     - 39.92 dB
     - 39.56 dB
     - 39.48 dB
     - extracted gct_core
     - met
   * - ovl rises during a tone, fr high
     - 3 ms of 500 mV at 20 kHz
     - at most 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - extracted gct_core
     - met
   * - Gain release after a tone
     - fr high less fr low
     - at most 0 ms
     - 6.0 ms
     - 5.8 ms
     - 6.0 ms
     - 6.0 ms
     - 0 ms
     - extracted gct_core
     - unmet
   * - Wake-up after power-up
     - uncharged sensor, code 16
     - 
     - 0.10 s
     - 
     - 
     - 
     - 
     - extracted gct_core
     - figure
   * - vcm start-up
     - 10 us / 1 ms ramp, from 90%
     - 
     - 66.7 / 0 us
     - 96.1 / 90.5 us
     - 21.4 / 0 us
     - 26.3 / 75.0 us
     - 102.0 / 0 us
     - schematic
     - figure
   * - Supply detector trip
     - 1 s supply ramp
     - 
     - 1.477 V
     - 1.557 V
     - 1.347 V
     - 1.591 V
     - 1.308 V
     - schematic
     - figure
   * - vcmq switch hold after trip
     - 1 s supply ramp
     - 
     - 66.2 ms
     - 92.7 ms
     - 46.4 ms
     - 54.5 ms
     - 83.8 ms
     - schematic
     - figure
   * - Upper -3 dB corner
     - against the 1 kHz gain
     - 
     - 3.35 kHz
     - 2.78 kHz
     - 4.15 kHz
     - 4.57 kHz
     - 2.54 kHz
     - extracted gct_core
     - figure
   * - out/vdd
     - 2 kHz ripple
     - 
     - -42.97 dB
     - -36.17 dB
     - -44.62 dB
     - -33.12 dB
     - -44.78 dB
     - extracted gct_core
     - figure
   * - out/vdd
     - 5 kHz ripple
     - 
     - -38.02 dB
     - -35.54 dB
     - -39.28 dB
     - -32.15 dB
     - -39.13 dB
     - extracted gct_core
     - figure
   * - out/vdd
     - 10 kHz ripple
     - 
     - -37.27 dB
     - -37.05 dB
     - -36.52 dB
     - -32.45 dB
     - -38.43 dB
     - extracted gct_core
     - figure
   * - out/vdd, highest
     - 1 to 10 kHz ripple
     - 
     - -37.34 dB
     - -35.24 dB
     - -36.98 dB
     - -31.91 dB
     - -38.57 dB
     - extracted gct_core
     - figure
   * - Gain at 1 kHz beside a tone
     - 20 mV at 20 kHz
     - 
     - 39.54 dB
     - 39.15 dB
     - 39.91 dB
     - 39.43 dB
     - 39.47 dB
     - extracted gct_core
     - figure
   * - Gain at 1 kHz beside a tone
     - 40 mV at 20 kHz
     - 
     - 39.53 dB
     - 39.14 dB
     - 39.90 dB
     - 39.28 dB
     - 39.47 dB
     - extracted gct_core
     - figure
   * - Gain at 1 kHz beside a tone
     - 80 mV at 20 kHz
     - 
     - 39.52 dB
     - 39.14 dB
     - 39.76 dB
     - 33.44 dB
     - 39.45 dB
     - extracted gct_core
     - figure
   * - Gain at 1 kHz beside a tone
     - 80 mV at 30 kHz
     - 
     - 39.53 dB
     - 39.14 dB
     - 39.88 dB
     - 39.54 dB
     - 39.47 dB
     - extracted gct_core
     - figure
   * - Shift of out's mean
     - 20 mV at 20 kHz
     - 
     - -0.8 mV
     - -0.7 mV
     - -0.6 mV
     - 0.3 mV
     - -0.4 mV
     - extracted gct_core
     - figure
   * - Shift of out's mean
     - 40 mV at 20 kHz
     - 
     - -1.4 mV
     - -1.4 mV
     - -0.7 mV
     - 1.1 mV
     - -0.9 mV
     - extracted gct_core
     - figure
   * - Shift of out's mean
     - 80 mV at 20 kHz
     - 
     - -1.5 mV
     - -1.9 mV
     - -1.3 mV
     - -44.6 mV
     - -1.0 mV
     - extracted gct_core
     - figure
   * - Shift of out's mean
     - 80 mV at 30 kHz
     - 
     - -1.8 mV
     - -1.8 mV
     - 0.3 mV
     - -1.8 mV
     - -1.1 mV
     - extracted gct_core
     - figure
   * - ovl raised
     - 80 mV at 20 kHz
     - 
     - 0
     - 0
     - 1
     - 1
     - 0
     - extracted gct_core
     - figure
   * - Gain release after a tone
     - fr high
     - 
     - 6.2 ms
     - 6.2 ms
     - 6.2 ms
     - 6.2 ms
     - 0.5 ms
     - extracted gct_core
     - figure
   * - Gain release after a tone
     - fr low
     - 
     - 0.2 ms
     - 0.5 ms
     - 0.2 ms
     - 0.2 ms
     - 0.5 ms
     - extracted gct_core
     - figure

The drawn GCT core has the figures in the table below.

.. list-table:: Drawn GCT core
   :header-rows: 1
   :widths: 20 16 10 24 12 8

   * - Parameter
     - Conditions
     - Limit
     - tt
     - Netlist
     - Status
   * - GCT offset, sigma
     - 30 mismatch seeds
     - at most 11 mV
     - 5.5 mV
     - extracted gct_core
     - met
   * - GCT core area
     - drawn layout
     - 
     - 13892 um2
     - layout
     - figure
   * - GCT core wiring capacitance
     - drawn layout
     - 
     - 182 fF
     - layout
     - figure
   * - DRC, KLayout and Magic
     - drawn layout
     - clean
     - no violation
     - layout
     - met
   * - LVS against the schematic
     - drawn layout
     - match
     - 14 devices and 12 ports match
     - layout
     - met

The Verilog-A model is compared with the transistors at tt in the table below.

.. list-table:: Model against transistors
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Model
     - Transistors
   * - High-pass corner, code 16
     - 10.22 Hz
     - 10.55 Hz
   * - Midband gain
     - 39.70 dB
     - 39.86 dB
   * - Input noise, 10 Hz to 1 kHz
     - 14.5 uVrms
     - 15.4 uVrms
   * - Recovery from a 50 mV shock, fr high
     - 3.4 ms
     - 3.6 ms
   * - ovl high after that shock
     - 10.1 ms
     - 9.8 ms
   * - Corner error, model against transistors
     - 3.17 %
     - 
   * - Input at 1% THD, 1 kHz, peak
     - 6.2 mV
     - 
   * - Dynamic range, input rms over noise
     - 49.62 dB
     - 

