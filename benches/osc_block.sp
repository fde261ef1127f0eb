Oscillator block alone: base resonance and loop gain at each trim code, trim pin current

.include circuits/passives.spice
.include benches/tail_line.spice
.param code0=0 code1=0 pinlevel=-1 enable=1 release=0 edge=0

* supplies
vvcc vcc 0 {vdd}

* bias stand-ins: the tail line at 5 x IREF, and vbb one VBE under VCC with a
* 2 mA sink on four tail cells, as the bias block makes it
xline vcc vtail 0 tail_line iset={iref}
xqbb1 vcc vcc vbb 0 npn13G2 Nx=1
xqbb2 vcc vcc vbb 0 npn13G2 Nx=1
xrbbs vbb bbsink 0 rppd w=2u l=1.1u b=0
xqbbs1 bbsink vtail bbe1 0 npn13G2 Nx=1
xqbbs2 bbsink vtail bbe2 0 npn13G2 Nx=1
xqbbs3 bbsink vtail bbe3 0 npn13G2 Nx=1
xqbbs4 bbsink vtail bbe4 0 npn13G2 Nx=1
xrbbe1 bbe1 0 0 rppd w=1u l=0.65u b=0
xrbbe2 bbe2 0 0 rppd w=1u l=0.65u b=0
xrbbe3 bbe3 0 0 rppd w=1u l=0.65u b=0
xrbbe4 bbe4 0 0 rppd w=1u l=0.65u b=0

* trim logic rail, a copy of VLOGIC while EN is high, through the header's
* resistance; with edge=1 it steps up in 20 ps at 50 ps
vven ven_src 0 dc {vlogic*enable} pwl(0 {vlogic*enable*(1-edge)} 50p {vlogic*enable*(1-edge)} 70p {vlogic*enable})
rven ven_src ven 100

* trim pins at VLOGIC levels through 1 kohm, or at pinlevel, or released
vtrim1 trim1_drive 0 {pinlevel < 0 ? vlogic*code1 : pinlevel}
rtrim1 trim1_drive trim1 {release > 0 ? 1e12 : 1e3}
vtrim0 trim0_drive 0 {pinlevel < 0 ? vlogic*code0 : pinlevel}
rtrim0 trim0_drive trim0 {release > 0 ? 1e12 : 1e3}

* base coils with their routes, as in the chain, one tank for each side
* Each copy's other coil hangs from its vbb end and carries almost nothing.
vsense_p vbb coil_p 0
vsense_n vbb coil_n 0
xtank_p basep spare_p coil_p 0 tank_coils
xtank_n spare_n basen coil_n 0 tank_coils

* differential probe across the bases
iprobe basen basep dc 0 ac 1

xosc vcc ven 0 vtail vbb trim1 trim0 basep basen colp coln osc

* collectors into the buffer inputs
xlinep colp bufinp 0 line len=30u
xlinen coln bufinn 0 line len=30u
cbufp bufinp 0 60f
cbufn bufinn 0 60f

.control
set num_threads=1
let fres = vector(4)
let gain = vector(4)

foreach code 0 1 2 3
  if $code = 0
    alterparam code0 = 0
    alterparam code1 = 0
  end
  if $code = 1
    alterparam code0 = 1
    alterparam code1 = 0
  end
  if $code = 2
    alterparam code0 = 0
    alterparam code1 = 1
  end
  if $code = 3
    alterparam code0 = 1
    alterparam code1 = 1
  end
  reset

  * admittance a side, total and tank alone
  * The loop gain is the negative conductance of the block over the tank's
  * conductance where the total susceptance crosses zero.
  ac lin 201 20e9 45e9
  let vdiff = v(basep) - v(basen)
  let ytot = 2/vdiff
  let ytank = -(i(vsense_p) - i(vsense_n))/vdiff
  let bsus = imag(ytot)
  let npts = length(bsus)
  let k = 1
  let kx = 0
  while k < npts
    if kx = 0
      if bsus[k-1] < 0
        if bsus[k] >= 0
          let kx = k
        end
      end
    end
    let k = k + 1
  end
  * A code with no crossing keeps a loop gain of 0, which fails the row.
  if kx = 0
    echo "error: no resonance for code $code"
  else
    let frac = -bsus[kx-1]/(bsus[kx]-bsus[kx-1])
    let yblock = ytot - ytank
    let gblock = real(yblock[kx-1]) + (real(yblock[kx]) - real(yblock[kx-1]))*frac
    let gcoil = real(ytank[kx-1]) + (real(ytank[kx]) - real(ytank[kx-1]))*frac
    let fres[$code] = real(frequency[kx-1] + (frequency[kx]-frequency[kx-1])*frac)
    let gain[$code] = -gblock/gcoil
  end
  destroy all
end

foreach code 0 1 2 3
  let value = fres[$code]/1e9
  echo "f_res_ghz_code$code = $&value"
  let value = gain[$code]
  echo "loop_gain_code$code = $&value"
end
let loop_gain_min = vecmin(gain)
echo "loop_gain_min = $&loop_gain_min"

* trim pins: each pin's current from its driver, and the voltages of the trim
* logic against the sg13_lv limit, in three DC states (EN high with the pins at
* VLOGIC, then the pins at 1.32 V with EN high, and with EN low, the logic rail
* down as with VLOGIC absent), then over the rail's rising edge with the pins at
* 1.32 V
let current = vector(6)
let stress = vector(4)
foreach state 0 1 2 3
  if $state = 0
    alterparam code0 = 1
    alterparam code1 = 1
  end
  if $state = 1
    alterparam pinlevel = 1.32
  end
  if $state = 2
    alterparam enable = 0
  end
  if $state = 3
    alterparam enable = 1
    alterparam edge = 1
  end
  reset
  if $state = 3
    save v(xosc.logic) v(xosc.trimin0) v(xosc.ntrim0) v(xosc.drive0) v(xosc.gateb0) v(xosc.gate0) v(xosc.sw0_p) v(xosc.sw0_n) v(xosc.trimin1) v(xosc.ntrim1) v(xosc.drive1) v(xosc.gateb1) v(xosc.gate1) v(xosc.sw1_p) v(xosc.sw1_n)
    tran 1p 0.6n 0 1p
  else
    op
    let current[2*$state] = -i(vtrim0)*1e6
    let current[2*$state+1] = -i(vtrim1)*1e6
    let value = current[2*$state]
    echo "i_trim0_ua_state$state = $&value"
    let value = current[2*$state+1]
    echo "i_trim1_ua_state$state = $&value"
  end
  let peak = vecmax(abs(v(xosc.logic)))
  let peak = max(peak, vecmax(abs(v(xosc.trimin0))))
  let peak = max(peak, vecmax(abs(v(xosc.trimin0) - v(xosc.logic))))
  let peak = max(peak, vecmax(abs(v(xosc.trimin0) - v(xosc.ntrim0))))
  let peak = max(peak, vecmax(abs(v(xosc.ntrim0))))
  let peak = max(peak, vecmax(abs(v(xosc.ntrim0) - v(xosc.logic))))
  let peak = max(peak, vecmax(abs(v(xosc.ntrim0) - v(xosc.drive0))))
  let peak = max(peak, vecmax(abs(v(xosc.drive0))))
  let peak = max(peak, vecmax(abs(v(xosc.drive0) - v(xosc.logic))))
  let peak = max(peak, vecmax(abs(v(xosc.drive0) - v(xosc.gateb0))))
  let peak = max(peak, vecmax(abs(v(xosc.gateb0))))
  let peak = max(peak, vecmax(abs(v(xosc.gateb0) - v(xosc.logic))))
  let peak = max(peak, vecmax(abs(v(xosc.gate0) - v(xosc.sw0_p))))
  let peak = max(peak, vecmax(abs(v(xosc.gate0) - v(xosc.sw0_n))))
  let peak = max(peak, vecmax(abs(v(xosc.sw0_p) - v(xosc.sw0_n))))
  let peak = max(peak, vecmax(abs(v(xosc.trimin1))))
  let peak = max(peak, vecmax(abs(v(xosc.trimin1) - v(xosc.logic))))
  let peak = max(peak, vecmax(abs(v(xosc.trimin1) - v(xosc.ntrim1))))
  let peak = max(peak, vecmax(abs(v(xosc.ntrim1))))
  let peak = max(peak, vecmax(abs(v(xosc.ntrim1) - v(xosc.logic))))
  let peak = max(peak, vecmax(abs(v(xosc.ntrim1) - v(xosc.drive1))))
  let peak = max(peak, vecmax(abs(v(xosc.drive1))))
  let peak = max(peak, vecmax(abs(v(xosc.drive1) - v(xosc.logic))))
  let peak = max(peak, vecmax(abs(v(xosc.drive1) - v(xosc.gateb1))))
  let peak = max(peak, vecmax(abs(v(xosc.gateb1))))
  let peak = max(peak, vecmax(abs(v(xosc.gateb1) - v(xosc.logic))))
  let peak = max(peak, vecmax(abs(v(xosc.gate1) - v(xosc.sw1_p))))
  let peak = max(peak, vecmax(abs(v(xosc.gate1) - v(xosc.sw1_n))))
  let peak = max(peak, vecmax(abs(v(xosc.sw1_p) - v(xosc.sw1_n))))
  let stress[$state] = peak
  echo "mos_v_state$state = $&peak"
end
let i_trim_max_ua = vecmax(current)
let trim_mos_peak_v = vecmax(stress)
echo "i_trim_max_ua = $&i_trim_max_ua"
echo "trim_mos_peak_v = $&trim_mos_peak_v"

* released pins read code 0 with EN high
alterparam edge = 0
alterparam pinlevel = -1
alterparam release = 1
reset
op
let gate0_released_v = v(xosc.gate0)
let gate1_released_v = v(xosc.gate1)
let i_vcc_ma = -i(vvcc)*1e3
let vtail_v = v(vtail)
let vbb_v = v(vbb)
let gate_released_v = max(abs(gate0_released_v), abs(gate1_released_v))
echo "gate_released_v = $&gate_released_v"
echo "i_vcc_ma = $&i_vcc_ma"
echo "vtail_v = $&vtail_v"
echo "vbb_v = $&vbb_v"
.endc
.end
