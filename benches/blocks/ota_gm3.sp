* =============================================================================
* ota_gm3.sp               Attenuator input OTA transconductance
* =============================================================================
.include ../../circuits/ota_gm3.sp

* -----------------------------------------------------------------------------
* Supply, bias and inputs
* -----------------------------------------------------------------------------
Vdd   vdd   0     {vdd}
Ib3   vdd   ib3   250n
Vint  int   0     1.0  ac 1
Vvcmq vcmq  0     1.0

* -----------------------------------------------------------------------------
* att held at 1.0 V, current read by Vamm
* -----------------------------------------------------------------------------
Vhold hold  0     1.0
Vamm  hold  att   0
X1    vdd 0 int vcmq att ib3 ota_gm3

.control
set num_threads=1
op
let idd_ua = -1e6*i(vdd)
print idd_ua
ac lin 1 1 1
let gm3_ns = -1e9*real(i(vamm))
print gm3_ns
.endc

.end
