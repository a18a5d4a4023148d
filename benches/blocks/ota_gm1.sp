* =============================================================================
* ota_gm1.sp               OTA1 transconductance at its bias point
* =============================================================================
.include ../../circuits/ota_gm1.sp

* -----------------------------------------------------------------------------
* Supply, bias and input
* -----------------------------------------------------------------------------
Vdd   vdd   0     {vdd}
Ib1   vdd   ib1   250n
Vinp  inp   0     1.0  ac 1

* -----------------------------------------------------------------------------
* inn and out held together at 1.0 V, as in the channel
* -----------------------------------------------------------------------------
Vhold hold  0     1.0
Vamm  hold  out   0
X1    vdd 0 inp hold out flt ib1 ota_gm1

* gm1 is the current out of out per volt on inp, read at 1 Hz where XCF and
* the strips still hold flt at the DC level of inn
.control
set num_threads=1
op
let idd_ua = -1e6*i(vdd)
print idd_ua
ac lin 1 1 1
let gm1_ns = -1e9*real(i(vamm))
print gm1_ns
.endc

.end
