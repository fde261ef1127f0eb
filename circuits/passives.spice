* autodbl lumped passives: coils, lines and the output match, never drawn

* Coils are series L-R with the stated Q at the stated frequency, plus a shunt
* capacitance to the substrate at each end. R is fixed, so Q grows with
* frequency above f0 as it does for a spiral up to its first resonance. The
* substrate capacitance is an estimate for a top-metal spiral (about 20 fF/nH,
* split between the ends).

.subckt coil a b vss l=100p q=15 f0=30g
lseries a mid {l}
rseries mid b {6.2832*f0*l/q}
cpar_a a vss {10e-6*l}
cpar_b b vss {10e-6*l}
.ends coil

* Top-metal interconnect as one lumped pi section: L and C per um of route for
* a 4 um wide line over the substrate (about 0.5 pH/um and 0.1 fF/um), Q at f0.
.subckt line a b vss len=50u q=15 f0=60g
lseries a mid {0.5e-6*len}
rseries mid b {6.2832*f0*0.5e-6*len/q}
cend_a a vss {0.05e-9*len}
cend_b b vss {0.05e-9*len}
.ends line


* Colpitts base coils, Q 15 at 30 GHz, 139 pH in series at each port with its routes. Each
* coil has a line on each end: the drawn length from the port to the oscillator's
* edge plus 10 um, 23.5 um at the base and 11 um at the vbb landing.
.subckt tank_coils basep basen vbb vss l=122p route_scale=1
xroutebp basep coilbp vss line len={23.5u*route_scale}
xcoilp coilbp coilvp vss coil l={l} q=15 f0=30g
xroutevp coilvp vbb vss line len={11u*route_scale}
xroutebn basen coilbn vss line len={23.5u*route_scale}
xcoiln coilbn coilvn vss coil l={l} q=15 f0=30g
xroutevn coilvn vbb vss line len={11u*route_scale}
.ends tank_coils

* Match feed coil, Q 15 at 60 GHz, from the doubler's col and vfeed ports on its top
* edge. The col route counts the 44 um of TopMetal1 from the collector bus to the
* port, whose inductance the extraction leaves out, and 10 um to the coil: 63 pH in
* series between the ports.
.subckt feed_coil col vfeed vss l=31p route_scale=1
xroutecol col coilcol vss line len={54u*route_scale}
xcoil coilfeed coilcol vss coil l={l} q=15 f0=60g
xroutefeed coilfeed vfeed vss line len={10u*route_scale}
.ends feed_coil

* Amplifier load coils, Q 15 at 30 GHz, from the output tabs on the amplifier's top
* edge to VCC. Each output route counts the 26 um from the cascode collectors up the
* tab to the edge and 10 um to the coil; the VCC end lands 10 um away: 47 pH in
* series from each output to VCC.
.subckt load_coils outp outn vcc vss l=24p route_scale=1
xroutep outp coilp vss line len={36u*route_scale}
xcoilp coilvp coilp vss coil l={l} q=15 f0=30g
xroutevp vcc coilvp vss line len={10u*route_scale}
xrouten outn coiln vss line len={36u*route_scale}
xcoiln coilvn coiln vss coil l={l} q=15 f0=30g
xroutevn vcc coilvn vss line len={10u*route_scale}
.ends load_coils
