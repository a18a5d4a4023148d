* =============================================================================
* gct.sp                   GCT model parameters through the integrator
* =============================================================================
* The extraction supplies the title, models, cells and parents.

* Tighter than the default 1 pA, because the int current is tens of pA
.options abstol=1e-15

.param code = 16

* -----------------------------------------------------------------------------
* Supply, reference and bias
* -----------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Xref   vdd    0      pbias pcas iref
Xbias  vdd    0      pbias pcas vcm vcmq ib0 ib1 ib3 ib4 ibg ibt ibb ibd bias
XL0    ib0    ib0    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA0 bias diode
XL1    ib1    ib1    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA1 bias diode
XL4    ib4    ib4    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA4 bias diode
XLb    ibb    ibb    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output buffer bias diode
Cwvcm  vcm    0      80f   $ wire load as in the channel
Cwvcmq vcmq   0      40f   $ wire load as in the channel

* Copies of vcm and vcmq. Their capacitors are raised to 1 MF for the noise
* runs only, so the generator's noise does not reach a held node through
* its capacitance. A transient does not converge with that value.
Eref   refn   0      vcm   0    1
Rref   refn   ref    1
Cref   ref    0      1p
Erefq  refqn  0      vcmq  0    1
Rrefq  refqn  refq   1
Crefq  refq   0      1p

* -----------------------------------------------------------------------------
* Integrator: inp = ref + vd, inn at ref, int held at ref + vo
* -----------------------------------------------------------------------------
Vd     inp    ref    dc 0 ac 1 pwl(0 0 1 0)
Xint   vdd 0 inp ref int ibg ibt trim4 trim3 trim2 trim1 trim0 fast integrator
Rfastl fast   0      1k
Rfasth fast   vdd    1e12
Xtrim  vdd 0 trim4 trim3 trim2 trim1 trim0 trim_drive code={code}
Vm     int    hold   0
Vo     hold   ref    dc 0
Hsense sense  0      Vm    1meg

* OTA3's inp and the wire load stay on int, so cint carries them
X3     vdd 0 int refq att ib3 ota_gm3
Vatt   att    refq   0
Cwint  int    0      40f   $ wire load as in the channel

* -----------------------------------------------------------------------------
* Figures and sweeps at code 16
* -----------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

ac lin 1 1m 1m
let gm_mid = real(i(vm))
print gm_mid

* gm2 with the fast-restore leg on
alter rfastl = 1e12
alter rfasth = 1k
ac lin 1 1m 1m
let gm_fast = real(i(vm))
print gm_fast
alter rfastl = 1k
alter rfasth = 1e12

* r2 is read at 1 mHz, where the 30 pF is 5 TOhm and leaves the real part clear
alter @vd[acmag] = 0
alter @vo[acmag] = 1
ac lin 1 1m 1m
let r2 = -1 / real(i(vm))
print r2
ac lin 1 10 10
let cint = -imag(i(vm)) / (2 * pi * 10)
print cint

* Sweeps are slow ramps read after linearize, because under the HSPICE
* compatibility mode every .dc point costs a whole operating point.
alter @vd[pwl] = [ 0 -0.4 8 0.4 ]
tran 20m 8 0 20m
linearize
let vin = v(inp) - v(ref)
let iout = i(vm)
wrdata gct_sweep.dat vin iout
alter @vd[pwl] = [ 0 0 1 0 ]

alter @vd[acmag] = 1
alter @vo[acmag] = 0
alter cref = 1meg
alter crefq = 1meg
noise v(sense) vd dec 20 1 10k
setplot previous
let density = inoise_spectrum * inoise_spectrum
wrdata gct_noise.dat density
alter cref = 1p
alter crefq = 1p

* -----------------------------------------------------------------------------
* gm2 at both ends of the trim word
* -----------------------------------------------------------------------------
alterparam code = 0
reset
ac lin 1 1m 1m
let gm_low = real(i(vm))
print gm_low

alterparam code = 31
reset
ac lin 1 1m 1m
let gm_high = real(i(vm))
print gm_high

echo done = 1
.endc
