* autodbl amp: differential cascode driving the doubler bases

.subckt amp vcc vss vtail vamp vcas inp inn outp outn trap

* base feed from vamp
* About 1.1 kohm a side: under 15 mV of drop at the CE base current, and
* high against the 40 ohm input reactance at 30 GHz, so the buffer's drive
* is not shunted.
xrfeed_p inp vamp vss rppd w=1u l=4u
xrfeed_n inn vamp vss rppd w=1u l=4u

* CE base stoppers
* About 12 ohm a side: the CE pair drives its tail capacitance like a follower in
* common mode and showed slightly negative input resistance near 70-100 GHz
* (common-mode K down to -12 at tt and ff_cold).
xrstop_p inp basep vss rsil w=4u l=6u
xrstop_n inn basen vss rsil w=4u l=6u

* CE pair
* 12 cells a side at 0.5 mA: each cell has about 28 ohm of emitter
* resistance, so spreading the current over more cells buys gain at the same
* tail current. 1 mA peak a cell when switched.
xqce_p1 cas_p basep tail vss npn13G2 Nx=1
xqce_p2 cas_p basep tail vss npn13G2 Nx=1
xqce_p3 cas_p basep tail vss npn13G2 Nx=1
xqce_p4 cas_p basep tail vss npn13G2 Nx=1
xqce_p5 cas_p basep tail vss npn13G2 Nx=1
xqce_p6 cas_p basep tail vss npn13G2 Nx=1
xqce_p7 cas_p basep tail vss npn13G2 Nx=1
xqce_p8 cas_p basep tail vss npn13G2 Nx=1
xqce_p9 cas_p basep tail vss npn13G2 Nx=1
xqce_p10 cas_p basep tail vss npn13G2 Nx=1
xqce_p11 cas_p basep tail vss npn13G2 Nx=1
xqce_p12 cas_p basep tail vss npn13G2 Nx=1

xqce_n1 cas_n basen tail vss npn13G2 Nx=1
xqce_n2 cas_n basen tail vss npn13G2 Nx=1
xqce_n3 cas_n basen tail vss npn13G2 Nx=1
xqce_n4 cas_n basen tail vss npn13G2 Nx=1
xqce_n5 cas_n basen tail vss npn13G2 Nx=1
xqce_n6 cas_n basen tail vss npn13G2 Nx=1
xqce_n7 cas_n basen tail vss npn13G2 Nx=1
xqce_n8 cas_n basen tail vss npn13G2 Nx=1
xqce_n9 cas_n basen tail vss npn13G2 Nx=1
xqce_n10 cas_n basen tail vss npn13G2 Nx=1
xqce_n11 cas_n basen tail vss npn13G2 Nx=1
xqce_n12 cas_n basen tail vss npn13G2 Nx=1

* CB pair
* 6 cells a side at 1 mA, 2 mA peak a cell when switched (the model holds
* below 3 mA). Fewer cells would keep the collector capacitance on the tank
* lower but run past 3 mA at this tail current.
xqcb_p1 outp vcas cas_p vss npn13G2 Nx=1
xqcb_p2 outp vcas cas_p vss npn13G2 Nx=1
xqcb_p3 outp vcas cas_p vss npn13G2 Nx=1
xqcb_p4 outp vcas cas_p vss npn13G2 Nx=1
xqcb_p5 outp vcas cas_p vss npn13G2 Nx=1
xqcb_p6 outp vcas cas_p vss npn13G2 Nx=1

xqcb_n1 outn vcas cas_n vss npn13G2 Nx=1
xqcb_n2 outn vcas cas_n vss npn13G2 Nx=1
xqcb_n3 outn vcas cas_n vss npn13G2 Nx=1
xqcb_n4 outn vcas cas_n vss npn13G2 Nx=1
xqcb_n5 outn vcas cas_n vss npn13G2 Nx=1
xqcb_n6 outn vcas cas_n vss npn13G2 Nx=1

* CB base bypass
* 1.35 pF, 4 ohm at 30 GHz, right at the CB bases. The bases sit on the vcas
* line itself so that the DC resistance from the base stays low for the
* avalanche rule.
xcbypass vcas vss cap_cmim w=30u l=30u

* tail, 24 cells at 0.5 mA
* Each cell has 235 ohm of rppd under its emitter, twice the drop per cell of
* the other tails. The limited output follows this current, and the heavier
* degeneration and the lower power per cell cut its rise as the cells warm up
* after EN to a quarter.
xqtail1 tail vtail etail1 vss npn13G2 Nx=1
xqtail2 tail vtail etail2 vss npn13G2 Nx=1
xqtail3 tail vtail etail3 vss npn13G2 Nx=1
xqtail4 tail vtail etail4 vss npn13G2 Nx=1
xqtail5 tail vtail etail5 vss npn13G2 Nx=1
xqtail6 tail vtail etail6 vss npn13G2 Nx=1
xqtail7 tail vtail etail7 vss npn13G2 Nx=1
xqtail8 tail vtail etail8 vss npn13G2 Nx=1
xqtail9 tail vtail etail9 vss npn13G2 Nx=1
xqtail10 tail vtail etail10 vss npn13G2 Nx=1
xqtail11 tail vtail etail11 vss npn13G2 Nx=1
xqtail12 tail vtail etail12 vss npn13G2 Nx=1
xqtail13 tail vtail etail13 vss npn13G2 Nx=1
xqtail14 tail vtail etail14 vss npn13G2 Nx=1
xqtail15 tail vtail etail15 vss npn13G2 Nx=1
xqtail16 tail vtail etail16 vss npn13G2 Nx=1
xqtail17 tail vtail etail17 vss npn13G2 Nx=1
xqtail18 tail vtail etail18 vss npn13G2 Nx=1
xqtail19 tail vtail etail19 vss npn13G2 Nx=1
xqtail20 tail vtail etail20 vss npn13G2 Nx=1
xqtail21 tail vtail etail21 vss npn13G2 Nx=1
xqtail22 tail vtail etail22 vss npn13G2 Nx=1
xqtail23 tail vtail etail23 vss npn13G2 Nx=1
xqtail24 tail vtail etail24 vss npn13G2 Nx=1
xrtail1 etail1 vss vss rppd w=1u l=0.65u
xrtail2 etail2 vss vss rppd w=1u l=0.65u
xrtail3 etail3 vss vss rppd w=1u l=0.65u
xrtail4 etail4 vss vss rppd w=1u l=0.65u
xrtail5 etail5 vss vss rppd w=1u l=0.65u
xrtail6 etail6 vss vss rppd w=1u l=0.65u
xrtail7 etail7 vss vss rppd w=1u l=0.65u
xrtail8 etail8 vss vss rppd w=1u l=0.65u
xrtail9 etail9 vss vss rppd w=1u l=0.65u
xrtail10 etail10 vss vss rppd w=1u l=0.65u
xrtail11 etail11 vss vss rppd w=1u l=0.65u
xrtail12 etail12 vss vss rppd w=1u l=0.65u
xrtail13 etail13 vss vss rppd w=1u l=0.65u
xrtail14 etail14 vss vss rppd w=1u l=0.65u
xrtail15 etail15 vss vss rppd w=1u l=0.65u
xrtail16 etail16 vss vss rppd w=1u l=0.65u
xrtail17 etail17 vss vss rppd w=1u l=0.65u
xrtail18 etail18 vss vss rppd w=1u l=0.65u
xrtail19 etail19 vss vss rppd w=1u l=0.65u
xrtail20 etail20 vss vss rppd w=1u l=0.65u
xrtail21 etail21 vss vss rppd w=1u l=0.65u
xrtail22 etail22 vss vss rppd w=1u l=0.65u
xrtail23 etail23 vss vss rppd w=1u l=0.65u
xrtail24 etail24 vss vss rppd w=1u l=0.65u

* output loads
* About 290 ohm a side in parallel with the coils. With the doubler's base
* feed this sets the load that the tail current swings, and it damps the tank
* for K well above 1.
xrload_p vcc outp vss rppd w=2u l=2u
xrload_n vcc outn vss rppd w=2u l=2u

* common-mode trap
* About 0.38 pF from each output to a midpoint, then 0.9 ohm of rsil to the trap
* pin, whose short route to VSS (about 7 pH) sets the series resonance near
* 61 GHz. The doubler's class-B inputs and the switched pair put 2f common mode
* on these nodes. The large capacitors keep the trap's reactances near 2 ohm, and
* the resistor holds its Q near 2, so the common-mode impedance at the doubler
* bases stays under 2.6 ohm from 55 to 66 GHz with the route 0.7 to 1.4 times
* its length. The differential mode sees 0.19 pF across the outputs, which the
* load coils absorb.
xcsplit_p outp trapmid cap_cmim w=16u l=16u
xcsplit_n outn trapmid cap_cmim w=16u l=16u
xrtrap trapmid trap vss rsil w=16u l=0.8u

* local supply bypass
* 1.35 pF: the coils and loads return their RF current through vcc here.
xcsupply vcc vss cap_cmim w=30u l=30u

.ends amp
