Line driver stability: pin-to-line transfer with the chain enabled

.include circuits/passives.spice
.include circuits/autodbl.spice
.include benches/iref_source.spice
* noopiter: the chain's operating point is found only by gmin stepping, so the
* plain Newton attempt ahead of it is skipped (benches/spice.py)
.option gmin=1e-10 rshunt=1e9 itl1=500 itl2=200 noopiter

vcc vcc 0 {vdd}
vccref vccref 0 {vdd}
vlog vlogic 0 {vlogic}
xiref vccref iref 0 iref_source iset={iref}
ven en_src 0 {vlogic}
ren en_src en 1k
vtrim1 trim1_src 0 {vlogic}
vtrim0 trim0_src 0 0
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k
xdut vcc vlogic 0 iref en trim1 trim0 rfout autodbl
rload rfout 0 50

* small-signal current into the pin
iprobe 0 iref dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 10meg 100g
let hr = real(v(xdut.vtail)/v(iref))
let hi = imag(v(xdut.vtail)/v(iref))
wrdata transfer.txt hr hi
.endc
.end
