* =============================================================================
* overload.sp              Recovery from a 100 mV sensor shock
* =============================================================================
.include channel_cells.sp

.param code=16

* -----------------------------------------------------------------------------
* Steps of plus and minus 100 mV at the sensor source from 10 ms, 10 us edges
* -----------------------------------------------------------------------------
Vdd     vdd    0 {vdd}
Vup     up     0 PWL(0 0 10m 0 10.01m 0.1)
Vdown   down   0 PWL(0 0 10m 0 10.01m -0.1)
Xup     vdd 0 up   inpup   vcmup   outup   channel_fixture code={code}
Xdown   vdd 0 down inpdown vcmdown outdown channel_fixture code={code}

* -----------------------------------------------------------------------------
* Time from the end of the step to out within 30 mV of vcm
* -----------------------------------------------------------------------------
.control
set num_threads=1
save vcmup vcmdown outup outdown
tran 1m 5.01 0 1m

* An output that never comes back reports the whole 5 s after the step.
let back = 10.01m
let away = abs(v(outup) - v(vcmup))
let tlast = vecmax(time * (away gt 30m))
let recover_up_s = (tlast - back) * (tlast gt back)
let away = abs(v(outdown) - v(vcmdown))
let tlast = vecmax(time * (away gt 30m))
let recover_down_s = (tlast - back) * (tlast gt back)
let later = recover_up_s gt recover_down_s
let recover_s = later * recover_up_s + (1 - later) * recover_down_s
print recover_up_s recover_down_s recover_s

* Where out sits 100 ms into the shock
meas tran pinned_up_v find v(outup) at=110m
meas tran pinned_down_v find v(outdown) at=110m
.endc
.end
