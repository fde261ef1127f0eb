* autodbl top level: blocks, lumped coils and lines

* Colpitts base coils, Q 15 at 30 GHz
.subckt autodbl_tank basep basen vbb vss
xlbp basep vbb vss coil l=156p q=15 f0=30g
xlbn basen vbb vss coil l=156p q=15 f0=30g
.ends autodbl_tank

* bias, oscillator, buffer and amplifier with its load coils and trap
.subckt autodbl_front vcc vlogic vss iref en trim1 trim0 ampoutp ampoutn vdbl
xbias vcc vlogic vss iref en vtail vbb vamp vcas vdbl bias
xosc vcc vlogic vss vtail vbb trim1 trim0 basep basen colp coln osc
xtank basep basen vbb vss autodbl_tank
xlinecp colp bufinp vss line len=30u
xlinecn coln bufinn vss line len=30u
xbuf vcc vss vtail bufinp bufinn bufoutp bufoutn buf
xlineap bufoutp ampinp vss line len=40u
xlinean bufoutn ampinn vss line len=40u
xamp vcc vss vtail vamp vcas ampinp ampinn ampoutp ampoutn amptrap amp
xlap vcc ampoutp vss coil l=130p q=15 f0=30g
xlan vcc ampoutn vss coil l=130p q=15 f0=30g

* amplifier common-mode trap, Q 15 at 60 GHz
* Tuned in the chain for the least 2f common mode on the doubler bases at
* code 2 (59.9 GHz), with the 50 um lines and the doubler's coupling caps in
* the path. It is sharp: 22 pH instead of 19 pH doubles that common mode.
xltrap amptrap vss vss coil l=19p q=15 f0=60g
.ends autodbl_front

.subckt autodbl vcc vlogic vss iref en trim1 trim0 rfout
xfront vcc vlogic vss iref en trim1 trim0 ampoutp ampoutn vdbl autodbl_front
xlinedp ampoutp dblinp vss line len=50u
xlinedn ampoutn dblinn vss line len=50u
xdbl vss vdbl dblinp dblinn col dblout dbl
* match shunt feed coil, Q 15 at 60 GHz
xlfeed vcc col vss coil l=65p q=15 f0=60g
xlineout dblout rfout vss line len=50u
.ends autodbl
