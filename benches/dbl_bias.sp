Doubler quiescent current against collector voltage
.include benches/iref_source.spice

* undriven inputs, 50 ohm a side to VCC as the drive bench
vcc vcc 0 {vdd}
rinp vcc inp 50
rinn vcc inn 50

* collector held by a source, first at 1 V
vcol col 0 dc 1
xdbl vcc 0 vdbl inp inn col rfout vfeed dbl
* vdbl from the bias block, which is fed as in the chain
vccref vccref 0 {vdd}
vlog vlogic 0 {vlogic}
xiref vccref iref 0 iref_source iset={iref}
ven en_src 0 {vlogic}
ren en_src en 1k
xbias vcc vlogic 0 iref en vtail vbb vamp vcas vdbl ven bias

rload rfout 0 50

.control
op
let iq1 = -i(vcol)*1e6
* the collectors swing about 0.4 V around vfeed, which sits near VCC at idle
let vdriven = v(vcc) + 0.4
set iq1 = $&iq1
set vdriven = $&vdriven

* then at the driven peak of the corner
alter vcol dc = $vdriven
op
let iq1 = $iq1
let vdriven = $vdriven
let iq2 = -i(vcol)*1e6
let shift = abs(iq2/iq1 - 1)*100
let vdbl_v = v(vdbl)
echo "iq_vce1_ua = $&iq1"
echo "iq_driven_ua = $&iq2"
echo "iq_shift_pct = $&shift"
echo "vce_driven_v = $&vdriven"
echo "vdbl_v = $&vdbl_v"
.endc

.end
