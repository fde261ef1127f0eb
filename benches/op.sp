autodbl operating point: bias lines, tail VCE and the IREF pin's headroom
.include circuits/passives.spice
.include circuits/autodbl.spice
.include benches/iref_source.spice
* KLU in place of the sparse solver: the same time points in half the time;
* noopiter: the operating point is found only by gmin or source stepping, so the
* plain Newton attempt ahead of it is skipped (benches/spice.py)
.option klu itl1=500 itl2=200 noopiter
* 1 Gohm from every node to VSS, as in the chain decks: with EN low the node
* between the rail's switch and its cascode has nothing else at DC
.option gmin=1e-10 rshunt=1e9
.param enable=1 iset={iref}

vcc vcc 0 {vdd}
vccref vccref 0 {vdd}
vlog vlogic 0 {vlogic}
xiref vccref iref 0 iref_source iset={iset}
ven en_src 0 {vlogic*enable}
ren en_src en 1k
vtrim1 trim1_src 0 {vlogic}
vtrim0 trim0_src 0 0
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k
xdut vcc vlogic 0 iref en trim1 trim0 rfout autodbl
rload rfout 0 50

.control
set num_threads=1
* made before any analysis, so that it lives in the const plot
let headroom = vector(4)

* operating point at the corner's IREF, enabled
op
let vtail_v = v(xdut.vtail)
let vbb_v = v(xdut.xfront.vbb)
let vamp_v = v(xdut.xfront.vamp)
let vcas_v = v(xdut.xfront.vcas)
let vdbl_v = v(xdut.xdbl.vdbl)
let iref_v = v(iref)
let osc_tail_vce_v = min(v(xdut.xfront.xosc.emitp) - v(xdut.xfront.xosc.etp1), v(xdut.xfront.xosc.emitn) - v(xdut.xfront.xosc.etn1))
let buf_tail_vce_v = min(v(xdut.xfront.xbuf.ctp1) - v(xdut.xfront.xbuf.etp1), v(xdut.xfront.xbuf.ctn1) - v(xdut.xfront.xbuf.etn1))
let amp_tail_vce_v = v(xdut.xfront.xamp.tail) - v(xdut.xfront.xamp.etail1)
let tail_vce_min_v = min(osc_tail_vce_v, min(buf_tail_vce_v, amp_tail_vce_v))
let i_vcc_ma = -i(vcc) * 1e3
print vtail_v vbb_v vamp_v vcas_v vdbl_v iref_v
print osc_tail_vce_v buf_tail_vce_v amp_tail_vce_v tail_vce_min_v i_vcc_ma

* headroom of the pin for 90 and 110 uA, enabled and disabled; each state is
* a short transient, since a failed operating point would pass for one unseen
alterparam enable = 1
alterparam iset = 90u
reset
save v(iref) v(vcc)
tran 5p 2n
meas tran pin avg v(iref) from=1.5n to=2n
meas tran supply avg v(vcc) from=1.5n to=2n
let headroom[0] = supply - pin
alterparam enable = 1
alterparam iset = 110u
reset
save v(iref) v(vcc)
tran 5p 2n
meas tran pin avg v(iref) from=1.5n to=2n
meas tran supply avg v(vcc) from=1.5n to=2n
let headroom[1] = supply - pin
alterparam enable = 0
alterparam iset = 90u
reset
save v(iref) v(vcc)
tran 5p 2n
meas tran pin avg v(iref) from=1.5n to=2n
meas tran supply avg v(vcc) from=1.5n to=2n
let headroom[2] = supply - pin
alterparam enable = 0
alterparam iset = 110u
reset
save v(iref) v(vcc)
tran 5p 2n
meas tran pin avg v(iref) from=1.5n to=2n
meas tran supply avg v(vcc) from=1.5n to=2n
let headroom[3] = supply - pin
let headroom_en1_90ua_v = headroom[0]
echo "headroom_en1_90ua_v = $&headroom_en1_90ua_v"
let headroom_en1_110ua_v = headroom[1]
echo "headroom_en1_110ua_v = $&headroom_en1_110ua_v"
let headroom_en0_90ua_v = headroom[2]
echo "headroom_en0_90ua_v = $&headroom_en0_90ua_v"
let headroom_en0_110ua_v = headroom[3]
echo "headroom_en0_110ua_v = $&headroom_en0_110ua_v"
let iref_headroom_v = vecmin(headroom)
echo "iref_headroom_v = $&iref_headroom_v"

.endc
.end
