* =============================================================================
* ota_gm4.sp               OTA4 model parameters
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
XL1    ib1    ib1    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA1 bias diode
XLg    ibg    ibg    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ GCT bias diode
XLt    ibt    ibt    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim DAC bias diode
XLb    ibb    ibb    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output buffer bias diode
Cwvcm  vcm    0      80f   $ wire load as in the channel
Cwvcmq vcmq   0      40f   $ wire load as in the channel

* Copies of vcm and vcmq. Their capacitors are raised to 1 MF for the noise
* runs only, so the generator's noise does not reach a held node through
* its capacitance. A transient does not converge with that value.
Erefq  refqn  0      vcmq  0    1
Rrefq  refqn  refq   1
Crefq  refq   0      1p

* -----------------------------------------------------------------------------
* OTA4: inp = refq + vd, inn tied to att, att held at refq + vo
* -----------------------------------------------------------------------------
Vd     inp    refq   dc 0 ac 1
X4     vdd 0 inp inn att ib4 ota_gm4
Rtie   inn    att    1m
Rapart inn    apart  1T
Vn     apart  refq   0
Vm     att    hold   0
Vo     hold   refq   dc 0 pwl(0 0 1 0)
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

* Channel connection: inn moves with att, input vcmq - att
alter @vo[pwl] = [ 0 -0.4 8 0.4 ]
tran 20m 8 0 20m
linearize
let vin = v(refq) - v(att)
let iout = i(vm)
wrdata ota_gm4_sweep.dat vin iout
alter @vo[pwl] = [ 0 0 1 0 ]

alter @vd[acmag] = 1
alter @vo[acmag] = 0
alter crefq = 1meg
noise v(sense) vd dec 20 1 10k
setplot previous
let density = inoise_spectrum * inoise_spectrum
wrdata ota_gm4_noise.dat density
alter crefq = 1p

* Output conductance with inn held at vcmq
alter rtie = 1T
alter rapart = 1m
alter @vo[pwl] = [ 0 -0.35 7 0.35 ]
tran 20m 7 0 20m
linearize
let vout = v(att) - v(refq)
let iout = i(vm)
wrdata ota_gm4_output.dat vout iout
alter @vo[pwl] = [ 0 0 1 0 ]

* Capacitance of out and of inn, each driven alone. Driven together, the
* lagging gm of the inn path reads as a negative capacitance.
alter @vd[acmag] = 0
alter @vo[acmag] = 1
ac lin 1 10k 10k
let cout = -imag(i(vm)) / (2 * pi * 10k)
set cout = $&cout
alter @vo[acmag] = 0
alter @vn[acmag] = 1
ac lin 1 10k 10k
let cinn = -imag(i(vn)) / (2 * pi * 10k)
let co = $cout + cinn
print co

echo done = 1
.endc
