autodbl operating point: bias lines and every tail's VCE
.include ../circuits/passives.spice
.include ../circuits/autodbl.spice

vcc vcc 0 {vdd}
vlog vlogic 0 {vlogic}
iref 0 iref dc 100u
riref iref 0 1meg
ven en_src 0 {vlogic}
ren en_src en 1k
vtrim1 trim1_src 0 {vlogic}
vtrim0 trim0_src 0 0
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k
xdut vcc vlogic 0 iref en trim1 trim0 rfout autodbl
rload rfout 0 50

.control
op
let vtail_v = v(xdut.xfront.vtail)
let vbb_v = v(xdut.xfront.vbb)
let vamp_v = v(xdut.xfront.vamp)
let vcas_v = v(xdut.xfront.vcas)
let vdbl_v = v(xdut.vdbl)
let iref_v = v(iref)
let osc_tail_vce_v = min(v(xdut.xfront.xosc.emitp) - v(xdut.xfront.xosc.etp1), v(xdut.xfront.xosc.emitn) - v(xdut.xfront.xosc.etn1))
let buf_tail_vce_v = min(v(xdut.xfront.xbuf.emitp) - v(xdut.xfront.xbuf.etp1), v(xdut.xfront.xbuf.emitn) - v(xdut.xfront.xbuf.etn1))
let amp_tail_vce_v = v(xdut.xfront.xamp.tail) - v(xdut.xfront.xamp.etail1)
let tail_vce_min_v = min(osc_tail_vce_v, min(buf_tail_vce_v, amp_tail_vce_v))
let i_vcc_ma = -i(vcc) * 1e3
print vtail_v vbb_v vamp_v vcas_v vdbl_v iref_v
print osc_tail_vce_v buf_tail_vce_v amp_tail_vce_v tail_vce_min_v i_vcc_ma
.endc
.end
