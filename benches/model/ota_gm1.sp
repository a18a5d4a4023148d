* =============================================================================
* ota_gm1.sp               OTA1 model parameters
* =============================================================================
* The extraction supplies the title, models, cells and parents.

* -----------------------------------------------------------------------------
* Supply, reference and bias
* -----------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Xref   vdd    0      pbias pcas iref
Xbias  vdd    0      pbias pcas vcm vcmq ib0 ib1 ib3 ib4 ibg ibt ibb ibd bias
XL0    ib0    ib0    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA0 bias diode
XL3    ib3    ib3    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA3 bias diode
XL4    ib4    ib4    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA4 bias diode
XLg    ibg    ibg    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ GCT bias diode
XLt    ibt    ibt    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim DAC bias diode
XLb    ibb    ibb    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output buffer bias diode
Cwvcm  vcm    0      80f   $ wire load as in the channel
Cwvcmq vcmq   0      40f   $ wire load as in the channel

* Copies of vcm and vcmq. Their capacitors are raised to 1 MF for the noise
* runs only, so the generator's noise does not reach a held node through
* its capacitance. A transient does not converge with that value.
Eref   refn   0      vcm   0    1
Rref   refn   ref    1
Cref   ref    0      1p

* -----------------------------------------------------------------------------
* OTA1: inp = ref + vd, inn tied to amp, amp held at ref + vo
* -----------------------------------------------------------------------------
Vd     inp    ref    dc 0 ac 1
X1     vdd 0 inp inn amp flt ib1 ota_gm1
Rtie   inn    amp    1m
Rapart inn    apart  1T
Vn     apart  ref    0
Vm     amp    hold   0
Vo     hold   ref    dc 0 pwl(0 0 1 0)
Hsense sense  0      Vm    1meg

* -----------------------------------------------------------------------------
* Figures and sweeps
* -----------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

ac lin 1 1 1
let gm = real(i(vm))
print gm

* Sweeps are slow ramps read after linearize, because under the HSPICE
* compatibility mode every .dc point costs a whole operating point.

* Channel connection: inn moves with amp, input vcm - amp
alter @vo[pwl] = [ 0 -0.4 8 0.4 ]
tran 20m 8 0 20m
linearize
let vin = v(ref) - v(amp)
let iout = i(vm)
wrdata ota_gm1_sweep.dat vin iout
alter @vo[pwl] = [ 0 0 1 0 ]

alter @vd[acmag] = 1
alter @vo[acmag] = 0
alter cref = 1meg
noise v(sense) vd dec 20 1 10k
setplot previous
let density = inoise_spectrum * inoise_spectrum
wrdata ota_gm1_noise.dat density
alter cref = 1p

* Output conductance with inn held at vcm
alter rtie = 1T
alter rapart = 1m
alter @vo[pwl] = [ 0 -0.35 7 0.35 ]
tran 20m 7 0 20m
linearize
let vout = v(amp) - v(ref)
let iout = i(vm)
wrdata ota_gm1_output.dat vout iout
alter @vo[pwl] = [ 0 0 1 0 ]

* Capacitance of out and of inn, each driven alone. Driven together, the
* lagging gm of the inn path reads as a negative capacitance.
alter @vd[acmag] = 0
alter @vo[acmag] = 1
ac lin 1 10k 10k
let cout = -imag(i(vm)) / (2 * pi * 10k)
set cout = $&cout

* The band limit: inn reaches the pair's gate flt through rf onto cf. With
* inn driven alone, i = s cp + s cf h for h = v(flt) / v(inn), so the real
* part of i gives cf, the rest cp, the capacitance of inn itself, which sits
* on out in the channel, and h the time constant rf cf. 3 kHz lies near the
* section's pole, where h is well away from both 1 and 0.
alter @vo[acmag] = 0
alter @vn[acmag] = 1
ac lin 1 3k 3k
let w = 2 * pi * 3k
let iinn = -i(vn) / v(inn)
let h = v(flt) / v(inn)
let cf = -real(iinn) / (w * imag(h))
let cp = (imag(iinn) - w * cf * real(h)) / w
let tau = imag(1 / h) / w
let rf = tau / cf
let co = $cout + cp
print co rf cf

echo done = 1
.endc
