* =============================================================================
* noise.sp                 Input-referred noise, 10 Hz to 1 kHz
* =============================================================================
.include channel_cells.sp

.param code=16

Vdd    vdd    0 {vdd}
Vsig   source 0 dc 0 ac 1
Xbench vdd 0 source inp vcm out channel_fixture code={code}

.control
set num_threads=1
noise v(out) vsig dec 20 10 1k
setplot noise2
let vin_uvrms = inoise_total * 1e6
let vout_uvrms = onoise_total * 1e6
print vin_uvrms vout_uvrms
.endc
.end
