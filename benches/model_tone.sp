* =============================================================================
* model_tone.sp            One tone through the channel, output written
* =============================================================================
* The caller supplies the title, the channel, and .param vdd, code, drive,
* freq, tstep and tstop.

Vdd    vdd    0 {vdd}
Vsig   source 0 dc 0 SIN(0 {drive} {freq})
Xbench vdd 0 source inp vcm out channel_fixture code={code}

.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(source)
run
wrdata tone.dat v(out) v(source)
echo tone_done = 1
.endc
