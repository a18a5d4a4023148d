* =============================================================================
* ota_buf.sp               Unity-gain output buffer, folded cascode
* =============================================================================
.subckt ota_buf vdd vss inp inn out ib

* -----------------------------------------------------------------------------
* Bias from ib
* -----------------------------------------------------------------------------
XMB0  ib   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=20   l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58  $ ib diode in weak inversion, unit for the tail
XMB1  vbp  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=8    l=4   ad=2.32  as=2.32  pd=16.58  ps=16.58  $ 100 nA into the pfet diode
XMPB  vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=8    l=4   ad=2.32  as=2.32  pd=16.58  ps=16.58  $ pfet source diode, one 8 um finger as the sources
XMB2  vbc  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=5    l=4   ad=1.45  as=1.45  pd=10.58  ps=10.58  $ 62 nA, sets vbc only
XMPC  vbc  vbc  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=20  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ diode near moderate inversion, leaves 0.2 V on the sources
XMPB2 vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=8    l=4   ad=2.32  as=2.32  pd=16.58  ps=16.58  $ 100 nA, sets vbn only
XMNC  vbn  vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=20  ad=0.145 as=0.145 pd=1.58   ps=1.58   $ narrow diode, 0.17 V on the mirror

* -----------------------------------------------------------------------------
* Input pair
* -----------------------------------------------------------------------------
XMT   tail ib   vss  vss  sky130_fd_pr__nfet_01v8 w=72   l=4   ad=20.88 as=20.88 pd=144.58 ps=144.58 $ 900 nA tail, vdsat near 0.1 V at 0.65 V input
XM1   f1   inp  tail vss  sky130_fd_pr__nfet_01v8 w=40   l=1   ad=11.6  as=11.6  pd=80.58  ps=80.58  $ 11 nA per square, vgs near 0.55 V
XM2   f2   inn  tail vss  sky130_fd_pr__nfet_01v8 w=40   l=1   ad=11.6  as=11.6  pd=80.58  ps=80.58  $ 11 nA per square, vgs near 0.55 V

* -----------------------------------------------------------------------------
* Folded cascode
* -----------------------------------------------------------------------------
XMP1  f1   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=48   l=4   ad=13.92 as=13.92 pd=96.58  ps=96.58  $ 600 nA in six 8 um fingers, 150 nA over half the tail so that f1 falls fast
XMP2  f2   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=48   l=4   ad=13.92 as=13.92 pd=96.58  ps=96.58  $ 600 nA, matches XMP1
XMC1  d1   vbc  f1   vdd  sky130_fd_pr__pfet_01v8 w=10   l=1   ad=2.9   as=2.9   pd=20.58  ps=20.58  $ weak inversion cascode, small vdsat
XMC2  out  vbc  f2   vdd  sky130_fd_pr__pfet_01v8 w=10   l=1   ad=2.9   as=2.9   pd=20.58  ps=20.58  $ weak inversion cascode, small vdsat
XMN3  d1   vbn  m1   vss  sky130_fd_pr__nfet_01v8 w=5    l=1   ad=1.45  as=1.45  pd=10.58  ps=10.58  $ weak inversion cascode, small vdsat
XMN4  out  vbn  m2   vss  sky130_fd_pr__nfet_01v8 w=5    l=1   ad=1.45  as=1.45  pd=10.58  ps=10.58  $ weak inversion cascode, small vdsat
XMN1  m1   d1   vss  vss  sky130_fd_pr__nfet_01v8 w=4    l=4   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ mirror at 110 nA, short for a high mirror pole
XMN2  m2   d1   vss  vss  sky130_fd_pr__nfet_01v8 w=4    l=4   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ mirror at 110 nA, short for a high mirror pole

* -----------------------------------------------------------------------------
* Slew boost
* -----------------------------------------------------------------------------
* f1 sits 0.2 V below vdd and falls only when the tail outruns XMP1, which a
* large drop of out does. XMS then recharges out, while it stays off for
* every signal the loop can follow.
XMS   out  f1   vdd  vdd  sky130_fd_pr__pfet_01v8 w=6    l=1   ad=1.74  as=1.74  pd=12.58  ps=12.58  $ about 10 uA at full overdrive, femtoamps at rest

* -----------------------------------------------------------------------------
* Compensation
* -----------------------------------------------------------------------------
XCC   out  vss            sky130_fd_pr__cap_mim_m3_1 w=27  l=28                                   $ 1.5 pF keeps 60 deg while the sampling capacitor is off
.ends ota_buf
