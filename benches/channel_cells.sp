* =============================================================================
* channel_cells.sp         Leaf and parent circuits of the channel benches
* =============================================================================
.include ../circuits/iref.sp
.include ../circuits/bias.sp
.include ../circuits/ota_gm0.sp
.include ../circuits/ota_gm1.sp
.include ../circuits/ota_gm3.sp
.include ../circuits/ota_gm4.sp
.include ../circuits/ota_buf.sp
.include ../circuits/detector.sp
.include ../circuits/gct_core.sp
.include ../circuits/gct_output.sp
.include ../circuits/trim_dac.sp
.include ../circuits/cint.sp
.include ../circuits/integrator.sp
.include ../circuits/conserv.sp
.include fixture.sp
