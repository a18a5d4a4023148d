* =============================================================================
* midband_fr_low.sp        Midband gain at 1 kHz and 1 mV peak, fr low
* =============================================================================
.include channel_cells.sp

.param code=16

Vdd    vdd    0 {vdd}
Vsig   source 0 dc 0 SIN(0 1m 1k)
Xbench vdd 0 source inp vcm out channel_fixture code={code} fr=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(source)
tran 5u 30m 0 5u
wrdata midband_fr_low.dat v(out) v(source)
.endc
.end
