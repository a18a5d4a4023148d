* =============================================================================
* ota_buf.sp               Output buffer model parameters
* =============================================================================
* The extraction supplies the title, models, cells and parents.

* -----------------------------------------------------------------------------
* Supply, reference and bias
* -----------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Xref   vdd    0      pbias pcas iref
Xbias  vdd    0      pbias pcas vcm vcmq ib0 ib1 ib3 ib4 ibg ibt ibb ibd bias
XL0    ib0    ib0    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA0 bias diode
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
* Buffer in unity gain: amp = ref + vd, 2 pF ADC load and the out wire load
* -----------------------------------------------------------------------------
Vd     amp    ref    dc 0 ac 1 pwl(0 0 1 0)
Xbuf   vdd 0 amp out out ibb ota_buf
Cadc   out    0      2p    $ ADC sampling capacitor
Cwout  out    0      80f   $ wire load as in the channel
Iprobe 0      out    dc 0 ac 0

* out is held at ref through Rhold only for the current sweep
Rhold  out    held   1T
Vm     held   ref    0

* -----------------------------------------------------------------------------
* Figures and sweeps
* -----------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

ac dec 50 1 100meg
let gain = vm(out)
wrdata ota_buf_ac.dat gain

alter @vd[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 1 1
let rout = real(v(out))
print rout

alter @vd[acmag] = 1
alter @iprobe[acmag] = 0
alter cref = 1meg
noise v(out) vd dec 20 1 10k
setplot previous
let density = inoise_spectrum * inoise_spectrum
wrdata ota_buf_noise.dat density
alter cref = 1p

alter rhold = 1m
* Sweeps are slow ramps read after linearize, because under the HSPICE
* compatibility mode every .dc point costs a whole operating point.
alter @vd[pwl] = [ 0 -0.4 8 0.4 ]
tran 20m 8 0 20m
linearize
let vin = v(amp) - v(out)
let iout = i(vm)
wrdata ota_buf_sweep.dat vin iout
alter @vd[pwl] = [ 0 0 1 0 ]

echo done = 1
.endc
