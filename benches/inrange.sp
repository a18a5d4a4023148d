* =============================================================================
* inrange.sp               Flag through 550 mV peak output at 1 kHz and 10 Hz
* =============================================================================
.include channel_cells.sp

.param code=16

* -----------------------------------------------------------------------------
* Bursts from 1 ms, each scaled by the small-signal gain to 550 mV peak at out
* -----------------------------------------------------------------------------
Vdd     vdd    0 {vdd}
Vk      srck   0 dc 0 ac 1 SIN(0 5.5m 1k 1m)
Vl      srcl   0 dc 0 ac 1 SIN(0 7.8m 10 1m)
Xk      vdd 0 srck inpk vcmk outk ovlk channel_flag code={code}
Xl      vdd 0 srcl inpl vcml outl ovll channel_flag code={code}

.control
set num_threads=1
ac lin 1 1k 1k
let scale = 0.55 / mag(v(outk))
let input_1k_mv = 1e3 * scale
print input_1k_mv
set amp_1k = "$&scale"
ac lin 1 10 10
let scale = 0.55 / mag(v(outl))
let input_10_mv = 1e3 * scale
print input_10_mv
set amp_10 = "$&scale"
alter @vk[sin] = [ 0 $amp_1k 1k 1m ]
alter @vl[sin] = [ 0 $amp_10 10 1m ]
save vdd vcmk outk ovlk vcml outl ovll

* Ten periods at 1 kHz, then a longer run for two and a half at 10 Hz. Each
* run's figures are kept as variables, because a measure lives in its own plot.
tran 20u 11m 0 20u
let half = 0.5 * v(vdd)
let awayk = abs(v(outk) - v(vcmk))
meas tran peak_1k max awayk from=1m to=11m
meas tran flag_1k max v(ovlk) from=1m to=11m
let peak_1k_mv = 1e3 * peak_1k
let trip_1k = flag_1k gt half[0]
set peak_1k_mv = "$&peak_1k_mv"
set trip_1k = "$&trip_1k"
* The 1 kHz channel rests during the long run, where it would only set the step
alter @vk[sin] = [ 0 0 1k 1m ]
tran 250u 251m 0 250u
let half = 0.5 * v(vdd)
let awayl = abs(v(outl) - v(vcml))
meas tran peak_10 max awayl from=1m to=251m
meas tran flag_10 max v(ovll) from=1m to=251m
let peak_10_mv = 1e3 * peak_10
let peak_1k_mv = $peak_1k_mv
let trips = $trip_1k + (flag_10 gt half[0])
print peak_1k_mv peak_10_mv trips
.endc
.end
