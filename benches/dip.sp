* =============================================================================
* dip.sp                   Recovery from 1 ms supply dips, sensor charged
* =============================================================================
.include channel_cells.sp

.param code=16

* -----------------------------------------------------------------------------
* Dips to 0.6 V and to 1.2 V for 1 ms, and to 0.6 V for 10 us, from 10 ms
* with 10 us edges
* -----------------------------------------------------------------------------
Vdd06  vdd06  0 PWL(0 {vdd} 10m {vdd} 10.01m 0.6 11.01m 0.6 11.02m {vdd})
Vdd12  vdd12  0 PWL(0 {vdd} 10m {vdd} 10.01m 1.2 11.01m 1.2 11.02m {vdd})
Vdd06s vdd06s 0 PWL(0 {vdd} 10m {vdd} 10.01m 0.6 10.02m 0.6 10.03m {vdd})
Vsig   source 0 dc 0

* The operating point charges each sensor to vcm before the dip.
Xch06  vdd06  0 source inp06 vcm06 out06 channel_fixture code={code}
Xch12  vdd12  0 source inp12 vcm12 out12 channel_fixture code={code}
Xch06s vdd06s 0 source inp06s vcm06s out06s channel_fixture code={code}

* -----------------------------------------------------------------------------
* Time from the supply's return to out within 30 mV of vcm
* -----------------------------------------------------------------------------
.control
set num_threads=1
save vcm06 vcm12 vcm06s out06 out12 out06s xch06.xflag.xdut.vcmq xch12.xflag.xdut.vcmq xch06s.xflag.xdut.vcmq
tran 0.2m 411.02m 0 0.5m

* An output that never comes back reports the whole 400 ms after the return.
let back  = 11.02m
let away  = abs(v(out06) - v(vcm06))
let tlast = vecmax(time * (away gt 30m))
let recover_06_ms = abs(1e3 * (tlast - back) * (tlast gt back))
let away  = abs(v(out12) - v(vcm12))
let tlast = vecmax(time * (away gt 30m))
let recover_12_ms = abs(1e3 * (tlast - back) * (tlast gt back))
let back  = 10.03m
let away  = abs(v(out06s) - v(vcm06s))
let tlast = vecmax(time * (away gt 30m))
let recover_06_short_ms = abs(1e3 * (tlast - back) * (tlast gt back))
let vcmq_06_mv = 1e3 * (v(xch06.xflag.xdut.vcmq)[length(time) - 1] - v(vcm06)[length(time) - 1])
let vcmq_12_mv = 1e3 * (v(xch12.xflag.xdut.vcmq)[length(time) - 1] - v(vcm12)[length(time) - 1])
let vcmq_06_short_mv = 1e3 * (v(xch06s.xflag.xdut.vcmq)[length(time) - 1] - v(vcm06s)[length(time) - 1])
print recover_06_ms recover_12_ms recover_06_short_ms
print vcmq_06_mv vcmq_12_mv vcmq_06_short_mv
.endc
.end
