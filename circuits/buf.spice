* autodbl buf: emitter followers between the oscillator collectors and the amplifier

.subckt buf vcc vss vtail inp inn outp outn

* base stoppers
* About 33 ohm: a follower with a capacitive load shows negative input
* resistance at 30 GHz, and this keeps the input side positive.
xrbase_p inp basep vss rppd w=6u l=0.5u
xrbase_n inn basen vss rppd w=6u l=0.5u

* followers, 4 cells a side at 1 mA each
xqp1 vcc basep emitp vss npn13G2 Nx=1
xqp2 vcc basep emitp vss npn13G2 Nx=1
xqp3 vcc basep emitp vss npn13G2 Nx=1
xqp4 vcc basep emitp vss npn13G2 Nx=1
xqn1 vcc basen emitn vss npn13G2 Nx=1
xqn2 vcc basen emitn vss npn13G2 Nx=1
xqn3 vcc basen emitn vss npn13G2 Nx=1
xqn4 vcc basen emitn vss npn13G2 Nx=1

* tails
* Each tail cell has 0.2 kohm in its collector: the follower output sits near
* 1.5 V and swings 0.2 V, so the drop keeps the tail VCE under 1.6 V at
* ff_cold. At ss_cold the tail still has about 0.8 V.
xrtcp1 emitp ctp1 vss rppd w=2u l=1.25u
xrtcp2 emitp ctp2 vss rppd w=2u l=1.25u
xrtcp3 emitp ctp3 vss rppd w=2u l=1.25u
xrtcp4 emitp ctp4 vss rppd w=2u l=1.25u
xrtcn1 emitn ctn1 vss rppd w=2u l=1.25u
xrtcn2 emitn ctn2 vss rppd w=2u l=1.25u
xrtcn3 emitn ctn3 vss rppd w=2u l=1.25u
xrtcn4 emitn ctn4 vss rppd w=2u l=1.25u
xqtp1 ctp1 vtail etp1 vss npn13G2 Nx=1
xqtp2 ctp2 vtail etp2 vss npn13G2 Nx=1
xqtp3 ctp3 vtail etp3 vss npn13G2 Nx=1
xqtp4 ctp4 vtail etp4 vss npn13G2 Nx=1
xqtn1 ctn1 vtail etn1 vss npn13G2 Nx=1
xqtn2 ctn2 vtail etn2 vss npn13G2 Nx=1
xqtn3 ctn3 vtail etn3 vss npn13G2 Nx=1
xqtn4 ctn4 vtail etn4 vss npn13G2 Nx=1
xretp1 etp1 vss vss rppd w=2u l=0.5u
xretp2 etp2 vss vss rppd w=2u l=0.5u
xretp3 etp3 vss vss rppd w=2u l=0.5u
xretp4 etp4 vss vss rppd w=2u l=0.5u
xretn1 etn1 vss vss rppd w=2u l=0.5u
xretn2 etn2 vss vss rppd w=2u l=0.5u
xretn3 etn3 vss vss rppd w=2u l=0.5u
xretn4 etn4 vss vss rppd w=2u l=0.5u

* output coupling
* 1.0 pF, about 5 ohm at 30 GHz, against the 0.3 pF of the amplifier
* input and its wiring. The divider costs 1.5 dB less than with 0.6 pF.
xcout_p emitp outp cap_cmim w=26u l=26u
xcout_n emitn outn cap_cmim w=26u l=26u

.ends buf
