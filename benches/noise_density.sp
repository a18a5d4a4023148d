* =============================================================================
* noise_density.sp         Input-referred noise density of the channel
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
noise v(out) vsig dec 20 10 1k
setplot noise2
let vin_uvrms = inoise_total * 1e6
print vin_uvrms
noise v(out) vsig dec 20 1 10k
setplot noise3
let vin_nv = inoise_spectrum * 1e9
wrdata noise_density.dat vin_nv
.endc
.end
