* =============================================================================
* sensor_vcm.sp            Noise and supply rejection, sensor returned to vcm
* =============================================================================
.include channel_cells.sp

.param code=16

* -----------------------------------------------------------------------------
* Channel with the piezo's return on vcm instead of vss
* -----------------------------------------------------------------------------
Vdd    vdd    0      dc {vdd} ac 1
Vsig   source vcm    dc 0
Cpiezo source inp    1n
Rbias  inp    vcm    1G
Xdut   vdd 0 inp vcm out fr ovl trim4 trim3 trim2 trim1 trim0 conserv
Xfr    vdd 0 fr fr_drive
Covl   ovl 0 50f
Xtrim  vdd 0 trim4 trim3 trim2 trim1 trim0 trim_drive code={code}
Cadc   out    0      2p

.control
set num_threads=1
ac dec 10 10 10k
let rejection = vdb(out)
meas ac vcm_return_vdd_100_db find rejection at=100
meas ac vcm_return_vdd_1k_db  find rejection at=1k

* Input-referred noise needs the source to carry the signal
alter vdd ac = 0
alter vsig ac = 1
noise v(out) vsig dec 20 10 1k
setplot noise2
let vcm_return_noise_uvrms = inoise_total * 1e6
print vcm_return_noise_uvrms
.endc
.end
