* =============================================================================
* cells.sp                 Hierarchy of the table tests
* =============================================================================
.subckt gct_core a b
R1 a b 1k
.ends gct_core

.subckt integrator a b
Xcore a b
+ gct_core
.ends integrator

.subckt bias a b
R1 a b 1k
.ends bias
