* =============================================================================
* powerup.sp               Gain after power-up from an uncharged sensor
* =============================================================================
.include channel_cells.sp

.param code=16

Vdd    vdd    0 PWL(0 0 1m {vdd})
Vsig   source 0 dc 0 SIN(0 1m 1k 5.0)
Xbench vdd 0 source inp vcm out channel_fixture code={code}

* Edges of this pulse are breakpoints, so the time step stays near 12 us over the tone
Vtick  tick   0 PULSE(0 1 4.999 1u 1u 25u 50u)
Rtick  tick   0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vcm) v(source)
tran 1m 5.1 0 1m uic
let away = abs(v(out) - v(vcm))
meas tran wake_s when away=0.05 cross=last from=2m to=4.99
wrdata powerup.dat v(out) v(source)
.endc
.end
