* =============================================================================
* vcm.sp                   vcm level, noise and supply rejection
* =============================================================================
.include ../../circuits/iref.sp
.include ../../circuits/bias.sp

* -----------------------------------------------------------------------------
* Supply and blocks
* -----------------------------------------------------------------------------
Vdd    vdd     0       {vdd} ac 1
Vref   vdd     vddref  0
Xref   vddref  0       pbias pcas iref
Xbias  vdd     0       pbias pcas vcm ib0 ib1 ib3 ib4 ibg ibt bias

* -----------------------------------------------------------------------------
* Loads as in the channel
* -----------------------------------------------------------------------------
XL0    ib0     ib0     0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA0 bias diode
XL1    ib1     ib1     0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA1 bias diode
XL3    ib3     ib3     0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA3 bias diode
XL4    ib4     ib4     0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA4 bias diode
XLg    ibg     ibg     0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ GCT bias diode
XLt    ibt     ibt     0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim DAC bias diode
Cwvcm  vcm     0       0.5p $ wire load estimate, vcm to the OTA gates and the pad

* Sensor bias from vcm to inp, sensor returned to vss
Rbias  vcm     inp     1g
Csens  inp     0       1n

* -----------------------------------------------------------------------------
* Analyses
* -----------------------------------------------------------------------------
.control
set num_threads=1
op
let vcm_v   = v(vcm)
let iref_ua = i(vref)*1e6
print vcm_v iref_ua

ac dec 20 10 10k
meas ac vcm_psrr_100_db find vdb(vcm) at=100
meas ac vcm_psrr_1k_db  find vdb(vcm) at=1k

noise v(vcm) vdd dec 50 10 1k
setplot noise2
let vcm_noise_uv = onoise_total*1e6
print vcm_noise_uv
.endc
.end
