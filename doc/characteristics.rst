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
     - 39.51 dB
     - 39.12 dB
     - 39.88 dB
     - 39.54 dB
     - 39.43 dB
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - met
   * - High-pass corner
     - code picked at 27 C, at 0 / 27 / 70 C
     - 8 to 12 Hz
     - 10.00 / 10.02 / 10.29 Hz
     - 10.02 / 10.03 / 10.27 Hz
     - 9.98 / 9.99 / 10.31 Hz
     - 9.93 / 9.91 / 10.18 Hz
     - 9.90 / 9.94 / 10.21 Hz
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - met
   * - Output offset
     - untrimmed, 30 mismatch seeds
     - within 50 mV
     - -14.4 to 13.2 mV
     - 
     - 
     - 
     - 
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - met
   * - THD
     - 300 mV peak output, 1 kHz
     - at most -40 dB
     - -45.08 dB
     - -44.09 dB
     - -46.33 dB
     - -44.49 dB
     - -46.00 dB
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - met
   * - Input noise
     - 10 Hz to 1 kHz, 1 nF sensor
     - at most 20 uVrms
     - 16.4 uVrms
     - 15.9 uVrms
     - 17.1 uVrms
     - 14.6 uVrms
     - 18.9 uVrms
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - met
   * - Supply current
     - reference and buffer included
     - at most 25 uA
     - 23.6 uA
     - 
     - 
     - 
     - 
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - met
   * - Model corner against transistors
     - code 16 (model)
     - at most 10 %
     - 3.56 %
     - 
     - 
     - 
     - 
     - model
     - met
   * - Dynamic range (stretch)
     - 1% THD input over noise (model)
     - at least 45 dB
     - 49.14 dB
     - 
     - 
     - 
     - 
     - model
     - stretch, met
   * - Gain after power-up
     - uncharged sensor, code 16
     - 39 to 41 dB
     - 39.51 dB
     - 
     - 
     - 
     - 
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - met
   * - Servo settling
     - 2 mV input step, to 10% of the jump
     - at most 100 ms
     - 32.7 ms
     - 41.1 ms
     - 24.7 ms
     - 24.2 ms
     - 40.7 ms
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - met
   * - Servo undershoot
     - 2 mV input step
     - at most 10 %
     - 1.15 %
     - 1.44 %
     - 0.88 %
     - 0.81 %
     - 1.55 %
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - met
   * - gm1 load loop phase margin
     - 2 pF load
     - at least 60 deg
     - 65.1 deg
     - 65.1 deg
     - 65.2 deg
     - 65.1 deg
     - 65.3 deg
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - met
   * - gm4 attenuator loop phase margin
     - real load
     - at least 60 deg
     - 69.0 deg
     - 67.3 deg
     - 70.0 deg
     - 65.3 deg
     - 72.0 deg
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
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
   * - ovl rises during a tone, fr high
     - 3 ms of 500 mV at 20 kHz
     - at most 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - met
   * - Gain release after a tone
     - fr high less fr low
     - at most 0 ms
     - 6.0 ms
     - 5.8 ms
     - 6.0 ms
     - 6.0 ms
     - 0 ms
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - unmet
   * - Shock recovery, fr high
     - 50 mV step, to 30 mV of vcm
     - at most 50 ms
     - 3.9 ms
     - 3.7 ms
     - 10.5 ms
     - 10.0 ms
     - 6.9 ms
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - met
   * - Shock recovery, fr high
     - 200 mV step, to 30 mV of vcm
     - at most 100 ms
     - 4.3 ms
     - 4.3 ms
     - 10.9 ms
     - 10.4 ms
     - 7.3 ms
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - met
   * - Shock recovery, fr high
     - 50 mV step ending a 10 mV burst
     - at most 50 ms
     - 4.4 ms
     - 5.7 ms
     - 10.7 ms
     - 9.8 ms
     - 5.0 ms
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - met
   * - Gain on held samples
     - 2 pF at 20 kS/s, reset to vss
     - 39 to 41 dB
     - 39.51 dB
     - 39.13 dB
     - 39.88 dB
     - 39.54 dB
     - 39.43 dB
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - met
   * - Tone losses with ovl low
     - 1 mV at 1 kHz beside 20 / 40 / 80 mV at 20 kHz, 80 mV at 30 kHz
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - met
   * - Brown-out recovery
     - 1 ms at 0.6 V, sensor charged
     - at most 200 ms
     - 83.3 ms
     - 63.0 ms
     - 94.9 ms
     - 67.7 ms
     - 116.3 ms
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - met
   * - Brown-out recovery
     - 1 ms at 1.2 V, sensor charged
     - at most 200 ms
     - 0.2 ms
     - 4.0 ms
     - 0.1 ms
     - 7.2 ms
     - 0.2 ms
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - met
   * - Brown-out recovery
     - 10 us at 0.6 V, sensor charged
     - at most 200 ms
     - 1.4 ms
     - 0.4 ms
     - 5.8 ms
     - 1.3 ms
     - 0.4 ms
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - met
   * - Output offset
     - untrimmed, 30 mismatch seeds, corners other than tt
     - within 50 mV
     - 
     - -11.7 to 15.0 mV
     - -17.1 to 11.3 mV
     - -10.6 to 14.5 mV
     - -19.7 to 10.5 mV
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - met
   * - Output offset with inp leakage
     - 20 pA out of / into inp, 70 C
     - within 50 mV
     - -7.2 / 0.7 mV
     - -6.4 / 2.3 mV
     - -7.6 / -0.7 mV
     - -4.6 / 2.1 mV
     - -10.4 / -1.3 mV
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - met
   * - Midband gain, hot and low supply
     - 70 C, 1.7 V
     - 39 to 41 dB
     - 39.56 dB
     - 39.22 dB
     - 39.87 dB
     - 39.63 dB
     - 39.42 dB
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - met
   * - THD, hot and low supply
     - 300 mV peak output, 70 C, 1.7 V
     - at most -40 dB
     - -44.54 dB
     - -44.52 dB
     - -44.69 dB
     - -44.06 dB
     - -44.89 dB
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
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
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - met
   * - out/vdd
     - 100 Hz ripple
     - at most -30 dB
     - -45.62 dB
     - -38.46 dB
     - -43.90 dB
     - -32.49 dB
     - -43.84 dB
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - met
   * - out/vdd
     - 1 kHz ripple
     - at most -30 dB
     - -37.95 dB
     - -40.60 dB
     - -37.75 dB
     - -35.85 dB
     - -35.70 dB
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - met
   * - vcmq settling after ramp
     - 10 ms supply ramp
     - at most 50 ms
     - 0 ms
     - 0 ms
     - 0 ms
     - 0 ms
     - 0 ms
     - extracted ota_gm3, ota_gm4
     - met
   * - vcmq settling after ramp
     - 100 ms supply ramp
     - at most 50 ms
     - 0 ms
     - 0 ms
     - 0 ms
     - 0 ms
     - 0 ms
     - extracted ota_gm3, ota_gm4
     - met
   * - vcmq settling after ramp
     - 300 ms supply ramp
     - at most 50 ms
     - 0 ms
     - 0 ms
     - 0 ms
     - 0 ms
     - 0 ms
     - extracted ota_gm3, ota_gm4
     - met
   * - vcmq settling after ramp
     - 1 s supply ramp
     - at most 50 ms
     - 0 ms
     - 0 ms
     - 0 ms
     - 0 ms
     - 0 ms
     - extracted ota_gm3, ota_gm4
     - met
   * - Output buffer loop phase margin
     - 2 pF load
     - at least 60 deg
     - 75.5 deg
     - 74.9 deg
     - 76.2 deg
     - 73.5 deg
     - 77.6 deg
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - met
   * - Buffer shift into sampled 2 pF
     - buffer alone, 1.35 V
     - within 15 mV
     - -8.9 mV
     - -12.1 mV
     - -6.4 mV
     - -13.0 mV
     - -5.8 mV
     - extracted ota_buf
     - met
   * - Output noise, wide band
     - 10 Hz to 10 MHz, 1 nF sensor
     - at most 3 mVrms
     - 2.54 mVrms
     - 2.23 mVrms
     - 2.96 mVrms
     - 2.46 mVrms
     - 2.70 mVrms
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - met
   * - ovl trips in range
     - 550 mV peak output, 1 kHz and 10 Hz
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - met
   * - Wake-up, fr high
     - uncharged sensor, to 50 mV of vcm
     - at most 200 ms
     - 110.1 ms
     - 119.0 ms
     - 55.6 ms
     - 76.6 ms
     - 88.1 ms
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - met
   * - Wake-up, fr high
     - 50 mV step 50 ms into power-up
     - at most 200 ms
     - 84.7 ms
     - 118.7 ms
     - 50.8 ms
     - 53.9 ms
     - 116.4 ms
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - met
   * - Midband gain, fr low
     - 1 kHz, 1 mV peak input
     - 39 to 41 dB
     - 39.51 dB
     - 39.12 dB
     - 39.88 dB
     - 39.54 dB
     - 39.43 dB
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - met
   * - Wake-up after power-up
     - uncharged sensor, code 16
     - 
     - 0.10 s
     - 
     - 
     - 
     - 
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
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
     - extracted ota_gm3, ota_gm4
     - figure
   * - vcmq switch hold after trip
     - 1 s supply ramp
     - 
     - 66.5 ms
     - 94.3 ms
     - 46.0 ms
     - 54.7 ms
     - 84.0 ms
     - extracted ota_gm3, ota_gm4
     - figure
   * - Upper -3 dB corner
     - against the 1 kHz gain
     - 
     - 3.25 kHz
     - 2.71 kHz
     - 4.00 kHz
     - 4.40 kHz
     - 2.49 kHz
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - figure
   * - out/vdd
     - 2 kHz ripple
     - 
     - -33.67 dB
     - -38.35 dB
     - -33.27 dB
     - -36.15 dB
     - -32.52 dB
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - figure
   * - out/vdd
     - 5 kHz ripple
     - 
     - -36.62 dB
     - -42.53 dB
     - -32.06 dB
     - -40.50 dB
     - -42.57 dB
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - figure
   * - out/vdd
     - 10 kHz ripple
     - 
     - -41.74 dB
     - -38.36 dB
     - -43.25 dB
     - -35.87 dB
     - -39.60 dB
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - figure
   * - out/vdd, highest
     - 1 to 10 kHz ripple
     - 
     - -32.62 dB
     - -38.35 dB
     - -30.90 dB
     - -35.78 dB
     - -32.52 dB
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - figure
   * - Gain at 1 kHz beside a tone
     - 20 mV at 20 kHz
     - 
     - 39.51 dB
     - 39.12 dB
     - 39.88 dB
     - 39.44 dB
     - 39.43 dB
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - figure
   * - Gain at 1 kHz beside a tone
     - 40 mV at 20 kHz
     - 
     - 39.50 dB
     - 39.12 dB
     - 39.86 dB
     - 39.33 dB
     - 39.43 dB
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - figure
   * - Gain at 1 kHz beside a tone
     - 80 mV at 20 kHz
     - 
     - 39.49 dB
     - 39.11 dB
     - 39.81 dB
     - 34.79 dB
     - 39.42 dB
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - figure
   * - Gain at 1 kHz beside a tone
     - 80 mV at 30 kHz
     - 
     - 39.50 dB
     - 39.12 dB
     - 39.87 dB
     - 39.49 dB
     - 39.43 dB
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - figure
   * - Shift of out's mean
     - 20 mV at 20 kHz
     - 
     - -0.7 mV
     - -0.6 mV
     - -0.8 mV
     - -0.6 mV
     - -0.5 mV
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - figure
   * - Shift of out's mean
     - 40 mV at 20 kHz
     - 
     - -1.3 mV
     - -1.3 mV
     - -0.9 mV
     - -0.6 mV
     - -0.9 mV
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - figure
   * - Shift of out's mean
     - 80 mV at 20 kHz
     - 
     - -1.4 mV
     - -1.8 mV
     - -0.2 mV
     - -28.8 mV
     - -1.5 mV
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - figure
   * - Shift of out's mean
     - 80 mV at 30 kHz
     - 
     - -1.7 mV
     - -1.7 mV
     - -0.7 mV
     - -1.4 mV
     - -1.3 mV
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - figure
   * - ovl raised
     - 80 mV at 20 kHz
     - 
     - 0
     - 0
     - 1
     - 1
     - 0
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - figure
   * - Gain release after a tone
     - fr high
     - 
     - 6.2 ms
     - 6.2 ms
     - 6.2 ms
     - 6.2 ms
     - 0.5 ms
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - figure
   * - Gain release after a tone
     - fr low
     - 
     - 0.2 ms
     - 0.5 ms
     - 0.2 ms
     - 0.2 ms
     - 0.5 ms
     - extracted cint, detector, gct_core, gct_output, ota_buf, ota_gm0, ota_gm1, ota_gm3, ota_gm4, trim_dac
     - figure

The drawn blocks' figures come from ``signoff run signoff/cint.toml`` on 2026-12-26 (SIGNOFF PASS), ``signoff run signoff/detector.toml`` on 2026-12-26 (SIGNOFF PASS), ``signoff run signoff/gct_core.toml`` on 2026-12-26 (SIGNOFF PASS), ``signoff run signoff/gct_output.toml`` on 2026-12-26 (SIGNOFF PASS), ``signoff run signoff/ota_buf.toml`` on 2026-12-26 (SIGNOFF PASS), ``signoff run signoff/ota_gm0.toml`` on 2026-12-26 (SIGNOFF PASS), ``signoff run signoff/ota_gm1.toml`` on 2026-12-26 (SIGNOFF PASS), ``signoff run signoff/ota_gm3.toml`` on 2026-12-26 (SIGNOFF PASS), ``signoff run signoff/ota_gm4.toml`` on 2026-12-26 (SIGNOFF PASS), ``signoff run signoff/trim_dac.toml`` on 2026-12-26 (SIGNOFF PASS). The drawn blocks take 377683 um2 in all. Each drawn block has the figures in the table below.

.. list-table:: Drawn blocks
   :header-rows: 1
   :widths: 20 16 10 24 12 8

   * - Parameter
     - Conditions
     - Limit
     - tt
     - Netlist
     - Status
   * - Integrating capacitor
     - block alone, int to vss at 10 Hz
     - 25 to 35 pF
     - 30.536 pF
     - extracted cint
     - met
   * - cint area
     - drawn layout
     - 
     - 18989 um2
     - layout
     - figure
   * - cint wiring capacitance
     - drawn layout
     - 
     - 356 fF
     - layout
     - figure
   * - cint DRC, KLayout and Magic
     - drawn layout
     - clean
     - no violation
     - layout
     - met
   * - cint LVS against the schematic
     - drawn layout
     - match
     - 10 devices and 2 ports match
     - layout
     - met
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
     - 1941 fF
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
   * - GCT output stage offset current, sigma
     - block alone, int at 1.0 V, 30 mismatch seeds
     - 1.1 to 2.6 pA
     - 1.950 pA
     - extracted gct_output
     - met
   * - gct_output area
     - drawn layout
     - 
     - 36136 um2
     - layout
     - figure
   * - gct_output wiring capacitance
     - drawn layout
     - 
     - 1992 fF
     - layout
     - figure
   * - gct_output DRC, KLayout and Magic
     - drawn layout
     - clean
     - no violation
     - layout
     - met
   * - gct_output LVS against the schematic
     - drawn layout
     - match
     - 32 devices and 12 ports match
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
     - 590 fF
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
     - 4594 fF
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
     - 1394 fF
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
   * - OTA3 transconductance
     - block alone, ib 250 nA, inputs at 1.0 V
     - 250 to 620 nS
     - 392.102 nS
     - extracted ota_gm3
     - met
   * - ota_gm3 area
     - drawn layout
     - 
     - 34096 um2
     - layout
     - figure
   * - ota_gm3 wiring capacitance
     - drawn layout
     - 
     - 1238 fF
     - layout
     - figure
   * - ota_gm3 DRC, KLayout and Magic
     - drawn layout
     - clean
     - no violation
     - layout
     - met
   * - ota_gm3 LVS against the schematic
     - drawn layout
     - match
     - 18 devices and 6 ports match
     - layout
     - met
   * - OTA4 transconductance
     - block alone, ib 250 nA, inputs at 1.0 V
     - 3.8 to 9.4 uS
     - 6.000 uS
     - extracted ota_gm4
     - met
   * - ota_gm4 area
     - drawn layout
     - 
     - 60066 um2
     - layout
     - figure
   * - ota_gm4 wiring capacitance
     - drawn layout
     - 
     - 3397 fF
     - layout
     - figure
   * - ota_gm4 DRC, KLayout and Magic
     - drawn layout
     - clean
     - no violation
     - layout
     - met
   * - ota_gm4 LVS against the schematic
     - drawn layout
     - match
     - 25 devices and 6 ports match
     - layout
     - met
   * - Trim DAC top bit
     - block alone, tail at code 16 over code 0
     - 1.63 to 1.75
     - 2
     - extracted trim_dac
     - met
   * - trim_dac area
     - drawn layout
     - 
     - 45818 um2
     - layout
     - figure
   * - trim_dac wiring capacitance
     - drawn layout
     - 
     - 2710 fF
     - layout
     - figure
   * - trim_dac DRC, KLayout and Magic
     - drawn layout
     - clean
     - no violation
     - layout
     - met
   * - trim_dac LVS against the schematic
     - drawn layout
     - match
     - 110 devices and 10 ports match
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
     - 10.19 Hz
     - 10.56 Hz
   * - Midband gain
     - 39.68 dB
     - 39.84 dB
   * - Input noise, 10 Hz to 1 kHz
     - 15.3 uVrms
     - 16.4 uVrms
   * - Recovery from a 50 mV shock, fr high
     - 3.5 ms
     - 2.1 ms
   * - ovl high after that shock
     - 10.3 ms
     - 10.1 ms
   * - Corner error, model against transistors
     - 3.56 %
     - 
   * - Input at 1% THD, 1 kHz, peak
     - 6.2 mV
     - 
   * - Dynamic range, input rms over noise
     - 49.14 dB
     - 

