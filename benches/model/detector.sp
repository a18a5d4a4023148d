* =============================================================================
* detector.sp              Detector model parameters
* =============================================================================
* The extraction supplies the title, models, cells and parents.

* -----------------------------------------------------------------------------
* Supply, reference and bias
* -----------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Xref   vdd    0      pbias pcas iref
Xbias  vdd    0      pbias pcas vcm vcmq ib0 ib1 ib3 ib4 ibg ibt ibb ibd bias
XL0    ib0    ib0    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA0 bias diode
XL1    ib1    ib1    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA1 bias diode
XL3    ib3    ib3    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA3 bias diode
XL4    ib4    ib4    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA4 bias diode
XLg    ibg    ibg    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ GCT bias diode
XLt    ibt    ibt    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim DAC bias diode
XLb    ibb    ibb    0     0    sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output buffer bias diode
Cwvcm  vcm    0      80f   $ wire load as in the channel
Cwvcmq vcmq   0      40f   $ wire load as in the channel

* -----------------------------------------------------------------------------
* Detector on a driven amp, fr high, inp on the 1 nF sensor
* -----------------------------------------------------------------------------
* amp leaves vcm for 20 us, to vdd at 1 ms and to 0.1 V at 10 ms, then for
* 1 ms to vdd at 15 ms, which sets the mode and lengthens the hold.
Vamp   amp    0      dc 1.0 pwl(0 1.0 1m 1.0 1.001m {vdd} 1.02m {vdd} 1.021m 1.0 10m 1.0 10.001m 0.1 10.02m 0.1 10.021m 1.0 15m 1.0 15.001m {vdd} 16m {vdd} 16.001m 1.0)
Vfr    fr     0      {vdd}
Rbias  vcm    inp    1g
Csens  inp    0      1n
Covl   ovl    0      50f
Xdut   vdd 0 amp vcm inp fr ibd ovl fast detector

* A second detector held tripped, its inp 10 mV above vcm through an ammeter
Esw    insw   0      vcm   0    1
Vsw    insw   inpsw  10m
Covls  ovls   0      50f
Xsw    vdd 0 vdd vcm inpsw fr ibds ovls fasts detector
Ibds   vdd    ibds   250n

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
.control
set num_threads=1
op
let switch_kohm = -10m / i(vsw) / 1000
let supply = v(vdd)
print switch_kohm

* Trip levels where ovl crosses half the supply as amp is swept up
dc vamp 0 $&supply 1m
let supply = v(vdd)[0]
let vcm0 = v(vcm)[0]
let up = v(ovl) - 0.5 * v(vdd)
meas dc lower_v when up=0 fall=1
meas dc upper_v when up=0 rise=1
let upper_mv = (upper_v - supply) * 1000
let lower_mv = (lower_v - vcm0) * 1000
print upper_mv lower_mv

* Hold after each 20 us trip
tran 1u 40m 0 1u
let half = 0.5 * v(vdd)
meas tran upper_end when v(ovl)=half fall=1
meas tran lower_end when v(ovl)=half fall=2
let hold_upper_ms = (upper_end - 1.02m) * 1000
let hold_lower_ms = (lower_end - 10.02m) * 1000
print hold_upper_ms hold_lower_ms

* The 1 ms trip: time to the restore switch, and the servo mode during the
* trip (0) and after it (1)
meas tran sw_on when v(xdut.sw)=half rise=1
let sat_us = (sw_on - 15.001m) * 1e6
meas tran fast_in find v(fast) at=15.5m
meas tran fast_after find v(fast) at=16.5m
let fast_during = fast_in gt half[0]
let fast_between = fast_after gt half[0]
print sat_us fast_during fast_between

* Hold after the 1 ms trip, with the mode set
meas tran mode_end when v(ovl)=half fall=3
let hold_mode_ms = (mode_end - 16.001m) * 1000
print hold_mode_ms

echo done = 1
.endc
