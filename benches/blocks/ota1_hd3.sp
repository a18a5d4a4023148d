* =============================================================================
* ota1_hd3.sp              OTA1 output current distortion at 300 mV
* =============================================================================
.include ../../circuits/ota_gm1.sp

* -----------------------------------------------------------------------------
* Supply, reference and bias
* -----------------------------------------------------------------------------
Vdd   vdd   0     {vdd}
Vcm   vcm   0     1.0
Ib1   vdd   ib1   250n

* -----------------------------------------------------------------------------
* OTA1 in its channel connection, out and inn driven together
* -----------------------------------------------------------------------------
Vsig  sig   vcm   dc 0 sin(0 0.3 1k)
Rs    sig   drv   100
Vm    out   drv   0
Rp    vcm   inp   1k
X1    vdd 0 inp out out flt ib1 ota_gm1
Cl    drv   0     2p

* -----------------------------------------------------------------------------
* Transient and harmonics
* -----------------------------------------------------------------------------
* The harmonics are taken by a direct Fourier sum of i(Vm) over the last two
* whole periods, after 3 ms of settling, on a linearized 1 us grid.
.control
set num_threads=1
tran 1u 5m 0 1u
linearize i(Vm)
let t = time
let iout = i(Vm)
let w = t ge 3m
let norm = mean(w)
let h1 = 0
let hd3 = 0
let harm = 0
foreach n 1 2 3 4 5
  let c = 2 * mean(w * iout * cos(2 * pi * 1k * $n * t)) / norm
  let s = 2 * mean(w * iout * sin(2 * pi * 1k * $n * t)) / norm
  let mag = sqrt(c * c + s * s)
  if $n = 1
    let h1 = mag
  else
    let harm = harm + mag * mag
  end
  if $n = 3
    let hd3 = mag
  end
end
let hd3_db = 20 * log10(hd3 / h1)
let thd_db = 10 * log10(harm / (h1 * h1))
let i1_na = h1 * 1e9
echo i1_na = $&i1_na
echo hd3_db = $&hd3_db
echo thd_db = $&thd_db
.endc
.end
