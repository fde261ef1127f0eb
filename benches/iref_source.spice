* IREF source for the benches: a PMOS mirror on VCC with the pin's 1 pF
* The reference current is the bench's own; the pin sees a real drain.

.subckt iref_source vcc out vss iset=100u
iset_ref mirror vss dc {iset}
xmref mirror mirror vcc vcc sg13_hv_pmos w=20u l=1u ng=2
xmout out mirror vcc vcc sg13_hv_pmos w=20u l=1u ng=2
cpin out vss 1p
.ends iref_source
