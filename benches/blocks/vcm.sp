* =============================================================================
* vcm.sp                   vcm and vcmq level, noise and settling
* =============================================================================
.include ../../circuits/iref.sp
.include ../../circuits/bias.sp

* -----------------------------------------------------------------------------
* Supply and blocks
* -----------------------------------------------------------------------------
Vdd    vdd     0       {vdd} ac 1
Vref   vdd     vddref  0
Xref   vddref  0       pbias pcas iref
Xbias  vdd     0       pbias pcas vcm vcmq ib0 ib1 ib3 ib4 ibg ibt ibb ibd bias

* -----------------------------------------------------------------------------
* Loads as in the channel
* -----------------------------------------------------------------------------
XL0    ib0     ib0     0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA0 bias diode
XL1    ib1     ib1     0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA1 bias diode
XL3    ib3     ib3     0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA3 bias diode
XL4    ib4     ib4     0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA4 bias diode
XLg    ibg     ibg     0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ GCT bias diode
XLt    ibt     ibt     0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim DAC bias diode
XLb    ibb     ibb     0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output buffer bias diode
XLd    ibd     ibd     0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ detector bias diode
Cwvcm  vcm     0       0.5p $ wire load estimate, vcm to the OTA gates and the pad
Cwvcmq vcmq    0       0.2p $ wire load estimate, vcmq to the OTA3 and OTA4 gates

* Sensor bias from vcm to inp, sensor returned to vss
Rbias  vcm     inp     1g
Csens  inp     0       1n

* -----------------------------------------------------------------------------
* Copy on a 1 ms supply ramp
* -----------------------------------------------------------------------------
Vramp  vramp   0       pwl(0 0 1m {vdd})
Vrefr  vramp   refr    0
Xrefr  refr    0       pbr pcr iref
Xbiasr vramp   0       pbr pcr vcmr vcmqr b0r b1r b3r b4r bgr btr bbr bdr bias
XLb0r  b0r     b0r     0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA0 bias diode
XLb1r  b1r     b1r     0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA1 bias diode
XLb3r  b3r     b3r     0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA3 bias diode
XLb4r  b4r     b4r     0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA4 bias diode
XLbgr  bgr     bgr     0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ GCT bias diode
XLbtr  btr     btr     0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim DAC bias diode
XLbbr  bbr     bbr     0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output buffer bias diode
XLbdr  bdr     bdr     0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ detector bias diode
Cwvcmr  vcmr   0       0.5p $ wire load estimate
Cwvcmqr vcmqr  0       0.2p $ wire load estimate

* -----------------------------------------------------------------------------
* Analyses
* -----------------------------------------------------------------------------
.control
set num_threads=1
op
let vcm_v          = v(vcm)
let vcmq_v         = v(vcmq)
let vcmq_offset_mv = 1e3 * (v(vcmq) - v(vcm))
let iref_ua        = i(vref) * 1e6
print vcm_v vcmq_v vcmq_offset_mv iref_ua

ac dec 20 10 10k
meas ac vcm_psrr_100_db find vdb(vcm) at=100
meas ac vcm_psrr_1k_db  find vdb(vcm) at=1k

noise v(vcm) vdd dec 50 10 1k
setplot noise2
let vcm_noise_uv = onoise_total * 1e6
print vcm_noise_uv

noise v(vcmq) vdd dec 50 10 1k
setplot noise4
let vcmq_noise_uv = onoise_total * 1e6
print vcmq_noise_uv

* Settling is read against the end of the run, because the operating point
* of a 15 GOhm node is only as exact as abstol allows (about 1 mV). A vcmq
* that is still moving reports nearly the whole run.
save vcmqr
tran 1m 4 0 uic
let vq            = v(vcmqr)
let vend          = vq[length(vq) - 1]
let vcmq_settle_s = vecmax(time * (abs(vq - vend) gt 1m))
print vcmq_settle_s
.endc
.end
