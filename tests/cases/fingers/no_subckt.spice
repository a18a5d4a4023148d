* pair, extracted by Magic
X0 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=22.62 ps=179.78 w=2 l=10
X1 d1 inp s vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=1.16 ps=9.16 w=2 l=10
X2 s inp d1 vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.58 ps=4.58 w=2 l=10
X3 d1 inp s vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=10
X4 out inn s vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=10
X5 out inn s vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=10
X6 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=20
X7 out d1 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58
+ ps=4.58 w=2 l=20
X8 out out out vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=10
X9 vss out vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=1.4k w=2 l=10
X10 out inn s vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=10 m=2
X11 s vss vss sky130_fd_pr__res_high_po_0p35 l=29.25
Cw0 out inp 1.5e-15
.ends pair
