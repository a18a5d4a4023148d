* =============================================================================
* ota_buf.sp               Output buffer swing, current and sampled settling
* =============================================================================
.include ../../circuits/ota_buf.sp

* -----------------------------------------------------------------------------
* Supply and bias
* -----------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Vsup   vdd    vddbuf 0
Ibs    vdd    ibs    250n
Iblo   vdd    iblo   250n
Ibhi   vdd    ibhi   250n

* -----------------------------------------------------------------------------
* Static buffer: input swept, 2 pF on out
* -----------------------------------------------------------------------------
Vin    ins    0      1.0
Rin    ins    inps   10k
Xs     vddbuf 0 inps outs outs ibs ota_buf
Cls    outs   0      2.1p

* -----------------------------------------------------------------------------
* Sampled buffers at the ends of the swing, 0.65 and 1.35 V
* -----------------------------------------------------------------------------
Vlo    inlo   0      0.65
Rlo    inlo   inplo  10k
Xlo    vdd 0 inplo outlo outlo iblo ota_buf
Cwlo   outlo  0      80f
XTnlo  outlo  trk  hlo 0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ track gate, nfet half
XTplo  outlo  trkb hlo vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ track gate, pfet half
XRnlo  hlo    rst  0   0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset to vss
Cslo   hlo    0      2p

Vhi    inhi   0      1.35
Rhi    inhi   inphi  10k
Xhi    vdd 0 inphi outhi outhi ibhi ota_buf
Cwhi   outhi  0      80f
XTnhi  outhi  trk  hhi 0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ track gate, nfet half
XTphi  outhi  trkb hhi vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ track gate, pfet half
XRnhi  hhi    rst  0   0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset to vss
Cshi   hhi    0      2p

* Track for the first half of each 50 us period, reset in the second half
Vtrk   trk    0      PULSE(0 {vdd} 0 10n 10n 24.97u 50u)
Vtrkb  trkb   0      PULSE({vdd} 0 0 10n 10n 24.97u 50u)
Vrst   rst    0      PULSE(0 {vdd} 25u 10n 10n 24.97u 50u)

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
.control
set num_threads=1
save i(vsup) outs inps hlo hhi outlo outhi inplo inphi

op
let ibuf_ua = (250n + i(vsup)) * 1e6
let offset_mv = (v(outs) - v(inps)) * 1e3
print ibuf_ua offset_mv

* Swing: the input range where out follows within 1 mV of the offset at 1.0 V.
* A swing that reaches either end of the sweep is printed as that end.
dc vin 0.2 1.7 0.005
let err = v(outs) - v(inps) - op1.offset_mv / 1e3
let bad = (abs(err) gt 1m) + (v(inps) lt 0.201) + (v(inps) gt 1.699)
let vi = v(inps)
let swing_low_v  = vecmax(vi * (bad gt 0) * (vi lt 1.0))
let swing_high_v = vecmin(vi * (bad gt 0) + 10 * (bad eq 0) + 10 * (vi lt 1.0))
print swing_low_v swing_high_v

* Settling of the sampling capacitor in the second track phase. The error is
* the held voltage against the input at the end of the phase, less the offset.
tran 5n 100u 0 5n
meas tran hold_low  find v(hlo) at=74.98u
meas tran in_low    find v(inplo) at=74.98u
meas tran hold_high find v(hhi) at=74.98u
meas tran in_high   find v(inphi) at=74.98u
let err_low_mv  = (hold_low - in_low) * 1e3 - op1.offset_mv
let err_high_mv = (hold_high - in_high) * 1e3 - op1.offset_mv
let late = (time gt 50u) * (time lt 75u)
let settle_low_us  = 1e6 * (vecmax(time * late * (abs(v(hlo) - hold_low) gt 1m)) - 50u)
let settle_high_us = 1e6 * (vecmax(time * late * (abs(v(hhi) - hold_high) gt 1m)) - 50u)
let dip_high_v = vecmin(v(outhi) + 10 * (1 - late))
print err_low_mv err_high_mv settle_low_us settle_high_us dip_high_v

* Mean of out - in over a whole sampling period. The integrator servoes the
* mean of out, so this is how far the held samples sit from where they belong.
meas tran area_high integ v(outhi) from=50u to=100u
meas tran base_high integ v(inphi) from=50u to=100u
let shift_high_mv = (area_high - base_high) / 50u * 1e3 - op1.offset_mv
print shift_high_mv
.endc
.end
