* =============================================================================
* tone_hold.sp             A sustained tone that trips the detector, then stops
* =============================================================================
.include channel_cells.sp

.param code=16

* -----------------------------------------------------------------------------
* 1 mV at 1 kHz throughout; 500 mV at 20 kHz from 1 ms to 4 ms, fr high and low
* -----------------------------------------------------------------------------
* The tone starts and stops at zero crossings, after 60 whole periods.
Vdd     vdd    0 {vdd}
Vsig    sig    0 dc 0 SIN(0 1m 1k)
Btone   tone   sig V = 0.5 * sin(2 * pi * 20e3 * (time - 1e-3)) * u(time - 1e-3) * u(4e-3 - time)
Xr      vdd 0 sig  inpr vcmr out_r    ovl_r    channel_flag code={code}
Xhigh   vdd 0 tone inph vcmh out_high ovl_high channel_flag code={code}
Xlow    vdd 0 tone inpl vcml out_low  ovl_low  channel_flag code={code} fr=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save sig vdd out_r out_high ovl_high out_low ovl_low
tran 2.5u 10m 0 2.5u
wrdata tone_hold.dat v(sig) v(vdd) v(out_r) v(out_high) v(ovl_high) v(out_low) v(ovl_low)
.endc
.end
