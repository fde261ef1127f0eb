Bias block: tail ratio to IREF, pin headroom, enable input, disabled currents and line settling

.include benches/iref_source.spice
.include benches/bias_line_load.spice

.param kref=1 iabs=0 en_frac=1 en_abs=0 en_step=0 en_r=1k logic_on=1 line_cap=0.3p

* supplies; the block's own VCC is metered apart from the load's
vcc vcc 0 {vdd}
vccl vccl 0 {vdd}
vlog vlogic 0 {vlogic*logic_on}
viref iref_supply 0 {vdd}
xiref iref_supply iref_src 0 iref_source iset={iref*kref+iabs}
vpin iref_src iref 0

* EN from a driver through 1 kohm, at en_frac of VLOGIC plus en_abs, and
* stepping up by en_step of VLOGIC at 0.5 ns; en_r = 1e15 leaves the pin floating
ven en_src 0 pwl(0 {vlogic*en_frac+en_abs} 0.5n {vlogic*en_frac+en_abs} 0.55n {vlogic*(en_frac+en_step)+en_abs} 20n {vlogic*(en_frac+en_step)+en_abs})
ren en_src en {en_r}

* KLU in place of the sparse solver: the deck in 37 % less time, every figure equal
* to seven digits (tt, extracted)
.option klu

xdut vcc vlogic 0 iref en vtail vbb vamp vcas ven bias

* the line and the cells on vbb, vamp and vcas, and the line's wiring
cline vtail 0 {line_cap}
xload vccl vtail vbb vamp vcas 0 line_load

.control
set num_threads=1
option gmin=1e-10 rshunt=1e9

* made before any analysis, so that they live in the const plot
compose currents values 90e-6 100e-6 110e-6
compose enables values 0 0 1 1
compose pins values 90e-6 110e-6 90e-6 110e-6
let worst = vector(3)
let headroom = vector(4)
let settle = vector(4) * 0

* tail currents against 5 IREF at thermal steady state (an operating point
* carries the cells' self-heating), enabled, at 90, 100 and 110 uA
let state = 0
while state < 3
  let current = currents[state]
  alterparam kref = 0
  alterparam iabs = $&current
  reset
  op
  let ipin = i(vpin)
  let lo = 10
  let hi = -10
  foreach meter v.xload.xto1.vc v.xload.xto2.vc v.xload.xto3.vc v.xload.xto4.vc v.xload.xto5.vc v.xload.xto6.vc v.xload.xto7.vc v.xload.xto8.vc v.xload.xto9.vc v.xload.xto10.vc v.xload.xto11.vc v.xload.xto12.vc v.xload.xto13.vc v.xload.xto14.vc v.xload.xto15.vc v.xload.xto16.vc v.xload.xto17.vc v.xload.xto18.vc v.xload.xto19.vc v.xload.xto20.vc v.xload.xto21.vc v.xload.xto22.vc v.xload.xto23.vc v.xload.xto24.vc v.xload.xta1.vc v.xload.xta2.vc v.xload.xta3.vc v.xload.xta4.vc v.xload.xta5.vc v.xload.xta6.vc v.xload.xta7.vc v.xload.xta8.vc v.xload.xta9.vc v.xload.xta10.vc v.xload.xta11.vc v.xload.xta12.vc v.xload.xta13.vc v.xload.xta14.vc v.xload.xta15.vc v.xload.xta16.vc v.xload.xta17.vc v.xload.xta18.vc v.xload.xta19.vc v.xload.xta20.vc v.xload.xta21.vc v.xload.xta22.vc v.xload.xta23.vc v.xload.xta24.vc v.xload.xtb1.vc v.xload.xtb2.vc v.xload.xtb3.vc v.xload.xtb4.vc v.xload.xtb5.vc v.xload.xtb6.vc v.xload.xtb7.vc v.xload.xtb8.vc v.xload.xtb9.vc v.xload.xtb10.vc v.xload.xtb11.vc v.xload.xtb12.vc v.xload.xtb13.vc v.xload.xtb14.vc v.xload.xtb15.vc v.xload.xtb16.vc
    let ratio = i($meter) / (5 * ipin)
    let lo = min(lo, ratio)
    let hi = max(hi, ratio)
  end
  let worst[state] = max(abs(lo - 1), abs(hi - 1)) * 100
  echo "ratio at $&current A: least $&lo most $&hi"
  let state = state + 1
end
let tail_err_90_pct = worst[0]
let tail_err_100_pct = worst[1]
let tail_err_110_pct = worst[2]
let tail_ratio_pct = max(worst[0], max(worst[1], worst[2]))
print tail_err_90_pct tail_err_100_pct tail_err_110_pct tail_ratio_pct

* operating point at the corner's IREF: lines, supply current and pin
alterparam kref = 1
alterparam iabs = 0
reset
op
let vtail_v = v(vtail)
let vbb_v = v(vbb)
let vamp_v = v(vamp)
let vcas_v = v(vcas)
let ven_v = v(ven)
let i_vcc_on_ma = -i(vcc) * 1e3
let i_en_on_ua = -i(ven) * 1e6
let pin_on = v(iref)
set vtail_final = $&vtail_v
set vbb_final = $&vbb_v
set vamp_final = $&vamp_v
set vcas_final = $&vcas_v
set pin_on = $&pin_on
print vtail_v vbb_v vamp_v vcas_v ven_v i_vcc_on_ma i_en_on_ua

* EN at 1.32 V, the highest level it may see
alterparam en_frac = 0
alterparam en_abs = 1.32
reset
op
let i_en_max_ua = -i(ven) * 1e6
print i_en_max_ua

* disabled: EN low, EN floating, VLOGIC at 0 V with EN low
alterparam en_abs = 0
reset
op
let pin_on = $pin_on
let pin_shift_mv = (v(iref) - pin_on) * 1e3
let i_vcc_off_ua = -i(vcc) * 1e6
let i_vlogic_off_ua = -i(vlog) * 1e6
let i_en_off_ua = -i(ven) * 1e6
let vtail_off_mv = v(vtail) * 1e3
print pin_shift_mv i_vcc_off_ua i_vlogic_off_ua i_en_off_ua vtail_off_mv
alterparam en_r = 1e15
reset
op
let i_vcc_float_ua = -i(vcc) * 1e6
let vtail_float_mv = v(vtail) * 1e3
print i_vcc_float_ua vtail_float_mv
alterparam en_r = 1k
alterparam logic_on = 0
reset
op
let i_vcc_nologic_ua = -i(vcc) * 1e6
let vtail_nologic_mv = v(vtail) * 1e3
print i_vcc_nologic_ua vtail_nologic_mv
alterparam logic_on = 1

* pin headroom: IREF 90 and 110 uA, EN low and high
let state = 0
while state < 4
  let enable = enables[state]
  let current = pins[state]
  alterparam en_frac = $&enable
  alterparam kref = 0
  alterparam iabs = $&current
  reset
  op
  let headroom[state] = v(vcc) - v(iref)
  let state = state + 1
end
let headroom_off_90_v = headroom[0]
let headroom_off_110_v = headroom[1]
let headroom_on_90_v = headroom[2]
let headroom_on_110_v = headroom[3]
let headroom_min_v = min(min(headroom[0], headroom[1]), min(headroom[2], headroom[3]))
print headroom_off_90_v headroom_off_110_v headroom_on_90_v headroom_on_110_v headroom_min_v

* enable edge: EN rises with a 50 ps edge at 0.5 ns from the disabled state;
* each line's settling time is the last time it is outside 2 % of its
* steady value above, counted from the edge's midpoint
alterparam kref = 1
alterparam iabs = 0
alterparam en_frac = 0
alterparam en_step = 1
reset
save v(vtail) v(vbb) v(vamp) v(vcas)
tran 5p 10n
let vtail_final = $vtail_final
let vbb_final = $vbb_final
let vamp_final = $vamp_final
let vcas_final = $vcas_final
let miss_vtail = abs(v(vtail) - vtail_final) - 0.02 * vtail_final
let miss_vbb = abs(v(vbb) - vbb_final) - 0.02 * vbb_final
let miss_vamp = abs(v(vamp) - vamp_final) - 0.02 * vamp_final
let miss_vcas = abs(v(vcas) - vcas_final) - 0.02 * vcas_final
* a line that never leaves its band settles at the edge
let line = 0
foreach miss miss_vtail miss_vbb miss_vamp miss_vcas
  if vecmax($miss) > 0
    meas tran t_out when $miss=0 cross=last
    let settle[line] = (t_out - 0.525e-9) * 1e9
  end
  let line = line + 1
end
let settle_vtail_ns = settle[0]
let settle_vbb_ns = settle[1]
let settle_vamp_ns = settle[2]
let settle_vcas_ns = settle[3]
let settle_max_ns = max(max(settle_vtail_ns, settle_vbb_ns), max(settle_vamp_ns, settle_vcas_ns))
print settle_vtail_ns settle_vbb_ns settle_vamp_ns settle_vcas_ns settle_max_ns
.endc

.end
