* =============================================================================
* adc.sp                   Midband gain through a sampled 2 pF ADC input
* =============================================================================
.include channel_cells.sp

.param code=16

Vdd    vdd    0 {vdd}
Vsig   source 0 dc 0 SIN(0 1m 1k)
Xsens  source inp vcm sensor
Xdut   vdd 0 inp vcm out fr ovl trim4 trim3 trim2 trim1 trim0 conserv
Xfr    vdd 0 fr fr_drive
Covl   ovl 0 50f
Xtrim  vdd 0 trim4 trim3 trim2 trim1 trim0 trim_drive code={code}

* -----------------------------------------------------------------------------
* ADC sampling input, 20 kS/s
* -----------------------------------------------------------------------------
XTn    out    track  sample 0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ track gate, nfet half
XTp    out    trackb sample vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ track gate, pfet half
XRn    sample reset  0      0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset to vss
Csample sample 0 2p

* Track from 0 to 24.98 us of each 50 us period, reset from 25.00 us. The
* 10 ns gap keeps both switches from conducting at once.
Vtrack  track  0 PULSE(0 {vdd} 0 10n 10n 24.97u 50u)
Vtrackb trackb 0 PULSE({vdd} 0 0 10n 10n 24.97u 50u)
Vreset  reset  0 PULSE(0 {vdd} 25u 10n 10n 24.97u 50u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sample) v(source) v(vcm)
tran 0.5u 15m 4m 0.5u
wrdata adc.dat v(sample) v(source) v(vcm)
.endc
.end
