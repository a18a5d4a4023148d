* =============================================================================
* cint.sp                  Integrating capacitor value at 10 Hz
* =============================================================================
.include ../../circuits/cint.sp

* -----------------------------------------------------------------------------
* int driven at 1.0 V, current read by Vint
* -----------------------------------------------------------------------------
Vint  int   0     1.0  ac 1

Xdut  int 0 cint

.control
set num_threads=1
ac lin 1 10 10
let cint_pf = -imag(i(vint))/(2*pi*10)*1e12
print cint_pf
.endc

.end
