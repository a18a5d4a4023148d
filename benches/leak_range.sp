* =============================================================================
* leak_range.sp            Output offset against leakage at inp, 70 C
* =============================================================================
.include channel_cells.sp

.param code=16
Vdd    vdd    0 {vdd}
Vsig   source 0 dc 0
Xbench vdd 0 source inp vcm out channel_fixture code={code}

* Leakage of the pad and the sensor, positive out of inp
Ileak  inp    0 dc 0

* -----------------------------------------------------------------------------
* 30, 40, 50 and 100 pA each way
* -----------------------------------------------------------------------------
* The figures at 70 C are those of ff_hot, or of a run with --at temp=70.
.control
set num_threads=1
save v(out) v(vcm) v(inp)

alter ileak dc = 30p
tran 50u 40m 0 50u
let offset = (v(out) - v(vcm)) * 1e3
meas tran vos_out_30p_mv avg offset from=30m to=40m
alter ileak dc = -30p
tran 50u 40m 0 50u
let offset = (v(out) - v(vcm)) * 1e3
meas tran vos_in_30p_mv avg offset from=30m to=40m

alter ileak dc = 40p
tran 50u 40m 0 50u
let offset = (v(out) - v(vcm)) * 1e3
meas tran vos_out_40p_mv avg offset from=30m to=40m
alter ileak dc = -40p
tran 50u 40m 0 50u
let offset = (v(out) - v(vcm)) * 1e3
meas tran vos_in_40p_mv avg offset from=30m to=40m

alter ileak dc = 50p
tran 50u 40m 0 50u
let offset = (v(out) - v(vcm)) * 1e3
meas tran vos_out_50p_mv avg offset from=30m to=40m
alter ileak dc = -50p
tran 50u 40m 0 50u
let offset = (v(out) - v(vcm)) * 1e3
meas tran vos_in_50p_mv avg offset from=30m to=40m

alter ileak dc = 100p
tran 50u 40m 0 50u
let offset = (v(out) - v(vcm)) * 1e3
meas tran vos_out_100p_mv avg offset from=30m to=40m
alter ileak dc = -100p
tran 50u 40m 0 50u
let offset = (v(out) - v(vcm)) * 1e3
meas tran vos_in_100p_mv avg offset from=30m to=40m
.endc
.end
