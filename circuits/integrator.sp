* =============================================================================
* integrator.sp            Gilbert-cell servo integrator with its capacitor
* =============================================================================


.subckt integrator vdd vss inp inn int ibg ibt trim4 trim3 trim2 trim1 trim0 fast

* -----------------------------------------------------------------------------
* Transconductor
* -----------------------------------------------------------------------------
Xcore   vss inp inn fa fb sa sb da db qt oa ob                   gct_core
Xoutput vdd vss ibg sa sb fa fb da db oa ob int                  gct_output
Xtrim   vdd vss ibt trim4 trim3 trim2 trim1 trim0 fast qt        trim_dac

* -----------------------------------------------------------------------------
* Integrating capacitor, 31.9 pF
* -----------------------------------------------------------------------------
XC1  int vss sky130_fd_pr__cap_mim_m3_1 w=30 l=52.9  $ 3.2 pF tile of ten, 31.9 pF centres the trim word over the corners
XC2  int vss sky130_fd_pr__cap_mim_m3_1 w=30 l=52.9  $ 3.2 pF tile
XC3  int vss sky130_fd_pr__cap_mim_m3_1 w=30 l=52.9  $ 3.2 pF tile
XC4  int vss sky130_fd_pr__cap_mim_m3_1 w=30 l=52.9  $ 3.2 pF tile
XC5  int vss sky130_fd_pr__cap_mim_m3_1 w=30 l=52.9  $ 3.2 pF tile
XC6  int vss sky130_fd_pr__cap_mim_m3_1 w=30 l=52.9  $ 3.2 pF tile
XC7  int vss sky130_fd_pr__cap_mim_m3_1 w=30 l=52.9  $ 3.2 pF tile
XC8  int vss sky130_fd_pr__cap_mim_m3_1 w=30 l=52.9  $ 3.2 pF tile
XC9  int vss sky130_fd_pr__cap_mim_m3_1 w=30 l=52.9  $ 3.2 pF tile
XC10 int vss sky130_fd_pr__cap_mim_m3_1 w=30 l=52.9  $ 3.2 pF tile

.ends integrator
