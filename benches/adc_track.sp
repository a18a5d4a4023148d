* =============================================================================
* adc_track.sp             Track time of a 2 pF ADC input at the swing ends
* =============================================================================
.include channel_cells.sp

.param code=16

* -----------------------------------------------------------------------------
* Channel driven by a 50 Hz tone of 3.57 mV peak
* -----------------------------------------------------------------------------
* With 40 dB of gain and the 10 Hz high-pass, out peaks near vcm + 0.35 V at
* 44.37 ms and vcm - 0.35 V at 54.37 ms. The input's start-up transient has
* decayed below 5 mV by then, and out moves less than 30 uV over a 50 us
* window around each peak.
Vdd    vdd    0 {vdd}
Vsig   source 0 dc 0 SIN(0 3.57m 50)
Xsens  source inp vcm sensor
Xdut   vdd 0 inp vcm out trim4 trim3 trim2 trim1 trim0 conserv
Xtrim  vdd 0 trim4 trim3 trim2 trim1 trim0 trim_drive code={code}

* -----------------------------------------------------------------------------
* ADC sampling input, as in the sampled gain bench
* -----------------------------------------------------------------------------
XTn    out    track  sample 0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ track gate, nfet half
XTp    out    trackb sample vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ track gate, pfet half
XRn    sample reset  0      0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset to vss
Csample sample 0 2p

* Reset until 10 ns before each connection at 44.35 ms and 54.35 ms, then
* track for 50 us. The connection instant is the start of the track edge.
Vtrack  track  0 PWL(0 0 44.35m 0 44.36m {vdd} 44.40m {vdd} 44.401m 0
+                    54.35m 0 54.36m {vdd} 54.40m {vdd} 54.401m 0)
Vtrackb trackb 0 PWL(0 {vdd} 44.35m {vdd} 44.36m 0 44.40m 0 44.401m {vdd}
+                    54.35m {vdd} 54.36m 0 54.40m 0 54.401m {vdd})
Vreset  reset  0 PWL(0 {vdd} 44.33m {vdd} 44.34m 0 44.41m 0 44.42m {vdd}
+                    54.33m {vdd} 54.34m 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sample) v(out) v(vcm)
tran 1u 54.41m 44.3m 2u
wrdata adc_track.dat v(sample) v(out) v(vcm)
.endc
.end
