amp_block: cascode amplifier alone, four single-ended 50 ohm ports
.include circuits/passives.spice
.include benches/tail_line.spice

vcc vcc 0 {vdd}
vsense vcc vcc_amp 0

* vtail from the stand-in of the bias block's ratio line
xline vcc vtail 0 tail_line iset={iref}

* vamp one VBE under VCC into a 0.5 mA sink, vcas at VCC through 25 ohm
xqamp vcc vcc vamp 0 npn13G2 Nx=1
isink vamp 0 dc 0.5m
xcamp vamp 0 cap_cmim w=20u l=20u
xrcas vcc vcas 0 rppd w=8u l=0.8u b=0

* amplifier with its load coils and the trap pin's route to VSS
xamp vcc_amp 0 vtail vamp vcas inp inn outp outn trap amp
xload outp outn vcc_amp 0 load_coils
xtrap trap 0 0 line len=14u

* doubler stand-in on each output: 0.94 pF coupling into its base node,
* 91 ohm of base feed to the bypassed vdbl line, 0.25 pF of base capacitance
cdbl_p outp dblbp 0.94p
cdbl_n outn dblbn 0.94p
rdbl_p dblbp vdbl 91
rdbl_n dblbn vdbl 91
cdblbase_p dblbp 0 0.25p
cdblbase_n dblbn 0 0.25p
rvdbl vdbl 0 10k
cvdbl vdbl 0 10p

* ports on the inputs and outputs, through DC blocks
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
let vtail_v = v(vtail)
echo "amp_ma = $&amp_ma"
echo "vtail_v = $&vtail_v"

sp lin 199 1g 100g
set wr_singlescale
set wr_vecnames
wrdata amp_block.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
