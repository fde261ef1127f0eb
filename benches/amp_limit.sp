Amplifier limiting: doubler drive for a 2:1 step of the buffer input

.include circuits/passives.spice
.include benches/iref_source.spice
.param source_amp=0.14

vcc vcc 0 {vdd}
vccref vccref 0 {vdd}
vlog vlogic 0 {vlogic}
xiref vccref iref 0 iref_source iset={iref}
ven en_src 0 {vlogic}
ren en_src en 1k
xbias vcc vlogic 0 iref en vtail vbb vamp vcas vdbl ven bias

* the oscillator collectors as the source: 30 ohm loads on VCC, driven apart
vsp sp 0 dc {vdd} sin({vdd} {source_amp} 30.5e9)
vsn sn 0 dc {vdd} sin({vdd} {-source_amp} 30.5e9)
rsp sp colp 30
rsn sn coln 30

* buffer, amplifier and doubler as in the chain
xlinecp colp bufinp 0 line len=30u
xlinecn coln bufinn 0 line len=30u
xbuf vcc 0 vtail bufinp bufinn bufoutp bufoutn buf
xlineap bufoutp ampinp 0 line len=40u
xlinean bufoutn ampinn 0 line len=40u
xamp vcc 0 vtail vamp vcas ampinp ampinn ampoutp ampoutn amptrap amp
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
set num_threads=1
set wr_singlescale
set wr_vecnames
* half and twice the middle amplitude, 0.2 V at the collectors
foreach level 1 2
  let amp = 0.15*$level
  alterparam source_amp = $&amp
  reset
  save v(xdbl.bp) v(xdbl.bn) v(ampinp) v(ampinn) v(colp) v(coln) v(rfout)
  tran 0.5p 1.5n 0 0.5p
  wrdata level$level v(xdbl.bp) v(xdbl.bn) v(ampinp) v(ampinn) v(colp) v(coln) v(rfout)
end
.endc
.end
