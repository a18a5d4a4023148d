* =============================================================================
* fixture.sp               Sensor model and trim drivers for the benches
* =============================================================================

* -----------------------------------------------------------------------------
* Piezo sensor: source behind 1 nF, returned to vss, 1 GOhm bias to vcm
* -----------------------------------------------------------------------------
.subckt sensor source inp vcm
Cpiezo source inp 1n
Rbias  inp    vcm 1G
.ends sensor

* -----------------------------------------------------------------------------
* Static trim word, each pin pulled to vdd or vss through 1 kOhm
* -----------------------------------------------------------------------------
.subckt trim_drive vdd vss trim4 trim3 trim2 trim1 trim0 code=16
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit3 = {floor(code/8)  - 2*floor(code/16)}
.param bit2 = {floor(code/4)  - 2*floor(code/8)}
.param bit1 = {floor(code/2)  - 2*floor(code/4)}
.param bit0 = {floor(code)    - 2*floor(code/2)}
Rhigh4 trim4 vdd {bit4 > 0.5 ? 1k : 1T}
Rlow4  trim4 vss {bit4 > 0.5 ? 1T : 1k}
Rhigh3 trim3 vdd {bit3 > 0.5 ? 1k : 1T}
Rlow3  trim3 vss {bit3 > 0.5 ? 1T : 1k}
Rhigh2 trim2 vdd {bit2 > 0.5 ? 1k : 1T}
Rlow2  trim2 vss {bit2 > 0.5 ? 1T : 1k}
Rhigh1 trim1 vdd {bit1 > 0.5 ? 1k : 1T}
Rlow1  trim1 vss {bit1 > 0.5 ? 1T : 1k}
Rhigh0 trim0 vdd {bit0 > 0.5 ? 1k : 1T}
Rlow0  trim0 vss {bit0 > 0.5 ? 1T : 1k}
.ends trim_drive

* -----------------------------------------------------------------------------
* The fr pin, raised after the operating point
* -----------------------------------------------------------------------------
* fr is pulled to vdd through 1 kOhm from 1 us unless fr=0. The operating
* point is thus solved with fr low, because gmin stepping through the mode's
* logic does not converge and the transient fallback can settle on a railed
* servo. With the mode clear the channel is the same circuit either way.
.subckt fr_drive vdd vss frpin fr=1
Vfrset  frset vss PWL(0 0 1u {fr})
Sfr     frpin vdd frset vss fr_switch
Rfr     frpin vss 1meg
.model  fr_switch sw(vt=0.5 vh=0.1 ron=1k roff=1e12)
.ends fr_drive

* -----------------------------------------------------------------------------
* Channel with its sensor, trim word, 2 pF ADC load and fast restore on
* -----------------------------------------------------------------------------
* ovl drives one digital input.
.subckt channel_flag vdd vss source inp vcm out ovl code=16 fr=1
Xsensor source inp vcm sensor
Xdut    vdd vss inp vcm out frpin ovl trim4 trim3 trim2 trim1 trim0 conserv
Xtrim   vdd vss trim4 trim3 trim2 trim1 trim0 trim_drive code={code}
Xfr     vdd vss frpin fr_drive fr={fr}
Covl    ovl vss 50f
Cadc    out vss 2p
.ends channel_flag

* The same channel for benches that do not read the flag
.subckt channel_fixture vdd vss source inp vcm out code=16 fr=1
Xflag   vdd vss source inp vcm out ovl channel_flag code={code} fr={fr}
.ends channel_fixture
