* =============================================================================
* vcm.sp                   vcm model parameters
* =============================================================================
* The extraction supplies the title, models, cells and parents.

* -----------------------------------------------------------------------------
* Supply and bias, each output loaded by a diode
* -----------------------------------------------------------------------------
Vdd    vdd    0      {vdd} ac 1
Xref   vdd    0      pbias pcas iref
Xbias  vdd    0      pbias pcas vcm vcmq ib0 ib1 ib3 ib4 ibg ibt ibb ibd bias
XL0    ib0    ib0    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA0 bias diode
XL1    ib1    ib1    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA1 bias diode
XL3    ib3    ib3    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA3 bias diode
XL4    ib4    ib4    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA4 bias diode
XLg    ibg    ibg    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ GCT bias diode
XLt    ibt    ibt    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim DAC bias diode
XLb    ibb    ibb    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output buffer bias diode
Cwvcm  vcm    0      80f   $ wire load as in the channel
Cwvcmq vcmq   0      40f   $ wire load as in the channel
Iprobe 0      vcm    dc 0 ac 0

* -----------------------------------------------------------------------------
* Figures and noise
* -----------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let level = v(vcm)
print level

alter @vdd[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 1 1
let rout = real(v(vcm))
print rout

alter @vdd[acmag] = 1
alter @iprobe[acmag] = 0
noise v(vcm) vdd dec 20 1 10k
setplot previous
let density = onoise_spectrum * onoise_spectrum
wrdata vcm_noise.dat density

echo done = 1
.endc
