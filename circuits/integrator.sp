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
* Integrating capacitor, 30.2 pF, bottom plate on vss
* -----------------------------------------------------------------------------
Xcint   int vss                                                  cint

.ends integrator
