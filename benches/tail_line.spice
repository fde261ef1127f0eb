* Tail line stand-in for block benches
* A tail cell, diode-connected and fed 5 x IREF, so that every tail cell on the
* line carries 5 x IREF, as the bias block's ratio mirror sets it in the chain.

.subckt tail_line vcc vtail vss iset=100u
iline vcc vtail dc {5*iset}
xqline vtail vtail eline vss npn13G2 Nx=1
xrline eline vss vss rppd w=1u l=0.65u b=0
xcline vtail vss cap_cmim w=12u l=12u
.ends tail_line
