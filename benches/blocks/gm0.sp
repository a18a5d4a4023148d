* =============================================================================
* gm0.sp                   Input OTA transconductance at its bias point
* =============================================================================
.include ../../circuits/ota_gm0.sp

* -----------------------------------------------------------------------------
* Supply, bias and inputs
* -----------------------------------------------------------------------------
Vdd   vdd   0     {vdd}
Ib    vdd   ib    250n
Vinp  inp   0     1.0  ac 1
Vinn  inn   0     1.0

* -----------------------------------------------------------------------------
* out held at 1.0 V, current read by Vm
* -----------------------------------------------------------------------------
Vm    out   hold  0
Vhold hold  0     1.0

Xdut  vdd 0 inp inn out ib ota_gm0

* The input pole sits near 5 kHz between inp and the gate, so gm is read at
* 1 Hz, where XCP still passes the whole signal.
.control
set num_threads=1
op
let iout_na = i(vm)*1e9
print iout_na
let isupply_ua = -i(vdd)*1e6
print isupply_ua
ac lin 1 1 1
let gm = real(i(vm))
let gm_us = gm*1e6
print gm_us
.endc

.end
