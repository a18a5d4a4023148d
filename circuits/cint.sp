* =============================================================================
* cint.sp                  Servo integrating capacitor, 30.2 pF
* =============================================================================

.subckt cint int vss
XC1  int vss sky130_fd_pr__cap_mim_m3_1 w=30 l=49.9  $ 3.0 pF tile of ten, 30.2 pF centres the trim word over the corners
XC2  int vss sky130_fd_pr__cap_mim_m3_1 w=30 l=49.9  $ 3.0 pF tile
XC3  int vss sky130_fd_pr__cap_mim_m3_1 w=30 l=49.9  $ 3.0 pF tile
XC4  int vss sky130_fd_pr__cap_mim_m3_1 w=30 l=49.9  $ 3.0 pF tile
XC5  int vss sky130_fd_pr__cap_mim_m3_1 w=30 l=49.9  $ 3.0 pF tile
XC6  int vss sky130_fd_pr__cap_mim_m3_1 w=30 l=49.9  $ 3.0 pF tile
XC7  int vss sky130_fd_pr__cap_mim_m3_1 w=30 l=49.9  $ 3.0 pF tile
XC8  int vss sky130_fd_pr__cap_mim_m3_1 w=30 l=49.9  $ 3.0 pF tile
XC9  int vss sky130_fd_pr__cap_mim_m3_1 w=30 l=49.9  $ 3.0 pF tile
XC10 int vss sky130_fd_pr__cap_mim_m3_1 w=30 l=49.9  $ 3.0 pF tile
.ends cint
