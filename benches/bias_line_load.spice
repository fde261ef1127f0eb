* Load of the bias lines for the bias benches: the 64 tail cells of the line at
* their own collector voltages, and the oscillator, amplifier and buffer cells
* that set those voltages and load vbb, vamp and vcas. The line's wiring is the
* bench's own capacitor: about 0.1 pF inside the three blocks as drawn
* (extracted vtail of osc, amp and buf), plus the routes between them.

.subckt line_load vccl vtail vbb vamp vcas vss
* oscillator: 6 core cells a side from vbb, each side on 12 tail cells
xqop1 vccl vbb oep vss npn13G2 Nx=1
xqop2 vccl vbb oep vss npn13G2 Nx=1
xqop3 vccl vbb oep vss npn13G2 Nx=1
xqop4 vccl vbb oep vss npn13G2 Nx=1
xqop5 vccl vbb oep vss npn13G2 Nx=1
xqop6 vccl vbb oep vss npn13G2 Nx=1
xqon1 vccl vbb oen vss npn13G2 Nx=1
xqon2 vccl vbb oen vss npn13G2 Nx=1
xqon3 vccl vbb oen vss npn13G2 Nx=1
xqon4 vccl vbb oen vss npn13G2 Nx=1
xqon5 vccl vbb oen vss npn13G2 Nx=1
xqon6 vccl vbb oen vss npn13G2 Nx=1
xcvbb vbb vss cap_cmim w=30u l=30u
xto1 oep vtail vss tail
xto2 oep vtail vss tail
xto3 oep vtail vss tail
xto4 oep vtail vss tail
xto5 oep vtail vss tail
xto6 oep vtail vss tail
xto7 oep vtail vss tail
xto8 oep vtail vss tail
xto9 oep vtail vss tail
xto10 oep vtail vss tail
xto11 oep vtail vss tail
xto12 oep vtail vss tail
xto13 oen vtail vss tail
xto14 oen vtail vss tail
xto15 oen vtail vss tail
xto16 oen vtail vss tail
xto17 oen vtail vss tail
xto18 oen vtail vss tail
xto19 oen vtail vss tail
xto20 oen vtail vss tail
xto21 oen vtail vss tail
xto22 oen vtail vss tail
xto23 oen vtail vss tail
xto24 oen vtail vss tail

* amplifier: 12 CE cells a side fed from vamp through 1.1 kohm, 6 CB cells
* a side on vcas, all 24 CE cells on one tail node with 24 tail cells
xrap ap vamp vss rppd w=1u l=4u b=0
xran an vamp vss rppd w=1u l=4u b=0
xqap1 acp ap atail vss npn13G2 Nx=1
xqap2 acp ap atail vss npn13G2 Nx=1
xqap3 acp ap atail vss npn13G2 Nx=1
xqap4 acp ap atail vss npn13G2 Nx=1
xqap5 acp ap atail vss npn13G2 Nx=1
xqap6 acp ap atail vss npn13G2 Nx=1
xqap7 acp ap atail vss npn13G2 Nx=1
xqap8 acp ap atail vss npn13G2 Nx=1
xqap9 acp ap atail vss npn13G2 Nx=1
xqap10 acp ap atail vss npn13G2 Nx=1
xqap11 acp ap atail vss npn13G2 Nx=1
xqap12 acp ap atail vss npn13G2 Nx=1
xqan1 acn an atail vss npn13G2 Nx=1
xqan2 acn an atail vss npn13G2 Nx=1
xqan3 acn an atail vss npn13G2 Nx=1
xqan4 acn an atail vss npn13G2 Nx=1
xqan5 acn an atail vss npn13G2 Nx=1
xqan6 acn an atail vss npn13G2 Nx=1
xqan7 acn an atail vss npn13G2 Nx=1
xqan8 acn an atail vss npn13G2 Nx=1
xqan9 acn an atail vss npn13G2 Nx=1
xqan10 acn an atail vss npn13G2 Nx=1
xqan11 acn an atail vss npn13G2 Nx=1
xqan12 acn an atail vss npn13G2 Nx=1
xqbp1 vccl vcas acp vss npn13G2 Nx=1
xqbp2 vccl vcas acp vss npn13G2 Nx=1
xqbp3 vccl vcas acp vss npn13G2 Nx=1
xqbp4 vccl vcas acp vss npn13G2 Nx=1
xqbp5 vccl vcas acp vss npn13G2 Nx=1
xqbp6 vccl vcas acp vss npn13G2 Nx=1
xqbn1 vccl vcas acn vss npn13G2 Nx=1
xqbn2 vccl vcas acn vss npn13G2 Nx=1
xqbn3 vccl vcas acn vss npn13G2 Nx=1
xqbn4 vccl vcas acn vss npn13G2 Nx=1
xqbn5 vccl vcas acn vss npn13G2 Nx=1
xqbn6 vccl vcas acn vss npn13G2 Nx=1
xcvcas vcas vss cap_cmim w=30u l=30u
xta1 atail vtail vss tail
xta2 atail vtail vss tail
xta3 atail vtail vss tail
xta4 atail vtail vss tail
xta5 atail vtail vss tail
xta6 atail vtail vss tail
xta7 atail vtail vss tail
xta8 atail vtail vss tail
xta9 atail vtail vss tail
xta10 atail vtail vss tail
xta11 atail vtail vss tail
xta12 atail vtail vss tail
xta13 atail vtail vss tail
xta14 atail vtail vss tail
xta15 atail vtail vss tail
xta16 atail vtail vss tail
xta17 atail vtail vss tail
xta18 atail vtail vss tail
xta19 atail vtail vss tail
xta20 atail vtail vss tail
xta21 atail vtail vss tail
xta22 atail vtail vss tail
xta23 atail vtail vss tail
xta24 atail vtail vss tail

* buffer: 4 followers a side; its 8 tail cells a side sit one VBE under the
* follower output, as the oscillator's and amplifier's tails sit under theirs
xrbp vccl bbp vss rppd w=4u l=2.3u b=0
xrbn vccl bbn vss rppd w=4u l=2.3u b=0
xqfp1 vccl bbp bep vss npn13G2 Nx=1
xqfp2 vccl bbp bep vss npn13G2 Nx=1
xqfp3 vccl bbp bep vss npn13G2 Nx=1
xqfp4 vccl bbp bep vss npn13G2 Nx=1
xqfn1 vccl bbn ben vss npn13G2 Nx=1
xqfn2 vccl bbn ben vss npn13G2 Nx=1
xqfn3 vccl bbn ben vss npn13G2 Nx=1
xqfn4 vccl bbn ben vss npn13G2 Nx=1
xqdp1 bep bep bcp vss npn13G2 Nx=1
xqdp2 bep bep bcp vss npn13G2 Nx=1
xqdn1 ben ben bcn vss npn13G2 Nx=1
xqdn2 ben ben bcn vss npn13G2 Nx=1
xtb1 bcp vtail vss tail
xtb2 bcp vtail vss tail
xtb3 bcp vtail vss tail
xtb4 bcp vtail vss tail
xtb5 bcp vtail vss tail
xtb6 bcp vtail vss tail
xtb7 bcp vtail vss tail
xtb8 bcp vtail vss tail
xtb9 bcn vtail vss tail
xtb10 bcn vtail vss tail
xtb11 bcn vtail vss tail
xtb12 bcn vtail vss tail
xtb13 bcn vtail vss tail
xtb14 bcn vtail vss tail
xtb15 bcn vtail vss tail
xtb16 bcn vtail vss tail
.ends line_load

* one tail cell, its collector current metered
.subckt tail collector base vss
vc collector c 0
xq c base e vss npn13G2 Nx=1
xr e vss vss rppd w=1u l=0.65u b=0
.ends tail
