Oscillator block alone: base resonance and small-signal loop gain at each trim code

.include circuits/passives.spice
.include circuits/bias.spice
.include benches/iref_source.spice
.param code0=0 code1=0

* supplies; IREF on its own supply
vvcc vcc 0 {vdd}
vvccref vccref 0 {vdd}
vvlogic vlogic 0 {vlogic}

* bias from the bias block's schematic, fed as in the chain
xiref vccref iref 0 iref_source iset={iref}
ven en_src 0 {vlogic}
ren en_src en 1k
xbias vcc vlogic 0 iref en vtail vbb vamp vcas vdbl ven bias

* trim pins at VLOGIC levels through 1 kohm
vtrim1 trim1_drive 0 {vlogic*code1}
rtrim1 trim1_drive trim1 1k
vtrim0 trim0_drive 0 {vlogic*code0}
rtrim0 trim0_drive trim0 1k

* base coils, with sense sources at the vbb end for the coil current
vsense_p vbb coil_p 0
vsense_n vbb coil_n 0
xcoil_p coil_p basep 0 coil l=138p q=15 f0=30g
xcoil_n coil_n basen 0 coil l=138p q=15 f0=30g

* differential probe across the bases
iprobe basen basep dc 0 ac 1

* the trim logic runs from the EN-switched rail, as in the chain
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

  * admittance a side, total and coil alone
  * The loop gain is the negative conductance of the block over the coil's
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

op
let i_vcc_ma = -i(vvcc)*1e3
foreach code 0 1 2 3
  let value = fres[$code]/1e9
  echo "f_res_ghz_code$code = $&value"
  let value = gain[$code]
  echo "loop_gain_code$code = $&value"
end
let loop_gain_min = vecmin(gain)
let vtail_v = v(vtail)
echo "loop_gain_min = $&loop_gain_min"
echo "i_vcc_ma = $&i_vcc_ma"
echo "vtail_v = $&vtail_v"
.endc
.end
