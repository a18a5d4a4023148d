* =============================================================================
* trim_ac.sp               Channel .ac at one trim code
* =============================================================================
* The trim procedure supplies the title, models, cells, parents and .param code.

Vdd    vdd    0 {vdd}
Vsig   source 0 dc 0 ac 1
Xbench vdd 0 source inp vcm out channel_fixture code={code}

.control
set num_threads=1
op
let vos_mv = (v(out) - v(vcm)) * 1e3
print vos_mv
ac dec 100 2 2k
meas ac gain_mid find vm(out) at=200
meas ac gain_10 find vm(out) at=10
meas ac gain_5 find vm(out) at=5
let hmid = gain_mid
let h10 = gain_10
let h5 = gain_5
print hmid
print h10
print h5
echo trim_done = 1
.endc
