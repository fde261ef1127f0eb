Doubler block at 0.35 V drive, 30.5 GHz

.include circuits/passives.spice

.param drive_amp=0.6

* supply, and the feed coil (Q 15 at 60 GHz) from the block's bypassed feed to col
vcc vcc 0 {vdd}
xfeed vfeed col 0 coil l=65p q=15 f0=60g

* vdbl reference: a diode-connected cell at about 1 mA and an rppd divider,
* standing in for the bias block's line. The divider is set so that vdbl lands
* within 5 mV of the bias block's at tt, ss_hot and ff_cold.
iref vcc ref dc 1.3m
xqref ref ref 0 0 npn13G2
xrtop ref vdbl 0 rppd w=1u l=3u b=0
xrbot vdbl 0 0 rppd w=1u l=9.2u b=0
xcbypass vdbl 0 cap_cmim w=30u l=30u

* differential 30.5 GHz drive, 50 ohm a side, centred on VCC like the amplifier outputs
vdrvp drvp 0 dc {vdd} sin({vdd} {drive_amp} 30.5e9)
vdrvn drvn 0 dc {vdd} sin({vdd} {-drive_amp} 30.5e9)
rdrvp drvp inp 50
rdrvn drvn inn 50

xdbl vcc 0 vdbl inp inn col rfout vfeed dbl
rload rfout 0 50

* Probe cells: one npn13G2 a side that sees the base, collector and emitter
* voltages of xqp1 and xqn1 through buffers, without loading them, so it carries
* one cell's current. Probing the cells themselves would tie the bench to how
* each netlist names its devices.
eprobep probebp 0 xdbl.bp 0 1
eproben probebn 0 xdbl.bn 0 1
eprobec probec 0 col 0 1
eprobeep probeep 0 xdbl.ep1 0 1
eprobeen probeen 0 xdbl.en1 0 1
xqprobep probec probebp probeep 0 npn13G2
xqproben probec probebn probeen 0 npn13G2

.control
set num_threads=1
let period = 1/30.5e9
let tstop = 1.2n
let tfrom = tstop - 15*period
let tlast = tstop - 0.5n
let w1 = 2*pi*30.5e9
let target = 0.35
let sentinel = -1e30
let failed = 0

* first pass at the source amplitude that dbl_drive found (1.7 times the
* base's), second pass scaled to the wanted base fundamental
let amp = 1.7*target
let pass = 0
while pass < 2
  alterparam drive_amp = $&amp
  reset
  save v(xdbl.bp) v(xdbl.bn) v(rfout) v(vdbl) v(col) v(vfeed) @q.xqprobep.qnpn13g2[ic] @q.xqproben.qnpn13g2[ic]
  tran 0.25p $&tstop 0 0.25p
  if length(time) < 4000
    let failed = 1
    break
  end
  let x = v(xdbl.bp)*cos(w1*time)
  let bc1 = sentinel
  meas tran bc1 integ x from=$&tfrom to=$&tstop
  let x = v(xdbl.bp)*sin(w1*time)
  let bs1 = sentinel
  meas tran bs1 integ x from=$&tfrom to=$&tstop
  let drive = 2*sqrt(bc1^2 + bs1^2)/(15*period)
  if bc1 = sentinel | bs1 = sentinel | drive < 0.01
    let failed = 1
    break
  end
  if pass = 0
    let amp = amp*target/drive
  end
  let pass = pass + 1
end

* rfout harmonics, peak cell current, the negative base's amplitude, col peak
if failed = 0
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
  let x = v(xdbl.bn)*cos(w1*time)
  let nc1 = sentinel
  meas tran nc1 integ x from=$&tfrom to=$&tstop
  let x = v(xdbl.bn)*sin(w1*time)
  let ns1 = sentinel
  meas tran ns1 integ x from=$&tfrom to=$&tstop
  let ipkp = sentinel
  meas tran ipkp max @q.xqprobep.qnpn13g2[ic] from=$&tfrom to=$&tstop
  let ipkn = sentinel
  meas tran ipkn max @q.xqproben.qnpn13g2[ic] from=$&tfrom to=$&tstop
  let vdbl_avg = sentinel
  meas tran vdbl_avg avg v(vdbl) from=$&tfrom to=$&tstop
  let vce_peak = sentinel
  meas tran vce_peak max v(col) from=$&tlast to=$&tstop
  let vfeed_avg = sentinel
  meas tran vfeed_avg avg v(vfeed) from=$&tlast to=$&tstop
  let checks = vector(11)
  let checks[0] = oc2
  let checks[1] = os2
  let checks[2] = oc1
  let checks[3] = os1
  let checks[4] = nc1
  let checks[5] = ns1
  let checks[6] = ipkp
  let checks[7] = ipkn
  let checks[8] = vdbl_avg
  let checks[9] = vce_peak
  let checks[10] = vfeed_avg
  if vecmin(checks) = sentinel | ipkp = 0 | ipkn = 0
    let failed = 1
  end
end

if failed = 0
  let a61 = 2*sqrt(oc2^2 + os2^2)/(15*period)
  let a30 = 2*sqrt(oc1^2 + os1^2)/(15*period)
  let drive_n = 2*sqrt(nc1^2 + ns1^2)/(15*period)
  let pout = 10*log10(a61^2/(2*50)/1e-3)
  let spur = 20*log10(a30/a61)
  let ipk = ipkp*1e3
  if ipkn > ipkp
    let ipk = ipkn*1e3
  end
  echo "drive_v = $&drive"
  echo "drive_n_v = $&drive_n"
  echo "source_amp_v = $&amp"
  echo "p_out_dbm = $&pout"
  echo "spur30_dbc = $&spur"
  echo "i_peak_cell_ma = $&ipk"
  echo "vdbl_v = $&vdbl_avg"
  echo "vce_peak_v = $&vce_peak"
  echo "vfeed_v = $&vfeed_avg"
else
  echo "dbl_block: a simulation or measurement failed, figures withheld"
end
.endc

.end
