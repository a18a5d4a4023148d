* =============================================================================
* ota_gm4.sp               Attenuator load OTA transconductance
* =============================================================================
.include ../../circuits/ota_gm4.sp

* -----------------------------------------------------------------------------
* Supply, bias and input
* -----------------------------------------------------------------------------
Vdd   vdd   0     {vdd}
Ib4   vdd   ib4   250n
Vvcmq vcmq  0     1.0  ac 1

* -----------------------------------------------------------------------------
* inn and out held together at 1.0 V, as att is in the channel
* -----------------------------------------------------------------------------
Vhold hold  0     1.0
Vamm  hold  att   0
X1    vdd 0 vcmq att att ib4 ota_gm4

.control
set num_threads=1
op
let idd_ua = -1e6*i(vdd)
print idd_ua
ac lin 1 1 1
let gm4_us = -1e6*real(i(vamm))
print gm4_us
.endc

.end
