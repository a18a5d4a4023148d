* =============================================================================
* loops.sp                 Phase margins of the gm1, gm4 and buffer self-loops
* =============================================================================
.include channel_cells.sp

Vdd    vdd    0 {vdd}
Vsig   source 0 dc 0
Xsens  source inp vcm sensor
Xtrim  vdd 0 trim4 trim3 trim2 trim1 trim0 trim_drive code=16
* fr low: sw = AND(mode, fr) is low in the quiet channel with fr high too, so
* the small-signal circuit is the same, and the operating point converges.
* With fr high gmin stepping fails and the transient fallback railed the servo.
Rfr    fr 0 1k
Cadc   out 0 2p

* -----------------------------------------------------------------------------
* The channel, each self-loop opened at its inn gate by a probe
* -----------------------------------------------------------------------------
* This copy holds every element of the conserv subcircuit apart from the
* probes, so a change to the macro must be repeated here.
Xref   vdd 0 pbias pcas iref
Xbias  vdd 0 pbias pcas vcm vcmq ib0 ib1 ib3 ib4 ibg ibt ibb ibd bias

Xgm0   vdd 0 inp att amp ib0 ota_gm0
Xgm1   vdd 0 vcm load amp ampf ib1 ota_gm1
Xbuf   vdd 0 ampf buf out ibb ota_buf

Xint   vdd 0 out vcm int ibg ibt trim4 trim3 trim2 trim1 trim0 fast integrator
Xgm3   vdd 0 int vcmq att ib3 ota_gm3
Xgm4   vdd 0 vcmq atten att ib4 ota_gm4

Xdet   vdd 0 amp vcm inp fr ibd ovl fast detector

Cwout  out  0 80f
Cwatt  att  0 40f
Cwint  int  0 40f
Cwvcm  vcm  0 80f
Cwvcmq vcmq 0 40f
Cwinp  inp  0 30f
Cwib0  ib0  0 20f
Cwib1  ib1  0 20f
Cwib3  ib3  0 20f
Cwib4  ib4  0 20f
Cwibg  ibg  0 20f
Cwibt  ibt  0 20f
Cwibb  ibb  0 20f
Cwibd  ibd  0 20f
Cwfast fast 0 20f

* -----------------------------------------------------------------------------
* Probes
* -----------------------------------------------------------------------------
Vload  amp  load  dc 0 ac 0
Iload  0    load  dc 0 ac 0
Vatten att  atten dc 0 ac 0
Iatten 0    atten dc 0 ac 0
Vbuf   out  buf   dc 0 ac 0
Ibuf   0    buf   dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* gm1 load loop
alter vload acmag=1
ac dec 20 0.1 100meg
let driven_load = v(load)
alter vload acmag=0
alter iload acmag=1
ac dec 20 0.1 100meg
let probe_load = i(vload)
alter iload acmag=0

* gm4 attenuator loop
alter vatten acmag=1
ac dec 20 0.1 100meg
let driven_atten = v(atten)
alter vatten acmag=0
alter iatten acmag=1
ac dec 20 0.1 100meg
let probe_atten = i(vatten)
alter iatten acmag=0

* Buffer loop
alter vbuf acmag=1
ac dec 20 0.1 100meg
let driven_buf = v(buf)
alter vbuf acmag=0
alter ibuf acmag=1
ac dec 20 0.1 100meg
let probe_buf = i(vbuf)

let driven_load = ac1.driven_load
let probe_load = ac2.probe_load
let driven_atten = ac3.driven_atten
let probe_atten = ac4.probe_atten
let driven_buf = ac5.driven_buf
wrdata loops.dat driven_load probe_load driven_atten probe_atten driven_buf probe_buf
.endc
.end
