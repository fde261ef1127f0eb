autodbl disabled: supply current with EN low
.include ../circuits/passives.spice
.include ../circuits/autodbl.spice

vcc vcc 0 {vdd}
vlog vlogic 0 {vlogic}
iref 0 iref dc 100u
riref iref 0 1meg
ciref iref 0 1p
ven en_src 0 0
ren en_src en 1k
vtrim1 trim1_src 0 {vlogic}
vtrim0 trim0_src 0 0
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k
xdut vcc vlogic 0 iref en trim1 trim0 rfout autodbl
rload rfout 0 50

.control
save i(vcc) i(vlog) v(iref) v(xdut.xfront.vtail)
* transient, since a failed operating point would pass for one without notice
tran 5p 5n
meas tran i_vcc_off avg i(vcc) from=3n to=5n
meas tran i_vlogic_off avg i(vlog) from=3n to=5n
meas tran iref_off_v avg v(iref) from=3n to=5n
meas tran vtail_off_v max v(xdut.xfront.vtail) from=3n to=5n
let i_vcc_off_ua = abs(i_vcc_off) * 1e6
let i_vlogic_off_ua = abs(i_vlogic_off) * 1e6
print i_vcc_off_ua i_vlogic_off_ua iref_off_v vtail_off_v
.endc
.end
