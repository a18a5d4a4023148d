* =============================================================================
* ota_gm0.sp               Input OTA, degenerated folded cascode
* =============================================================================
.subckt ota_gm0 vdd vss inp inn out ib

* -----------------------------------------------------------------------------
* Bias from ib
* -----------------------------------------------------------------------------
XMB0  ib   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=8    l=20  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ ib diode, 250 nA, unit for the tail
XMB1  vbp  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=8    l=20  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ 250 nA into the pfet diode
XMPB  vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=15   l=20  ad=4.35  as=4.35  pd=30.58  ps=30.58  $ pfet source diode, wide for a true ratio
XMB2  vbc  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=4    l=20  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ about 120 nA, sets vbc only
XMPC  vbc  vbc  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.9  l=20  ad=0.261 as=0.261 pd=2.38   ps=2.38   $ diode near moderate inversion, leaves vdsat + 70 to 110 mV on the sources
XMPB2 vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=11   l=20  ad=3.19  as=3.19  pd=22.58  ps=22.58  $ about 190 nA, sets vbn only
XMNC  vbn  vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=20  ad=0.145 as=0.145 pd=1.58   ps=1.58   $ narrow diode, vdsat + 0.1 V on the mirror
* vk, two nfet diodes on vss, holds the input pair's drain cascodes. It must
* stay off vdd: the folding nodes follow vdd, and a cascode gate on a supply
* referenced bias would carry it back onto the drains of XM1 and XM2.
XMPK  vk   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=15   l=20  ad=4.35  as=4.35  pd=30.58  ps=30.58  $ 250 nA as XMPB, vsd 0.25 V left at ss_cold_rlow
XMDK  vk   vk   vk1  vss  sky130_fd_pr__nfet_01v8 w=4    l=20  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ upper diode, vk near 1.37 V at tt
XMDL  vk1  vk1  vss  vss  sky130_fd_pr__nfet_01v8 w=4    l=20  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ lower diode

* -----------------------------------------------------------------------------
* Input pole
* -----------------------------------------------------------------------------
* A tone near the sensor's resonance reaches amp above the band limit almost
* unfiltered, so a pole near 5 kHz ahead of the gate cuts it first. XRP's
* noise reaches out at the full gain up to the pole, so it is held to 1 MOhm
* for the wide-band output noise row, and XCP loses 3.1 % of the signal
* against the 1 nF sensor.
XRP   inp  g    vss       sky130_fd_pr__res_high_po w=0.35 l=1077                                    $ 1.0 MOhm, 0.13 uV/rtHz
XCP1  g    vss            sky130_fd_pr__cap_mim_m3_1 w=45  l=44                                   $ 4 pF tile of eight, 31.6 pF with XRP put the pole at 5 kHz
XCP2  g    vss            sky130_fd_pr__cap_mim_m3_1 w=45  l=44                                   $ 4 pF tile
XCP3  g    vss            sky130_fd_pr__cap_mim_m3_1 w=45  l=44                                   $ 4 pF tile
XCP4  g    vss            sky130_fd_pr__cap_mim_m3_1 w=45  l=44                                   $ 4 pF tile
XCP5  g    vss            sky130_fd_pr__cap_mim_m3_1 w=45  l=44                                   $ 4 pF tile
XCP6  g    vss            sky130_fd_pr__cap_mim_m3_1 w=45  l=44                                   $ 4 pF tile
XCP7  g    vss            sky130_fd_pr__cap_mim_m3_1 w=45  l=44                                   $ 4 pF tile
XCP8  g    vss            sky130_fd_pr__cap_mim_m3_1 w=45  l=44                                   $ 4 pF tile

* -----------------------------------------------------------------------------
* Input pair, split tail
* -----------------------------------------------------------------------------
XMT1  s1   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=80   l=20  ad=23.2  as=23.2  pd=160.58 ps=160.58 $ 2.5 uA half tail, long and low gm for flicker
XMT2  s2   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=80   l=20  ad=23.2  as=23.2  pd=160.58 ps=160.58 $ 2.5 uA half tail, long and low gm for flicker
XM1   x1   g    s1   vss  sky130_fd_pr__nfet_01v8 w=600  l=1.2 ad=174   as=174   pd=1200.6 ps=1200.6 $ 5 nA per square, large gate against flicker
XM2   x2   inn  s2   vss  sky130_fd_pr__nfet_01v8 w=600  l=1.2 ad=174   as=174   pd=1200.6 ps=1200.6 $ 5 nA per square, large gate against flicker
* Drain cascodes: XM1's drain overlap would otherwise couple the folding node,
* which follows vdd, onto g behind the 1 MOhm of XRP, and the pair's output
* conductance would carry it onto s1 and through the 6 pF of XM1's gate.
XMK1  f1   vk   x1   vss  sky130_fd_pr__nfet_01v8 w=80   l=0.5 ad=23.2  as=23.2  pd=160.58 ps=160.58 $ weak inversion, x1 0.2 V or more above s1 at every corner
XMK2  f2   vk   x2   vss  sky130_fd_pr__nfet_01v8 w=80   l=0.5 ad=23.2  as=23.2  pd=160.58 ps=160.58 $ matches XMK1
XR1   s1   s2   vss       sky130_fd_pr__res_high_po w=2.85 l=652.5                                    $ about 74 kOhm, sets gm0 = 16 uS; wide, so G1 follows the poly width of gm1's 0.35 um resistor against Rsd

* -----------------------------------------------------------------------------
* Folded cascode
* -----------------------------------------------------------------------------
XMP1  f1   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=210  l=20  ad=60.9  as=60.9  pd=420.58 ps=420.58 $ 3.2 uA, long low-gm source for flicker
XMP2  f2   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=210  l=20  ad=60.9  as=60.9  pd=420.58 ps=420.58 $ 3.2 uA, long low-gm source for flicker
XMC1  d1   vbc  f1   vdd  sky130_fd_pr__pfet_01v8 w=20   l=2   ad=5.8   as=5.8   pd=40.58  ps=40.58  $ weak inversion cascode, small vdsat
XMC2  out  vbc  f2   vdd  sky130_fd_pr__pfet_01v8 w=20   l=2   ad=5.8   as=5.8   pd=40.58  ps=40.58  $ weak inversion cascode, small vdsat
XMN3  d1   vbn  m1   vss  sky130_fd_pr__nfet_01v8 w=10   l=1   ad=2.9   as=2.9   pd=20.58  ps=20.58  $ weak inversion cascode, small vdsat
XMN4  out  vbn  m2   vss  sky130_fd_pr__nfet_01v8 w=10   l=1   ad=2.9   as=2.9   pd=20.58  ps=20.58  $ weak inversion cascode, small vdsat
XMN1  m1   d1   vss  vss  sky130_fd_pr__nfet_01v8 w=8    l=20  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ mirror at 0.65 uA, long for flicker
XMN2  m2   d1   vss  vss  sky130_fd_pr__nfet_01v8 w=8    l=20  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ mirror at 0.65 uA, long for flicker
.ends ota_gm0
