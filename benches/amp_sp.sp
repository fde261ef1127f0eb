amp_sp: cascode amplifier S-parameters, four single-ended 50 ohm ports
.include circuits/passives.spice
.include benches/iref_source.spice

vcc vcc 0 {vdd}
vccref vccref 0 {vdd}
vsense vcc vcc_amp 0

* bias block, fed as in the chain
vlog vlogic 0 {vlogic}
xiref vccref iref 0 iref_source iset={iref}
ven en_src 0 {vlogic}
ren en_src en 1k
xbias vcc vlogic 0 iref en vtail vbb vamp vcas ven bias

* amplifier with its load coils and trap, lines and the doubler with its feed
* coil and load, as in the chain
xamp vcc_amp 0 vtail vamp vcas inp inn outp outn trap amp
xload outp outn vcc_amp 0 load_coils
xtrap trap 0 0 line len=14u
xline_p outp dblinp 0 line len=50u
xline_n outn dblinn 0 line len=50u
xdbl vcc 0 vtail dblinp dblinn col rfout vfeed dbl
xfeed col vfeed 0 feed_coil
rload rfout 0 50

* ports on the inputs and on the collectors, through DC blocks
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 1 portnum 2 z0 50
vport3 port3 0 dc 0 ac 1 portnum 3 z0 50
vport4 port4 0 dc 0 ac 1 portnum 4 z0 50
cblock1 port1 inp 1n
cblock2 port2 inn 1n
cblock3 port3 outp 1n
cblock4 port4 outn 1n

.control
set num_threads=1
op
let amp_ma = 1000 * i(vsense)
echo "amp_ma = $&amp_ma"

sp lin 199 1g 100g
set wr_singlescale
set wr_vecnames
wrdata amp_sp.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
