* =============================================================================
* model_recovery.sp        Recovery from a 50 mV step at the source
* =============================================================================
* The caller supplies the title, the channel, and .param vdd, code, fr and
* tstop.

Vdd    vdd    0 {vdd}
Vsig   source 0 dc 0 pwl(0 0 10m 0 10.01m 50m)
Xbench vdd 0 source inp vcm out channel_fixture code={code} fr={fr}

.tran 10u {tstop} 0 10u

.control
set num_threads=1
save v(out) v(vcm) v(xbench.ovl) v(vdd)
run

* Times from the end of the step to the last point of out beyond 30 mV
* from vcm, and to the last point of ovl above half the supply
let back = 10.01m
let away = abs(v(out) - v(vcm))
let recover_ms = (vecmax(time * (away gt 30m)) - back) * 1000
let flagged = v(xbench.ovl) gt (0.5 * v(vdd))
let ovl_ms = (vecmax(time * flagged) - back) * 1000
let window_ms = (time[length(time) - 1] - back) * 1000
print recover_ms ovl_ms window_ms
echo recovery_done = 1
.endc
