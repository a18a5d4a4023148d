* =============================================================================
* wake.sp                  Power-up wake with fast restore
* =============================================================================
.include channel_cells.sp

.param code=16

* -----------------------------------------------------------------------------
* 1 ms supply ramp, sensor uncharged
* -----------------------------------------------------------------------------
Vdd     vdd    0 PWL(0 0 1m {vdd})
Vsig    still  0 dc 0
Xwake   vdd 0 still inpw vcmw outw channel_fixture code={code}

* -----------------------------------------------------------------------------
* Last time out is more than 50 mV from vcm, as in the powerup bench. The
* 250 ms run is past the 200 ms limit, so a channel that never settles reads
* 250 ms and fails.
* -----------------------------------------------------------------------------
.control
set num_threads=1
save vcmw outw
tran 200u 250m 0 200u uic
let away = abs(v(outw) - v(vcmw))
let tlast = vecmax(time * (away gt 50m))
let wake_ms = 1e3 * tlast
print wake_ms
.endc
.end
