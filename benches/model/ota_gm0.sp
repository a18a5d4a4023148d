* =============================================================================
* ota_gm0.sp               OTA0 model parameters
* =============================================================================
* The extraction supplies the title, models, cells and parents.

* -----------------------------------------------------------------------------
* Supply, reference and bias
* -----------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Xref   vdd    0      pbias pcas iref
Xbias  vdd    0      pbias pcas vcm vcmq ib0 ib1 ib3 ib4 ibg ibt ibb ibd bias
XL1    ib1    ib1    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA1 bias diode
XL3    ib3    ib3    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA3 bias diode
XL4    ib4    ib4    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA4 bias diode
XLg    ibg    ibg    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ GCT bias diode
XLt    ibt    ibt    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim DAC bias diode
Cwvcm  vcm    0      80f   $ wire load as in the channel
Cwvcmq vcmq   0      40f   $ wire load as in the channel

* Copies of vcm and vcmq. Their capacitors are raised to 1 MF for the noise
* runs only, so the generator's noise does not reach a held node through
* its capacitance. A transient does not converge with that value.
Eref   refn   0      vcm   0    1
Rref   refn   ref    1
Cref   ref    0      1p

* -----------------------------------------------------------------------------
* OTA0: inp = ref + vd, att at ref, amp held at ref + vo
* -----------------------------------------------------------------------------
Vd     inp    ref    dc 0 ac 1 pwl(0 0 1 0)
X0     vdd 0 inp ref amp ib0 ota_gm0
Vm     amp    hold   0
Vo     hold   ref    dc 0 pwl(0 0 1 0)
Hsense sense  0      Vm    1meg

* The buffer input and the wire load stay on amp, so co0 carries them
Xbuf   vdd 0 amp out out ibb ota_buf
Cout   out    0      2.08p $ 2 pF ADC load and the out wire
Cwamp  amp    0      40f   $ wire load as in the channel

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

* Input pole: the transconductance and the impedance at inp over frequency
ac dec 20 10 1meg
let gain = i(vm)
let zin = -1 / i(vd)
wrdata ota_gm0_pole.dat gain zin

alter @vd[acmag] = 0
alter @vo[acmag] = 1
ac lin 1 10k 10k
let co = -imag(i(vm)) / (2 * pi * 10k)
print co

* Sweeps are slow ramps read after linearize, because under the HSPICE
* compatibility mode every .dc point costs a whole operating point.
alter @vd[pwl] = [ 0 -0.4 8 0.4 ]
tran 20m 8 0 20m
linearize
let vin = v(inp) - v(ref)
let iout = i(vm)
wrdata ota_gm0_sweep.dat vin iout
alter @vd[pwl] = [ 0 0 1 0 ]

alter @vo[pwl] = [ 0 -0.35 7 0.35 ]
tran 20m 7 0 20m
linearize
let vout = v(amp) - v(ref)
let iout = i(vm)
wrdata ota_gm0_output.dat vout iout
alter @vo[pwl] = [ 0 0 1 0 ]

alter @vd[acmag] = 1
alter @vo[acmag] = 0
alter cref = 1meg
noise v(sense) vd dec 20 1 10k
setplot previous
let density = inoise_spectrum * inoise_spectrum
wrdata ota_gm0_noise.dat density
alter cref = 1p

echo done = 1
.endc
