* =============================================================================
* loops.sp                 Phase margins of the gm1 and gm4 self-loops
* =============================================================================
.include channel_cells.sp

Vdd    vdd    0 {vdd}
Vsig   source 0 dc 0
Xsens  source inp vcm sensor
Xtrim  vdd 0 trim4 trim3 trim2 trim1 trim0 trim_drive code=16
Cadc   out 0 2p

* -----------------------------------------------------------------------------
* The channel of conserv.sp, each self-loop opened at the inn gate by a probe
* -----------------------------------------------------------------------------
Xref  vdd 0 pbias pcas iref
Xbias vdd 0 pbias pcas vcm vcmq ib0 ib1 ib3 ib4 ibg ibt bias
Xgm0  vdd 0 inp att out ib0 ota_gm0
Xgm1  vdd 0 vcm load out ib1 ota_gm1
Xint  vdd 0 out vcm int ibg ibt trim4 trim3 trim2 trim1 trim0 integrator
Xgm3  vdd 0 int vcmq att ib3 ota_gm3
Xgm4  vdd 0 vcmq atten att ib4 ota_gm4
Cwout out   0 80f
Cwatt att   0 40f
Cwint int   0 40f
Cwvcm vcm   0 80f
Cwinp inp   0 30f

Vload  out load  dc 0 ac 0
Iload  0   load  dc 0 ac 0
Vatten att atten dc 0 ac 0
Iatten 0   atten dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vload acmag=1
ac dec 20 0.1 100meg
let driven_load = v(load)
alter vload acmag=0
alter iload acmag=1
ac dec 20 0.1 100meg
let probe_load = i(vload)
alter iload acmag=0
alter vatten acmag=1
ac dec 20 0.1 100meg
let driven_atten = v(atten)
alter vatten acmag=0
alter iatten acmag=1
ac dec 20 0.1 100meg
let probe_atten = i(vatten)
let driven_load = ac1.driven_load
let probe_load = ac2.probe_load
let driven_atten = ac3.driven_atten
wrdata loops.dat driven_load probe_load driven_atten probe_atten
.endc
.end
