Doubler drive sweep at 30.5 GHz

.include circuits/passives.spice
.include benches/iref_source.spice

.param source_amp=0.6

* supplies; the feed coil returns to the doubler's vfeed through a sense source
vcc vcc 0 {vdd}
vccref vccref 0 {vdd}
vfeedsense vfeed feedtop dc 0
xfeed feedtop col 0 coil l=65p q=15 f0=60g

* vdbl from the bias block, which is fed as in the chain
vlog vlogic 0 {vlogic}
xiref vccref iref 0 iref_source iset={iref}
ven en_src 0 {vlogic}
ren en_src en 1k
xbias vcc vlogic 0 iref en vtail vbb vamp vcas vdbl ven bias

* differential 30.5 GHz drive, 50 ohm a side, centred on VCC like the amplifier outputs
vdrvp drvp 0 dc {vdd} sin({vdd} {source_amp} 30.5e9)
vdrvn drvn 0 dc {vdd} sin({vdd} {-source_amp} 30.5e9)
rdrvp drvp inp 50
rdrvn drvn inn 50

xdbl vcc 0 vdbl inp inn col rfout vfeed dbl
rload rfout 0 50

* probe cells: one npn13G2 a side with a doubler cell's base, emitter and
* collector voltages copied onto it, so its collector current is that of one cell
eprobe_bp probe_bp 0 xdbl.bp 0 1
eprobe_bn probe_bn 0 xdbl.bn 0 1
eprobe_ep probe_ep 0 xdbl.ep1 0 1
eprobe_en probe_en 0 xdbl.en1 0 1
eprobe_c probe_c 0 col 0 1
vprobe_p probe_c probe_cp dc 0
vprobe_n probe_c probe_cn dc 0
xqprobe_p probe_cp probe_bp probe_ep 0 npn13G2 Nx=1
xqprobe_n probe_cn probe_bn probe_en 0 npn13G2 Nx=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* source amplitudes that put about 0.25 to 0.42 V on the bases
foreach level 1 2 3 4
  let amp = 0.35 + 0.1*$level
  alterparam source_amp = $&amp
  reset
  save v(xdbl.bp) v(xdbl.bn) v(rfout) v(col) v(vdbl) i(vfeedsense) i(vprobe_p) i(vprobe_n)
  tran 0.5p 1.2n 0 0.5p
  wrdata drive$level v(xdbl.bp) v(xdbl.bn) v(rfout) v(col) v(vdbl) i(vfeedsense) i(vprobe_p) i(vprobe_n)
end
.endc

.end
