.. =============================================================================
.. characteristics.rst      Written by python3 -m conserv.tables, not by hand
.. =============================================================================

The figures below come from the run of ``signoff run signoff/conserv.toml`` on 2026-12-26 (signoff 1.6c), which ended in SIGNOFF OPEN. A row over mismatch seeds gives the least and greatest seed at each corner. The channel's electrical characteristics are listed in the table below.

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
     - 39.49 dB
     - 39.09 dB
     - 39.86 dB
     - 39.52 dB
     - 39.40 dB
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - met
   * - High-pass corner
     - code picked at 27 C, at 0 / 27 / 70 C
     - 8 to 12 Hz
     - 10.03 / 9.98 / 10.16 Hz
     - 10.07 / 10.01 / 10.15 Hz
     - 9.99 / 9.94 / 10.17 Hz
     - 9.96 / 9.87 / 10.05 Hz
     - 9.93 / 9.90 / 10.09 Hz
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - met
   * - Output offset
     - untrimmed, 30 mismatch seeds
     - within 50 mV
     - -19.1 to 10.4 mV
     - 
     - 
     - 
     - 
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - met
   * - THD
     - 300 mV peak output, 1 kHz
     - at most -40 dB
     - -45.17 dB
     - -44.16 dB
     - -46.43 dB
     - -44.56 dB
     - -46.13 dB
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - met
   * - Input noise
     - 10 Hz to 1 kHz, 1 nF sensor
     - at most 20 uVrms
     - 15.5 uVrms
     - 15.0 uVrms
     - 16.3 uVrms
     - 13.8 uVrms
     - 17.9 uVrms
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - met
   * - Supply current
     - reference and buffer included
     - at most 25 uA
     - 23.2 uA
     - 
     - 
     - 
     - 
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - met
   * - Model corner against transistors
     - code 16 (model)
     - at most 10 %
     - 3.05 %
     - 
     - 
     - 
     - 
     - model
     - met
   * - Dynamic range (stretch)
     - 1% THD input over noise (model)
     - at least 45 dB
     - 49.65 dB
     - 
     - 
     - 
     - 
     - model
     - stretch, met
   * - Gain after power-up
     - uncharged sensor, code 16
     - 39 to 41 dB
     - 39.49 dB
     - 
     - 
     - 
     - 
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - met
   * - Servo settling
     - 2 mV input step, to 10% of the jump
     - at most 100 ms
     - 32.8 ms
     - 40.8 ms
     - 24.9 ms
     - 24.1 ms
     - 41.0 ms
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - met
   * - Servo undershoot
     - 2 mV input step
     - at most 10 %
     - 1.26 %
     - 1.55 %
     - 0.98 %
     - 0.90 %
     - 1.69 %
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - met
   * - gm1 load loop phase margin
     - 2 pF load
     - at least 60 deg
     - 65.2 deg
     - 65.2 deg
     - 65.3 deg
     - 65.1 deg
     - 65.3 deg
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - met
   * - gm4 attenuator loop phase margin
     - real load
     - at least 60 deg
     - 67.2 deg
     - 64.5 deg
     - 68.8 deg
     - 62.4 deg
     - 70.9 deg
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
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
     - -18.2 to 11.6 mV
     - -20.1 to 9.2 mV
     - -16.8 to 10.9 mV
     - -22.2 to 9.2 mV
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - met
   * - Output offset with inp leakage
     - 20 pA out of / into inp, 70 C
     - within 50 mV
     - -3.5 / 0.4 mV
     - -3.1 / 1.2 mV
     - -3.8 / -0.3 mV
     - -2.3 / 1.0 mV
     - -5.1 / -0.6 mV
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - met
   * - Midband gain, hot and low supply
     - 70 C, 1.7 V
     - 39 to 41 dB
     - 39.53 dB
     - 39.19 dB
     - 39.85 dB
     - 39.61 dB
     - 39.38 dB
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - met
   * - THD, hot and low supply
     - 300 mV peak output, 70 C, 1.7 V
     - at most -40 dB
     - -44.60 dB
     - -44.59 dB
     - -44.75 dB
     - -44.10 dB
     - -44.97 dB
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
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
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - met
   * - out/vdd
     - 100 Hz ripple
     - at most -30 dB
     - -45.37 dB
     - -36.32 dB
     - -43.76 dB
     - -31.77 dB
     - -47.30 dB
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - met
   * - out/vdd
     - 1 kHz ripple
     - at most -30 dB
     - -36.67 dB
     - -36.12 dB
     - -36.95 dB
     - -32.73 dB
     - -35.38 dB
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - met
   * - Brown-out recovery
     - 1 ms at 0.6 V, sensor charged
     - at most 200 ms
     - 54.9 ms
     - 60.8 ms
     - 75.3 ms
     - 39.4 ms
     - 57.8 ms
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - met
   * - Brown-out recovery
     - 1 ms at 1.2 V, sensor charged
     - at most 200 ms
     - 0.2 ms
     - 5.3 ms
     - 0.1 ms
     - 7.4 ms
     - 0.2 ms
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - met
   * - Brown-out recovery
     - 10 us at 0.6 V, sensor charged
     - at most 200 ms
     - 3.4 ms
     - 0.4 ms
     - 7.3 ms
     - 2.3 ms
     - 1.4 ms
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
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
     - 39.49 dB
     - 39.09 dB
     - 39.86 dB
     - 39.52 dB
     - 39.40 dB
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - met
   * - Output buffer loop phase margin
     - 2 pF load
     - at least 60 deg
     - 75.7 deg
     - 75.1 deg
     - 76.3 deg
     - 73.6 deg
     - 77.7 deg
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - met
   * - Buffer shift into sampled 2 pF
     - buffer alone, 1.35 V
     - within 15 mV
     - -8.8 mV
     - -12.0 mV
     - -6.3 mV
     - -12.9 mV
     - -5.7 mV
     - extracted ota_buf
     - met
   * - Output noise, wide band
     - 10 Hz to 10 MHz, 1 nF sensor
     - at most 3 mVrms
     - 2.40 mVrms
     - 2.10 mVrms
     - 2.81 mVrms
     - 2.32 mVrms
     - 2.56 mVrms
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - met
   * - Tone losses with ovl low
     - 1 mV at 1 kHz beside 20 / 40 / 80 mV at 20 kHz, 80 mV at 30 kHz
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - met
   * - ovl trips in range
     - 550 mV peak output, 1 kHz and 10 Hz
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - met
   * - Shock recovery, fr high
     - 50 mV step, to 30 mV of vcm
     - at most 50 ms
     - 3.9 ms
     - 3.9 ms
     - 10.8 ms
     - 10.5 ms
     - 6.9 ms
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - met
   * - Shock recovery, fr high
     - 200 mV step, to 30 mV of vcm
     - at most 100 ms
     - 4.4 ms
     - 4.5 ms
     - 11.2 ms
     - 10.8 ms
     - 7.4 ms
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - met
   * - Shock recovery, fr high
     - 50 mV step ending a 10 mV burst
     - at most 50 ms
     - 4.5 ms
     - 5.6 ms
     - 10.9 ms
     - 10.3 ms
     - 4.9 ms
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - met
   * - Wake-up, fr high
     - uncharged sensor, to 50 mV of vcm
     - at most 200 ms
     - 82.0 ms
     - 117.8 ms
     - 54.8 ms
     - 77.3 ms
     - 146.1 ms
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - met
   * - Wake-up, fr high
     - 50 mV step 50 ms into power-up
     - at most 200 ms
     - 82.2 ms
     - 118.1 ms
     - 51.3 ms
     - 58.2 ms
     - 127.0 ms
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - met
   * - Midband gain, fr low
     - 1 kHz, 1 mV peak input
     - 39 to 41 dB
     - 39.49 dB
     - 39.09 dB
     - 39.86 dB
     - 39.52 dB
     - 39.40 dB
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - met
   * - ovl rises during a tone, fr high
     - 3 ms of 500 mV at 20 kHz
     - at most 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - met
   * - Gain release after a tone
     - fr high less fr low
     - at most 0 ms
     - 6.0 ms
     - 5.8 ms
     - 6.0 ms
     - 6.0 ms
     - 0 ms
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - unmet
   * - Wake-up after power-up
     - uncharged sensor, code 16
     - 
     - 0.12 s
     - 
     - 
     - 
     - 
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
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
     - 3.17 kHz
     - 2.66 kHz
     - 3.89 kHz
     - 4.27 kHz
     - 2.44 kHz
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - figure
   * - out/vdd
     - 2 kHz ripple
     - 
     - -32.10 dB
     - -34.95 dB
     - -31.76 dB
     - -32.45 dB
     - -31.75 dB
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - figure
   * - out/vdd
     - 5 kHz ripple
     - 
     - -35.67 dB
     - -53.03 dB
     - -30.80 dB
     - -36.05 dB
     - -45.35 dB
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - figure
   * - out/vdd
     - 10 kHz ripple
     - 
     - -44.28 dB
     - -39.81 dB
     - -51.13 dB
     - -44.42 dB
     - -40.15 dB
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - figure
   * - out/vdd, highest
     - 1 to 10 kHz ripple
     - 
     - -31.12 dB
     - -34.94 dB
     - -29.48 dB
     - -32.45 dB
     - -31.75 dB
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - figure
   * - Gain at 1 kHz beside a tone
     - 20 mV at 20 kHz
     - 
     - 39.48 dB
     - 39.09 dB
     - 39.86 dB
     - 39.52 dB
     - 39.39 dB
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - figure
   * - Gain at 1 kHz beside a tone
     - 40 mV at 20 kHz
     - 
     - 39.48 dB
     - 39.09 dB
     - 39.84 dB
     - 39.50 dB
     - 39.39 dB
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - figure
   * - Gain at 1 kHz beside a tone
     - 80 mV at 20 kHz
     - 
     - 39.47 dB
     - 39.08 dB
     - 39.80 dB
     - 36.27 dB
     - 39.39 dB
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - figure
   * - Gain at 1 kHz beside a tone
     - 80 mV at 30 kHz
     - 
     - 39.48 dB
     - 39.09 dB
     - 39.84 dB
     - 39.51 dB
     - 39.39 dB
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - figure
   * - Shift of out's mean
     - 20 mV at 20 kHz
     - 
     - -0.8 mV
     - -0.6 mV
     - -0.7 mV
     - -1.1 mV
     - -0.5 mV
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - figure
   * - Shift of out's mean
     - 40 mV at 20 kHz
     - 
     - -1.3 mV
     - -1.3 mV
     - -1.1 mV
     - -1.6 mV
     - -1.0 mV
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - figure
   * - Shift of out's mean
     - 80 mV at 20 kHz
     - 
     - -1.6 mV
     - -2.0 mV
     - -0.031 mV
     - -21.2 mV
     - -1.8 mV
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - figure
   * - Shift of out's mean
     - 80 mV at 30 kHz
     - 
     - -1.7 mV
     - -1.7 mV
     - -0.9 mV
     - -1.6 mV
     - -1.4 mV
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - figure
   * - ovl raised
     - 80 mV at 20 kHz
     - 
     - 0
     - 0
     - 1
     - 1
     - 0
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - figure
   * - Gain release after a tone
     - fr high
     - 
     - 6.2 ms
     - 6.2 ms
     - 6.2 ms
     - 6.2 ms
     - 0.5 ms
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - figure
   * - Gain release after a tone
     - fr low
     - 
     - 0.2 ms
     - 0.5 ms
     - 0.2 ms
     - 0.2 ms
     - 0.5 ms
     - extracted detector, gct_core, ota_buf, ota_gm0, ota_gm1
     - figure

The drawn blocks' figures come from ``signoff run signoff/detector.toml`` on 2026-12-26 (SIGNOFF PASS), ``signoff run signoff/gct_core.toml`` on 2026-12-26 (SIGNOFF PASS), ``signoff run signoff/ota_buf.toml`` on 2026-12-26 (SIGNOFF PASS), ``signoff run signoff/ota_gm0.toml`` on 2026-12-26 (SIGNOFF PASS), ``signoff run signoff/ota_gm1.toml`` on 2026-12-26 (SIGNOFF PASS). The drawn blocks take 182579 um2 in all. Each drawn block has the figures in the table below.

.. list-table:: Drawn blocks
   :header-rows: 1
   :widths: 20 16 10 24 12 8

   * - Parameter
     - Conditions
     - Limit
     - tt
     - Netlist
     - Status
   * - Detector upper threshold below vdd
     - block alone, ib 250 nA, amp swept
     - 60 to 135 mV
     - 92.5 mV
     - extracted detector
     - met
   * - detector area
     - drawn layout
     - 
     - 45468 um2
     - layout
     - figure
   * - detector wiring capacitance
     - drawn layout
     - 
     - 2230 fF
     - layout
     - figure
   * - detector DRC, KLayout and Magic
     - drawn layout
     - clean
     - no violation
     - layout
     - met
   * - detector LVS against the schematic
     - drawn layout
     - match
     - 113 devices and 9 ports match
     - layout
     - met
   * - GCT offset, sigma
     - 30 mismatch seeds
     - at most 11 mV
     - 5.5 mV
     - extracted gct_core
     - met
   * - gct_core area
     - drawn layout
     - 
     - 13892 um2
     - layout
     - figure
   * - gct_core wiring capacitance
     - drawn layout
     - 
     - 182 fF
     - layout
     - figure
   * - gct_core DRC, KLayout and Magic
     - drawn layout
     - clean
     - no violation
     - layout
     - met
   * - gct_core LVS against the schematic
     - drawn layout
     - match
     - 14 devices and 12 ports match
     - layout
     - met
   * - Output buffer offset, sigma
     - unity gain at 1.0 V, 30 mismatch seeds
     - at most 1.5 mV
     - 1.2 mV
     - extracted ota_buf
     - met
   * - ota_buf area
     - drawn layout
     - 
     - 10409 um2
     - layout
     - figure
   * - ota_buf wiring capacitance
     - drawn layout
     - 
     - 636 fF
     - layout
     - figure
   * - ota_buf DRC, KLayout and Magic
     - drawn layout
     - clean
     - no violation
     - layout
     - met
   * - ota_buf LVS against the schematic
     - drawn layout
     - match
     - 20 devices and 6 ports match
     - layout
     - met
   * - OTA0 transconductance
     - block alone, ib 250 nA, inputs at 1.0 V, 1 Hz
     - 12 to 21 uS
     - 15.995 uS
     - extracted ota_gm0
     - met
   * - ota_gm0 area
     - drawn layout
     - 
     - 58963 um2
     - layout
     - figure
   * - ota_gm0 wiring capacitance
     - drawn layout
     - 
     - 5702 fF
     - layout
     - figure
   * - ota_gm0 DRC, KLayout and Magic
     - drawn layout
     - clean
     - no violation
     - layout
     - met
   * - ota_gm0 LVS against the schematic
     - drawn layout
     - match
     - 34 devices and 6 ports match
     - layout
     - met
   * - OTA1 transconductance
     - block alone, ib 250 nA, inputs at 1.0 V
     - 110 to 235 nS
     - 159.567 nS
     - extracted ota_gm1
     - met
   * - ota_gm1 area
     - drawn layout
     - 
     - 53846 um2
     - layout
     - figure
   * - ota_gm1 wiring capacitance
     - drawn layout
     - 
     - 1606 fF
     - layout
     - figure
   * - ota_gm1 DRC, KLayout and Magic
     - drawn layout
     - clean
     - no violation
     - layout
     - met
   * - ota_gm1 LVS against the schematic
     - drawn layout
     - match
     - 28 devices and 7 ports match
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
     - 10.20 Hz
     - 10.52 Hz
   * - Midband gain
     - 39.67 dB
     - 39.83 dB
   * - Input noise, 10 Hz to 1 kHz
     - 14.6 uVrms
     - 15.5 uVrms
   * - Recovery from a 50 mV shock, fr high
     - 3.5 ms
     - 12.1 ms
   * - ovl high after that shock
     - 10.6 ms
     - 10.4 ms
   * - Corner error, model against transistors
     - 3.05 %
     - 
   * - Input at 1% THD, 1 kHz, peak
     - 6.3 mV
     - 
   * - Dynamic range, input rms over noise
     - 49.65 dB
     - 

