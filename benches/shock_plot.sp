* =============================================================================
* shock_plot.sp            A 50 mV shock with fast restore on and off
* =============================================================================
.include channel_cells.sp

.param code=16

* -----------------------------------------------------------------------------
* The same 50 mV step at the sensor source at 10 ms, fr high and fr low
* -----------------------------------------------------------------------------
Vdd     vdd    0 {vdd}
Vstep   step   0 PWL(0 0 10m 0 10.01m 50m)
Xhigh   vdd 0 step inph vcmh out_high ovl_high channel_flag code={code}
Xlow    vdd 0 step inpl vcml out_low  ovl_low  channel_flag code={code} fr=0

* -----------------------------------------------------------------------------
* Curves for the datasheet, and the time to out within 30 mV of vcm for good
* -----------------------------------------------------------------------------
* 1.5 s covers the fr-low recovery at every corner (0.54 to 1.22 s before the
* mode was added). An output that never comes back reports the whole run.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd vcmh out_high ovl_high vcml out_low ovl_low
tran 100u 1.51 0 250u
let step = 10.01m
let away = abs(v(out_high) - v(vcmh))
let tlast = vecmax(time * (away gt 30m))
let high_ms = 1e3 * (tlast - step) * (tlast gt step)
let away = abs(v(out_low) - v(vcml))
let tlast = vecmax(time * (away gt 30m))
let low_ms = 1e3 * (tlast - step) * (tlast gt step)
print high_ms low_ms
let high_away = v(out_high) - v(vcmh)
let low_away = v(out_low) - v(vcml)
wrdata shock_plot.dat high_away v(ovl_high) low_away v(ovl_low) v(vdd)
.endc
.end
