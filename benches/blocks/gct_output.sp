* =============================================================================
* gct_output.sp            GCT output offset current into int
* =============================================================================
.include ../../circuits/gct_output.sp

* -----------------------------------------------------------------------------
* Supply and bias current
* -----------------------------------------------------------------------------
Vdd   vdd   0     {vdd}
Ibg   0     ibg   250n

* -----------------------------------------------------------------------------
* Core at balance
* -----------------------------------------------------------------------------
* The pair sources sit at their balance voltage and each pair carries its
* own tail's current out of its folding node. The load diodes are held at
* their balance voltage, and each quad transistor draws a fixed fraction of
* its diode's current (98.4 pA against 240 nA at code 16), so the tail and
* folding errors reach int as the quad would carry them.
Vsa   sa    0     0.484
Vsb   sb    0     0.484
Fpa   fa    0     Vsa   -1
Fpb   fb    0     Vsb   -1
Vda   da    0     0.500
Vdb   db    0     0.500
Fqa   oa    0     Vda   4.106e-4
Fqb   ob    0     Vdb   4.106e-4

* -----------------------------------------------------------------------------
* int held at 1.0 V, current read by Vamm
* -----------------------------------------------------------------------------
Vhold hold  0     1.0
Vamm  hold  int   0

Xdut  vdd 0 ibg sa sb fa fb da db oa ob int gct_output

.control
set num_threads=1
op
let ioff_pa = -i(vamm)*1e12
let ida_na = i(vda)*1e9
let vfa_v = v(fa)
let isupply_ua = -i(vdd)*1e6
print ioff_pa ida_na vfa_v isupply_ua
.endc
.end
