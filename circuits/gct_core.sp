* =============================================================================
* gct_core.sp              Gilbert-cell translinear core
* =============================================================================

.subckt gct_core vss inp inn fa fb sa sb da db qt oa ob

* -----------------------------------------------------------------------------
* Degenerated input pair
* -----------------------------------------------------------------------------
XMIA   fa   inp   sa   vss sky130_fd_pr__nfet_01v8 w=60    l=1    ad=17.4   as=17.4   pd=120.58 ps=120.58 $ 4 nA/sq, deep weak inversion
XMIB   fb   inn   sb   vss sky130_fd_pr__nfet_01v8 w=60    l=1    ad=17.4   as=17.4   pd=120.58 ps=120.58 $ 4 nA/sq, deep weak inversion

* Rsd is split into eight equal segments so that the layout can interleave
* them. The segment count has no electrical meaning.
XR1    sa   r1    vss  sky130_fd_pr__res_high_po w=0.35 l=300 $ Rsd segment, 2.4 MOhm in all
XR2    r1   r2    vss  sky130_fd_pr__res_high_po w=0.35 l=300 $ Rsd segment
XR3    r2   r3    vss  sky130_fd_pr__res_high_po w=0.35 l=300 $ Rsd segment
XR4    r3   r4    vss  sky130_fd_pr__res_high_po w=0.35 l=300 $ Rsd segment
XR5    r4   r5    vss  sky130_fd_pr__res_high_po w=0.35 l=300 $ Rsd segment
XR6    r5   r6    vss  sky130_fd_pr__res_high_po w=0.35 l=300 $ Rsd segment
XR7    r6   r7    vss  sky130_fd_pr__res_high_po w=0.35 l=300 $ Rsd segment
XR8    r7   sb    vss  sky130_fd_pr__res_high_po w=0.35 l=300 $ Rsd segment

* -----------------------------------------------------------------------------
* Load diodes
* -----------------------------------------------------------------------------
XMDA   da   da    vss  vss sky130_fd_pr__nfet_01v8 w=28    l=14   ad=8.12   as=8.12   pd=56.58  ps=56.58  $ 392 um2 for matching, W/L 2 keeps 125 nA/sq
XMDB   db   db    vss  vss sky130_fd_pr__nfet_01v8 w=28    l=14   ad=8.12   as=8.12   pd=56.58  ps=56.58  $ 392 um2 for matching, W/L 2 keeps 125 nA/sq

* -----------------------------------------------------------------------------
* Quad
* -----------------------------------------------------------------------------
XMQA   oa   da    qt   vss sky130_fd_pr__nfet_01v8 w=20    l=20   ad=5.8    as=5.8    pd=40.58  ps=40.58  $ 400 um2 for matching at the longest binned L
XMQB   ob   db    qt   vss sky130_fd_pr__nfet_01v8 w=20    l=20   ad=5.8    as=5.8    pd=40.58  ps=40.58  $ 400 um2 for matching at the longest binned L

.ends gct_core
