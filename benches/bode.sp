* =============================================================================
* bode.sp                  Channel gain against frequency at one code
* =============================================================================
.include channel_cells.sp

.param code=16

Vdd    vdd    0 {vdd}
Vsig   source 0 dc 0 ac 1
Xbench vdd 0 source inp vcm out channel_fixture code={code}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
ac dec 20 0.5 100k
let gain = vdb(out)
meas ac gain_db find gain at=1k
let edge = gain_db - 3.0103
meas ac fc_hz when gain=$&edge cross=1
wrdata bode.dat gain
.endc
.end
