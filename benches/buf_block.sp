Buffer block into the amplifier's input, 30.5 GHz

.include circuits/passives.spice
.include circuits/amp.spice
.include benches/tail_line.spice

vcc vcc 0 {vdd}

* tail line at 5 x IREF
xline vcc vtail 0 tail_line iset={iref}

* vamp one VBE under VCC, vcas at VCC through 25 ohm
xqamp vcc vcc vamp 0 npn13G2 Nx=1
xramps vamp 0 0 rppd w=1u l=11u b=0
xcamp vamp 0 cap_cmim w=20u l=20u
xrcas vcc vcas 0 rppd w=8u l=0.8u b=0

* oscillator collectors, 30 ohm a side and about 0.18 V under VCC
* The transient swing is 0.35 V peak a side, a little over what the core
* gives at ff_cold.
vsrcp srcp 0 dc {vdd-0.18} ac 0.5 sin({vdd-0.18} 0.35 30.5g 0 0 0)
vsrcn srcn 0 dc {vdd-0.18} ac 0.5 180 sin({vdd-0.18} 0.35 30.5g 0 0 180)
rsrcp srcp inp 30
rsrcn srcn inn 30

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
let i_vcc_ma = -1000 * i(vcc)
let vtail_v = v(vtail)
print i_vcc_ma vtail_v

ac lin 1 30.5g 30.5g
let gain_db = db((v(xamp.basep) - v(xamp.basen)) / (v(inp) - v(inn)))
print gain_db

* tail VCE while the buffer swings, over the last 0.2 ns of a 0.6 ns run
save v(xbuf.ctp1) v(xbuf.etp1) v(xbuf.ctp2) v(xbuf.etp2) v(xbuf.ctp3) v(xbuf.etp3) v(xbuf.ctp4) v(xbuf.etp4) v(xbuf.ctp5) v(xbuf.etp5) v(xbuf.ctp6) v(xbuf.etp6) v(xbuf.ctp7) v(xbuf.etp7) v(xbuf.ctp8) v(xbuf.etp8) v(xbuf.ctn1) v(xbuf.etn1) v(xbuf.ctn2) v(xbuf.etn2) v(xbuf.ctn3) v(xbuf.etn3) v(xbuf.ctn4) v(xbuf.etn4) v(xbuf.ctn5) v(xbuf.etn5) v(xbuf.ctn6) v(xbuf.etn6) v(xbuf.ctn7) v(xbuf.etn7) v(xbuf.ctn8) v(xbuf.etn8)
tran 0.5p 0.6n 0 0.5p
let late = time ge 0.4n
let tail_vce_min_v = 10
let tail_vce_max_v = 0
let vce = v(xbuf.ctp1) - v(xbuf.etp1)
let tail_vce_min_v = min(tail_vce_min_v, vecmin(vce*late + 10*(1 - late)))
let tail_vce_max_v = max(tail_vce_max_v, vecmax(vce*late))
let vce = v(xbuf.ctp2) - v(xbuf.etp2)
let tail_vce_min_v = min(tail_vce_min_v, vecmin(vce*late + 10*(1 - late)))
let tail_vce_max_v = max(tail_vce_max_v, vecmax(vce*late))
let vce = v(xbuf.ctp3) - v(xbuf.etp3)
let tail_vce_min_v = min(tail_vce_min_v, vecmin(vce*late + 10*(1 - late)))
let tail_vce_max_v = max(tail_vce_max_v, vecmax(vce*late))
let vce = v(xbuf.ctp4) - v(xbuf.etp4)
let tail_vce_min_v = min(tail_vce_min_v, vecmin(vce*late + 10*(1 - late)))
let tail_vce_max_v = max(tail_vce_max_v, vecmax(vce*late))
let vce = v(xbuf.ctp5) - v(xbuf.etp5)
let tail_vce_min_v = min(tail_vce_min_v, vecmin(vce*late + 10*(1 - late)))
let tail_vce_max_v = max(tail_vce_max_v, vecmax(vce*late))
let vce = v(xbuf.ctp6) - v(xbuf.etp6)
let tail_vce_min_v = min(tail_vce_min_v, vecmin(vce*late + 10*(1 - late)))
let tail_vce_max_v = max(tail_vce_max_v, vecmax(vce*late))
let vce = v(xbuf.ctp7) - v(xbuf.etp7)
let tail_vce_min_v = min(tail_vce_min_v, vecmin(vce*late + 10*(1 - late)))
let tail_vce_max_v = max(tail_vce_max_v, vecmax(vce*late))
let vce = v(xbuf.ctp8) - v(xbuf.etp8)
let tail_vce_min_v = min(tail_vce_min_v, vecmin(vce*late + 10*(1 - late)))
let tail_vce_max_v = max(tail_vce_max_v, vecmax(vce*late))
let vce = v(xbuf.ctn1) - v(xbuf.etn1)
let tail_vce_min_v = min(tail_vce_min_v, vecmin(vce*late + 10*(1 - late)))
let tail_vce_max_v = max(tail_vce_max_v, vecmax(vce*late))
let vce = v(xbuf.ctn2) - v(xbuf.etn2)
let tail_vce_min_v = min(tail_vce_min_v, vecmin(vce*late + 10*(1 - late)))
let tail_vce_max_v = max(tail_vce_max_v, vecmax(vce*late))
let vce = v(xbuf.ctn3) - v(xbuf.etn3)
let tail_vce_min_v = min(tail_vce_min_v, vecmin(vce*late + 10*(1 - late)))
let tail_vce_max_v = max(tail_vce_max_v, vecmax(vce*late))
let vce = v(xbuf.ctn4) - v(xbuf.etn4)
let tail_vce_min_v = min(tail_vce_min_v, vecmin(vce*late + 10*(1 - late)))
let tail_vce_max_v = max(tail_vce_max_v, vecmax(vce*late))
let vce = v(xbuf.ctn5) - v(xbuf.etn5)
let tail_vce_min_v = min(tail_vce_min_v, vecmin(vce*late + 10*(1 - late)))
let tail_vce_max_v = max(tail_vce_max_v, vecmax(vce*late))
let vce = v(xbuf.ctn6) - v(xbuf.etn6)
let tail_vce_min_v = min(tail_vce_min_v, vecmin(vce*late + 10*(1 - late)))
let tail_vce_max_v = max(tail_vce_max_v, vecmax(vce*late))
let vce = v(xbuf.ctn7) - v(xbuf.etn7)
let tail_vce_min_v = min(tail_vce_min_v, vecmin(vce*late + 10*(1 - late)))
let tail_vce_max_v = max(tail_vce_max_v, vecmax(vce*late))
let vce = v(xbuf.ctn8) - v(xbuf.etn8)
let tail_vce_min_v = min(tail_vce_min_v, vecmin(vce*late + 10*(1 - late)))
let tail_vce_max_v = max(tail_vce_max_v, vecmax(vce*late))
print tail_vce_min_v tail_vce_max_v
.endc

.end
