* =============================================================================
* trim.sp                  Trim DAC tail current over the code
* =============================================================================
.include ../../circuits/trim_dac.sp

.param code = 0
.param bit4 = {floor(code/16)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit0 = {code - 2*floor(code/2)}

* -----------------------------------------------------------------------------
* Ideal supply and bias, tail held where the quad holds it
* -----------------------------------------------------------------------------
Vdd   vdd   0     {vdd}
Ibt   0     ibt   250n
Vtail tail  0     0.3
Vfast fast  0     0

* -----------------------------------------------------------------------------
* Trim word
* -----------------------------------------------------------------------------
Vt4   trim4 0     {bit4*vdd}
Vt3   trim3 0     {bit3*vdd}
Vt2   trim2 0     {bit2*vdd}
Vt1   trim1 0     {bit1*vdd}
Vt0   trim0 0     {bit0*vdd}

Xdut  vdd 0 ibt trim4 trim3 trim2 trim1 trim0 fast tail trim_dac

.control
set num_threads=1

* tail current at codes 0, 16 and 31
op
let tail0_na = -1e9*i(vtail)
set tail0_val = $&tail0_na
print tail0_na
alterparam code = 16
reset
op
let tail16_na = -1e9*i(vtail)
print tail16_na
let ratio16 = tail16_na/$tail0_val
print ratio16
alterparam code = 31
reset
op
let tail31_na = -1e9*i(vtail)
print tail31_na
let ratio31 = tail31_na/$tail0_val
print ratio31
.endc

.end
