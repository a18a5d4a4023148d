* =============================================================================
* buf_offset.sp            Output buffer offset in unity gain
* =============================================================================
.include ../../circuits/ota_buf.sp

* -----------------------------------------------------------------------------
* Supply, bias and input
* -----------------------------------------------------------------------------
Vdd   vdd   0     {vdd}
Ibb   vdd   ib    250n
Vin   in    0     1.0
Rin   in    inp   10k

* -----------------------------------------------------------------------------
* Buffer in unity gain on the sampling load
* -----------------------------------------------------------------------------
Xdut  vdd 0 inp out out ib ota_buf
Cl    out   0     2p

.control
set num_threads=1
op
let vos_mv = (v(out) - v(inp)) * 1e3
let isupply_ua = -i(vdd) * 1e6
print vos_mv isupply_ua
.endc
.end
