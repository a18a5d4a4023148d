* =============================================================================
* zout.sp                  Closed-loop output impedance with the 2 pF load
* =============================================================================
.include channel_cells.sp

.param code=16

Vdd    vdd    0 {vdd}
Vsig   source 0 dc 0
Xbench vdd 0 source inp vcm out channel_fixture code={code}

* 1 A of AC current into out, so v(out) reads the impedance in ohms
Iinj   0      out dc 0 ac 1

.control
set num_threads=1
save v(out)
ac lin 1 1k 1k
let z1k = vm(out) / 1e3
let phase_1k = 180 / pi * vp(out)
ac lin 1 20k 20k
let z1k_kohm = ac1.z1k
let phase_1k_deg = ac1.phase_1k
let z20k_kohm = vm(out) / 1e3
let phase_20k_deg = 180 / pi * vp(out)
print z1k_kohm phase_1k_deg z20k_kohm phase_20k_deg
.endc
.end
