autodbl bias start-up: every line after EN rises
.include ../circuits/passives.spice
.include ../circuits/autodbl.spice

vcc vcc 0 {vdd}
vlog vlogic 0 {vlogic}
iref 0 iref dc 100u
riref iref 0 1meg
ciref iref 0 1p
ven en_src 0 pwl(0 0 0.19n 0 0.21n {vlogic})
ren en_src en 1k
cen en 0 20f
vtrim1 trim1_src 0 {vlogic}
vtrim0 trim0_src 0 0
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k
xdut vcc vlogic 0 iref en trim1 trim0 rfout autodbl
rload rfout 0 50

.control
save v(en) v(iref) v(xdut.xfront.vtail) v(xdut.xfront.vbb) v(xdut.xfront.vamp) v(xdut.xfront.vcas) v(xdut.vdbl)
tran 1p 4n 0 1p
set wr_singlescale
set wr_vecnames
wrdata lines.txt v(en) v(iref) v(xdut.xfront.vtail) v(xdut.xfront.vbb) v(xdut.xfront.vamp) v(xdut.xfront.vcas) v(xdut.vdbl)
.endc
.end
