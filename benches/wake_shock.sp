* =============================================================================
* wake_shock.sp            Power-up wake with fast restore and a shock during it
* =============================================================================
.include channel_cells.sp

.param code=16

* -----------------------------------------------------------------------------
* 1 ms supply ramp, sensor uncharged, a 50 mV step at its source at 50 ms
* -----------------------------------------------------------------------------
Vdd     vdd    0 PWL(0 0 1m {vdd})
Vshock  shock  0 PWL(0 0 50m 0 50.01m 50m)
Xshock  vdd 0 shock inps vcms outs channel_fixture code={code}

* -----------------------------------------------------------------------------
* Last time out is more than 50 mV from vcm, counted from the ramp's start as
* in the powerup bench. The 250 ms run is past the 200 ms limit, so a channel
* that never settles reads 250 ms and fails.
* -----------------------------------------------------------------------------
.control
set num_threads=1
save vcms outs
tran 200u 250m 0 200u uic
let away = abs(v(outs) - v(vcms))
let tlast = vecmax(time * (away gt 50m))
let wake_shock_ms = 1e3 * tlast
print wake_shock_ms
.endc
.end
