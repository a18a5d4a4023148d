* =============================================================================
* iref.sp                  Self-biased current reference with start-up
* =============================================================================

.subckt iref vdd vss pbias pcas

* -----------------------------------------------------------------------------
* Core
* -----------------------------------------------------------------------------
XM1  nb    nb    vss   vss  sky130_fd_pr__nfet_01v8 w=20   l=8   ad=5.8   as=5.8   pd=40.58 ps=40.58 $ unit weak-inversion diode
XM2a n2    nb    ns    vss  sky130_fd_pr__nfet_01v8 w=20   l=8   ad=5.8   as=5.8   pd=40.58 ps=40.58 $ ratio 8, unit 1
XM2b n2    nb    ns    vss  sky130_fd_pr__nfet_01v8 w=20   l=8   ad=5.8   as=5.8   pd=40.58 ps=40.58 $ ratio 8, unit 2
XM2c n2    nb    ns    vss  sky130_fd_pr__nfet_01v8 w=20   l=8   ad=5.8   as=5.8   pd=40.58 ps=40.58 $ ratio 8, unit 3
XM2d n2    nb    ns    vss  sky130_fd_pr__nfet_01v8 w=20   l=8   ad=5.8   as=5.8   pd=40.58 ps=40.58 $ ratio 8, unit 4
XM2e n2    nb    ns    vss  sky130_fd_pr__nfet_01v8 w=20   l=8   ad=5.8   as=5.8   pd=40.58 ps=40.58 $ ratio 8, unit 5
XM2f n2    nb    ns    vss  sky130_fd_pr__nfet_01v8 w=20   l=8   ad=5.8   as=5.8   pd=40.58 ps=40.58 $ ratio 8, unit 6
XM2g n2    nb    ns    vss  sky130_fd_pr__nfet_01v8 w=20   l=8   ad=5.8   as=5.8   pd=40.58 ps=40.58 $ ratio 8, unit 7
XM2h n2    nb    ns    vss  sky130_fd_pr__nfet_01v8 w=20   l=8   ad=5.8   as=5.8   pd=40.58 ps=40.58 $ ratio 8, unit 8
XM7  pbias ncas  n2    vss  sky130_fd_pr__nfet_01v8 w=5    l=2   ad=1.45  as=1.45  pd=10.58 ps=10.58 $ cascode, holds XM2 off the supply

* PTAT resistor, the same 0.35 um res_high_po as the vcm generator
XR1  ns    r1    vss  sky130_fd_pr__res_high_po w=0.35 l=37.5 $ unit segment, seven set 250 nA
XR2  r1    r2    vss  sky130_fd_pr__res_high_po w=0.35 l=37.5 $ unit segment
XR3  r2    r3    vss  sky130_fd_pr__res_high_po w=0.35 l=37.5 $ unit segment
XR4  r3    r4    vss  sky130_fd_pr__res_high_po w=0.35 l=37.5 $ unit segment
XR5  r4    r5    vss  sky130_fd_pr__res_high_po w=0.35 l=37.5 $ unit segment
XR6  r5    r6    vss  sky130_fd_pr__res_high_po w=0.35 l=37.5 $ unit segment
XR7  r6    vss   vss  sky130_fd_pr__res_high_po w=0.35 l=37.5 $ unit segment

* Cascoded pfet mirror, diode side on the resistor branch
XM3  p3    pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=8    l=16  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ mirror unit, the same as every bias output
XM3c pbias pcas  p3    vdd  sky130_fd_pr__pfet_01v8 w=2    l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ cascode unit
XM4  p4    pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=8    l=16  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ mirror unit
XM4c nb    pcas  p4    vdd  sky130_fd_pr__pfet_01v8 w=2    l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ cascode unit

* -----------------------------------------------------------------------------
* Cascode bias
* -----------------------------------------------------------------------------
XM5  pcas  pcas  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=8   ad=0.145 as=0.145 pd=1.58  ps=1.58  $ narrow diode, leaves 0.2 V across the mirrors
XM6  pcas  nb    vss   vss  sky130_fd_pr__nfet_01v8 w=20   l=8   ad=5.8   as=5.8   pd=40.58 ps=40.58 $ copy of XM1
XM8  p8    pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=8    l=16  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ mirror unit
XM8c ncas  pcas  p8    vdd  sky130_fd_pr__pfet_01v8 w=2    l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ cascode unit
XM9  ncas  ncas  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=20  ad=0.145 as=0.145 pd=1.58  ps=1.58  $ narrow diode, sets XM2 drains near 0.2 V

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------
XS1a st    nb    su1   vdd  sky130_fd_pr__pfet_01v8 w=0.55 l=20  ad=0.16  as=0.16  pd=1.68  ps=1.68  $ weak pull-up, eased off by nb once the core runs
XS1b su1   nb    su2   vdd  sky130_fd_pr__pfet_01v8 w=0.55 l=20  ad=0.16  as=0.16  pd=1.68  ps=1.68  $ weak pull-up
XS1c su2   nb    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.55 l=20  ad=0.16  as=0.16  pd=1.68  ps=1.68  $ weak pull-up
XS2  st    nb    vss   vss  sky130_fd_pr__nfet_01v8 w=5    l=2   ad=1.45  as=1.45  pd=10.58 ps=10.58 $ holds st low once the core runs
XS3  pbias st    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42  $ pulls the mirror on
XS4  pcas  st    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42  $ pulls the cascodes on

.ends iref
