.. =============================================================================
.. characteristics.rst      Written by python3 -m conserv.tables, not by hand
.. =============================================================================

The figures below come from the run of ``signoff run signoff/conserv.toml`` on 2026-12-25 (signoff 1.6c), which ended in SIGNOFF PASS, and from the run of ``signoff run signoff/gct_core.toml`` on 2026-12-25, which ended in SIGNOFF PASS. A row over mismatch seeds gives the least and greatest seed at each corner. The channel's electrical characteristics are listed in the table below.

.. list-table:: Electrical characteristics
   :header-rows: 1
   :widths: 18 18 10 10 10 10 10 6

   * - Parameter
     - Conditions
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Netlist
     - Status
   * - Midband gain
     - 1 kHz, 1 mV peak input
     - 39 to 41 dB
     - 40.00 dB
     - 39.70 dB
     - 40.20 dB
     - extracted gct_core
     - met
   * - High-pass corner
     - code picked at 27 C, at 0 / 27 / 70 C
     - 8 to 12 Hz
     - 10.10 / 10.10 / 10.33 Hz
     - 9.94 / 9.97 / 10.21 Hz
     - 10.11 / 10.07 / 10.30 Hz
     - extracted gct_core
     - met
   * - Output offset
     - untrimmed, 30 mismatch seeds
     - within 50 mV
     - -18.8 to 8.6 mV
     - -17.8 to 9.5 mV
     - -19.5 to 7.9 mV
     - extracted gct_core
     - met
   * - THD
     - 300 mV peak output, 1 kHz
     - at most -40 dB
     - -46.34 dB
     - -44.88 dB
     - -48.74 dB
     - extracted gct_core
     - met
   * - Input noise
     - 10 Hz to 1 kHz, 1 nF sensor
     - at most 20 uVrms
     - 13.9 uVrms
     - 13.4 uVrms
     - 14.6 uVrms
     - extracted gct_core
     - met
   * - Supply current
     - reference and buffer included
     - at most 25 uA
     - 19.0 uA
     - 
     - 
     - extracted gct_core
     - met
   * - Model corner against transistors
     - code 16 (model)
     - at most 10 %
     - 1.02 %
     - 
     - 
     - model
     - met
   * - Dynamic range (stretch)
     - 1% THD input over noise (model)
     - at least 45 dB
     - 49.98 dB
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
     - extracted gct_core
     - met
   * - Servo settling
     - 2 mV input step, to 10% of the jump
     - at most 100 ms
     - 31.3 ms
     - 38.4 ms
     - 24.4 ms
     - extracted gct_core
     - met
   * - Servo undershoot
     - 2 mV input step
     - at most 10 %
     - 1.14 %
     - 1.41 %
     - 0.87 %
     - extracted gct_core
     - met
   * - gm1 load loop phase margin
     - 2 pF load
     - at least 60 deg
     - 101.6 deg
     - 106.9 deg
     - 96.5 deg
     - extracted gct_core
     - met
   * - gm4 attenuator loop phase margin
     - real load
     - at least 60 deg
     - 67.5 deg
     - 65.6 deg
     - 68.7 deg
     - extracted gct_core
     - met
   * - Reference start-up
     - 10 us / 1 ms supply ramp
     - at most 200 us
     - 26.1 / 72.5 us
     - 23.1 / 44.0 us
     - 18.9 / 76.5 us
     - schematic
     - met
   * - Output offset with inp leakage
     - 20 pA out of / into inp, 70 C
     - within 50 mV
     - -3.3 / 0.7 mV
     - -2.7 / 1.6 mV
     - -3.7 / -0.0067 mV
     - extracted gct_core
     - met
   * - Midband gain, hot and low supply
     - 70 C, 1.7 V
     - 39 to 41 dB
     - 40.08 dB
     - 39.98 dB
     - 40.18 dB
     - extracted gct_core
     - met
   * - THD, hot and low supply
     - 300 mV peak output, 70 C, 1.7 V
     - at most -40 dB
     - -44.56 dB
     - -43.18 dB
     - -45.56 dB
     - extracted gct_core
     - met
   * - vcm level
     - 0 / 27 / 70 C
     - 0.97 to 1.03 V
     - 1.002 / 0.999 / 0.996 V
     - 1.016 / 1.012 / 1.009 V
     - 0.991 / 0.988 / 0.986 V
     - schematic
     - met
   * - Trim code picked
     - 27 C
     - 4 to 26
     - 13
     - 21
     - 5
     - extracted gct_core
     - met
   * - out/vdd
     - 100 Hz ripple
     - at most -30 dB
     - -52.17 dB
     - -49.98 dB
     - -50.38 dB
     - extracted gct_core
     - met
   * - out/vdd
     - 1 kHz ripple
     - at most -30 dB
     - -33.23 dB
     - -32.18 dB
     - -34.27 dB
     - extracted gct_core
     - met
   * - Brown-out recovery
     - 1 ms at 0.6 V, sensor charged
     - at most 200 ms
     - 57.7 ms
     - 70.0 ms
     - 44.7 ms
     - extracted gct_core
     - met
   * - Brown-out recovery
     - 1 ms at 1.2 V, sensor charged
     - at most 200 ms
     - 3.7 ms
     - 0.098 ms
     - 0.049 ms
     - extracted gct_core
     - met
   * - Brown-out recovery
     - 10 us at 0.6 V, sensor charged
     - at most 200 ms
     - 12.6 ms
     - 12.0 ms
     - 15.2 ms
     - extracted gct_core
     - met
   * - vcmq settling after ramp
     - 10 ms supply ramp
     - at most 50 ms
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
     - schematic
     - met
   * - vcmq settling after ramp
     - 300 ms supply ramp
     - at most 50 ms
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
     - schematic
     - met
   * - Gain on held samples
     - 2 pF at 20 kS/s, reset to vss
     - 39 to 41 dB
     - 40.00 dB
     - 39.70 dB
     - 40.20 dB
     - extracted gct_core
     - met
   * - Output buffer loop phase margin
     - 2 pF load
     - at least 60 deg
     - 78.5 deg
     - 76.9 deg
     - 79.7 deg
     - extracted gct_core
     - met
   * - Buffer shift into sampled 2 pF
     - buffer alone, 1.35 V
     - within 15 mV
     - -5.1 mV
     - -8.2 mV
     - -2.8 mV
     - schematic
     - met
   * - Wake-up after power-up
     - uncharged sensor, code 16
     - 
     - 3.26 s
     - 
     - 
     - extracted gct_core
     - figure
   * - vcm start-up
     - 10 us / 1 ms ramp, from 90%
     - 
     - 54.1 / 0 us
     - 64.6 / 81.5 us
     - 44.9 / 0 us
     - schematic
     - figure
   * - Supply detector trip
     - 1 s supply ramp
     - 
     - 1.477 V
     - 1.557 V
     - 1.347 V
     - schematic
     - figure
   * - vcmq switch hold after trip
     - 1 s supply ramp
     - 
     - 67.3 ms
     - 94.3 ms
     - 46.7 ms
     - schematic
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
     - 10.85 Hz
     - 10.96 Hz
   * - Midband gain
     - 39.97 dB
     - 40.00 dB
   * - Input noise, 10 Hz to 1 kHz
     - 13.0 uVrms
     - 13.9 uVrms
   * - Corner error, model against transistors
     - 1.02 %
     - 
   * - Input at 1% THD, 1 kHz, peak
     - 5.8 mV
     - 
   * - Dynamic range, input rms over noise
     - 49.98 dB
     - 

