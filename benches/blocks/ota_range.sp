* =============================================================================
* ota_range.sp             OTA transconductance and linear input range
* =============================================================================
.include ../../circuits/ota_gm0.sp
.include ../../circuits/ota_gm1.sp
.include ../../circuits/ota_gm3.sp
.include ../../circuits/ota_gm4.sp

* -----------------------------------------------------------------------------
* Supply, reference and bias
* -----------------------------------------------------------------------------
Vdd   vdd   0     {vdd}
Vcm   vcm   0     1.0
Ib0   vdd   ib0   250n
Ib1   vdd   ib1   250n
Ib3   vdd   ib3   250n
Ib4   vdd   ib4   250n
Ib01  vdd   ib01  250n

* -----------------------------------------------------------------------------
* OTA0: inp swept, att and out held at vcm
* -----------------------------------------------------------------------------
Vd0   sig0  vcm   0
Rs0   sig0  inp0  1k
Ra0   vcm   att0  1k
Vm0   out0  hold0 0
Vh0   hold0 0     1.0
X0    vdd 0 inp0 att0 out0 ib0 ota_gm0
Cl0   hold0 0     2p
X01   vdd 0 vcm hold0 hold0 flt01 ib01 ota_gm1

* -----------------------------------------------------------------------------
* OTA1: inn and out driven together, inp at vcm
* -----------------------------------------------------------------------------
Vd1   vcm   sig1  0
Rs1   sig1  drv1  100
Vm1   out1  drv1  0
Rp1   vcm   inp1  1k
X1    vdd 0 inp1 out1 out1 flt1 ib1 ota_gm1
Cl1   drv1  0     2p

* -----------------------------------------------------------------------------
* OTA3: int swept, att held at vcm
* -----------------------------------------------------------------------------
Vd3   sig3  vcm   0
Rs3   sig3  int3  1k
Rn3   vcm   inn3  1k
Vm3   out3  hold3 0
Vh3   hold3 0     1.0
X3    vdd 0 int3 inn3 out3 ib3 ota_gm3
Cl3   hold3 0     1p

* -----------------------------------------------------------------------------
* OTA4: inn and out (att) driven together, inp at vcm
* -----------------------------------------------------------------------------
Vd4   vcm   sig4  0
Rs4   sig4  drv4  100
Vm4   out4  drv4  0
Rp4   vcm   inp4  1k
X4    vdd 0 inp4 out4 out4 ib4 ota_gm4
Cl4   drv4  0     1p

* -----------------------------------------------------------------------------
* Sweeps
* -----------------------------------------------------------------------------
* Each Vd source is the differential input inp - inn, and i(Vm) is the current
* that the OTA delivers into out. The large-signal Gm is the chord
* (I(vd) - I(0)) / vd and the small-signal Gm is the slope at zero. The range is
* the largest |vd| below the first 2 mV step, counted out from zero, at which
* the chord leaves 10% of the small-signal Gm. The smaller of the two sides is
* printed, and 400 means that the whole sweep stayed inside.
.control
set num_threads=1
foreach k 0 1 3 4
  dc Vd$k -0.4 0.4 0.002
  if ($k = 1) | ($k = 4)
    let vd = v(vcm) - v(sig$k)
  else
    let vd = v(sig$k) - v(vcm)
  end
  let iout = i(Vm$k)
  let mid = (length(vd) - 1) / 2
  let gm = (iout[mid + 1] - iout[mid - 1]) / (vd[mid + 1] - vd[mid - 1])
  let dist = abs(vd)
  let zero = dist lt 0.001
  let chord = (iout - iout[mid]) / (vd + zero)
  let bad = (abs(chord / gm - 1) gt 0.1) * (1 - zero)
  let upper = vecmin(bad * dist + (1 - bad) + (vd lt 0)) - 0.002
  let lower = vecmin(bad * dist + (1 - bad) + (vd gt 0)) - 0.002
  let range = upper
  if lower < upper
    let range = lower
  end
  if range > 0.4
    let range = 0.4
  end
  let gm_ns = gm * 1e9
  let range_mv = range * 1e3
  echo gm{$k}_ns = $&gm_ns
  echo range{$k}_mv = $&range_mv
end
.endc
.end
