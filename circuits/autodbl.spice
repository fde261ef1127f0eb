* autodbl top level: blocks, lumped coils and lines
* The coils with their routes are in circuits/passives.spice; route_scale stretches
* every route for the make target that checks their tolerance.

* bias, oscillator, buffer and amplifier with its load coils and trap
.subckt autodbl_front vcc vlogic vss iref en trim1 trim0 ampoutp ampoutn vtail route_scale=1
xbias vcc vlogic vss iref en vtail vbb vamp vcas ven bias
* the trim logic runs from the EN-switched logic rail
xosc vcc ven vss vtail vbb trim1 trim0 basep basen colp coln osc
xtank basep basen vbb vss tank_coils route_scale={route_scale}
* the collectors run 64 um inside the oscillator to its bottom edge, then 30 um to the buffer
xlinecp colp bufinp vss line len={94u*route_scale}
xlinecn coln bufinn vss line len={94u*route_scale}
xbuf vcc vss vtail bufinp bufinn bufoutp bufoutn buf
xlineap bufoutp ampinp vss line len={40u*route_scale}
xlinean bufoutn ampinn vss line len={40u*route_scale}
xamp vcc vss vtail vamp vcas ampinp ampinn ampoutp ampoutn amptrap amp
xload ampoutp ampoutn vcc vss load_coils route_scale={route_scale}

* amplifier common-mode trap: its route to VSS is the trap's inductance, and
* route_scale stretches it to test the trap's tolerance of a wrong route
xltrap amptrap vss vss line len={14u*route_scale}
.ends autodbl_front

.subckt autodbl vcc vlogic vss iref en trim1 trim0 rfout route_scale=1
xfront vcc vlogic vss iref en trim1 trim0 ampoutp ampoutn vtail autodbl_front route_scale={route_scale}
* the doubler sits above the amplifier, its inputs about 50 um from the outputs
xlinedp ampoutp dblinp vss line len={50u*route_scale}
xlinedn ampoutn dblinn vss line len={50u*route_scale}
xdbl vcc vss vtail dblinp dblinn col dblout vfeed dbl
xfeed col vfeed vss feed_coil route_scale={route_scale}
xlineout dblout rfout vss line len={50u*route_scale}
.ends autodbl
