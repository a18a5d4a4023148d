* =============================================================================
* supply.sp                Settled supply current of the channel
* =============================================================================
.include channel_cells.sp

.param code=16

Vdd    vdd    0 {vdd}
Vsig   source 0 dc 0
Xbench vdd 0 source inp vcm out channel_fixture code={code}

.control
set num_threads=1
save i(vdd)
tran 50u 30m 0 50u
meas tran idd avg i(vdd) from=20m to=30m
let idd_ua = -idd * 1e6
print idd_ua
.endc
.end
