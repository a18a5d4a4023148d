* vcm.sp                   Bench whose cells hold no gct_core
.include cells.sp
Xbias in 0 bias
* Xint in 0 integrator
.end
