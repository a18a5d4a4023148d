* =============================================================================
* gct_output.sp            GCT tails, folding and output mirror
* =============================================================================

.subckt gct_output vdd vss ibg sa sb fa fb da db oa ob int

* Long devices are built from series parts, because the kit's models are
* binned only up to L = 20 um. Narrow pfets are kept at W = 1 um or more,
* because the W = 0.42 um bin fails its parameter check at ss and 0 C.

* -----------------------------------------------------------------------------
* Bias from ibg
* -----------------------------------------------------------------------------
XMB0A  ibg  ibg   b0   vss sky130_fd_pr__nfet_01v8 w=4     l=20   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 250 nA input diode, tail replica
XMB0B  b0   ibg   vss  vss sky130_fd_pr__nfet_01v8 w=4     l=20   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 250 nA input diode, tail replica
XMB1A  vbp  ibg   b1   vss sky130_fd_pr__nfet_01v8 w=4     l=20   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 250 nA into the folding diode
XMB1B  b1   ibg   vss  vss sky130_fd_pr__nfet_01v8 w=4     l=20   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 250 nA into the folding diode
XMB2A  vbpc ibg   b2   vss sky130_fd_pr__nfet_01v8 w=0.8   l=20   ad=0.232  as=0.232  pd=2.18   ps=2.18   $ 50 nA, one fifth of the replica
XMB2B  b2   ibg   vss  vss sky130_fd_pr__nfet_01v8 w=0.8   l=20   ad=0.232  as=0.232  pd=2.18   ps=2.18   $ 50 nA, one fifth of the replica
XMB3A  vbpo ibg   b3   vss sky130_fd_pr__nfet_01v8 w=0.8   l=20   ad=0.232  as=0.232  pd=2.18   ps=2.18   $ 50 nA, one fifth of the replica
XMB3B  b3   ibg   vss  vss sky130_fd_pr__nfet_01v8 w=0.8   l=20   ad=0.232  as=0.232  pd=2.18   ps=2.18   $ 50 nA, one fifth of the replica

XMP0   vbp  vbp   vdd  vdd sky130_fd_pr__pfet_01v8 w=6     l=20   ad=1.74   as=1.74   pd=12.58  ps=12.58  $ folding source replica
XMP1A  vbpc vbpc  p1   vdd sky130_fd_pr__pfet_01v8 w=1     l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ dense diode, folding VSD near 0.28 V
XMP1B  p1   vbpc  p2   vdd sky130_fd_pr__pfet_01v8 w=1     l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ dense diode, series part
XMP1C  p2   vbpc  vdd  vdd sky130_fd_pr__pfet_01v8 w=1     l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ dense diode, series part
XMP2   vbpo vbpo  vdd  vdd sky130_fd_pr__pfet_01v8 w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ short diode, mirror VSD near 0.13 V
XMP3   vbnc vbp   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78   $ 25 nA, one tenth of a folding unit

* The nfet cascode bias is two stacked diodes, because one diode cannot sit
* far enough above the quad's source at these current densities.
XMN1   vbnc vbnc  nm   vss sky130_fd_pr__nfet_01v8 w=20    l=2    ad=5.8    as=5.8    pd=40.58  ps=40.58  $ upper stacked diode, weak inversion
XMN2   nm   nm    vss  vss sky130_fd_pr__nfet_01v8 w=20    l=2    ad=5.8    as=5.8    pd=40.58  ps=40.58  $ lower stacked diode, weak inversion

* -----------------------------------------------------------------------------
* Split tails
* -----------------------------------------------------------------------------
XMTA1  sa   ibg   ta   vss sky130_fd_pr__nfet_01v8 w=4     l=20   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 250 nA half tail, narrow and long for matching
XMTA2  ta   ibg   vss  vss sky130_fd_pr__nfet_01v8 w=4     l=20   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 250 nA half tail, narrow and long for matching
XMTB1  sb   ibg   tb   vss sky130_fd_pr__nfet_01v8 w=4     l=20   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 250 nA half tail, narrow and long for matching
XMTB2  tb   ibg   vss  vss sky130_fd_pr__nfet_01v8 w=4     l=20   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 250 nA half tail, narrow and long for matching

* -----------------------------------------------------------------------------
* Folding sources and cascodes
* -----------------------------------------------------------------------------
XMFA1  fa   vbp   vdd  vdd sky130_fd_pr__pfet_01v8 w=6     l=20   ad=1.74   as=1.74   pd=12.58  ps=12.58  $ 250 nA unit, two per side
XMFA2  fa   vbp   vdd  vdd sky130_fd_pr__pfet_01v8 w=6     l=20   ad=1.74   as=1.74   pd=12.58  ps=12.58  $ 250 nA unit, two per side
XMFB1  fb   vbp   vdd  vdd sky130_fd_pr__pfet_01v8 w=6     l=20   ad=1.74   as=1.74   pd=12.58  ps=12.58  $ 250 nA unit, two per side
XMFB2  fb   vbp   vdd  vdd sky130_fd_pr__pfet_01v8 w=6     l=20   ad=1.74   as=1.74   pd=12.58  ps=12.58  $ 250 nA unit, two per side

XMKA   da   vbpc  fa   vdd sky130_fd_pr__pfet_01v8 w=20    l=1    ad=5.8    as=5.8    pd=40.58  ps=40.58  $ folding cascode, short and wide for low VSG
XMKB   db   vbpc  fb   vdd sky130_fd_pr__pfet_01v8 w=20    l=1    ad=5.8    as=5.8    pd=40.58  ps=40.58  $ folding cascode, short and wide for low VSG

* -----------------------------------------------------------------------------
* Output mirror into int
* -----------------------------------------------------------------------------
XMNA   int  vbnc  oa   vss sky130_fd_pr__nfet_01v8 w=3     l=20   ad=0.87   as=0.87   pd=6.58   ps=6.58   $ quad drain cascode, narrow drain on int
XMNB   pg   vbnc  ob   vss sky130_fd_pr__nfet_01v8 w=3     l=20   ad=0.87   as=0.87   pd=6.58   ps=6.58   $ quad drain cascode, matches XMNA

XMOD   xb   pg    vdd  vdd sky130_fd_pr__pfet_01v8 w=15    l=20   ad=4.35   as=4.35   pd=30.58  ps=30.58  $ 300 um2 mirror input, matching
XMOO   xa   pg    vdd  vdd sky130_fd_pr__pfet_01v8 w=15    l=20   ad=4.35   as=4.35   pd=30.58  ps=30.58  $ 300 um2 mirror output, matching
XMCD   pg   vbpo  xb   vdd sky130_fd_pr__pfet_01v8 w=3     l=20   ad=0.87   as=0.87   pd=6.58   ps=6.58   $ low-voltage cascode, input side
XMCO   int  vbpo  xa   vdd sky130_fd_pr__pfet_01v8 w=3     l=20   ad=0.87   as=0.87   pd=6.58   ps=6.58   $ low-voltage cascode, narrow drain on int

.ends gct_output
