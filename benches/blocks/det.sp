* =============================================================================
* det.sp                   Detector window thresholds on the block alone
* =============================================================================
.include ../../circuits/detector.sp

* -----------------------------------------------------------------------------
* Ideal supply, reference and bias
* -----------------------------------------------------------------------------
Vdd    vdd     0       {vdd}
Vcm    vcm     0       1.0
Ib     vdd     ib      250n
Vfr    fr      0       {vdd}

* -----------------------------------------------------------------------------
* Detector with inp on the sensor bias
* -----------------------------------------------------------------------------
Vamp   amp     0       1.0
Rbias  vcm     inp     1g
Covl   ovl     0       50f
Xdut   vdd 0 amp vcm inp fr ib ovl fast detector

.control
set num_threads=1

* amp swept from vss to vdd in 1 mV steps, the limit of a slow ramp
op
let supply = v(vdd)
dc vamp 0 $&supply 1m
let supply = v(vdd)[0]
let up = v(ovl) - 0.5 * v(vdd)
meas dc lower_v when up=0 fall=1
meas dc upper_v when up=0 rise=1
let upper_mv = (supply - upper_v) * 1000
let lower_mv = (1.0 - lower_v) * 1000
print upper_mv lower_mv
.endc
.end
