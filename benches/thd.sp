* =============================================================================
* thd.sp                   THD at 300 mV peak output and 1 kHz
* =============================================================================
.include channel_cells.sp

.param code=16

Vdd    vdd    0 {vdd}
Vsig   source 0 dc 0 SIN(0 3m 1k)
Xbench vdd 0 source inp vcm out channel_fixture code={code}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(source)

* First run at 3 mV sets the drive for 300 mV peak at out
tran 5u 20m 0 5u
meas tran swing pp v(out) from=10m to=20m
let drive = 3m * 0.6 / swing
alter @vsig[sin] = [ 0 $&drive 1k ]
tran 5u 30m 0 5u
wrdata thd.dat v(out) v(source)
.endc
.end
