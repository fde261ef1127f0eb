* Doubler surroundings for the block benches: feed coil with its routes, output line and load
* The feed coil lands on col and vfeed at the block's top edge through 10 um of
* route at each end (65 pH at its ports in all), and rfout reaches the pad over
* the chain's 50 um line.

.subckt dbl_load col vfeed rfout vss
xroutecol col coilcol vss line len=10u
xfeed coilfeed coilcol vss coil l=55p q=15 f0=60g
xroutefeed coilfeed vfeed vss line len=10u
xlineout rfout out vss line len=50u
rload out vss 50
.ends dbl_load
