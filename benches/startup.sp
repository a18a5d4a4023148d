* =============================================================================
* startup.sp               Reference start-up from fast and slow ramps
* =============================================================================
.include ../circuits/iref.sp
.include ../circuits/bias.sp

* -----------------------------------------------------------------------------
* Ramped supplies, 10 us and 1 ms
* -----------------------------------------------------------------------------
Vdd10u    vfast   0       pwl(0 0 10u {vdd})
Vdd1m     vslow   0       pwl(0 0 1m {vdd})
Vref10u   vfast   reffast 0
Vref1m    vslow   refslow 0

* -----------------------------------------------------------------------------
* Reference and bias on the 10 us ramp
* -----------------------------------------------------------------------------
Xreffast  reffast 0 pbfast pcfast iref
Xbiasfast vfast   0 pbfast pcfast vcmfast vqfast b0fast b1fast b3fast b4fast bgfast btfast bbfast bdfast bias
XLb0fast  b0fast  b0fast  0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA0 bias diode
XLb1fast  b1fast  b1fast  0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA1 bias diode
XLb3fast  b3fast  b3fast  0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA3 bias diode
XLb4fast  b4fast  b4fast  0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA4 bias diode
XLbgfast  bgfast  bgfast  0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ GCT bias diode
XLbtfast  btfast  btfast  0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim DAC bias diode
XLbbfast  bbfast  bbfast  0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output buffer bias diode
XLbdfast  bdfast  bdfast  0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ detector bias diode
Cwfast    vcmfast 0       0.5p $ wire load estimate
Cwqfast   vqfast  0       0.2p $ wire load estimate

* -----------------------------------------------------------------------------
* Reference and bias on the 1 ms ramp
* -----------------------------------------------------------------------------
Xrefslow  refslow 0 pbslow pcslow iref
Xbiasslow vslow   0 pbslow pcslow vcmslow vqslow b0slow b1slow b3slow b4slow bgslow btslow bbslow bdslow bias
XLb0slow  b0slow  b0slow  0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA0 bias diode
XLb1slow  b1slow  b1slow  0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA1 bias diode
XLb3slow  b3slow  b3slow  0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA3 bias diode
XLb4slow  b4slow  b4slow  0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA4 bias diode
XLbgslow  bgslow  bgslow  0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ GCT bias diode
XLbtslow  btslow  btslow  0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim DAC bias diode
XLbbslow  bbslow  bbslow  0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output buffer bias diode
XLbdslow  bdslow  bdslow  0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ detector bias diode
Cwslow    vcmslow 0       0.5p $ wire load estimate
Cwqslow   vqslow  0       0.2p $ wire load estimate

* -----------------------------------------------------------------------------
* Settling figures
* -----------------------------------------------------------------------------
.control
set num_threads=1
tran 0.2u 2m 0 0.5u

* A reference that never started would settle trivially, so such a run
* reports 1e6 us and fails the row.

* 10 us ramp
let iref  = i(vref10u)
let vsup  = v(vfast)
let vcm   = v(vcmfast)
let last  = length(time) - 1
let ion   = iref[last]
let vcmon = vcm[last]
let t90   = vecmax(time * (vsup lt 0.9 * vsup[last]))
let tiref = vecmax(time * (abs(iref - ion) gt 0.01 * abs(ion)))
let tvcm  = vecmax(time * (abs(vcm - vcmon) gt 1m))
let settle_us     = abs(1e6 * (tiref - t90) * (tiref gt t90))
let vcm_settle_us = abs(1e6 * (tvcm - t90) * (tvcm gt t90))
let iref_ua       = 1e6 * ion
if iref_ua lt 0.3
  let settle_us = 1e6
end
print settle_us vcm_settle_us iref_ua

* 1 ms ramp
let iref  = i(vref1m)
let vsup  = v(vslow)
let vcm   = v(vcmslow)
let last  = length(time) - 1
let ion   = iref[last]
let vcmon = vcm[last]
let t90   = vecmax(time * (vsup lt 0.9 * vsup[last]))
let tiref = vecmax(time * (abs(iref - ion) gt 0.01 * abs(ion)))
let tvcm  = vecmax(time * (abs(vcm - vcmon) gt 1m))
let settle_us     = abs(1e6 * (tiref - t90) * (tiref gt t90))
let vcm_settle_us = abs(1e6 * (tvcm - t90) * (tvcm gt t90))
let iref_ua       = 1e6 * ion
if iref_ua lt 0.3
  let settle_us = 1e6
end
print settle_us vcm_settle_us iref_ua
.endc
.end
