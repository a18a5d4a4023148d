* =============================================================================
* psrr.sp                  Supply rejection and 10 mV supply step
* =============================================================================
.include channel_cells.sp

.param code=16

Vdd    vdd    0 dc {vdd} ac 1 PWL(0 {vdd} 20m {vdd} 20.01m {vdd + 0.01})
Vsig   source 0 dc 0
Xbench vdd 0 source inp vcm out channel_fixture code={code}

.control
set num_threads=1
ac dec 10 10 10k
let rejection = vdb(out)
meas ac out_vdd_100_db find rejection at=100
meas ac out_vdd_1k_db find rejection at=1k
meas ac out_vdd_2k_db find rejection at=2k
meas ac out_vdd_5k_db find rejection at=5k
meas ac out_vdd_10k_db find rejection at=10k
meas ac out_vdd_peak_db max rejection from=1k to=10k
save v(out) v(vcm)
tran 50u 120m 0 50u
let away = (v(out) - v(vcm)) * 1e3
meas tran before_mv find away at=19m
meas tran highest_mv max away from=20m to=120m
meas tran lowest_mv min away from=20m to=120m
let step_rise_mv = highest_mv - before_mv
let step_fall_mv = before_mv - lowest_mv
print step_rise_mv step_fall_mv
.endc
.end
