* =============================================================================
* shock.sp                 Recovery from sensor shocks with fast restore on
* =============================================================================
.include channel_cells.sp

.param code=16

* -----------------------------------------------------------------------------
* Steps of 50 and 200 mV either way at the sensor source at 10 ms, 10 us edges
* -----------------------------------------------------------------------------
* The last channel carries a 10 mV burst at 1 kHz from 2 ms, which trips the
* detector, and the 50 mV step lands at its end.
Vdd     vdd    0 {vdd}
Vu50    u50    0 PWL(0 0 10m 0 10.01m 50m)
Vd50    d50    0 PWL(0 0 10m 0 10.01m -50m)
Vu200   u200   0 PWL(0 0 10m 0 10.01m 200m)
Vd200   d200   0 PWL(0 0 10m 0 10.01m -200m)
Vstep   bstep  0 PWL(0 0 10m 0 10.01m 50m)
Bburst  burst  bstep V = 10e-3 * sin(2 * pi * 1e3 * (time - 2e-3)) * u(time - 2e-3) * u(10e-3 - time)
Xu50    vdd 0 u50   inpu50  vcmu50  outu50  channel_fixture code={code}
Xd50    vdd 0 d50   inpd50  vcmd50  outd50  channel_fixture code={code}
Xu200   vdd 0 u200  inpu200 vcmu200 outu200 channel_fixture code={code}
Xd200   vdd 0 d200  inpd200 vcmd200 outd200 channel_fixture code={code}
Xburst  vdd 0 burst inpb    vcmb    outb    channel_fixture code={code}

* -----------------------------------------------------------------------------
* Time from the step to out within 30 mV of vcm for good
* -----------------------------------------------------------------------------
.control
set num_threads=1
save vcmu50 vcmd50 vcmu200 vcmd200 vcmb outu50 outd50 outu200 outd200 outb
tran 50u 130m 0 50u

* An output that never comes back reports the whole 120 ms after the step.
let step = 10.01m
let away = abs(v(outu50) - v(vcmu50))
let tlast = vecmax(time * (away gt 30m))
let up50_ms = 1e3 * (tlast - step) * (tlast gt step)
let away = abs(v(outd50) - v(vcmd50))
let tlast = vecmax(time * (away gt 30m))
let down50_ms = 1e3 * (tlast - step) * (tlast gt step)
let away = abs(v(outu200) - v(vcmu200))
let tlast = vecmax(time * (away gt 30m))
let up200_ms = 1e3 * (tlast - step) * (tlast gt step)
let away = abs(v(outd200) - v(vcmd200))
let tlast = vecmax(time * (away gt 30m))
let down200_ms = 1e3 * (tlast - step) * (tlast gt step)
let away = abs(v(outb) - v(vcmb))
let tlast = vecmax(time * (away gt 30m))
let burst_ms = 1e3 * (tlast - step) * (tlast gt step)

let later = up50_ms gt down50_ms
let recover_50_ms = later * up50_ms + (1 - later) * down50_ms
let later = up200_ms gt down200_ms
let recover_200_ms = later * up200_ms + (1 - later) * down200_ms
print up50_ms down50_ms up200_ms down200_ms burst_ms recover_50_ms recover_200_ms
.endc
.end
