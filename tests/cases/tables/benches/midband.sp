* midband.sp               Bench that reaches gct_core through a parent
.include cells.sp
Xint in 0 integrator gain=2
.end
