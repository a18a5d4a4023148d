* =============================================================================
* gct.sp                   Integrator gm2, R2 and offset testbench
* =============================================================================

.include ../../circuits/gct_output.sp
.include ../../circuits/trim_dac.sp
.include ../../circuits/cint.sp
.include ../../circuits/integrator.sp

.param code = 16
.param bit4 = {floor(code/16)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit0 = {code - 2*floor(code/2)}

* -----------------------------------------------------------------------------
* Supply and bias currents
* -----------------------------------------------------------------------------
Vdd   vdd   0     {vdd}
Ibg   0     ibg   250n
Ibt   0     ibt   250n

* -----------------------------------------------------------------------------
* Inputs at vcm through the source resistance of an OTA output
* -----------------------------------------------------------------------------
Vinp  sinp  0     1.0  ac 1
Rinp  sinp  inp   10k
Vinn  sinn  0     1.0
Rinn  sinn  inn   10k

* -----------------------------------------------------------------------------
* int held by the bench, current read by Vamm
* -----------------------------------------------------------------------------
Vhold hold  0     1.0
Vamm  hold  int   0

* -----------------------------------------------------------------------------
* Trim word through 1 kOhm
* -----------------------------------------------------------------------------
Vt4   st4   0     {bit4*vdd}
Rt4   st4   trim4 1k
Vt3   st3   0     {bit3*vdd}
Rt3   st3   trim3 1k
Vt2   st2   0     {bit2*vdd}
Rt2   st2   trim2 1k
Vt1   st1   0     {bit1*vdd}
Rt1   st1   trim1 1k
Vt0   st0   0     {bit0*vdd}
Rt0   st0   trim0 1k

Xdut  vdd 0 inp inn int ibg ibt trim4 trim3 trim2 trim1 trim0 0 integrator

.control
set num_threads=1

* offset and gm2 at code 16
op
let iint = -i(vamm)
set iint_a = $&iint
let isupply_ua = -i(vdd)*1e6
print isupply_ua
ac lin 1 1m 1m
let gm16 = -real(i(vamm))
let gm2_16_ns = gm16*1e9
print gm2_16_ns
let vos_mv = 1e3*$iint_a/gm16
print vos_mv

* R2 at mid-span and at both ends
* The admittance is read at 1 mHz, where the 30 pF on int is 5 TOhm and its
* imaginary part does not mask the real part. Note that the default gmin of
* 1e-12 S across each junction on int bounds the figure near 480 GOhm, while
* the circuit itself gives 9 to 13 TOhm with gmin at 1e-15 S.
alter @vinp[acmag] = 0
alter @vhold[acmag] = 1
ac lin 1 1m 1m
let r2_gohm = 1e-9/real(i(vamm))
print r2_gohm
alter vhold dc = 0.65
ac lin 1 1m 1m
let r2_low_gohm = 1e-9/real(i(vamm))
print r2_low_gohm
alter vhold dc = 1.35
ac lin 1 1m 1m
let r2_high_gohm = 1e-9/real(i(vamm))
print r2_high_gohm

* gm2 at both ends of the trim word
alterparam code = 0
reset
ac lin 1 1m 1m
let gm2_0_ns = -1e9*real(i(vamm))
print gm2_0_ns
set gm2_0_val = $&gm2_0_ns
alterparam code = 31
reset
ac lin 1 1m 1m
let gm2_31_ns = -1e9*real(i(vamm))
print gm2_31_ns
let gm2_ratio = gm2_31_ns/$gm2_0_val
print gm2_ratio
.endc

.end
