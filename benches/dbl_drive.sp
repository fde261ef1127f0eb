Doubler drive sweep at 30.5 GHz

.include circuits/passives.spice
.include benches/tail_line.spice
.include benches/dbl_load.spice

.param source_amp=0.6

* the feed coil returns to the doubler's vfeed through a sense source
vcc vcc 0 {vdd}
xline vcc vtail 0 tail_line iset={iref}
vfeedsense vfeed vfeedload dc 0
xload col vfeedload rfout 0 dbl_load

* differential 30.5 GHz drive, 50 ohm a side, centred on VCC like the amplifier outputs
vdrvp drvp 0 dc {vdd} sin({vdd} {source_amp} 30.5e9)
vdrvn drvn 0 dc {vdd} sin({vdd} {-source_amp} 30.5e9)
rdrvp drvp inp 50
rdrvn drvn inn 50

xdbl vcc 0 vtail inp inn col rfout vfeed dbl

* Probe cells: one npn13G2 a side with a doubler cell's base, emitter and
* collector voltages copied onto it, so its collector current is that of one
* cell, whatever names the netlist gives the devices
eprobebp probebp 0 xdbl.bp 0 1
eprobebn probebn 0 xdbl.bn 0 1
eprobec probec 0 col 0 1
eprobeep probeep 0 xdbl.ep1 0 1
eprobeen probeen 0 xdbl.en1 0 1
vprobep probec probecp dc 0
vproben probec probecn dc 0
xqprobep probecp probebp probeep 0 npn13G2 Nx=1
xqproben probecn probebn probeen 0 npn13G2 Nx=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let tstop = 1.5n
* The cells start at ambient: a deck cannot reach their thermal nodes on the
* extracted netlist, so the steady figures come from the dbl_block bench.
* source amplitudes that put about 0.25 to 0.42 V on the bases
foreach level 1 2 3 4
  let amp = 0.30 + 0.135*$level
  alterparam source_amp = $&amp
  reset
  save v(xdbl.bp) v(xdbl.bn) v(xload.out) v(col) v(xdbl.vdbl) v(xdbl.vse) i(vfeedsense) i(vprobep) i(vproben)
  tran 0.5p $&tstop 0 0.5p
  wrdata drive$level v(xdbl.bp) v(xdbl.bn) v(xload.out) v(col) v(xdbl.vdbl) v(xdbl.vse) i(vfeedsense) i(vprobep) i(vproben)
end
.endc

.end
