* =============================================================================
* ota_gm3.sp               Attenuator input OTA, degenerated folded cascode
* =============================================================================
.subckt ota_gm3 vdd vss inp inn out ib

* -----------------------------------------------------------------------------
* Bias from ib
* -----------------------------------------------------------------------------
XMB0  ib   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=40   l=8   ad=11.6  as=11.6  pd=80.58  ps=80.58  $ ib diode in weak inversion, tail vdsat under 0.1 V
XMB1  vbp  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=10   l=8   ad=2.9   as=2.9   pd=20.58  ps=20.58  $ 62 nA into the pfet diode
XMPB  vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58  $ pfet source diode, wide for a true ratio
XMPB2 vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58  $ 62 nA, sets vbn only
XMNC  vbn  vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=20  ad=0.145 as=0.145 pd=1.58   ps=1.58   $ narrow diode, 0.17 V on the mirror

* -----------------------------------------------------------------------------
* Input pair, split tail
* -----------------------------------------------------------------------------
XMT1  s1   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=24   l=8   ad=6.96  as=6.96  pd=48.58  ps=48.58  $ 150 nA half tail in weak inversion
XMT2  s2   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=24   l=8   ad=6.96  as=6.96  pd=48.58  ps=48.58  $ 150 nA half tail in weak inversion
XM1   f1   inp  s1   vss  sky130_fd_pr__nfet_01v8 w=80   l=2   ad=23.2  as=23.2  pd=160.58 ps=160.58 $ 4 nA per square, vgs near 0.5 V
XM2   f2   inn  s2   vss  sky130_fd_pr__nfet_01v8 w=80   l=2   ad=23.2  as=23.2  pd=160.58 ps=160.58 $ 4 nA per square, vgs near 0.5 V
XR1   s1   s2   vss       sky130_fd_pr__res_high_po w=0.35 l=3838.25                                 $ about 3.6 MOhm, Itail R near 1.1 V for linearity; 65 strips of gm4's unit

* -----------------------------------------------------------------------------
* Folded cascode
* -----------------------------------------------------------------------------
XMP1  f1   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=49   l=20  ad=14.21 as=14.21 pd=98.58  ps=98.58  $ 275 nA, 125 nA left for each branch
XMP2  f2   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=49   l=20  ad=14.21 as=14.21 pd=98.58  ps=98.58  $ 275 nA, 125 nA left for each branch
* The cascode gates sit on s2, the source on the vcmq side, and each well on
* its own source, so f1 and f2 follow vss rather than vdd. A cascode biased
* from vdd carries the supply onto f2, and XM2's overlap capacitance then
* couples it into the 15 GOhm vcmq node.
XMC1  d1   s2   f1   f1   sky130_fd_pr__pfet_01v8 w=80   l=1   ad=23.2  as=23.2  pd=160.58 ps=160.58 $ weak inversion cascode, wide to leave XMP1 0.3 V at ss_cold
XMC2  out  s2   f2   f2   sky130_fd_pr__pfet_01v8 w=80   l=1   ad=23.2  as=23.2  pd=160.58 ps=160.58 $ weak inversion cascode, wide to leave XMP2 0.3 V at ss_cold
XMN3  d1   vbn  m1   vss  sky130_fd_pr__nfet_01v8 w=10   l=1   ad=2.9   as=2.9   pd=20.58  ps=20.58  $ weak inversion cascode, small vdsat
XMN4  out  vbn  m2   vss  sky130_fd_pr__nfet_01v8 w=10   l=1   ad=2.9   as=2.9   pd=20.58  ps=20.58  $ weak inversion cascode, small vdsat
XMN1  m1   d1   vss  vss  sky130_fd_pr__nfet_01v8 w=7    l=20  ad=2.03  as=2.03  pd=14.58  ps=14.58  $ mirror at 125 nA
XMN2  m2   d1   vss  vss  sky130_fd_pr__nfet_01v8 w=7    l=20  ad=2.03  as=2.03  pd=14.58  ps=14.58  $ mirror at 125 nA
.ends ota_gm3
