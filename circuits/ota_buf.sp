* =============================================================================
* ota_buf.sp               Unity-gain output buffer, folded cascode
* =============================================================================
.subckt ota_buf vdd vss inp inn out ib

* -----------------------------------------------------------------------------
* Bias from ib
* -----------------------------------------------------------------------------
XMB0  ib   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58  $ ib diode in weak inversion, unit for the tail
XMB1  vbp  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=10   l=4   ad=2.9   as=2.9   pd=20.58  ps=20.58  $ 125 nA into the pfet diode
XMPB  vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=10   l=4   ad=2.9   as=2.9   pd=20.58  ps=20.58  $ pfet source diode, same L as the sources
XMB2  vbc  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=5    l=4   ad=1.45  as=1.45  pd=10.58  ps=10.58  $ 62 nA, sets vbc only
XMPC  vbc  vbc  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=20  ad=0.145 as=0.145 pd=1.58   ps=1.58   $ narrow diode, leaves 0.2 V on the sources
XMPB2 vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=10   l=4   ad=2.9   as=2.9   pd=20.58  ps=20.58  $ 125 nA, sets vbn only
XMNC  vbn  vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=20  ad=0.145 as=0.145 pd=1.58   ps=1.58   $ narrow diode, 0.17 V on the mirror

* -----------------------------------------------------------------------------
* Input pair
* -----------------------------------------------------------------------------
XMT   tail ib   vss  vss  sky130_fd_pr__nfet_01v8 w=40   l=4   ad=11.6  as=11.6  pd=80.58  ps=80.58  $ 500 nA tail, vdsat near 0.1 V at 0.65 V input
XM1   f1   inp  tail vss  sky130_fd_pr__nfet_01v8 w=40   l=1   ad=11.6  as=11.6  pd=80.58  ps=80.58  $ 6 nA per square, vgs near 0.45 V
XM2   f2   inn  tail vss  sky130_fd_pr__nfet_01v8 w=40   l=1   ad=11.6  as=11.6  pd=80.58  ps=80.58  $ 6 nA per square, vgs near 0.45 V

* -----------------------------------------------------------------------------
* Folded cascode
* -----------------------------------------------------------------------------
XMP1  f1   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=72   l=4   ad=20.88 as=20.88 pd=144.58 ps=144.58 $ 900 nA, 650 nA left for the mirror
XMP2  f2   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=72   l=4   ad=20.88 as=20.88 pd=144.58 ps=144.58 $ 900 nA, recharges the sampling capacitor
XMC1  d1   vbc  f1   vdd  sky130_fd_pr__pfet_01v8 w=32   l=1   ad=9.28  as=9.28  pd=64.58  ps=64.58  $ weak inversion cascode, small vdsat
XMC2  out  vbc  f2   vdd  sky130_fd_pr__pfet_01v8 w=32   l=1   ad=9.28  as=9.28  pd=64.58  ps=64.58  $ weak inversion cascode, small vdsat
XMN3  d1   vbn  m1   vss  sky130_fd_pr__nfet_01v8 w=16   l=1   ad=4.64  as=4.64  pd=32.58  ps=32.58  $ weak inversion cascode, small vdsat
XMN4  out  vbn  m2   vss  sky130_fd_pr__nfet_01v8 w=16   l=1   ad=4.64  as=4.64  pd=32.58  ps=32.58  $ weak inversion cascode, small vdsat
XMN1  m1   d1   vss  vss  sky130_fd_pr__nfet_01v8 w=13   l=4   ad=3.77  as=3.77  pd=26.58  ps=26.58  $ mirror at 650 nA, short for a high mirror pole
XMN2  m2   d1   vss  vss  sky130_fd_pr__nfet_01v8 w=13   l=4   ad=3.77  as=3.77  pd=26.58  ps=26.58  $ mirror at 650 nA, short for a high mirror pole

* -----------------------------------------------------------------------------
* Compensation
* -----------------------------------------------------------------------------
XCC   out  vss            sky130_fd_pr__cap_mim_m3_1 w=32  l=32                                   $ 2 pF, shares the reset step with the sampling capacitor
.ends ota_buf
