Doubler drive sweep at 30.5 GHz

.include circuits/passives.spice

.param drive_amp=0.5 dtcell=0

* supply and feed coil (Q 15 at 60 GHz)
vcc vcc 0 {vdd}
vfeedsense vcc feedtop dc 0
xfeed feedtop col 0 coil l=65p q=15 f0=60g

* small-signal probe of the match, off during the transient runs
iprobe 0 col dc 0 ac 0

* vdbl from the bias block, which is fed as in the chain
vlog vlogic 0 {vlogic}
iref 0 iref dc 100u
riref iref 0 1meg
ciref iref 0 1p
ven en_src 0 {vlogic}
ren en_src en 1k
xbias vcc vlogic 0 iref en vtail vbb vamp vcas vdbl bias

* differential 30.5 GHz drive, 50 ohm a side, centred on VCC like the amplifier outputs
vdrvp drvp 0 dc {vdd} sin({vdd} {drive_amp} 30.5e9)
vdrvn drvn 0 dc {vdd} sin({vdd} {-drive_amp} 30.5e9)
rdrvp drvp inp 50
rdrvn drvn inn 50

xdbl 0 vdbl inp inn col rfout dbl
rload rfout 0 50

* Each cell's thermal node starts at the rise found by the previous run, so a
* 1.2 ns run sits within a few tenths of a kelvin of the thermal steady state
* instead of needing 20 ns (the thermal time constant of a cell is 4.9 ns).
.ic v(xdbl.xqp1.t)={dtcell}
.ic v(xdbl.xqp2.t)={dtcell}
.ic v(xdbl.xqp3.t)={dtcell}
.ic v(xdbl.xqp4.t)={dtcell}
.ic v(xdbl.xqp5.t)={dtcell}
.ic v(xdbl.xqp6.t)={dtcell}
.ic v(xdbl.xqp7.t)={dtcell}
.ic v(xdbl.xqp8.t)={dtcell}
.ic v(xdbl.xqn1.t)={dtcell}
.ic v(xdbl.xqn2.t)={dtcell}
.ic v(xdbl.xqn3.t)={dtcell}
.ic v(xdbl.xqn4.t)={dtcell}
.ic v(xdbl.xqn5.t)={dtcell}
.ic v(xdbl.xqn6.t)={dtcell}
.ic v(xdbl.xqn7.t)={dtcell}
.ic v(xdbl.xqn8.t)={dtcell}

.control
let period = 1/30.5e9
let tstop = 1.2n
let tfrom = tstop - 10*period
let w1 = 2*pi*30.5e9
let rth_cell = 11.35e3
let sentinel = -1e30
let dt = 0
let failed = 0
let index = 0

* base drive amplitudes a side and their suffixes
let targets = vector(4)
let targets[0] = 0.25
let targets[1] = 0.30
let targets[2] = 0.35
let targets[3] = 0.40
set suffixes = ( _d250 _d300 "" _d400 )

* the source needs about 1.7 times the base amplitude
let amp = 1.7*targets[0]
let previous = targets[0]

foreach suffix $suffixes
  let target = targets[index]
  let amp = amp*target/previous
  let previous = target
  let pass = 0

  * amplitude and thermal iterations: scale the source to the wanted base
  * fundamental, and restart the cells at their steady-state temperature rise
  while pass < 3
    alterparam drive_amp = $&amp
    alterparam dtcell = $&dt
    reset
    save v(xdbl.bp) v(vdbl) v(col) v(rfout) @q.xdbl.xqp1.qnpn13g2[ic] @q.xdbl.xqp2.qnpn13g2[ic] @q.xdbl.xqp3.qnpn13g2[ic] @q.xdbl.xqp4.qnpn13g2[ic] @q.xdbl.xqp5.qnpn13g2[ic] @q.xdbl.xqp6.qnpn13g2[ic] @q.xdbl.xqp7.qnpn13g2[ic] @q.xdbl.xqp8.qnpn13g2[ic] @q.xdbl.xqn1.qnpn13g2[ic] @q.xdbl.xqn2.qnpn13g2[ic] @q.xdbl.xqn3.qnpn13g2[ic] @q.xdbl.xqn4.qnpn13g2[ic] @q.xdbl.xqn5.qnpn13g2[ic] @q.xdbl.xqn6.qnpn13g2[ic] @q.xdbl.xqn7.qnpn13g2[ic] @q.xdbl.xqn8.qnpn13g2[ic] @q.xdbl.xqp1.qnpn13g2[ib]
    tran 0.5p $&tstop 0 0.5p
    if length(time) < 2000
      let failed = 1
      break
    end
    let basec = v(xdbl.bp)*cos(w1*time)
    let bases = v(xdbl.bp)*sin(w1*time)
    let pcell = @q.xdbl.xqp1.qnpn13g2[ic]*v(col) + @q.xdbl.xqp1.qnpn13g2[ib]*v(xdbl.bp)
    let bc1 = sentinel
    let bs1 = sentinel
    let pavg = sentinel
    meas tran bc1 integ basec from=$&tfrom to=$&tstop
    meas tran bs1 integ bases from=$&tfrom to=$&tstop
    meas tran pavg avg pcell from=$&tfrom to=$&tstop
    let drive = 2*sqrt(bc1^2 + bs1^2)/(10*period)
    if bc1 = sentinel | bs1 = sentinel | pavg = sentinel | drive < 0.01
      let failed = 1
      break
    end
    if pass < 2
      let amp = amp*target/drive
      let dt = rth_cell*pavg
    end
    let pass = pass + 1
  end

  * harmonics of the tied collectors, of rfout and of col
  let isum = @q.xdbl.xqp1.qnpn13g2[ic] + @q.xdbl.xqp2.qnpn13g2[ic] + @q.xdbl.xqp3.qnpn13g2[ic] + @q.xdbl.xqp4.qnpn13g2[ic] + @q.xdbl.xqp5.qnpn13g2[ic] + @q.xdbl.xqp6.qnpn13g2[ic] + @q.xdbl.xqp7.qnpn13g2[ic] + @q.xdbl.xqp8.qnpn13g2[ic] + @q.xdbl.xqn1.qnpn13g2[ic] + @q.xdbl.xqn2.qnpn13g2[ic] + @q.xdbl.xqn3.qnpn13g2[ic] + @q.xdbl.xqn4.qnpn13g2[ic] + @q.xdbl.xqn5.qnpn13g2[ic] + @q.xdbl.xqn6.qnpn13g2[ic] + @q.xdbl.xqn7.qnpn13g2[ic] + @q.xdbl.xqn8.qnpn13g2[ic]
  let x = isum*cos(2*w1*time)
  let ic2 = sentinel
  meas tran ic2 integ x from=$&tfrom to=$&tstop
  let x = isum*sin(2*w1*time)
  let is2 = sentinel
  meas tran is2 integ x from=$&tfrom to=$&tstop
  let x = v(rfout)*cos(2*w1*time)
  let oc2 = sentinel
  meas tran oc2 integ x from=$&tfrom to=$&tstop
  let x = v(rfout)*sin(2*w1*time)
  let os2 = sentinel
  meas tran os2 integ x from=$&tfrom to=$&tstop
  let x = v(rfout)*cos(w1*time)
  let oc1 = sentinel
  meas tran oc1 integ x from=$&tfrom to=$&tstop
  let x = v(rfout)*sin(w1*time)
  let os1 = sentinel
  meas tran os1 integ x from=$&tfrom to=$&tstop
  let x = v(col)*cos(2*w1*time)
  let cc2 = sentinel
  meas tran cc2 integ x from=$&tfrom to=$&tstop
  let x = v(col)*sin(2*w1*time)
  let cs2 = sentinel
  meas tran cs2 integ x from=$&tfrom to=$&tstop
  let idc = sentinel
  meas tran idc avg isum from=$&tfrom to=$&tstop
  let ipkp = sentinel
  meas tran ipkp max @q.xdbl.xqp1.qnpn13g2[ic] from=$&tfrom to=$&tstop
  let ipkn = sentinel
  meas tran ipkn max @q.xdbl.xqn1.qnpn13g2[ic] from=$&tfrom to=$&tstop
  let colpk = sentinel
  meas tran colpk max v(col) from=$&tfrom to=$&tstop
  let checks = vector(13)
  let checks[0] = ic2
  let checks[1] = is2
  let checks[2] = oc2
  let checks[3] = os2
  let checks[4] = oc1
  let checks[5] = os1
  let checks[6] = cc2
  let checks[7] = cs2
  let checks[8] = idc
  let checks[9] = ipkp
  let checks[10] = ipkn
  let checks[11] = colpk
  let checks[12] = drive
  if vecmin(checks) = sentinel
    let failed = 1
  end

  if failed = 0
    let i2 = 2e3*sqrt(ic2^2 + is2^2)/(10*period)
    let a61 = 2*sqrt(oc2^2 + os2^2)/(10*period)
    let a30 = 2*sqrt(oc1^2 + os1^2)/(10*period)
    let pout = 10*log10(a61^2/(2*50)/1e-3)
    let spur = 20*log10(a30/a61)
    let swing = 2*sqrt(cc2^2 + cs2^2)/(10*period)
    let idcma = idc*1e3
    let ipk = ipkp*1e3
    if ipkn > ipkp
      let ipk = ipkn*1e3
    end
    echo "drive_v$suffix = $&drive"
    echo "i2_ma$suffix = $&i2"
    echo "idc_ma$suffix = $&idcma"
    echo "i_peak_cell_ma$suffix = $&ipk"
    echo "p_out_dbm$suffix = $&pout"
    echo "spur30_dbc$suffix = $&spur"
    echo "node_swing_v$suffix = $&swing"
    echo "col_peak_v$suffix = $&colpk"
  else
    echo "dbl_drive: a measurement failed at the $&target V step, figures withheld"
  end
  let index = index + 1
end
let vdbl_avg = sentinel
meas tran vdbl_avg avg v(vdbl) from=$&tfrom to=$&tstop
if failed = 0 & vdbl_avg > sentinel
  echo "vdbl_v = $&vdbl_avg"
end

* match at the quiescent point: loss of coil and capacitors at 61 GHz, and
* rejection at 30.5 GHz for the same current into col
alter iprobe ac = 1
save v(col) v(rfout) i(vfeedsense)
ac lin 3 30.5e9 91.5e9
let pload = mag(v(rfout))^2/(2*50)
let icoil = -i(vfeedsense)
let pmatch = real(v(col)*conj(icoil))/2 + pload
let zcol = mag(v(col))
let match_loss = 10*log10(pmatch[1]/pload[1])
let rejection = 10*log10(pload[1]/pload[0])
let node_z = zcol[1]
echo "match_loss_db = $&match_loss"
echo "rejection_30_db = $&rejection"
echo "node_z_ohm = $&node_z"
.endc

.end
