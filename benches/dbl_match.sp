Output match at 61 GHz: loss and 30.5 GHz rejection, the cells off

.include circuits/passives.spice
.include benches/dbl_load.spice

* vtail at 0 V leaves every cell off, as they are for most of a driven period,
* so the collectors add their junction capacitance and losses only
vcc vcc 0 {vdd}
vtail vtail 0 0
vinp inp 0 {vdd}
vinn inn 0 {vdd}
xdbl vcc 0 vtail inp inn col rfout vfeed dbl

* unit current into col; sense sources into the coil's route and the output line
iac 0 col dc 0 ac 1
vcoil col coltap dc 0
vout rfout outtap dc 0
xload coltap vfeed outtap 0 dbl_load

.control
set num_threads=1
op
ac lin 3 30.5e9 91.5e9
let zre = real(v(col))
let zim = imag(v(col))
let pcoil = 0.5*(real(v(col))*real(i(vcoil)) + imag(v(col))*imag(i(vcoil)))
let pport = 0.5*(real(v(rfout))*real(i(vout)) + imag(v(rfout))*imag(i(vout)))
let pload = 0.5*mag(v(xload.out))^2/50
let pnode = 0.5*real(v(col))
let loss = 10*log10((pcoil[1] + pport[1])/pload[1])
let loss_node = 10*log10(pnode[1]/pload[1])
let reject = 20*log10(mag(v(xload.out))[1]/mag(v(xload.out))[0])
let z61 = zre[1]
let x61 = zim[1]
echo "match_loss_db = $&loss"
echo "node_loss_db = $&loss_node"
echo "reject30_db = $&reject"
echo "col_r61_ohm = $&z61"
echo "col_x61_ohm = $&x61"
.endc

.end
