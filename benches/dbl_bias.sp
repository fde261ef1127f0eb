Doubler quiescent current against collector voltage
.include benches/tail_line.spice

* undriven inputs, 50 ohm a side to VCC as the drive bench
vcc vcc 0 {vdd}
rinp vcc inp 50
rinn vcc inn 50
xline vcc vtail 0 tail_line iset={iref}

* collector held by a source; the operating point includes the cells' self-heating
vcol col 0 dc 1.5
xdbl vcc 0 vtail inp inn col rfout vfeed dbl
rload rfout 0 50

* The kit's VBIC with self-heating does not find this point at ss_hot without help:
* 1e-10 S of gmin and 1 Gohm from every node, under 1 uA in all.
.option gmin=1e-10 rshunt=1e9

.control
set num_threads=1
* first at 1 V over the emitters' common node
op
let vref = v(xdbl.vse) + 1
alter vcol dc = $&vref
op
let vref = v(xdbl.vse) + 1
alter vcol dc = $&vref
op
let iq1 = -i(vcol)*1e6
let vce1 = v(col) - v(xdbl.vse)
* The collectors swing about 0.5 V around vfeed, and 0.4 V over VCC stands
* for their driven peak at every corner.
let vdriven = v(vcc) + 0.4
set iq1 = $&iq1
set vce1 = $&vce1
set vdriven = $&vdriven

* then at the driven peak of the corner
alter vcol dc = $vdriven
op
let iq1 = $iq1
let vce1 = $vce1
let vdriven = $vdriven
let iq2 = -i(vcol)*1e6
let shift = abs(iq2/iq1 - 1)*100
let vce2 = v(col) - v(xdbl.vse)
let vdbl_v = v(xdbl.vdbl)
echo "iq_vce1_ua = $&iq1"
echo "iq_driven_ua = $&iq2"
echo "iq_shift_pct = $&shift"
echo "vce_ref_v = $&vce1"
echo "vce_driven_v = $&vce2"
echo "vdbl_v = $&vdbl_v"
.endc

.end
