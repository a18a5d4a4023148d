* =============================================================================
* noise_wide.sp            Output noise from 10 Hz to 10 MHz, upper corner
* =============================================================================
.include channel_cells.sp

.param code=16

Vdd    vdd    0 {vdd}
Vsig   source 0 dc 0 ac 1
Xbench vdd 0 source inp vcm out channel_fixture code={code}

.control
set num_threads=1

* A 20 kS/s sampler folds the whole output noise into its band
noise v(out) vsig dec 20 10 10meg
setplot noise2
let wide_mvrms = onoise_total * 1e3
print wide_mvrms

* Upper -3 dB corner against the 1 kHz gain. The sweep starts at 1 kHz, so
* the first fall through the edge is the upper corner. A save before the
* .noise would leave it no data, so it comes here.
save v(out)
ac dec 50 1k 10meg
let gain = vdb(out)
meas ac gain_1k_db find gain at=1k
let edge = gain_1k_db - 3.0103
meas ac f3db_hz when gain=$&edge fall=1
let f3db_khz = f3db_hz / 1e3
print f3db_khz
.endc
.end
