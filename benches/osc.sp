Oscillator and buffer over the trim codes

.include circuits/passives.spice
.include benches/iref_source.spice
.param code0=0 code1=0 biason=1

* supplies; IREF from its own supply, as in the chain
vvcc vcc 0 {vdd}
vvccref vccref 0 {vdd}
vvlogic vlogic 0 {vlogic}

* bias block, fed as in the chain; biason = 0 pulls EN low and turns every tail off
xiref vccref iref 0 iref_source
ven en_src 0 {vlogic*biason}
ren en_src en 1k
xbias vcc vlogic 0 iref en vtail vbb vamp vcas vdbl ven bias

* trim pins at VLOGIC levels through 1 kohm
vtrim1 trim1_drive 0 {vlogic*code1}
rtrim1 trim1_drive trim1 1k
vtrim0 trim0_drive 0 {vlogic*code0}
rtrim0 trim0_drive trim0 1k

* base coils, with sense sources at the vbb end for the tank current
vsense_p vbb coil_p 0
vsense_n vbb coil_n 0
xcoil_p coil_p basep 0 coil l=138p q=15 f0=30g
xcoil_n coil_n basen 0 coil l=138p q=15 f0=30g

* start-up kick into one base, and AC probes (differential and common mode)
ikick 0 basep pulse(0 50u 10p 5p 5p 20p 1)
iprobe basen basep dc 0 ac 1
iprobe_cm_p 0 basep dc 0 ac 0
iprobe_cm_n 0 basen dc 0 ac 0

* the trim logic runs from the EN-switched rail, as in the chain
xosc vcc ven 0 vtail vbb trim1 trim0 basep basen colp coln osc
xlinecp colp bufinp 0 line len=30u
xlinecn coln bufinn 0 line len=30u
xbuf vcc 0 vtail bufinp bufinn bufoutp bufoutn buf
xlineap bufoutp outp 0 line len=40u
xlinean bufoutn outn 0 line len=40u

* amplifier with its load coils and trap, and the doubler with its match
xamp vcc 0 vtail vamp vcas outp outn ampoutp ampoutn amptrap amp
xlap vcc ampoutp 0 coil l=60p q=15 f0=30g
xlan vcc ampoutn 0 coil l=60p q=15 f0=30g
xltrap amptrap 0 0 line len=14u
xlinedp ampoutp dblinp 0 line len=50u
xlinedn ampoutn dblinn 0 line len=50u
xdbl vcc 0 vdbl dblinp dblinn col dblout vfeed dbl
xlfeed vfeed col 0 coil l=65p q=15 f0=60g
xlineout dblout rfout 0 line len=50u
rload rfout 0 50

.control
save basep basen colp coln outp outn vsense_p#branch xosc.emitp xosc.emitn xbuf.emitp xbuf.emitn xosc.trimin0 xosc.trimin1 xosc.logic xosc.gateb0 xosc.drive0 xosc.gate0 xosc.sw0_p xosc.sw0_n xosc.gateb1 xosc.drive1 xosc.gate1 xosc.sw1_p xosc.sw1_n xosc.etp1 xosc.etp2 xosc.etp3 xosc.etp4 xosc.etp5 xosc.etp6 xosc.etn1 xosc.etn2 xosc.etn3 xosc.etn4 xosc.etn5 xosc.etn6 xbuf.ctp1 xbuf.etp1 xbuf.ctp2 xbuf.etp2 xbuf.ctp3 xbuf.etp3 xbuf.ctp4 xbuf.etp4 xbuf.ctn1 xbuf.etn1 xbuf.ctn2 xbuf.etn2 xbuf.ctn3 xbuf.etn3 xbuf.ctn4 xbuf.etn4
let fosc = vector(4)
let fsmall = vector(4)
let swing_base = vector(4)
let swing_col = vector(4)
let swing_out = vector(4)
let loopgain = vector(4)
let qtank = vector(4)
let xtank = vector(4)
let gloss = vector(4)
let cm_gmin = vector(4)
let mospeak = 0
let vcemin = 10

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
  alterparam biason = 1
  reset

  * admittance a side at the bases, split into the coil and the rest
  * The loop gain is the negative conductance of the rest over the coil's
  * conductance where the total susceptance crosses zero. The loaded Q is that
  * susceptance slope over the coil's conductance plus the block's own loss,
  * which is taken below with the tails off.
  ac lin 126 20e9 45e9
  let ytot = 1/v(basep)
  let ytank = -i(vsense_p)/v(basep)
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
  set fprobe = 30e9
  if kx > 1
    let frac = -bsus[kx-1]/(bsus[kx]-bsus[kx-1])
    let fres = frequency[kx-1] + (frequency[kx]-frequency[kx-1])*frac
    let fsmall[$code] = real(fres)
    let loopgain[$code] = -real(ytot[kx]-ytank[kx])/real(ytank[kx])
    let ceff = (bsus[kx+1]-bsus[kx-1])/(2*pi*(frequency[kx+1]-frequency[kx-1]))/2
    let xtank[$code] = 1/(2*pi*real(fres)*real(ceff))
    let gloss[$code] = real(ytank[kx])
    let fr = real(fres)
    set fprobe = "$&fr"
  else
    echo "no resonance for code $code"
  end

  * passive loss of the block with the tails off, at the same frequency
  alterparam biason = 0
  reset
  ac lin 1 $fprobe $fprobe
  let goff = real(1/v(basep)+i(vsense_p)/v(basep))
  let gloss[$code] = gloss[$code] + goff
  let qtank[$code] = 1/(gloss[$code]*xtank[$code])
  alterparam biason = 1
  reset

  * common-mode conductance over the band
  alter iprobe acmag=0
  alter iprobe_cm_p acmag=1
  alter iprobe_cm_n acmag=1
  ac lin 66 15e9 80e9
  let cmg = vecmin(real(1/v(basep)))
  let cm_gmin[$code] = cmg
  alter iprobe acmag=1
  alter iprobe_cm_p acmag=0
  alter iprobe_cm_n acmag=0

  * transient from the operating point, kicked at 10 ps
  tran 0.25p 2n 0 0.25p
  let vdiff = v(basep)-v(basen)
  meas tran tfirst when vdiff=0 rise=1 td=1.45n
  meas tran tlast when vdiff=0 rise=13 td=1.45n
  let fosc[$code] = 12/(tlast-tfirst)
  meas tran base_hi max v(basep) from=1.5n to=2n
  meas tran base_lo min v(basep) from=1.5n to=2n
  meas tran col_hi max v(colp) from=1.5n to=2n
  meas tran col_lo min v(colp) from=1.5n to=2n
  meas tran out_hi max v(outp) from=1.5n to=2n
  meas tran out_lo min v(outp) from=1.5n to=2n
  let swing_base[$code] = (base_hi-base_lo)/2
  let swing_col[$code] = (col_hi-col_lo)/2
  let swing_out[$code] = (out_hi-out_lo)/2

  * trim bank stress over every terminal pair
  let stress = vecmax(abs(v(xosc.gate0)-v(xosc.sw0_p)))
  if stress > mospeak
    let mospeak = stress
  end
  let stress = vecmax(abs(v(xosc.gate0)-v(xosc.sw0_n)))
  if stress > mospeak
    let mospeak = stress
  end
  let stress = vecmax(abs(v(xosc.sw0_p)-v(xosc.sw0_n)))
  if stress > mospeak
    let mospeak = stress
  end
  let stress = vecmax(abs(v(xosc.trimin0)))
  if stress > mospeak
    let mospeak = stress
  end
  let stress = vecmax(abs(v(xosc.trimin0)-v(xosc.gateb0)))
  if stress > mospeak
    let mospeak = stress
  end
  let stress = vecmax(abs(v(xosc.gateb0)))
  if stress > mospeak
    let mospeak = stress
  end
  let stress = vecmax(abs(v(xosc.trimin0)-v(xosc.logic)))
  if stress > mospeak
    let mospeak = stress
  end
  let stress = vecmax(abs(v(xosc.gateb0)-v(xosc.logic)))
  if stress > mospeak
    let mospeak = stress
  end
  let stress = vecmax(abs(v(xosc.gateb0)-v(xosc.drive0)))
  if stress > mospeak
    let mospeak = stress
  end
  let stress = vecmax(abs(v(xosc.drive0)))
  if stress > mospeak
    let mospeak = stress
  end
  let stress = vecmax(abs(v(xosc.drive0)-v(xosc.logic)))
  if stress > mospeak
    let mospeak = stress
  end
  let stress = vecmax(abs(v(xosc.gate1)-v(xosc.sw1_p)))
  if stress > mospeak
    let mospeak = stress
  end
  let stress = vecmax(abs(v(xosc.gate1)-v(xosc.sw1_n)))
  if stress > mospeak
    let mospeak = stress
  end
  let stress = vecmax(abs(v(xosc.sw1_p)-v(xosc.sw1_n)))
  if stress > mospeak
    let mospeak = stress
  end
  let stress = vecmax(abs(v(xosc.trimin1)))
  if stress > mospeak
    let mospeak = stress
  end
  let stress = vecmax(abs(v(xosc.trimin1)-v(xosc.gateb1)))
  if stress > mospeak
    let mospeak = stress
  end
  let stress = vecmax(abs(v(xosc.gateb1)))
  if stress > mospeak
    let mospeak = stress
  end
  let stress = vecmax(abs(v(xosc.trimin1)-v(xosc.logic)))
  if stress > mospeak
    let mospeak = stress
  end
  let stress = vecmax(abs(v(xosc.gateb1)-v(xosc.logic)))
  if stress > mospeak
    let mospeak = stress
  end
  let stress = vecmax(abs(v(xosc.gateb1)-v(xosc.drive1)))
  if stress > mospeak
    let mospeak = stress
  end
  let stress = vecmax(abs(v(xosc.drive1)))
  if stress > mospeak
    let mospeak = stress
  end
  let stress = vecmax(abs(v(xosc.drive1)-v(xosc.logic)))
  if stress > mospeak
    let mospeak = stress
  end

  * tail headroom
  let vce = vecmin(v(xosc.emitp)-v(xosc.etp1))
  if vce < vcemin
    let vcemin = vce
  end
  let vce = vecmin(v(xosc.emitp)-v(xosc.etp2))
  if vce < vcemin
    let vcemin = vce
  end
  let vce = vecmin(v(xosc.emitp)-v(xosc.etp3))
  if vce < vcemin
    let vcemin = vce
  end
  let vce = vecmin(v(xosc.emitp)-v(xosc.etp4))
  if vce < vcemin
    let vcemin = vce
  end
  let vce = vecmin(v(xosc.emitp)-v(xosc.etp5))
  if vce < vcemin
    let vcemin = vce
  end
  let vce = vecmin(v(xosc.emitp)-v(xosc.etp6))
  if vce < vcemin
    let vcemin = vce
  end
  let vce = vecmin(v(xosc.emitn)-v(xosc.etn1))
  if vce < vcemin
    let vcemin = vce
  end
  let vce = vecmin(v(xosc.emitn)-v(xosc.etn2))
  if vce < vcemin
    let vcemin = vce
  end
  let vce = vecmin(v(xosc.emitn)-v(xosc.etn3))
  if vce < vcemin
    let vcemin = vce
  end
  let vce = vecmin(v(xosc.emitn)-v(xosc.etn4))
  if vce < vcemin
    let vcemin = vce
  end
  let vce = vecmin(v(xosc.emitn)-v(xosc.etn5))
  if vce < vcemin
    let vcemin = vce
  end
  let vce = vecmin(v(xosc.emitn)-v(xosc.etn6))
  if vce < vcemin
    let vcemin = vce
  end
  let vce = vecmin(v(xbuf.ctp1)-v(xbuf.etp1))
  if vce < vcemin
    let vcemin = vce
  end
  let vce = vecmin(v(xbuf.ctp2)-v(xbuf.etp2))
  if vce < vcemin
    let vcemin = vce
  end
  let vce = vecmin(v(xbuf.ctp3)-v(xbuf.etp3))
  if vce < vcemin
    let vcemin = vce
  end
  let vce = vecmin(v(xbuf.ctp4)-v(xbuf.etp4))
  if vce < vcemin
    let vcemin = vce
  end
  let vce = vecmin(v(xbuf.ctn1)-v(xbuf.etn1))
  if vce < vcemin
    let vcemin = vce
  end
  let vce = vecmin(v(xbuf.ctn2)-v(xbuf.etn2))
  if vce < vcemin
    let vcemin = vce
  end
  let vce = vecmin(v(xbuf.ctn3)-v(xbuf.etn3))
  if vce < vcemin
    let vcemin = vce
  end
  let vce = vecmin(v(xbuf.ctn4)-v(xbuf.etn4))
  if vce < vcemin
    let vcemin = vce
  end
  destroy all
end

* figures at the code nearest 30.5 GHz
let best = 0
let k = 1
while k < 4
  if abs(fosc[k]-30.5e9) < abs(fosc[best]-30.5e9)
    let best = k
  end
  let k = k + 1
end
let f_osc_code0_ghz = fosc[0]/1e9
let f_osc_code1_ghz = fosc[1]/1e9
let f_osc_code2_ghz = fosc[2]/1e9
let f_osc_code3_ghz = fosc[3]/1e9
let base_swing_v = swing_base[best]
let col_swing_v = swing_col[best]
let buf_swing_v = swing_out[best]
let tank_q = qtank[best]
let tank_x_ohm = xtank[best]
let tank_power_dbm = 10*log10((2*base_swing_v)^2/(2*tank_q*2*tank_x_ohm)/1e-3)
let loop_gain = vecmin(loopgain)
let cm_conductance_min_ms = vecmin(cm_gmin)*1e3
let mos_peak_v = mospeak
let tail_vce_min_v = vcemin
echo "best_code = $&best"
echo "f_osc_code0_ghz = $&f_osc_code0_ghz"
echo "f_osc_code1_ghz = $&f_osc_code1_ghz"
echo "f_osc_code2_ghz = $&f_osc_code2_ghz"
echo "f_osc_code3_ghz = $&f_osc_code3_ghz"
echo "base_swing_v = $&base_swing_v"
echo "col_swing_v = $&col_swing_v"
echo "buf_swing_v = $&buf_swing_v"
echo "mos_peak_v = $&mos_peak_v"
echo "tail_vce_min_v = $&tail_vce_min_v"
echo "tank_q = $&tank_q"
echo "tank_x_ohm = $&tank_x_ohm"
echo "tank_power_dbm = $&tank_power_dbm"
echo "loop_gain = $&loop_gain"
echo "cm_conductance_min_ms = $&cm_conductance_min_ms"
foreach code 0 1 2 3
  let value = fsmall[$code]/1e9
  echo "f_small_ghz_code$code = $&value"
  let value = loopgain[$code]
  echo "loop_gain_code$code = $&value"
  let value = qtank[$code]
  echo "tank_q_code$code = $&value"
  let value = swing_base[$code]
  echo "base_swing_v_code$code = $&value"
  let value = swing_col[$code]
  echo "col_swing_v_code$code = $&value"
  let value = swing_out[$code]
  echo "buf_swing_v_code$code = $&value"
end
.endc
.end
