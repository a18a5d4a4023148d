* =============================================================================
* step.sp                  Servo response to a 2 mV input step
* =============================================================================
.include channel_cells.sp

.param code=16

Vdd    vdd    0 {vdd}
Vsig   source 0 dc 0 PWL(0 0 10m 0 10.01m 2m)
Xbench vdd 0 source inp vcm out channel_fixture code={code}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
tran 50u 160m 0 50u
wrdata step.dat v(out)
.endc
.end
