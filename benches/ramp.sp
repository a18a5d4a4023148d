* =============================================================================
* ramp.sp                  vcmq start-up on slow supply ramps
* =============================================================================
.include channel_cells.sp

.param code=16

* -----------------------------------------------------------------------------
* Channels on 10 ms, 100 ms, 300 ms and 1 s ramps
* -----------------------------------------------------------------------------
Vdd10m  vdd10m  0 PWL(0 0 10m {vdd})
Vdd100m vdd100m 0 PWL(0 0 100m {vdd})
Vdd300m vdd300m 0 PWL(0 0 300m {vdd})
Vdd1    vdd1    0 PWL(0 0 1 {vdd})
Vsig    source  0 dc 0

Xch10m  vdd10m  0 source inp10m  vcm10m  out10m  channel_fixture code={code}
Xch100m vdd100m 0 source inp100m vcm100m out100m channel_fixture code={code}
Xch300m vdd300m 0 source inp300m vcm300m out300m channel_fixture code={code}
Xch1    vdd1    0 source inp1    vcm1    out1    channel_fixture code={code}

* -----------------------------------------------------------------------------
* Settling of vcmq after the supply reaches 90%
* -----------------------------------------------------------------------------
.control
set num_threads=1
save vdd10m vdd100m vdd300m vdd1 vcm10m vcm100m vcm300m vcm1
save xch10m.xdut.vcmq xch100m.xdut.vcmq xch300m.xdut.vcmq xch1.xdut.vcmq
tran 0.5m 1.3 0 1m uic

* A vcmq that never comes within 5 mV reports the whole run after 90%.
let away   = abs(v(xch10m.xdut.vcmq) - v(vcm10m))
let t90    = 0.9 * 10m
let tlast  = vecmax(time * (away gt 5m))
let settle_10m_ms = 1e3 * (tlast - t90) * (tlast gt t90)
let away   = abs(v(xch100m.xdut.vcmq) - v(vcm100m))
let t90    = 0.9 * 100m
let tlast  = vecmax(time * (away gt 5m))
let settle_100m_ms = 1e3 * (tlast - t90) * (tlast gt t90)
let away   = abs(v(xch300m.xdut.vcmq) - v(vcm300m))
let t90    = 0.9 * 300m
let tlast  = vecmax(time * (away gt 5m))
let settle_300m_ms = 1e3 * (tlast - t90) * (tlast gt t90)
let away   = abs(v(xch1.xdut.vcmq) - v(vcm1))
let t90    = 0.9 * 1
let tlast  = vecmax(time * (away gt 5m))
let settle_1_ms = 1e3 * (tlast - t90) * (tlast gt t90)
print settle_10m_ms settle_100m_ms settle_300m_ms settle_1_ms
.endc
.end
