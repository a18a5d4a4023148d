* =============================================================================
* ota_gm1.sp               Gain-setting load OTA, heavily degenerated, and band limit
* =============================================================================
.subckt ota_gm1 vdd vss inp inn out flt ib

* -----------------------------------------------------------------------------
* Bias from ib
* -----------------------------------------------------------------------------
XMB0  ib   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=40   l=8   ad=11.6  as=11.6  pd=80.58  ps=80.58  $ ib diode in weak inversion, tail vdsat under 0.1 V
XMB1  vbp  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=10   l=8   ad=2.9   as=2.9   pd=20.58  ps=20.58  $ 62 nA into the pfet diode
XMPB  vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58  $ pfet source diode, wide for a true ratio
XMB2  vbc  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=10   l=8   ad=2.9   as=2.9   pd=20.58  ps=20.58  $ 62 nA, sets vbc only
XMPC  vbc  vbc  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=20  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ diode near moderate inversion, leaves 0.2 V on the sources
XMPB2 vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58  $ 62 nA, sets vbn only
XMNC  vbn  vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=20  ad=0.145 as=0.145 pd=1.58   ps=1.58   $ narrow diode, 0.17 V on the mirror

* -----------------------------------------------------------------------------
* Input pair, split tail
* -----------------------------------------------------------------------------
XMT1  s1   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=12   l=8   ad=3.48  as=3.48  pd=24.58  ps=24.58  $ 75 nA half tail in weak inversion
XMT2  s2   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=12   l=8   ad=3.48  as=3.48  pd=24.58  ps=24.58  $ 75 nA half tail in weak inversion
XM1   f1   inp  s1   vss  sky130_fd_pr__nfet_01v8 w=30   l=2   ad=8.7   as=8.7   pd=60.58  ps=60.58  $ 5 nA per square, vgs near 0.5 V
XM2   f2   flt  s2   vss  sky130_fd_pr__nfet_01v8 w=30   l=2   ad=8.7   as=8.7   pd=60.58  ps=60.58  $ 5 nA per square, vgs near 0.5 V
XR1   s1   s2   vss       sky130_fd_pr__res_high_po w=0.35 l=9800                                    $ about 9 MOhm, Itail R near 1.3 V for linearity

* -----------------------------------------------------------------------------
* Folded cascode
* -----------------------------------------------------------------------------
XMP1  f1   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=31   l=20  ad=8.99  as=8.99  pd=62.58  ps=62.58  $ 175 nA, 100 nA left for each branch
XMP2  f2   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=31   l=20  ad=8.99  as=8.99  pd=62.58  ps=62.58  $ 175 nA, 100 nA left for each branch
XMC1  d1   vbc  f1   vdd  sky130_fd_pr__pfet_01v8 w=10   l=1   ad=2.9   as=2.9   pd=20.58  ps=20.58  $ weak inversion cascode, small vdsat
XMC2  out  vbc  f2   vdd  sky130_fd_pr__pfet_01v8 w=10   l=1   ad=2.9   as=2.9   pd=20.58  ps=20.58  $ weak inversion cascode, small vdsat
XMN3  d1   vbn  m1   vss  sky130_fd_pr__nfet_01v8 w=5    l=1   ad=1.45  as=1.45  pd=10.58  ps=10.58  $ weak inversion cascode, small vdsat
XMN4  out  vbn  m2   vss  sky130_fd_pr__nfet_01v8 w=5    l=1   ad=1.45  as=1.45  pd=10.58  ps=10.58  $ weak inversion cascode, small vdsat
XMN1  m1   d1   vss  vss  sky130_fd_pr__nfet_01v8 w=7    l=20  ad=2.03  as=2.03  pd=14.58  ps=14.58  $ mirror at 100 nA
XMN2  m2   d1   vss  vss  sky130_fd_pr__nfet_01v8 w=7    l=20  ad=2.03  as=2.03  pd=14.58  ps=14.58  $ mirror at 100 nA

* -----------------------------------------------------------------------------
* Band limit
* -----------------------------------------------------------------------------
* The pair senses out through XRF1 and XRF2 onto XCF, so the load loop is a
* second-order low-pass: flt / i = 1 / (gm1 + s (Ca + Cf) + s^2 Ca R Cf) for a
* current i into out, with Q = sqrt(gm1 R Ca Cf) / (Ca + Cf). flt is the
* band-limited copy of out that the buffer takes. R is two strips of XR1, so
* gm1 R is a ratio of identical strips, and Ca is five units of Cf, so Q stays
* near 0.72, flat to 1 kHz, and the loop near 65 deg at every corner. f0 is
* about 4.3 kHz at tt and follows 1 / (R C) over the corners.
XRF1  inn  fm   vss       sky130_fd_pr__res_high_po w=0.35 l=9800                                    $ the strip of XR1, two set gm1 R near 3.1
XRF2  fm   flt  vss       sky130_fd_pr__res_high_po w=0.35 l=9800                                    $ matches XRF1
XCA1  out  vss            sky130_fd_pr__cap_mim_m3_1 w=25  l=25                                   $ 1.25 pF unit, five on out set f0
XCA2  out  vss            sky130_fd_pr__cap_mim_m3_1 w=25  l=25                                   $ 1.25 pF unit, five on out set f0
XCA3  out  vss            sky130_fd_pr__cap_mim_m3_1 w=25  l=25                                   $ 1.25 pF unit, five on out set f0
XCA4  out  vss            sky130_fd_pr__cap_mim_m3_1 w=25  l=25                                   $ 1.25 pF unit, five on out set f0
XCA5  out  vss            sky130_fd_pr__cap_mim_m3_1 w=25  l=25                                   $ 1.25 pF unit, five on out set f0
XCF   flt  vss            sky130_fd_pr__cap_mim_m3_1 w=25  l=25                                   $ one unit, Ca / Cf near 5 puts Q near 0.72
.ends ota_gm1
