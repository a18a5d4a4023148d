* =============================================================================
* adc_track.sp             Track time of a 2 pF ADC input at the swing ends
* =============================================================================
.include channel_cells.sp

.param code=16

* -----------------------------------------------------------------------------
* Channel driven by a 50 Hz tone of 3.57 mV peak
* -----------------------------------------------------------------------------
* With 40 dB of gain and the 10 Hz high-pass, out peaks near vcm + 0.35 V at
* 44.37 ms and vcm - 0.35 V at 54.37 ms, after nearly three time constants of
* the start-up transient. The settling reader fits a line to the last 12.5 us
* of each track window, so the slow motion of the tone is not counted as error.
Vdd    vdd    0 {vdd}
Vsig   source 0 dc 0 SIN(0 3.57m 50)
Xsens  source inp vcm sensor
Xdut   vdd 0 inp vcm out fr ovl trim4 trim3 trim2 trim1 trim0 conserv
Xfr    vdd 0 fr fr_drive
Covl   ovl 0 50f
Xtrim  vdd 0 trim4 trim3 trim2 trim1 trim0 trim_drive code={code}

* -----------------------------------------------------------------------------
* ADC sampling input, as in the sampled gain bench
* -----------------------------------------------------------------------------
* The converter's full scale is taken as the 1.8 V supply, so half an LSB is
* 0.88 mV at 10 bits and 0.22 mV at 12 bits.
XTn    out    track  sample 0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ track gate, nfet half
XTp    out    trackb sample vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ track gate, pfet half
XRn    sample reset  0      0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset to vss
Csample sample 0 2p

* Reset until 10 ns before each connection at 44.35 ms and 54.35 ms, then
* track for 50 us, with 10 ns edges. The connection instant is the start of
* the track edge.
Vtrack  track  0 PWL(0 0 44.35m 0 44.35001m {vdd} 44.40m {vdd} 44.40001m 0
+                    54.35m 0 54.35001m {vdd} 54.40m {vdd} 54.40001m 0)
Vtrackb trackb 0 PWL(0 {vdd} 44.35m {vdd} 44.35001m 0 44.40m 0 44.40001m {vdd}
+                    54.35m {vdd} 54.35001m 0 54.40m 0 54.40001m {vdd})
Vreset  reset  0 PWL(0 {vdd} 44.34998m {vdd} 44.34999m 0 44.40002m 0 44.40003m {vdd}
+                    54.34998m {vdd} 54.34999m 0)

* The edges of these pulses are breakpoints, so the time step stays under
* 50 ns in each track window and near 2 us between them.
Vtick1  tick1  0 PULSE(0 1 44.35m 50n 50n 50n 200n 250)
Vtick2  tick2  0 PULSE(0 1 54.35m 50n 50n 50n 200n 250)
Rtick1  tick1  0 1k
Rtick2  tick2  0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sample) v(out) v(vcm)
tran 1u 54.41m 44.3m 2u
wrdata adc_track.dat v(sample) v(out) v(vcm)
.endc
.end
