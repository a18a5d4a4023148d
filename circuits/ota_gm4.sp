* =============================================================================
* ota_gm4.sp               Attenuator load OTA, low-noise folded cascode
* =============================================================================
.subckt ota_gm4 vdd vss inp inn out ib

* -----------------------------------------------------------------------------
* Bias from ib
* -----------------------------------------------------------------------------
* Every nfet copy of ib carries the same source resistor as the ib diode, so
* the ratios hold. The resistors cut the flicker noise of the half tails, which
* otherwise dominates because gm4 is small against their gm.
XMB0  ib   ib   nb0  vss  sky130_fd_pr__nfet_01v8 w=8    l=20  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ ib diode, 250 nA, unit for the tail
XRB0  nb0  vss  vss       sky130_fd_pr__res_high_po w=0.69 l=848.25                                  $ 400 kOhm, 0.1 V, degenerates the unit; 29 strips of 29.25 um
XMB1  vbp  ib   nb1  vss  sky130_fd_pr__nfet_01v8 w=8    l=20  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ 250 nA into the pfet diode
XRB1  nb1  vss  vss       sky130_fd_pr__res_high_po w=0.69 l=848.25                                  $ matches XRB0
XMPB  vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=20   l=20  ad=5.8   as=5.8   pd=40.58  ps=40.58  $ pfet source diode, wide for a true ratio
XMPB2 vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=10   l=20  ad=2.9   as=2.9   pd=20.58  ps=20.58  $ about 150 nA, sets vbn only
XMNC  vbn  vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=20  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ narrow diode, 0.17 V on the mirror
XMB2  vbc  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=20  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 25 nA, sets vbc only
XMNB  vbc  vbc  vss  vss  sky130_fd_pr__nfet_01v8 w=20   l=1   ad=5.8   as=5.8   pd=40.58  ps=40.58  $ wide diode, vbc near 0.4 V leaves XMP1 0.35 V at ss_cold

* -----------------------------------------------------------------------------
* Input pair, split tail
* -----------------------------------------------------------------------------
XMT1  s1   ib   nt1  vss  sky130_fd_pr__nfet_01v8 w=58   l=20  ad=16.82 as=16.82 pd=116.58 ps=116.58 $ 1.8 uA half tail, long for flicker
XRT1  nt1  vss  vss       sky130_fd_pr__res_high_po w=0.69 l=117                                     $ XRB0 scaled by the 7.25 ratio
XMT2  s2   ib   nt2  vss  sky130_fd_pr__nfet_01v8 w=58   l=20  ad=16.82 as=16.82 pd=116.58 ps=116.58 $ 1.8 uA half tail, long for flicker
XRT2  nt2  vss  vss       sky130_fd_pr__res_high_po w=0.69 l=117                                     $ XRB0 scaled by the 7.25 ratio
XM1   f1   inp  s1   vss  sky130_fd_pr__nfet_01v8 w=400  l=1   ad=116   as=116   pd=800.58 ps=800.58 $ 4.5 nA per square, large gate against flicker
XM2   f2   inn  s2   vss  sky130_fd_pr__nfet_01v8 w=400  l=1   ad=116   as=116   pd=800.58 ps=800.58 $ 4.5 nA per square, large gate against flicker
XR1   s1   s2   vss       sky130_fd_pr__res_high_po w=0.35 l=236.2                                   $ about 235 kOhm, sets gm4 = 6 uS; as narrow as gm3's, so G2 ignores the poly width

* -----------------------------------------------------------------------------
* Folded cascode
* -----------------------------------------------------------------------------
XMP1  f1   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=200  l=20  ad=58    as=58    pd=400.58 ps=400.58 $ 2.2 uA, 0.45 uA over the half tail; long for flicker, wide to stay out of triode at ss_cold_rlow
XMP2  f2   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=200  l=20  ad=58    as=58    pd=400.58 ps=400.58 $ 2.2 uA, 0.45 uA over the half tail; long for flicker, wide to stay out of triode at ss_cold_rlow
* The cascode gates sit on vbc, a diode on vss, and each well on its own
* source, so f1 and f2 follow vss rather than vdd. A cascode biased from vdd
* carries the supply onto f1, and the 0.1 pF overlap of XM1 then couples it
* into the 15 GOhm vcmq node.
XMC1  d1   vbc  f1   f1   sky130_fd_pr__pfet_01v8 w=40   l=1   ad=11.6  as=11.6  pd=80.58  ps=80.58  $ weak inversion cascode, short for 65 deg at ss_cold
XMC2  out  vbc  f2   f2   sky130_fd_pr__pfet_01v8 w=40   l=1   ad=11.6  as=11.6  pd=80.58  ps=80.58  $ weak inversion cascode, short for 65 deg at ss_cold
XMN3  d1   vbn  m1   vss  sky130_fd_pr__nfet_01v8 w=10   l=1   ad=2.9   as=2.9   pd=20.58  ps=20.58  $ weak inversion cascode, small vdsat
XMN4  out  vbn  m2   vss  sky130_fd_pr__nfet_01v8 w=10   l=1   ad=2.9   as=2.9   pd=20.58  ps=20.58  $ weak inversion cascode, small vdsat
XMN1  m1   d1   vss  vss  sky130_fd_pr__nfet_01v8 w=8    l=20  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ mirror at 0.45 uA, long for flicker; its pole sits above the self-loop crossing
XMN2  m2   d1   vss  vss  sky130_fd_pr__nfet_01v8 w=8    l=20  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ mirror at 0.45 uA, long for flicker; its pole sits above the self-loop crossing

* -----------------------------------------------------------------------------
* Compensation
* -----------------------------------------------------------------------------
XCC   out  vss            sky130_fd_pr__cap_mim_m3_1 w=22  l=22                                   $ 1 pF on att lowers the self-loop crossing for 60 deg at ss_cold
.ends ota_gm4
