* =============================================================================
* tian_two_pole.sp         Two-pole loop with a known phase margin
* =============================================================================
* T = 10 / ((1 + s/1e6) (1 + s/1e7)), crossing 1.244 MHz, margin 59.29 deg
G1 y 0 x 0 10u
R1 y 0 1meg
C1 y 0 1p
E2 w 0 y 0 1
R2 w z 1k
C2 z 0 100p
Vprobe z x dc 0 ac 0
Iprobe 0 x dc 0 ac 0
Rx x 0 1e15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vprobe acmag=1
ac dec 50 1k 100meg
let driven = v(x)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 1k 100meg
let driven = ac1.driven
let probe = i(vprobe)
wrdata tian_two_pole.dat driven probe
.endc
.end
