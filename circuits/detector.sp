* =============================================================================
* detector.sp              Overload detector, hold timer and fast restore
* =============================================================================
.subckt detector vdd vss amp vcm inp fr ib ovl fast

* -----------------------------------------------------------------------------
* Bias from ib
* -----------------------------------------------------------------------------
XMB0  ib   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=8    l=20  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ ib diode, 250 nA, unit of the sinks below
XMB1  pb   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=4    l=20  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 125 nA into the pfet diode
XMPB  pb   pb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=8    l=8   ad=2.32  as=2.32  pd=16.58  ps=16.58  $ pfet diode, unit of the sources below

* -----------------------------------------------------------------------------
* Window
* -----------------------------------------------------------------------------
* amp clips within about 50 mV of vdd, so the upper threshold hangs from vdd.
* A tone near the resonance that costs gain compresses amp's upper swing,
* which pushes its lower excursions down, so the lower threshold is held
* below vcm, outside the in-range swing. Each drop is a current that
* follows 1/R across a resistor of the same poly, so both are PTAT and
* tightest at 0 C, where the supply is lowest. XMLP puts back into vcm the
* current that XRL takes out.
XRH   vdd  vhi  vss       sky130_fd_pr__res_high_po w=0.35 l=1723.2                                  $ 1.6 MOhm, 62 nA set vhi 100 mV below vdd
XMH   vhi  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=20  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 62 nA threshold sink
XMLP  vcm  pb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=8    l=8   ad=2.32  as=2.32  pd=16.58  ps=16.58  $ 125 nA into vcm
XRL1  vcm  vlo1 vss       sky130_fd_pr__res_high_po w=0.35 l=2046.3                                  $ 1.9 MOhm unit, three set vlo 0.69 V below vcm
XRL2  vlo1 vlo2 vss       sky130_fd_pr__res_high_po w=0.35 l=2046.3                                  $ unit
XRL3  vlo2 vlo  vss       sky130_fd_pr__res_high_po w=0.35 l=2046.3                                  $ unit
XML   vlo  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=4    l=20  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 125 nA out of vcm

* -----------------------------------------------------------------------------
* Upper comparator
* -----------------------------------------------------------------------------
* Matched followers shift amp and vhi down by one VGS, so an nfet pair
* with a pfet mirror still has drain room on a 1.7 V supply.
XMFA  vdd  amp  fa   vss  sky130_fd_pr__nfet_01v8 w=4    l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ follower on amp, gate only on the high-impedance node
XMFH  vdd  vhi  fh   vss  sky130_fd_pr__nfet_01v8 w=4    l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ follower on vhi, matches XMFA
XMSA  fa   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=20  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 62 nA follower sink
XMSH  fh   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=20  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 62 nA follower sink

XMTU  tu   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=4    l=20  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 125 nA tail
XMU1  du   fh   tu   vss  sky130_fd_pr__nfet_01v8 w=4    l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ pair, 8 um2 for a few mV of offset
XMU2  cu   fa   tu   vss  sky130_fd_pr__nfet_01v8 w=4    l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ pair
XMU3  du   du   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=2   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ mirror diode
XMU4  cu   du   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=2   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ mirror output, cu falls when amp rises past vhi

XMU5  tripu cu  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=1   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ gain stage, on while amp is above vhi
XMU6  tripu ib  vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=20  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 62 nA load

* -----------------------------------------------------------------------------
* Lower comparator
* -----------------------------------------------------------------------------
XMTL  tl   pb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=8    l=8   ad=2.32  as=2.32  pd=16.58  ps=16.58  $ 125 nA tail
XML1  dl   amp  tl   vdd  sky130_fd_pr__pfet_01v8 w=8    l=2   ad=2.32  as=2.32  pd=16.58  ps=16.58  $ pair, 16 um2 for a few mV of offset
XML2  cl   vlo  tl   vdd  sky130_fd_pr__pfet_01v8 w=8    l=2   ad=2.32  as=2.32  pd=16.58  ps=16.58  $ pair
XML3  dl   dl   vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ mirror diode
XML4  cl   dl   vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ mirror output, cl falls when amp falls past vlo

XML5  tripl cl  vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=1   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ gain stage, off while amp is below vlo
XML6  tripl pb  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4    l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 62 nA load, tripl high while amp is below vlo

* -----------------------------------------------------------------------------
* Hold timer
* -----------------------------------------------------------------------------
* Either trip fills Ch at once, and 1.25 nA empties it, so ovl stays high for
* a few ms after the last trip and a tone's short trips merge into one. Ch
* rests at vss, the state that gmin stepping pulls a weak node towards, so
* the operating point converges to the idle state. In the fast-restore mode
* ten more series units cut the drain to 0.42 nA, and the mode and ovl last
* about 10 ms after the last trip, time for the faster servo to settle the
* error that it inherits from the follower.
XMK2  tn   tripl  vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.5 ad=0.145 as=0.145 pd=1.58   ps=1.58   $ nor
XMK3  tn   tripu  vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.5 ad=0.145 as=0.145 pd=1.58   ps=1.58   $ nor
XMK4  tn   tripl  kn  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ nor
XMK5  kn   tripu  vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ nor
XMK6  hold tn     vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58   ps=4.58   $ fills Ch within a us of a trip

XMQ0  qd   pb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4    l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 62 nA into the divider diode
XMD0  qd   qd   vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ divider diode, one of ten units
XMD1  qd   qd   vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ diode unit
XMD2  qd   qd   vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ diode unit
XMD3  qd   qd   vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ diode unit
XMD4  qd   qd   vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ diode unit
XMD5  qd   qd   vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ diode unit
XMD6  qd   qd   vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ diode unit
XMD7  qd   qd   vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ diode unit
XMD8  qd   qd   vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ diode unit
XMD9  qd   qd   vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ diode unit
XMR1  hold qd   r1   vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 1.25 nA drain, one of five series units
XMR2  r1   qd   r2   vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ series unit
XMR3  r2   qd   r3   vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ series unit
XMR4  r3   qd   r4   vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ series unit
XMR5  r4   qd   r5   vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ series unit
XMRB  r5   swn  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ shorts the ten units below outside the mode
XMR6  r5   qd   r6   vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ series unit
XMR7  r6   qd   r7   vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ series unit
XMR8  r7   qd   r8   vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ series unit
XMR9  r8   qd   r9   vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ series unit
XMR10 r9   qd   r10  vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ series unit
XMR11 r10  qd   r11  vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ series unit
XMR12 r11  qd   r12  vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ series unit
XMR13 r12  qd   r13  vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ series unit
XMR14 r13  qd   r14  vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ series unit
XMR15 r14  qd   vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=10  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ series unit
XCH   hold vss            sky130_fd_pr__cap_mim_m3_1 w=50  l=50                                    $ 5 pF, about 3 ms of hold, 10 ms in the mode

* -----------------------------------------------------------------------------
* Flag
* -----------------------------------------------------------------------------
XMI1  hn   hold vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=4   ad=0.145 as=0.145 pd=1.58   ps=1.58   $ long inverter, small current through the slow ramp
XMI2  hn   hold vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=4   ad=0.145 as=0.145 pd=1.58   ps=1.58   $ long inverter
XMI3  ovl  hn   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16  pd=8.58   ps=8.58   $ output driver
XMI4  ovl  hn   vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58  pd=4.58   ps=4.58   $ output driver

* -----------------------------------------------------------------------------
* Saturation timers and mode store
* -----------------------------------------------------------------------------
* Fast restore is for an overload that holds amp beyond one side of the
* window, as a shock or a power-up does. A tone near the resonance holds
* amp past one side for under 25 us a half period, and the mode would only
* integrate its rectified mean into the servo. Each side has its own timer,
* because a large tone swings amp from one rail to the other so fast that
* the two trips together leave no gap. About 5 nA charges a side's 1.9 pF
* while its trip lasts, and the end of that trip empties it at once, so it
* sets the mode only after about 100 us of one unbroken
* trip. A capacitor then holds the mode until ovl falls (hn high clears it).
* It is not a latch, because the simulator's long steps through a tone let a
* latch with femtofarad nodes jump to its other state, and because the
* cleared state is the only one at the operating point.
XMSuI1 tun   tripu vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ inverter, tun low while amp is above vhi
XMSuI2 tun   tripu vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5 ad=0.145 as=0.145 pd=1.58   ps=1.58   $ inverter
XMSu0  su1   pb    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=8   ad=0.29  as=0.29  pd=2.58   ps=2.58   $ about 5 nA, one of four series units of an eighth of the pfet diode
XMSu1  su2   pb    su1   vdd  sky130_fd_pr__pfet_01v8 w=1    l=8   ad=0.29  as=0.29  pd=2.58   ps=2.58   $ series unit
XMSu2  su3   pb    su2   vdd  sky130_fd_pr__pfet_01v8 w=1    l=8   ad=0.29  as=0.29  pd=2.58   ps=2.58   $ series unit
XMSu3  suv   pb    su3   vdd  sky130_fd_pr__pfet_01v8 w=1    l=8   ad=0.29  as=0.29  pd=2.58   ps=2.58   $ series unit
XMSu4  satu  tun   suv   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ charges while amp is above vhi
XMSu5  satu  tun   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ empties within ns of the end of that trip
XCSu   satu vss            sky130_fd_pr__cap_mim_m3_1 w=30  l=30                                    $ 1.9 pF

XMSlI1 tln   tripl vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ inverter, tln low while amp is below vlo
XMSlI2 tln   tripl vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5 ad=0.145 as=0.145 pd=1.58   ps=1.58   $ inverter
XMSl0  sl1   pb    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=8   ad=0.29  as=0.29  pd=2.58   ps=2.58   $ about 5 nA, one of four series units of an eighth of the pfet diode
XMSl1  sl2   pb    sl1   vdd  sky130_fd_pr__pfet_01v8 w=1    l=8   ad=0.29  as=0.29  pd=2.58   ps=2.58   $ series unit
XMSl2  sl3   pb    sl2   vdd  sky130_fd_pr__pfet_01v8 w=1    l=8   ad=0.29  as=0.29  pd=2.58   ps=2.58   $ series unit
XMSl3  slv   pb    sl3   vdd  sky130_fd_pr__pfet_01v8 w=1    l=8   ad=0.29  as=0.29  pd=2.58   ps=2.58   $ series unit
XMSl4  satl  tln   slv   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ charges while amp is below vlo
XMSl5  satl  tln   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ empties within ns of the end of that trip
XCSl   satl vss            sky130_fd_pr__cap_mim_m3_1 w=30  l=30                                    $ 1.9 pF

XMN1   sn    satu  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5 ad=0.145 as=0.145 pd=1.58   ps=1.58   $ nor of satu and satl, sn low once either side has lasted
XMN2   sn    satl  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5 ad=0.145 as=0.145 pd=1.58   ps=1.58   $ nor
XMN3   snp   satu  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ nor
XMN4   sn    satl  snp   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ nor
XMN5   q     sb    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ sets the mode
XMN7   sa    sn    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ two inverters, so a timer below the threshold leaves the set device off
XMN8   sa    sn    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5 ad=0.145 as=0.145 pd=1.58   ps=1.58   $ inverter
XMN9   sb    sa    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ inverter
XMN10  sb    sa    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5 ad=0.145 as=0.145 pd=1.58   ps=1.58   $ inverter
XMN6   q     hn    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5 ad=0.145 as=0.145 pd=1.58   ps=1.58   $ clears it while ovl is low
XCQ    q     vss               sky130_fd_pr__cap_mim_m3_1 w=15  l=15                                    $ 0.45 pF, holds the mode between set and clear

* -----------------------------------------------------------------------------
* Mode
* -----------------------------------------------------------------------------
* With fr high the stored mode (sw) runs the restore follower for as long as
* ovl is high. The servo runs fast (fast) only between trips, because at a
* rail it would integrate the rail, and that wind-up would reappear as an
* offset once inp is back.
XMA1  swn  q    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ nand of q and fr
XMA2  swn  fr   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ nand
XMA3  swn  q    na   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ nand
XMA4  na   fr   vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ nand
XMA5  sw   swn  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ inverter, sw high in the mode
XMA6  sw   swn  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5 ad=0.145 as=0.145 pd=1.58   ps=1.58   $ inverter

XMB2  fastn sw  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ nand of sw and tn
XMB3  fastn tn  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ nand
XMB4  fastn sw  nb   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ nand
XMB5  nb   tn   vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ nand
XMB6  fast fastn vdd vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ inverter, fast high between trips in the mode
XMB7  fast fastn vss vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5 ad=0.145 as=0.145 pd=1.58   ps=1.58   $ inverter

* -----------------------------------------------------------------------------
* Restore follower
* -----------------------------------------------------------------------------
* inp is pulled to vcm by a follower that runs only in the mode, because
* vcm itself has about 0.5 MOhm of output resistance and a switch into it
* would drag vcm along with inp. XMFN's gate and drain are both on inp, the
* usual unity-gain connection of a five-transistor OTA. With about 5 uS
* against the 1 nF sensor, inp settles within about 0.6 ms. At all other
* times the tail is open and XMFU holds the mirror off, so only two small
* drains sit on inp.
XMFT  ft   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=16   l=20  ad=4.64  as=4.64  pd=32.58  ps=32.58  $ 500 nA tail, twice the ib diode
XMFE  fs   sw   ft   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ tail switch, closed in the mode
XMFP  fd   vcm  fs   vss  sky130_fd_pr__nfet_01v8 w=4    l=4   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ pair on vcm, gate only
XMFN  inp  inp  fs   vss  sky130_fd_pr__nfet_01v8 w=4    l=4   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ pair on inp, 16 um2 for about 1 mV of offset
XMFD  fd   fd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ mirror diode
XMFO  inp  fd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ mirror output into inp
XMFU  fd   sw   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.5 ad=0.145 as=0.145 pd=1.58   ps=1.58   $ holds the mirror off at all other times

.ends detector
