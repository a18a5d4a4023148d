* =============================================================================
* bias.sp                  Bias mirrors, vcm and its quiet copy vcmq
* =============================================================================

.subckt bias vdd vss pbias pcas vcm vcmq ib0 ib1 ib3 ib4 ibg ibt ibb ibd

* -----------------------------------------------------------------------------
* Block bias outputs, 250 nA each
* -----------------------------------------------------------------------------
XMo0   po0   pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=8    l=16  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ mirror unit, matches the reference
XMc0   ib0   pcas  po0   vdd  sky130_fd_pr__pfet_01v8 w=2    l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ cascode unit, flat from 0.3 to 0.8 V
XMo1   po1   pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=8    l=16  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ mirror unit, matches the reference
XMc1   ib1   pcas  po1   vdd  sky130_fd_pr__pfet_01v8 w=2    l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ cascode unit, flat from 0.3 to 0.8 V
XMo3   po3   pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=8    l=16  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ mirror unit, matches the reference
XMc3   ib3   pcas  po3   vdd  sky130_fd_pr__pfet_01v8 w=2    l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ cascode unit, flat from 0.3 to 0.8 V
XMo4   po4   pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=8    l=16  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ mirror unit, matches the reference
XMc4   ib4   pcas  po4   vdd  sky130_fd_pr__pfet_01v8 w=2    l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ cascode unit, flat from 0.3 to 0.8 V
XMog   pog   pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=8    l=16  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ mirror unit, matches the reference
XMcg   ibg   pcas  pog   vdd  sky130_fd_pr__pfet_01v8 w=2    l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ cascode unit, flat from 0.3 to 0.8 V
XMot   pot   pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=8    l=16  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ mirror unit, matches the reference
XMct   ibt   pcas  pot   vdd  sky130_fd_pr__pfet_01v8 w=2    l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ cascode unit, flat from 0.3 to 0.8 V
XMob   pob   pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=8    l=16  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ mirror unit, matches the reference
XMcb   ibb   pcas  pob   vdd  sky130_fd_pr__pfet_01v8 w=2    l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ cascode unit, flat from 0.3 to 0.8 V
XMod   pod   pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=8    l=16  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ mirror unit, matches the reference
XMcd   ibd   pcas  pod   vdd  sky130_fd_pr__pfet_01v8 w=2    l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ cascode unit, flat from 0.3 to 0.8 V

* -----------------------------------------------------------------------------
* vcm generator
* -----------------------------------------------------------------------------
XMv0   pv0   pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=8    l=16  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ mirror unit, two give vcm its 0.5 uA
XMvc0  vcm   pcas  pv0   vdd  sky130_fd_pr__pfet_01v8 w=2    l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ cascode unit, supply rejection
XMv1   pv1   pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=8    l=16  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ mirror unit
XMvc1  vcm   pcas  pv1   vdd  sky130_fd_pr__pfet_01v8 w=2    l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ cascode unit
XMv2   pv2   pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=8    l=16  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ mirror unit, three give the pfet its 0.75 uA
XMvc2  vsp   pcas  pv2   vdd  sky130_fd_pr__pfet_01v8 w=2    l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ cascode unit
XMv3   pv3   pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=8    l=16  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ mirror unit
XMvc3  vsp   pcas  pv3   vdd  sky130_fd_pr__pfet_01v8 w=2    l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ cascode unit
XMv4   pv4   pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=8    l=16  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ mirror unit
XMvc4  vsp   pcas  pv4   vdd  sky130_fd_pr__pfet_01v8 w=2    l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ cascode unit

* vcm = a (VSG + I Ra), with a = Rb / (Ra + Rb) = 15/22 and I the 0.5 uA
* into vcm. A pfet's VSG at a PTAT current extrapolates to about 1.5 V at
* 0 K, so the 0.22 V PTAT drop cancels its slope near 1.0 V with a below one,
* and its 12 mV process spread is scaled down. Every current here follows
* 1/R, so the resistor corner still moves vcm about 9 mV either way. The pfet
* has its own 0.75 uA to keep the PTAT drop, which carries the reference's
* noise, small.
XRa1   vcm   ra1   vss   sky130_fd_pr__res_high_po w=0.35 l=100  $ Ra unit, seven against Rb's fifteen set a = 15/22
XRa2   ra1   ra2   vss   sky130_fd_pr__res_high_po w=0.35 l=100  $ Ra unit
XRa3   ra2   ra3   vss   sky130_fd_pr__res_high_po w=0.35 l=100  $ Ra unit
XRa4   ra3   ra4   vss   sky130_fd_pr__res_high_po w=0.35 l=100  $ Ra unit
XRa5   ra4   ra5   vss   sky130_fd_pr__res_high_po w=0.35 l=100  $ Ra unit
XRa6   ra5   ra6   vss   sky130_fd_pr__res_high_po w=0.35 l=100  $ Ra unit
XRa7   ra6   vsp   vss   sky130_fd_pr__res_high_po w=0.35 l=100  $ Ra unit
XRb1   vcm   rb1   vss   sky130_fd_pr__res_high_po w=0.35 l=100  $ Rb unit, 1.4 MOhm from vcm to vss
XRb2   rb1   rb2   vss   sky130_fd_pr__res_high_po w=0.35 l=100  $ Rb unit
XRb3   rb2   rb3   vss   sky130_fd_pr__res_high_po w=0.35 l=100  $ Rb unit
XRb4   rb3   rb4   vss   sky130_fd_pr__res_high_po w=0.35 l=100  $ Rb unit
XRb5   rb4   rb5   vss   sky130_fd_pr__res_high_po w=0.35 l=100  $ Rb unit
XRb6   rb5   rb6   vss   sky130_fd_pr__res_high_po w=0.35 l=100  $ Rb unit
XRb7   rb6   rb7   vss   sky130_fd_pr__res_high_po w=0.35 l=100  $ Rb unit
XRb8   rb7   rb8   vss   sky130_fd_pr__res_high_po w=0.35 l=100  $ Rb unit
XRb9   rb8   rb9   vss   sky130_fd_pr__res_high_po w=0.35 l=100  $ Rb unit
XRb10  rb9   rb10  vss   sky130_fd_pr__res_high_po w=0.35 l=100  $ Rb unit
XRb11  rb10  rb11  vss   sky130_fd_pr__res_high_po w=0.35 l=100  $ Rb unit
XRb12  rb11  rb12  vss   sky130_fd_pr__res_high_po w=0.35 l=100  $ Rb unit
XRb13  rb12  rb13  vss   sky130_fd_pr__res_high_po w=0.35 l=100  $ Rb unit
XRb14  rb13  rb14  vss   sky130_fd_pr__res_high_po w=0.35 l=100  $ Rb unit
XRb15  rb14  vss   vss   sky130_fd_pr__res_high_po w=0.35 l=100  $ Rb unit
XMd    vss   vss   vsp   vsp  sky130_fd_pr__pfet_01v8 w=32   l=16  ad=9.28  as=9.28  pd=64.58 ps=64.58 $ CTAT diode, n-well on its source, W/L 2 for moderate inversion
XCv    vcm   vss   sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, holds vcm against gate kickback

* -----------------------------------------------------------------------------
* Quiet copy of vcm for the attenuator references
* -----------------------------------------------------------------------------
XMoq   poq   pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=8    l=16  ad=2.32  as=2.32  pd=16.58 ps=16.58 $ mirror unit, matches the reference
XMcq   ibq   pcas  poq   vdd  sky130_fd_pr__pfet_01v8 w=2    l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ cascode unit

* Two 1/50 stages of ten parallel against five series units, as in the
* trim DAC, take the 250 nA down to 100 pA.
XMqd0  ibq   ibq   vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 250 nA diode, one of ten units
XMqd1  ibq   ibq   vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ diode unit
XMqd2  ibq   ibq   vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ diode unit
XMqd3  ibq   ibq   vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ diode unit
XMqd4  ibq   ibq   vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ diode unit
XMqd5  ibq   ibq   vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ diode unit
XMqd6  ibq   ibq   vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ diode unit
XMqd7  ibq   ibq   vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ diode unit
XMqd8  ibq   ibq   vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ diode unit
XMqd9  ibq   ibq   vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ diode unit

XMqs1  pq    ibq   qs1   vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 5 nA sink, one of five series units
XMqs2  qs1   ibq   qs2   vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ series sink unit
XMqs3  qs2   ibq   qs3   vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ series sink unit
XMqs4  qs3   ibq   qs4   vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ series sink unit
XMqs5  qs4   ibq   vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ series sink unit

XMpd0  pq    pq    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=20  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 5 nA diode, one of ten units
XMpd1  pq    pq    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=20  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ diode unit
XMpd2  pq    pq    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=20  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ diode unit
XMpd3  pq    pq    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=20  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ diode unit
XMpd4  pq    pq    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=20  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ diode unit
XMpd5  pq    pq    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=20  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ diode unit
XMpd6  pq    pq    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=20  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ diode unit
XMpd7  pq    pq    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=20  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ diode unit
XMpd8  pq    pq    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=20  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ diode unit
XMpd9  pq    pq    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=20  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ diode unit

XMqa1  qa1   pq    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=20  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 100 pA source, one of five series units
XMqa2  qa2   pq    qa1   vdd  sky130_fd_pr__pfet_01v8 w=2    l=20  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ series source unit
XMqa3  qa3   pq    qa2   vdd  sky130_fd_pr__pfet_01v8 w=2    l=20  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ series source unit
XMqa4  qa4   pq    qa3   vdd  sky130_fd_pr__pfet_01v8 w=2    l=20  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ series source unit
XMqa5  nq    pq    qa4   vdd  sky130_fd_pr__pfet_01v8 w=2    l=20  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ series source unit
XMnd0  nq    nq    vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 100 pA diode, one of two units
XMnd1  nq    nq    vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ diode unit
XMns   vgq   nq    vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 50 pA replica sink, one unit for headroom at ss

* Every pfet on vcmq has its n-well on vcm, so its junctions on vcmq sit
* at zero bias and neither leakage nor gmin offsets vcmq. The replica is
* built from the resistor's own unit because the narrow pfet conducts far
* more than a wide one of the same W/L.
XMrd0  vgq   vgq   vcm   vcm  sky130_fd_pr__pfet_01v8 w=0.55 l=20  ad=0.16  as=0.16  pd=1.68  ps=1.68  $ replica diode, one of eight units
XMrd1  vgq   vgq   vcm   vcm  sky130_fd_pr__pfet_01v8 w=0.55 l=20  ad=0.16  as=0.16  pd=1.68  ps=1.68  $ replica unit
XMrd2  vgq   vgq   vcm   vcm  sky130_fd_pr__pfet_01v8 w=0.55 l=20  ad=0.16  as=0.16  pd=1.68  ps=1.68  $ replica unit
XMrd3  vgq   vgq   vcm   vcm  sky130_fd_pr__pfet_01v8 w=0.55 l=20  ad=0.16  as=0.16  pd=1.68  ps=1.68  $ replica unit
XMrd4  vgq   vgq   vcm   vcm  sky130_fd_pr__pfet_01v8 w=0.55 l=20  ad=0.16  as=0.16  pd=1.68  ps=1.68  $ replica unit
XMrd5  vgq   vgq   vcm   vcm  sky130_fd_pr__pfet_01v8 w=0.55 l=20  ad=0.16  as=0.16  pd=1.68  ps=1.68  $ replica unit
XMrd6  vgq   vgq   vcm   vcm  sky130_fd_pr__pfet_01v8 w=0.55 l=20  ad=0.16  as=0.16  pd=1.68  ps=1.68  $ replica unit
XMrd7  vgq   vgq   vcm   vcm  sky130_fd_pr__pfet_01v8 w=0.55 l=20  ad=0.16  as=0.16  pd=1.68  ps=1.68  $ replica unit

XMr1   rq1   vgq   vcm   vcm  sky130_fd_pr__pfet_01v8 w=0.55 l=20  ad=0.16  as=0.16  pd=1.68  ps=1.68  $ pseudo-resistor, one of eight series units, 15 GOhm in all
XMr2   rq2   vgq   rq1   vcm  sky130_fd_pr__pfet_01v8 w=0.55 l=20  ad=0.16  as=0.16  pd=1.68  ps=1.68  $ pseudo-resistor unit
XMr3   rq3   vgq   rq2   vcm  sky130_fd_pr__pfet_01v8 w=0.55 l=20  ad=0.16  as=0.16  pd=1.68  ps=1.68  $ pseudo-resistor unit
XMr4   rq4   vgq   rq3   vcm  sky130_fd_pr__pfet_01v8 w=0.55 l=20  ad=0.16  as=0.16  pd=1.68  ps=1.68  $ pseudo-resistor unit
XMr5   rq5   vgq   rq4   vcm  sky130_fd_pr__pfet_01v8 w=0.55 l=20  ad=0.16  as=0.16  pd=1.68  ps=1.68  $ pseudo-resistor unit
XMr6   rq6   vgq   rq5   vcm  sky130_fd_pr__pfet_01v8 w=0.55 l=20  ad=0.16  as=0.16  pd=1.68  ps=1.68  $ pseudo-resistor unit
XMr7   rq7   vgq   rq6   vcm  sky130_fd_pr__pfet_01v8 w=0.55 l=20  ad=0.16  as=0.16  pd=1.68  ps=1.68  $ pseudo-resistor unit
XMr8   vcmq  vgq   rq7   vcm  sky130_fd_pr__pfet_01v8 w=0.55 l=20  ad=0.16  as=0.16  pd=1.68  ps=1.68  $ pseudo-resistor unit

XCq1   vcmq  vss   sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, four give 20 pF and a 0.5 Hz corner
XCq2   vcmq  vss   sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit
XCq3   vcmq  vss   sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit
XCq4   vcmq  vss   sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit

* -----------------------------------------------------------------------------
* Start-up of vcmq
* -----------------------------------------------------------------------------
* The pseudo-resistor charges vcmq at only about 1 pA, so a switch ties vcmq
* to vcm while the supply is low and for 45 to 90 ms after. Five pfet and five
* nfet diode units in series carry the 0.5 nA of the detector only above 1.35
* to 1.56 V of supply over the corners, close to the 1.4 V at which vcm
* settles, and the timer covers the difference.
XMkp1  kp1   kd    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=20  ad=0.145 as=0.145 pd=1.58  ps=1.58  $ supply detector pfet diode, one of five series units
XMkp2  kp2   kd    kp1   vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=20  ad=0.145 as=0.145 pd=1.58  ps=1.58  $ series diode unit
XMkp3  kp3   kd    kp2   vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=20  ad=0.145 as=0.145 pd=1.58  ps=1.58  $ series diode unit
XMkp4  kp4   kd    kp3   vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=20  ad=0.145 as=0.145 pd=1.58  ps=1.58  $ series diode unit
XMkp5  kd    kd    kp4   vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=20  ad=0.145 as=0.145 pd=1.58  ps=1.58  $ series diode unit
XMkn1  kd    kd    kn1   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=20  ad=0.145 as=0.145 pd=1.58  ps=1.58  $ supply detector nfet diode, one of five series units
XMkn2  kn1   kd    kn2   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=20  ad=0.145 as=0.145 pd=1.58  ps=1.58  $ series diode unit
XMkn3  kn2   kd    kn3   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=20  ad=0.145 as=0.145 pd=1.58  ps=1.58  $ series diode unit
XMkn4  kn3   kd    kn4   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=20  ad=0.145 as=0.145 pd=1.58  ps=1.58  $ series diode unit
XMkn5  kn4   kd    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=20  ad=0.145 as=0.145 pd=1.58  ps=1.58  $ series diode unit
XMkm1  km1   kd    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=20  ad=0.145 as=0.145 pd=1.58  ps=1.58  $ copy of the pfet diode into ok, one of five series units
XMkm2  km2   kd    km1   vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=20  ad=0.145 as=0.145 pd=1.58  ps=1.58  $ series copy unit
XMkm3  km3   kd    km2   vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=20  ad=0.145 as=0.145 pd=1.58  ps=1.58  $ series copy unit
XMkm4  km4   kd    km3   vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=20  ad=0.145 as=0.145 pd=1.58  ps=1.58  $ series copy unit
XMkm5  ok    kd    km4   vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=20  ad=0.145 as=0.145 pd=1.58  ps=1.58  $ series copy unit
XMkl   ok    nq    vss   vss  sky130_fd_pr__nfet_01v8 w=20   l=10  ad=5.8   as=5.8   pd=40.58 ps=40.58 $ 0.5 nA, ten units of the nq diode
XMop   okn   ok    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58  $ inverter, low while the supply is good
XMon   okn   ok    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58  $ inverter

* A dip of a few tens of us is over before ok has fallen, so a capacitor from
* vdd lifts the gate of a second reset device on every fast rise of the
* supply, and the 50 pA sink lets it down again over a few ms.
XCg    vdd   ge    sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, ten times the load of ge
XMge   ge    nq    vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 50 pA sink, one unit of the nq diode

XMqt1  qt1   pq    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=20  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ timer source, one of ten series units
XMqt2  qt2   pq    qt1   vdd  sky130_fd_pr__pfet_01v8 w=2    l=20  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ series source unit
XMqt3  qt3   pq    qt2   vdd  sky130_fd_pr__pfet_01v8 w=2    l=20  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ series source unit
XMqt4  qt4   pq    qt3   vdd  sky130_fd_pr__pfet_01v8 w=2    l=20  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ series source unit
XMqt5  qt5   pq    qt4   vdd  sky130_fd_pr__pfet_01v8 w=2    l=20  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ series source unit
XMqt6  qt6   pq    qt5   vdd  sky130_fd_pr__pfet_01v8 w=2    l=20  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ series source unit
XMqt7  qt7   pq    qt6   vdd  sky130_fd_pr__pfet_01v8 w=2    l=20  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ series source unit
XMqt8  qt8   pq    qt7   vdd  sky130_fd_pr__pfet_01v8 w=2    l=20  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ series source unit
XMqt9  qt9   pq    qt8   vdd  sky130_fd_pr__pfet_01v8 w=2    l=20  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ series source unit
XMqt10 tq    pq    qt9   vdd  sky130_fd_pr__pfet_01v8 w=2    l=20  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ series source unit
XCt1   tq    vss   sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, two give 45 to 90 ms to the inverter threshold
XCt2   tq    vss   sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit
XMro   tq    okn   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ holds the timer while the supply is low
XMrg   tq    ge    vss   vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ clears the timer after a dip, wide for a 0.6 V gate
XMsp   swg   tq    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58  $ inverter, switch gate at vdd until the timer runs out
XMsn   swg   tq    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58  $ inverter, holds the gate at vss afterwards

* The switch sits in an isolated p-well (deep n-well to vdd) tied to vcm, so
* its junctions on vcmq are at zero bias, and a gate at vss keeps the supply
* off vcmq once it is open.
XMsw   vcmq  swg   vcm   vcm  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ start-up switch, small against charge injection, gate 0.8 V above vcm

.ends bias
