.. =============================================================================
.. characteristics.rst      Written by python3 -m conserv.tables, not by hand
.. =============================================================================

The figures below come from the run of ``signoff run signoff/conserv.toml`` on 2026-12-25 (signoff 1.6c), which ended in SIGNOFF PASS, and from the run of ``signoff run signoff/gct_core.toml`` on 2026-12-25, which ended in SIGNOFF PASS. A row over mismatch seeds gives the least and greatest seed at each corner. The channel's electrical characteristics are listed in the table below.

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
     - 40.00 dB
     - 39.71 dB
     - 40.30 dB
     - 39.88 dB
     - 40.15 dB
     - extracted gct_core
     - met
   * - High-pass corner
     - code picked at 27 C, at 0 / 27 / 70 C
     - 8 to 12 Hz
     - 10.04 / 10.00 / 10.21 Hz
     - 10.07 / 10.01 / 10.18 Hz
     - 10.00 / 9.96 / 10.20 Hz
     - 9.97 / 9.87 / 10.08 Hz
     - 9.93 / 9.91 / 10.11 Hz
     - extracted gct_core
     - met
   * - Output offset
     - untrimmed, 30 mismatch seeds
     - within 50 mV
     - -19.9 to 15.6 mV
     - -18.2 to 16.2 mV
     - -21.7 to 15.1 mV
     - 
     - 
     - extracted gct_core
     - met
   * - THD
     - 300 mV peak output, 1 kHz
     - at most -40 dB
     - -45.06 dB
     - -44.22 dB
     - -46.16 dB
     - -44.57 dB
     - -45.65 dB
     - extracted gct_core
     - met
   * - Input noise
     - 10 Hz to 1 kHz, 1 nF sensor
     - at most 20 uVrms
     - 14.2 uVrms
     - 13.6 uVrms
     - 15.0 uVrms
     - 12.7 uVrms
     - 16.2 uVrms
     - extracted gct_core
     - met
   * - Supply current
     - reference and buffer included
     - at most 25 uA
     - 20.0 uA
     - 
     - 
     - 
     - 
     - extracted gct_core
     - met
   * - Model corner against transistors
     - code 16 (model)
     - at most 10 %
     - 0.81 %
     - 
     - 
     - 
     - 
     - model
     - met
   * - Dynamic range (stretch)
     - 1% THD input over noise (model)
     - at least 45 dB
     - 49.91 dB
     - 
     - 
     - 
     - 
     - model
     - stretch, met
   * - Gain after power-up
     - uncharged sensor, code 16
     - 39 to 41 dB
     - 39.99 dB
     - 
     - 
     - 
     - 
     - extracted gct_core
     - met
   * - Servo settling
     - 2 mV input step, to 10% of the jump
     - at most 100 ms
     - 31.4 ms
     - 39.2 ms
     - 24.0 ms
     - 23.2 ms
     - 39.5 ms
     - extracted gct_core
     - met
   * - Servo undershoot
     - 2 mV input step
     - at most 10 %
     - 1.10 %
     - 1.38 %
     - 0.83 %
     - 0.79 %
     - 1.40 %
     - extracted gct_core
     - met
   * - gm1 load loop phase margin
     - 2 pF load
     - at least 60 deg
     - 65.3 deg
     - 65.3 deg
     - 65.2 deg
     - 65.1 deg
     - 65.5 deg
     - extracted gct_core
     - met
   * - gm4 attenuator loop phase margin
     - real load
     - at least 60 deg
     - 66.2 deg
     - 63.6 deg
     - 67.9 deg
     - 62.0 deg
     - 69.6 deg
     - extracted gct_core
     - met
   * - Reference start-up
     - 10 us / 1 ms supply ramp
     - at most 200 us
     - 23.1 / 71.5 us
     - 24.4 / 45.5 us
     - 19.9 / 76.4 us
     - 20.9 / 18.5 us
     - 24.0 / 81.5 us
     - schematic
     - met
   * - Output offset with inp leakage
     - 20 pA out of / into inp, 70 C
     - within 50 mV
     - -3.3 / 0.7 mV
     - -2.9 / 1.6 mV
     - -3.6 / 0.051 mV
     - -2.0 / 1.4 mV
     - -4.9 / -0.2 mV
     - extracted gct_core
     - met
   * - Midband gain, hot and low supply
     - 70 C, 1.7 V
     - 39 to 41 dB
     - 40.07 dB
     - 39.87 dB
     - 40.28 dB
     - 40.00 dB
     - 40.13 dB
     - extracted gct_core
     - met
   * - THD, hot and low supply
     - 300 mV peak output, 70 C, 1.7 V
     - at most -40 dB
     - -44.38 dB
     - -44.36 dB
     - -44.51 dB
     - -43.81 dB
     - -44.67 dB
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
     - -48.10 dB
     - -51.99 dB
     - -44.37 dB
     - -41.11 dB
     - -42.09 dB
     - extracted gct_core
     - met
   * - out/vdd
     - 1 kHz ripple
     - at most -30 dB
     - -33.21 dB
     - -32.33 dB
     - -33.65 dB
     - -33.87 dB
     - -31.31 dB
     - extracted gct_core
     - met
   * - Brown-out recovery
     - 1 ms at 0.6 V, sensor charged
     - at most 200 ms
     - 59.1 ms
     - 67.5 ms
     - 46.6 ms
     - 43.8 ms
     - 71.4 ms
     - extracted gct_core
     - met
   * - Brown-out recovery
     - 1 ms at 1.2 V, sensor charged
     - at most 200 ms
     - 5.6 ms
     - 5.0 ms
     - 1.1 ms
     - 7.3 ms
     - 0.2 ms
     - extracted gct_core
     - met
   * - Brown-out recovery
     - 10 us at 0.6 V, sensor charged
     - at most 200 ms
     - 12.6 ms
     - 7.5 ms
     - 17.1 ms
     - 9.8 ms
     - 19.9 ms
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
     - 40.00 dB
     - 39.72 dB
     - 40.30 dB
     - 39.88 dB
     - 40.15 dB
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
     - 2.30 mVrms
     - 2.00 mVrms
     - 2.71 mVrms
     - 2.22 mVrms
     - 2.46 mVrms
     - extracted gct_core
     - met
   * - Wake-up after power-up
     - uncharged sensor, code 16
     - 
     - 3.27 s
     - 
     - 
     - 
     - 
     - extracted gct_core
     - figure
   * - vcm start-up
     - 10 us / 1 ms ramp, from 90%
     - 
     - 68.6 / 0 us
     - 99.4 / 90.0 us
     - 29.9 / 0 us
     - 23.8 / 75.5 us
     - 103.5 / 0 us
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
     - 66.0 ms
     - 94.3 ms
     - 46.7 ms
     - 54.8 ms
     - 84.2 ms
     - schematic
     - figure
   * - Upper -3 dB corner
     - against the 1 kHz gain
     - 
     - 4.30 kHz
     - 3.51 kHz
     - 5.41 kHz
     - 5.96 kHz
     - 3.19 kHz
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
     - 10.47 Hz
     - 10.56 Hz
   * - Midband gain
     - 39.97 dB
     - 40.00 dB
   * - Input noise, 10 Hz to 1 kHz
     - 13.3 uVrms
     - 14.2 uVrms
   * - Corner error, model against transistors
     - 0.81 %
     - 
   * - Input at 1% THD, 1 kHz, peak
     - 5.9 mV
     - 
   * - Dynamic range, input rms over noise
     - 49.91 dB
     - 

