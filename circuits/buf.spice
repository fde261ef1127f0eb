* autodbl buf: emitter followers between the oscillator collectors and the amplifier

.subckt buf vcc vss vtail inp inn outp outn

* base stoppers
* About 33 ohm: a follower with a capacitive load shows negative input
* resistance at 30 GHz, and this keeps the input side positive.
xrbase_p inp basep vss rppd w=6u l=0.5u
xrbase_n inn basen vss rppd w=6u l=0.5u

* followers, 8 cells a side, each on its own 0.5 mA tail cell
* Eight cells at 0.5 mA give about 0.7 dB more at 30.5 GHz than four at 1 mA,
* from the lower base resistance, for the same current.
xqp1 vcc basep emitp vss npn13G2 Nx=1
xqp2 vcc basep emitp vss npn13G2 Nx=1
xqp3 vcc basep emitp vss npn13G2 Nx=1
xqp4 vcc basep emitp vss npn13G2 Nx=1
xqp5 vcc basep emitp vss npn13G2 Nx=1
xqp6 vcc basep emitp vss npn13G2 Nx=1
xqp7 vcc basep emitp vss npn13G2 Nx=1
xqp8 vcc basep emitp vss npn13G2 Nx=1
xqn1 vcc basen emitn vss npn13G2 Nx=1
xqn2 vcc basen emitn vss npn13G2 Nx=1
xqn3 vcc basen emitn vss npn13G2 Nx=1
xqn4 vcc basen emitn vss npn13G2 Nx=1
xqn5 vcc basen emitn vss npn13G2 Nx=1
xqn6 vcc basen emitn vss npn13G2 Nx=1
xqn7 vcc basen emitn vss npn13G2 Nx=1
xqn8 vcc basen emitn vss npn13G2 Nx=1

* tails, the bias line's cell
* 0.5 kohm in each tail collector: the follower output sits near 1.5 V and
* swings about 0.3 V, so the 0.25 V drop keeps the tail VCE under 1.6 V at
* ff_cold and leaves about 0.8 V at the bottom of the swing at ss_cold.
xrtcp1 emitp ctp1 vss rppd w=1u l=1.7u
xrtcp2 emitp ctp2 vss rppd w=1u l=1.7u
xrtcp3 emitp ctp3 vss rppd w=1u l=1.7u
xrtcp4 emitp ctp4 vss rppd w=1u l=1.7u
xrtcp5 emitp ctp5 vss rppd w=1u l=1.7u
xrtcp6 emitp ctp6 vss rppd w=1u l=1.7u
xrtcp7 emitp ctp7 vss rppd w=1u l=1.7u
xrtcp8 emitp ctp8 vss rppd w=1u l=1.7u
xrtcn1 emitn ctn1 vss rppd w=1u l=1.7u
xrtcn2 emitn ctn2 vss rppd w=1u l=1.7u
xrtcn3 emitn ctn3 vss rppd w=1u l=1.7u
xrtcn4 emitn ctn4 vss rppd w=1u l=1.7u
xrtcn5 emitn ctn5 vss rppd w=1u l=1.7u
xrtcn6 emitn ctn6 vss rppd w=1u l=1.7u
xrtcn7 emitn ctn7 vss rppd w=1u l=1.7u
xrtcn8 emitn ctn8 vss rppd w=1u l=1.7u
xqtp1 ctp1 vtail etp1 vss npn13G2 Nx=1
xqtp2 ctp2 vtail etp2 vss npn13G2 Nx=1
xqtp3 ctp3 vtail etp3 vss npn13G2 Nx=1
xqtp4 ctp4 vtail etp4 vss npn13G2 Nx=1
xqtp5 ctp5 vtail etp5 vss npn13G2 Nx=1
xqtp6 ctp6 vtail etp6 vss npn13G2 Nx=1
xqtp7 ctp7 vtail etp7 vss npn13G2 Nx=1
xqtp8 ctp8 vtail etp8 vss npn13G2 Nx=1
xqtn1 ctn1 vtail etn1 vss npn13G2 Nx=1
xqtn2 ctn2 vtail etn2 vss npn13G2 Nx=1
xqtn3 ctn3 vtail etn3 vss npn13G2 Nx=1
xqtn4 ctn4 vtail etn4 vss npn13G2 Nx=1
xqtn5 ctn5 vtail etn5 vss npn13G2 Nx=1
xqtn6 ctn6 vtail etn6 vss npn13G2 Nx=1
xqtn7 ctn7 vtail etn7 vss npn13G2 Nx=1
xqtn8 ctn8 vtail etn8 vss npn13G2 Nx=1
xretp1 etp1 vss vss rppd w=1u l=0.65u
xretp2 etp2 vss vss rppd w=1u l=0.65u
xretp3 etp3 vss vss rppd w=1u l=0.65u
xretp4 etp4 vss vss rppd w=1u l=0.65u
xretp5 etp5 vss vss rppd w=1u l=0.65u
xretp6 etp6 vss vss rppd w=1u l=0.65u
xretp7 etp7 vss vss rppd w=1u l=0.65u
xretp8 etp8 vss vss rppd w=1u l=0.65u
xretn1 etn1 vss vss rppd w=1u l=0.65u
xretn2 etn2 vss vss rppd w=1u l=0.65u
xretn3 etn3 vss vss rppd w=1u l=0.65u
xretn4 etn4 vss vss rppd w=1u l=0.65u
xretn5 etn5 vss vss rppd w=1u l=0.65u
xretn6 etn6 vss vss rppd w=1u l=0.65u
xretn7 etn7 vss vss rppd w=1u l=0.65u
xretn8 etn8 vss vss rppd w=1u l=0.65u

* output coupling
* 1.0 pF, about 5 ohm at 30 GHz, against the 0.3 pF of the amplifier
* input and its wiring. The divider costs 1.5 dB less than with 0.6 pF.
xcout_p emitp outp cap_cmim w=26u l=26u
xcout_n emitn outn cap_cmim w=26u l=26u

.ends buf
