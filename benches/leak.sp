* =============================================================================
* leak.sp                  Output offset with leakage at inp
* =============================================================================
.include channel_cells.sp

.param code=16
.param leak=20p
Vdd    vdd    0 {vdd}
Vsig   source 0 dc 0
Xbench vdd 0 source inp vcm out channel_fixture code={code}

* Leakage of the pad and the sensor, out of inp first and then into it
Ileak  inp    0 dc {leak}

.control
set num_threads=1
save v(out) v(vcm) v(inp)
repeat 2
  tran 50u 40m 0 50u
  let offset = (v(out) - v(vcm)) * 1e3
  let shift = (v(inp) - v(vcm)) * 1e3
  meas tran vos_mv avg offset from=30m to=40m
  meas tran inp_shift_mv avg shift from=30m to=40m
  let reversed = -@ileak[dc]
  alter ileak dc = $&reversed
end
.endc
.end
