* =============================================================================
* wake.sp                  Power-up wake with fast restore, and a shock during it
* =============================================================================
.include channel_cells.sp

.param code=16

* -----------------------------------------------------------------------------
* 1 ms supply ramps, sensors uncharged; the second takes a 50 mV step at 50 ms
* -----------------------------------------------------------------------------
Vdd     vdd    0 PWL(0 0 1m {vdd})
Vsig    still  0 dc 0
Vshock  shock  0 PWL(0 0 50m 0 50.01m 50m)
Xwake   vdd 0 still inpw vcmw outw channel_fixture code={code}
Xshock  vdd 0 shock inps vcms outs channel_fixture code={code}

* -----------------------------------------------------------------------------
* Last time out is more than 50 mV from vcm, as in the powerup bench
* -----------------------------------------------------------------------------
.control
set num_threads=1
save vcmw outw vcms outs
tran 200u 400m 0 200u uic
let away = abs(v(outw) - v(vcmw))
let tlast = vecmax(time * (away gt 50m))
let wake_ms = 1e3 * tlast
let away = abs(v(outs) - v(vcms))
let tlast = vecmax(time * (away gt 50m))
let wake_shock_ms = 1e3 * tlast
print wake_ms wake_shock_ms
.endc
.end
