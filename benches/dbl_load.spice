* Doubler surroundings for the block benches: the chain's feed coil, output line and load
.subckt dbl_load col vfeed rfout vss
xfeed col vfeed vss feed_coil
xlineout rfout out vss line len=50u
rload out vss 50
.ends dbl_load
