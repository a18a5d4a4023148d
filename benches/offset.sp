* =============================================================================
* offset.sp                Untrimmed output offset against vcm
* =============================================================================
.include channel_cells.sp

.param code=16

Vdd    vdd    0 {vdd}
Vsig   source 0 dc 0
Xbench vdd 0 source inp vcm out channel_fixture code={code}

.control
set num_threads=1
save v(out) v(vcm)
tran 50u 40m 0 50u
let offset = (v(out) - v(vcm)) * 1e3
meas tran vos_mv avg offset from=30m to=40m
.endc
.end
