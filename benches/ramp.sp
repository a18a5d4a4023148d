* =============================================================================
* ramp.sp                  vcmq start-up on slow supply ramps
* =============================================================================
.include channel_cells.sp

* -----------------------------------------------------------------------------
* Reference, bias and the two OTAs on vcmq, one set on each ramp
* -----------------------------------------------------------------------------
* The servo is left out to keep the 1 s ramp cheap: int is held at vcm, as it
* sits once the channel has settled, and gm4 closes its own loop on att.
.subckt vcmq_load vdd vss vcm vcmq
Xref   vdd  vss  pbias pcas iref
Xbias  vdd  vss  pbias pcas vcm vcmq ib0 ib1 ib3 ib4 ibg ibt ibb ibd bias
Xgm3   vdd  vss  vcm vcmq att ib3 ota_gm3
Xgm4   vdd  vss  vcmq att att ib4 ota_gm4
XL0    ib0  ib0  vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA0 bias diode
XL1    ib1  ib1  vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA1 bias diode
XLg    ibg  ibg  vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ GCT bias diode
XLt    ibt  ibt  vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim DAC bias diode
XLb    ibb  ibb  vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output buffer bias diode
Cwatt  att  vss  40f
Cwvcm  vcm  vss  80f
Cwvcmq vcmq vss  40f
Cwib3  ib3  vss  20f
Cwib4  ib4  vss  20f
.ends vcmq_load

Vdd10m  vdd10m  0 PWL(0 0 10m {vdd})
Vdd100m vdd100m 0 PWL(0 0 100m {vdd})
Vdd300m vdd300m 0 PWL(0 0 300m {vdd})
Vdd1    vdd1    0 PWL(0 0 1 {vdd})

Xq10m   vdd10m  0 vcm10m  vcmq10m  vcmq_load
Xq100m  vdd100m 0 vcm100m vcmq100m vcmq_load
Xq300m  vdd300m 0 vcm300m vcmq300m vcmq_load
Xq1     vdd1    0 vcm1    vcmq1    vcmq_load

* -----------------------------------------------------------------------------
* Settling of vcmq after the supply reaches 90%
* -----------------------------------------------------------------------------
.control
set num_threads=1
save vcm10m vcm100m vcm300m vcm1 vcmq10m vcmq100m vcmq300m vcmq1
save xq10m.xbias.swg xq100m.xbias.swg xq300m.xbias.swg xq1.xbias.swg
save vdd1 xq1.xbias.ok
tran 1m 1.3 0 2m uic

* A vcmq that never comes within 5 mV, or a switch still closed at the end,
* reports the whole run after 90%.
let last  = length(time) - 1
foreach ramp 10m 100m 300m 1
  let away  = abs(v(vcmq$ramp) - v(vcm$ramp))
  let t90   = 0.9 * $ramp
  let tlast = vecmax(time * (away gt 5m))
  let shut  = v(xq{$ramp}.xbias.swg)
  if shut[last] gt 0.2
    let tlast = time[last]
  end
  let settle_{$ramp}_ms = abs(1e3 * (tlast - t90) * (tlast gt t90))
  meas tran away_{$ramp} max away from={0.9 * $ramp + 50m} to=1.3
  let worst_{$ramp}_mv = 1e3 * away_{$ramp}
end
print settle_10m_ms settle_100m_ms settle_300m_ms settle_1_ms

* Detector trip and switch hold on the 1 s ramp
let okhalf = v(xq1.xbias.ok) - 0.5 * v(vdd1)
let swhalf = v(xq1.xbias.swg) - 0.5 * v(vdd1)
meas tran trip when okhalf=0 rise=1
meas tran trip_v find v(vdd1) when okhalf=0 rise=1
meas tran opened when swhalf=0 fall=last
let hold_ms = 1e3 * (opened - trip)
print hold_ms
print worst_10m_mv worst_100m_mv worst_300m_mv worst_1_mv
.endc
.end
