* =============================================================================
* restore_slow.sp          Shocks and power-up with fast restore off
* =============================================================================
.include channel_cells.sp

.param code=16

* -----------------------------------------------------------------------------
* Steps of 50 and 200 mV at 10 ms; a third channel powers up on its own supply
* -----------------------------------------------------------------------------
Vdd     vdd    0 {vdd}
Vramp   vramp  0 PWL(0 0 10m 0 11m {vdd})
Vu50    u50    0 PWL(0 0 10m 0 10.01m 50m)
Vu200   u200   0 PWL(0 0 10m 0 10.01m 200m)
Vstill  still  0 dc 0
Xu50    vdd   0 u50   inpu50  vcmu50  outu50  channel_fixture code={code} fr=0
Xu200   vdd   0 u200  inpu200 vcmu200 outu200 channel_fixture code={code} fr=0
Xwake   vramp 0 still inpw    vcmw    outw    channel_fixture code={code} fr=0

* An output that never comes back reports the whole run after its event.
.control
set num_threads=1
save vcmu50 vcmu200 vcmw outu50 outu200 outw
tran 1m 5.01 0 1m
let step = 10.01m
let away = abs(v(outu50) - v(vcmu50))
let tlast = vecmax(time * (away gt 30m))
let shock_50_s = (tlast - step) * (tlast gt step)
let away = abs(v(outu200) - v(vcmu200))
let tlast = vecmax(time * (away gt 30m))
let shock_200_s = (tlast - step) * (tlast gt step)
let away = abs(v(outw) - v(vcmw))
let tlast = vecmax(time * (away gt 50m))
let wake_s = tlast - 10m
print shock_50_s shock_200_s wake_s
.endc
.end
