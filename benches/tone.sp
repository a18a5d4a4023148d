* =============================================================================
* tone.sp                  1 kHz gain beside a tone near the sensor's resonance
* =============================================================================
.include channel_cells.sp

.param code=16

* -----------------------------------------------------------------------------
* 1 mV at 1 kHz on every channel, and one tone each at the sensor's source
* -----------------------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vsig   sig    0 dc 0 SIN(0 1m 1k)
Va     srca   sig dc 0 SIN(0 20m 20k)
Vb     srcb   sig dc 0 SIN(0 40m 20k)
Vc     srcc   sig dc 0 SIN(0 80m 20k)
Vd     srcd   sig dc 0 SIN(0 80m 30k)

Xr     vdd 0 sig  inpr vcm_r out_r ovl_r channel_flag code={code}
Xa     vdd 0 srca inpa vcm_a out_a ovl_a channel_flag code={code}
Xb     vdd 0 srcb inpb vcm_b out_b ovl_b channel_flag code={code}
Xc     vdd 0 srcc inpc vcm_c out_c ovl_c channel_flag code={code}
Xd     vdd 0 srcd inpd vcm_d out_d ovl_d channel_flag code={code}

* Whole periods of 1, 20 and 30 kHz from 1 ms to 5 ms
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save sig vdd out_r vcm_r ovl_r out_a vcm_a ovl_a out_b vcm_b ovl_b out_c vcm_c ovl_c out_d vcm_d ovl_d
tran 2.5u 5m 0 2.5u
wrdata tone.dat v(sig) v(vdd) v(out_r) v(vcm_r) v(ovl_r) v(out_a) v(vcm_a) v(ovl_a) v(out_b) v(vcm_b) v(ovl_b) v(out_c) v(vcm_c) v(ovl_c) v(out_d) v(vcm_d) v(ovl_d)
.endc
.end
