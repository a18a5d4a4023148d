* =============================================================================
* trim_dac.sp              Servo trim DAC and quad tail
* =============================================================================

.subckt trim_dac vdd vss ibt trim4 trim3 trim2 trim1 trim0 fast tail

* -----------------------------------------------------------------------------
* Leg bias from ibt
* -----------------------------------------------------------------------------
* The 1/50 ratio is ten parallel units against five series units of the same
* size, so it holds across corners and temperature.
XMT0   ibt  ibt   vss  vss sky130_fd_pr__nfet_01v8 w=2     l=10   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 250 nA input diode, one of ten units
XMT1   ibt  ibt   vss  vss sky130_fd_pr__nfet_01v8 w=2     l=10   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ input diode unit
XMT2   ibt  ibt   vss  vss sky130_fd_pr__nfet_01v8 w=2     l=10   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ input diode unit
XMT3   ibt  ibt   vss  vss sky130_fd_pr__nfet_01v8 w=2     l=10   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ input diode unit
XMT4   ibt  ibt   vss  vss sky130_fd_pr__nfet_01v8 w=2     l=10   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ input diode unit
XMT5   ibt  ibt   vss  vss sky130_fd_pr__nfet_01v8 w=2     l=10   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ input diode unit
XMT6   ibt  ibt   vss  vss sky130_fd_pr__nfet_01v8 w=2     l=10   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ input diode unit
XMT7   ibt  ibt   vss  vss sky130_fd_pr__nfet_01v8 w=2     l=10   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ input diode unit
XMT8   ibt  ibt   vss  vss sky130_fd_pr__nfet_01v8 w=2     l=10   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ input diode unit
XMT9   ibt  ibt   vss  vss sky130_fd_pr__nfet_01v8 w=2     l=10   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ input diode unit

XMS1   vbd  ibt   s1   vss sky130_fd_pr__nfet_01v8 w=2     l=10   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 5.7 nA sink, one of five series units
XMS2   s1   ibt   s2   vss sky130_fd_pr__nfet_01v8 w=2     l=10   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ series sink unit
XMS3   s2   ibt   s3   vss sky130_fd_pr__nfet_01v8 w=2     l=10   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ series sink unit
XMS4   s3   ibt   s4   vss sky130_fd_pr__nfet_01v8 w=2     l=10   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ series sink unit
XMS5   s4   ibt   vss  vss sky130_fd_pr__nfet_01v8 w=2     l=10   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ series sink unit

* Fourteen diode units, not sixteen, raise the servo current 14 %. The 30 pF
* integrating capacitor then centres the word over the five corners.
XMD1   vbd  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ leg diode, fourteen units set the unit leg
XMD2   vbd  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ leg diode unit
XMD3   vbd  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ leg diode unit
XMD4   vbd  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ leg diode unit
XMD5   vbd  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ leg diode unit
XMD6   vbd  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ leg diode unit
XMD7   vbd  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ leg diode unit
XMD8   vbd  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ leg diode unit
XMD9   vbd  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ leg diode unit
XMD10  vbd  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ leg diode unit
XMD11  vbd  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ leg diode unit
XMD12  vbd  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ leg diode unit
XMD13  vbd  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ leg diode unit
XMD14  vbd  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ leg diode unit

* -----------------------------------------------------------------------------
* Fixed leg
* -----------------------------------------------------------------------------
* Twenty-three units stand for the 0.6 offset. The switched legs deliver about
* 1% less a unit than the fixed ones, so the quarter unit of the ideal 23.25
* is left out to hold gm2(31)/gm2(0) at 2.33.
XMC01  sum  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit, long for leg matching
XMC02  sum  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XMC03  sum  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XMC04  sum  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XMC05  sum  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XMC06  sum  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XMC07  sum  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XMC08  sum  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XMC09  sum  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XMC10  sum  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XMC11  sum  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XMC12  sum  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XMC13  sum  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XMC14  sum  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XMC15  sum  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XMC16  sum  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XMC17  sum  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XMC18  sum  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XMC19  sum  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XMC20  sum  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XMC21  sum  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XMC22  sum  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XMC23  sum  vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit

* -----------------------------------------------------------------------------
* Binary legs
* -----------------------------------------------------------------------------
XM0U01 l0   vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit

XM1U01 l1   vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XM1U02 l1   vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit

XM2U01 l2   vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XM2U02 l2   vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XM2U03 l2   vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XM2U04 l2   vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit

XM3U01 l3   vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XM3U02 l3   vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XM3U03 l3   vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XM3U04 l3   vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XM3U05 l3   vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XM3U06 l3   vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XM3U07 l3   vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XM3U08 l3   vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit

XM4U01 l4   vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XM4U02 l4   vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XM4U03 l4   vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XM4U04 l4   vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XM4U05 l4   vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XM4U06 l4   vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XM4U07 l4   vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XM4U08 l4   vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XM4U09 l4   vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XM4U10 l4   vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XM4U11 l4   vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XM4U12 l4   vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XM4U13 l4   vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XM4U14 l4   vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XM4U15 l4   vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XM4U16 l4   vbd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit

* -----------------------------------------------------------------------------
* Leg switches
* -----------------------------------------------------------------------------
XMW0   l0   trim0 sum  vss sky130_fd_pr__nfet_01v8 w=1     l=4    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series switch, L=4 for low off leakage at 70 C
XMW1   l1   trim1 sum  vss sky130_fd_pr__nfet_01v8 w=1     l=4    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series switch
XMW2   l2   trim2 sum  vss sky130_fd_pr__nfet_01v8 w=1     l=4    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series switch
XMW3   l3   trim3 sum  vss sky130_fd_pr__nfet_01v8 w=1     l=4    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series switch
XMW4   l4   trim4 sum  vss sky130_fd_pr__nfet_01v8 w=1     l=4    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series switch

* -----------------------------------------------------------------------------
* Divide by 100 into the quad tail
* -----------------------------------------------------------------------------
XMSD0  sum  sum   vss  vss sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ sum diode, one of ten units
XMSD1  sum  sum   vss  vss sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ sum diode unit
XMSD2  sum  sum   vss  vss sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ sum diode unit
XMSD3  sum  sum   vss  vss sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ sum diode unit
XMSD4  sum  sum   vss  vss sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ sum diode unit
XMSD5  sum  sum   vss  vss sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ sum diode unit
XMSD6  sum  sum   vss  vss sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ sum diode unit
XMSD7  sum  sum   vss  vss sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ sum diode unit
XMSD8  sum  sum   vss  vss sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ sum diode unit
XMSD9  sum  sum   vss  vss sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ sum diode unit

* The tail is ten series units, so only one small drain sits on the quad
* tail node.
XMQ1   tail sum   t1   vss sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ tail, top unit, small drain on the quad tail
XMQ2   t1   sum   t2   vss sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ tail series unit
XMQ3   t2   sum   t3   vss sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ tail series unit
XMQ4   t3   sum   t4   vss sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ tail series unit
XMQ5   t4   sum   t5   vss sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ tail series unit
XMQ6   t5   sum   t6   vss sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ tail series unit
XMQ7   t6   sum   t7   vss sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ tail series unit
XMQ8   t7   sum   t8   vss sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ tail series unit
XMQ9   t8   sum   t9   vss sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ tail series unit
XMQ10  t9   sum   vss  vss sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ tail series unit

* -----------------------------------------------------------------------------
* Fast-restore leg
* -----------------------------------------------------------------------------
* One unit takes a tenth of sum, ten times the tail, so the servo runs about
* eleven times faster while fast is high and keeps the trim's ratio.
XMQF   tail fast  tf   vss sky130_fd_pr__nfet_01v8 w=1     l=4    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ leg switch, as the trim switches
XMQF1  tf   sum   vss  vss sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit of the sum diode, ten times the tail

.ends trim_dac
