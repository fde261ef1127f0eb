Buffer block into the amplifier's input, 30.5 GHz

.include circuits/passives.spice
.include circuits/amp.spice

vcc vcc 0 {vdd}

* tail line: a reference cell with a beta helper on the 100 uA reference
* Its emitter resistor is 7.2 um long, against 8.2 um in the bias block, so that
* the line sits where the chain puts it (0.98 V at tt) and each tail cell runs
* near 1 mA.
iref vcc refc dc 100u
xqref refc vtail refe 0 npn13G2 Nx=1
xrref refe 0 0 rppd w=1u l=7.2u b=0
xqhelp vcc refc vtail 0 npn13G2 Nx=1
xcline vtail 0 cap_cmim w=12u l=12u

* vamp one VBE under VCC, vcas at VCC through 25 ohm
xqamp vcc vcc vamp 0 npn13G2 Nx=1
xramps vamp 0 0 rppd w=1u l=11u b=0
xcamp vamp 0 cap_cmim w=20u l=20u
xrcas vcc vcas 0 rppd w=8u l=0.8u b=0

* oscillator collectors: centred on VCC, 20 ohm a side
vsrcp srcp 0 dc {vdd} ac 0.5
vsrcn srcn 0 dc {vdd} ac 0.5 180
rsrcp srcp inp 20
rsrcn srcn inn 20

xbuf vcc 0 vtail inp inn outp outn buf

* amplifier on the 40 um lines, with its load coils and trap route as in
* circuits/autodbl.spice
xlinep outp ampinp 0 line len=40u
xlinen outn ampinn 0 line len=40u
xamp vcc 0 vtail vamp vcas ampinp ampinn ampoutp ampoutn amptrap amp
xcoilp vcc ampoutp 0 coil l=60p q=15 f0=30g
xcoiln vcc ampoutn 0 coil l=60p q=15 f0=30g
xtrap amptrap 0 0 line len=14u

.control
set num_threads=1
op
let vcep = min(min(v(xbuf.ctp1) - v(xbuf.etp1), v(xbuf.ctp2) - v(xbuf.etp2)), min(v(xbuf.ctp3) - v(xbuf.etp3), v(xbuf.ctp4) - v(xbuf.etp4)))
let vcen = min(min(v(xbuf.ctn1) - v(xbuf.etn1), v(xbuf.ctn2) - v(xbuf.etn2)), min(v(xbuf.ctn3) - v(xbuf.etn3), v(xbuf.ctn4) - v(xbuf.etn4)))
let tail_vce_min_v = min(vcep, vcen)
let i_vcc_ma = -1000 * i(vcc)
print tail_vce_min_v i_vcc_ma

ac lin 1 30.5g 30.5g
let gain_db = db((v(xamp.basep) - v(xamp.basen)) / (v(inp) - v(inn)))
print gain_db
.endc

.end
