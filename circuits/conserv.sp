* =============================================================================
* conserv.sp               CONSERV channel, hybrid-mode servo amplifier
* =============================================================================
.subckt conserv vdd vss inp vcm out fr ovl trim4 trim3 trim2 trim1 trim0

* -----------------------------------------------------------------------------
* Reference and bias distribution
* -----------------------------------------------------------------------------
Xref  vdd vss pbias pcas iref
Xbias vdd vss pbias pcas vcm vcmq ib0 ib1 ib3 ib4 ibg ibt ibb ibd bias

* -----------------------------------------------------------------------------
* Signal path: amp - vcm = (gm0 / gm1) (inp - att), buffered to out
* -----------------------------------------------------------------------------
* OTA1 hands the buffer ampf, a copy of amp low-passed by a pole pair near
* 4.3 kHz inside OTA1, so that a 20 kS/s sampler folds little noise.
Xgm0 vdd vss inp att amp ib0 ota_gm0
Xgm1 vdd vss vcm amp amp ampf ib1 ota_gm1
Xbuf vdd vss ampf out out ibb ota_buf

* -----------------------------------------------------------------------------
* Servo: integrator on out, attenuator gm3 / gm4 back into att
* The integrator senses the buffered out, so the buffer's offset is servoed
* out with the rest. The attenuator takes the filtered vcmq, because att
* reaches the input one to one.
* -----------------------------------------------------------------------------
Xint vdd vss out vcm int ibg ibt trim4 trim3 trim2 trim1 trim0 fast integrator
Xgm3 vdd vss int vcmq att ib3 ota_gm3
Xgm4 vdd vss vcmq att att ib4 ota_gm4

* -----------------------------------------------------------------------------
* Overload detector
* -----------------------------------------------------------------------------
* ovl follows every overload of amp. With fr high, fast also pulls inp
* toward vcm and speeds the servo until the hold time runs out.
Xdet vdd vss amp vcm inp fr ibd ovl fast detector

* -----------------------------------------------------------------------------
* Wire load estimates
* -----------------------------------------------------------------------------
* The loops bench carries a copy of this netlist with its loop probes, so any
* change here must be made there too. amp and ampf join drawn blocks only,
* whose extracted netlists carry their wiring, so they have no estimate.
Cwout  out vss 80f
Cwatt  att vss 40f
Cwint  int vss 40f
Cwvcm  vcm vss 80f
Cwvcmq vcmq vss 40f
Cwinp  inp vss 30f
Cwib0  ib0 vss 20f
Cwib1  ib1 vss 20f
Cwib3  ib3 vss 20f
Cwib4  ib4 vss 20f
Cwibg  ibg vss 20f
Cwibt  ibt vss 20f
Cwibb  ibb vss 20f
Cwibd  ibd vss 20f
Cwfast fast vss 20f
.ends conserv
