# Design notes

Each entry is a failure we hit while designing, with its cause and the fix. Figures are
schematic simulations at the corner named, from the project's benches or, where an entry says
so, from short (1.5 to 20 ns) scratch runs of the whole chain with a kick in place of the tank
noise. Entries marked "extracted" come from `signoff sim signoff/autodbl.toml` on the drawn
blocks.

## Output sensitivity

The output has a window of about 8 dB: at least -3 dBm at the slow corners with IREF at 90 uA,
and at most about +5 dBm at ff_cold with 110 uA, where the doubler's tied collectors reach the
3.0 V allowed under the low-impedance rule. Before the output was held, it moved far more than
that. The figures below for the earlier design are extracted runs of the chain bench with its
cold start and thermally preset steady run (scratch folders, the drawn blocks of that revision):

| Cause | Earlier design (runs) | Held design (by hand) | Held design (runs) |
|---|---|---|---|
| IREF | -7.15 dB for -10 %, +4.21 dB for +10 % at tt, about 0.57 dB per % | drive +-0.8 dB, held doubler current +-0.8 dB: about 0.11 dB per % | -1.13 dB for -10 %, +0.97 dB for +10 % at tt (+1.95 and +4.05 dBm against +3.08): about 0.10 dB per % |
| cells' temperature | +0.91 dB from the cold start's end at 8 ns to the steady run at tt, while the cells warmed 3.0 K on average: about 0.30 dB per K | tails held by their replica, doubler current held: under 0.02 dB per K | -0.006 dB per K of the doubler cells (doubler block, schematic, scratch); the cold start's end at 8 ns stays 0.21 to 0.32 dB under the steady run over the corners (drift) |
| drive on the doubler | about 3 dB per dB (class B near its knee) | about 0.25 dB per dB with the average current held | 0.57 to 0.65 dB per dB from 0.25 to 0.40 V (dbl_hold, extracted) |
| spread over the corners | -4.9 to +4.4 dBm at 100 uA (9.3 dB); -14.4 dBm at ss_cold with 90 uA, +8.6 dBm at ff_cold with 110 uA | about 4 dB with IREF at its ends | -0.77 dBm (ss_hot, 90 uA) to +5.32 dBm (ff_cold, 110 uA): 6.1 dB, inside the window |

A replica alone holds the tails but leaves the doubler tripling the drive's 2 to 3 dB of
process spread and the +-0.8 dB of IREF, and a limiting amplifier alone still follows its own
tail current: either leaves about 14 dB on paper. With the doubler's average current held as a
ratio of IREF, its 2f current moves with that current (+-0.8 dB over IREF) and only a quarter as
much as the drive, and the budget closes inside the window. The held design's runs are the
chain bench on the drawn blocks (`make check` of 2026-12-21, and `signoff sim
signoff/autodbl.toml chain --corner tt --at iref=90e-6,110e-6` for IREF) unless the row names
another bench.

## Bias

The bias block is a ratio mirror. Q1 takes IREF over 3.3 kohm, and Q2 copies it into
R_A, five 1.48 kohm units (0.74 V at 100 uA). Q3, a tail cell with its 237 ohm and its base on
vtail, carries its current into R_B, one R_A unit drawn 1.3 % short. An error pair compares the
two drops and drives vtail through the follower Q6, so Q3 carries 5 x IREF, and so does every
tail cell on the line, since they are the same cell at the same base voltage. Q3c and Q2c
cascode the two sides, and Q3c holds Q3's collector near the tails' own VCE (VCC less two VBE),
so Q3 runs at the tails' density and VCE and warms as they do. The tails' self-heating therefore
moves the replica with them and the loop takes it out. R_A and R_B sit on a switched sense rail
(vsw), which is off with EN low, and Q_off ties the driver's base to vtail, so with EN low no
current flows from VCC into the line. vbb and vamp are diodes under VCC with sinks on vtail,
and vcas is VCC through 35 ohm.

Figures from `signoff run signoff/bias.toml -j 6` (SIGNOFF PASS, 2026-12-21) on the extracted
block, loaded by the 64 tail cells of the line and the cells on vbb, vamp and vcas
(`benches/bias_line_load.spice`). Each operating point includes the cells' self-heating, so the
ratio is read at thermal steady state, with the replica as warm as the tails.

| Figure (extracted) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| worst tail error against 5 x IREF, IREF 90 to 110 uA (%) | 0.40 | 0.79 | 0.68 | 0.66 |
| IREF pin under VCC, least of EN high and low (V) | 1.13 | 0.90 | 0.99 | 1.27 |
| loop phase margin (deg) | 56.9 | 60.1 | 60.3 | 55.3 |
| peak VCE, bases not held low (V) | 1.45 | 1.55 | 1.34 | 1.50 |
| peak VCE, bases held low (V) | 2.50 | 2.37 | 2.37 | 2.62 |
| peak sg13_lv voltage, VLOGIC 0 to 1.32 V (V) | 1.314 | 1.314 | 1.315 | 1.314 |
| EN current at 1.32 V (uA) | 1.57 | 1.44 | 1.42 | 1.76 |

The layout (`layout/bias.py`, 225.7 x 138.6 um) puts the resistor field with the capacitors
over it on the left and the device rows on the right. Each pin drops straight to its net's own
Metal3 track in the channel beside its row, and nets that meet in several channels join on
Metal4 lanes between the two sides. Q1 and Q2 stand mirrored on either side of the replica Q3,
R_B among the R_A units, and the error pair and its PMOS load are mirrored pairs. The channels
keep one track a net, which makes the block about 2.5 times the area of its devices.

**The loop's phase margin fell to 40.5 degrees at ff_cold in the first drawn cut.** The R_A
node (7.4 kohm) carried about 50 fF of wire. Fix: the error pair sits over the R_A and R_B
resistors and the node keeps a free track from its neighbours, about 8.5 fF; 55 to 60 degrees.

**Q_c reached 1.69 V of VCE at the enable edge in the same cut.** Its collector net carried
about 30 fF through 10 kohm. Fix: its resistors and the tie PMOS beside it; 1.39 V at ss_hot.

**The switch of the sense rail saw 1.37 V at disable (1.44 V at ff_cold).** As vsw and the
node between the switch and its cascode fell, the 120 um cascode's gate charge pulled cgate
down 0.5 V, and the node followed it (off bench, tt, and a scratch run of the bias block,
schematic). Fix: 0.94 pF on cgate in place of 0.3 pF, 1.13 V at tt and 1.15 V at ff_cold in
the scratch run.

**The input inverter's output rose over 1.32 V at the enable edge.** With VLOGIC at 1.32 V
the local rail sat only 18 mV under it, and the rising input fed 30 mV through the
inverter's own Cgd onto enb (bias_loop, ss_hot, extracted: 1.332 V). Fix: the rail's bleed
diode at 5 um in place of 20 um, which holds vloc 5 % under VLOGIC for 1.7 uA; enb then peaks
at 1.287 V in a scratch run of the same deck.

**The header saw 1.324 V at ff_cold (extracted chain).** With EN low, ven sits at VSS and
the header PMOS has the whole of VLOGIC across it, 1.32 V at ff_cold. At the enable edge its
gate falls, and its Cgd pulled ven 3.7 mV under VSS before the header conducted. Fix: a 3 um
cap_cmim from ena to ven. ena rises before the header's gate falls, so ven is lifted first, and
a scratch run of the same cold start gave 1.31996 V (extracted, ff_cold).

**The trim code arrived after the oscillator had started.** ven reached 90 % only 3.1 ns after
EN at tt, because the header's gate fell through 20 kohm and the trim gates then followed
through 2 kohm and 0.2 pF. The oscillator ran on code 0 from 1.3 ns and stepped to its code
between 3 and 4.5 ns, its amplitude dipping 1.5 dB at tt and 3 dB at ff_cold (osc_hold, chain,
extracted), and its frequency moving 1.4 GHz at the output. Fix: the header's gate divider at a
quarter of its resistance (5 and 25 kohm, 44 uA from VLOGIC while enabled), which brings ven to
90 % 2.0 ns after EN in the bias block at tt (scratch run, extracted), and 1 kohm and 0.12 pF on
each trim gate in the oscillator.

The entries below come from the earlier bias block, a diode stack on the pin with helpers
onto vref and PMOS passes, which the ratio mirror replaced.

**Saturated npn switches stop the transient.** The first bias used npn13G2 switches, driven
hard into saturation, for the helper base, the class-B stack and the ground of a VBE
multiplier that made vamp. With EN high at time zero, ngspice stopped at the first time point
("timestep too small" on the switch or the multiplier) at tt, ss_cold and ff_cold, with and
without self-heating. The kit's VBIC model does not converge there. Fix: the helper base is
pulled down by two sg13_lv NMOS in series, the upper gate on VLOGIC, and vamp now comes from a
follower off the IREF pin, which needs no switch at all.

**A switch base divider starved the switch at ss_cold.** With VLOGIC at 1.08 V and a VBE of
0.82 V, the 10 kohm base-emitter resistor took nearly all the drive, so the helper stayed on
with EN low and VCC drew 1.1 mA. Fix: no divider (the inverter holds the base low), and later
the NMOS pull-downs above.

**The line rose slowly on enable.** The helper collector resistor (3 kohm) limited the current
that charges the tail line to about 0.3 mA, so vtail took 1.3 ns to reach 98 %. Fix: a 0.95 pF
reservoir on the helper collector and a smaller line capacitor (0.2 pF).

**The pin crept after enable.** With EN low, IREF flowed into resistors that held the pin
0.1 to 0.2 V under its operating voltage, and IREF alone then had to charge the pin
capacitance, which dragged vtail and vcas for several nanoseconds. Fix: the class-B stack is
fed from the helper base, so that the helper feed carries a fifth of IREF when enabled and all
of it when disabled. The pin then sits near IREF x 21.5 kohm in both states (2.24 V disabled,
2.21 V enabled at tt, off and op benches).

**The bench's IREF source lost current.** A 100 kohm source resistance took 17 uA of the
100 uA at the 1.7 V pin. The benches now give IREF 1 Mohm and 1 pF.

**vdbl does not track what the doubler wants.** The translinear stack gives vdbl as twice a
low-density VBE less the follower VBE, 0.60 / 0.66 / 0.52 / 0.67 V at tt / ss_cold / ss_hot /
ff_cold (op bench). The doubler needs about 0.625 / 0.69 / 0.62 / 0.625 V, and its output moves about
0.06 dB per mV. Open: ss_hot is about 100 mV low and ff_cold 45 mV high, which sets the corner misses of
p_out, t_on, settle and vce_peak_lowz.

**The pin crept for the whole run (second chain).** The pin sat on the 21.5 kohm helper feed
with its 1 pF, and its disabled voltage differed from its enabled one, so vtail crept for 20 ns
and the carrier with it (5 dB at tt, 17 dB at ss_hot). Fix: the pin sits on two diodes and
1.9 kohm, which hold it at the same voltage in both states, and ten helpers make vref from it.
The tail line and the vdbl divider hang on vref through PMOS passes, whose gates rest at vref
while EN is low, so the chain is off without any logic level. The pin now sits 0.60 V (ss_hot)
to 0.76 V (ff_cold) under VCC for 90 to 110 uA.

**A dropping resistor on the helpers coupled into the pin.** 0.4 kohm in the helpers'
collector stepped by 0.44 V as their current came up at the enable edge, and their Cbc put a
45 mV dip on the pin that took 2 ns to recover. Fix: 50 ohm, which still keeps the helpers'
VCE near 1.5 V at ff_cold.

**Thirty helpers coupled vref's step into the pin.** vref falls about 0.15 V at the enable
edge (the helpers go from 5 uA to 2 mA); through 30 cells' Cbe that put a 17 mV dip on the pin,
which recovers with the pin's 2.6 ns. Fix: ten helpers.

**The tails lost current at hot.** They run at ten times the reference density, so their
VT ln 10 takes current away as they warm: 10 % less at ss_hot. Fix: half the reference's
emitter resistance is rsil (+3000 ppm/K). The 1 mA tail cells of that revision carried 0.97 to
0.995 mA at every corner (op bench).

**vdbl settles in 1.4 to 2.1 ns (extracted), not 1 ns.** The doubler's coupling capacitors
(about 2 pF, whose other plates sit on VCC through the amplifier's coils) charge from the
divider. Tried: a 300 ohm divider (3.3 ns at tt), a compensated divider with 3.9 pF across its
upper resistor (the bases' own capacitance is not a MIM, so it over-compensated and left a
tail that took 7.8 ns), and a 110 ohm divider with a 3.4 times wider pass (1.4 to 2.1 ns,
committed). A faster line needs an active driver whose pull-up is off without EN. Open.

**vdbl from a fraction of vref.** The old stack made vdbl from two VBE less one at low current
density, a slope of -1.2 mV/K, while the doubler's drive needs about VBE at its 3 mA peak less
0.35 V (-0.6 mV/K, doubler sweep at fixed drive). Fix: 0.68 x vref, whose slope is near -0.65
mV/K. It does not follow process as far as a cell at 3 mA would (ss_cold against ff_cold: 27
against 59 mV), which leaves part of the corner spread of the output.

**The chain stayed on for 6 ns after EN fell.** The pass gates came back up only through the
20 kohm string, and meanwhile the passes fought the line pull-downs (off bench: 37.9 mA at
10 ns, extracted). Fix: a PMOS ties the pass gates to vref whenever EN is low.

**The header gate rang over VLOGIC.** ven's rise coupled the header's gate 60 mV over VLOGIC
at ff_cold, and the one pull-down NMOS saw 1.38 V across it (extracted chain). Fix: two NMOS in
series, and the enable divider at 91 % of the pin.

## Oscillator and buffer

**Emitter-side trim covered about 1 %.** Capacitance across the emitters reaches the tank only
through the base-emitter and emitter capacitor divider, squared. Fix: the trim pairs sit across
the bases, with 16 and 32 um switches, for about 4 % a step.

**Too little negative conductance.** The core's own base-emitter capacitance gave about 3 mS
against about 2 mS of coil loss, a loop gain near 1.7. Fix: 96 fF cap_cmim from each base to
its emitter.

**Base swing of 0.85 to 0.96 V.** The tail current sets the swing through the capacitor divider.
Fix: 0.7 pF emitter capacitors a side, a divider ratio near 0.15.

**Common mode resonant near 55 to 60 GHz.** The floating emitter capacitor left the common mode
ringing at 1.2 V peak to peak at the second harmonic. Fix: the emitter capacitors are split to a
midpoint tied to VSS through about 10 ohm (a hard tie showed negative conductance near 40 GHz),
and the fixed base capacitor is split to a midpoint with about 280 ohm to VSS.

**On-state switch VGS of 1.24 V at tt.** The switch drain swings below a 0 V bias. Fix: a
three-resistor divider puts the on-state source and drain at about 0.12 of the rail and the
off state at about half.

**Switch-gate ripple.** The inverter outputs reached 1.39 V at ff_cold. Fix: 10 kohm and 0.2 pF
gate filters, and the trim logic runs from a local rail 2 to 4 % under VLOGIC.

**Buffer tail VCE of 1.67 V at ff_cold.** Fix: 0.2 kohm in each buffer tail collector.

**The amplifier's input pulled the buffer down.** Its 12 cells a side load each output with
about 0.1 pF, which dropped the swing to 0.17 V through a 0.25 pF coupling capacitor. Fix:
0.6 pF coupling capacitors.

**The trim settled late.** With the trim logic on the EN-switched rail, the 10 kohm, 0.2 pF
gate filters charged only after EN, so the frequency moved for 3 ns. Fix: 2 kohm.

**The oscillator's amplitude rose as its tails warmed.** A 1 mA tail cell with 100 ohm warms
by about 9 K after EN, and its current rises 14 %. Fix: two 0.5 mA cells with 235 ohm for each
core cell, which halves each cell's power and doubles the drop.

**Extraction pulled the tank down 8 % and shrank the trim span by a third.** About 22 fF of base
wiring a side and the switches' own finger capacitance (osc block bench, extracted). The base
buses moved to TopMetal1 (a Metal3 first cut gave 36 fF). Fix: 138 pH base coils in place of
156 pH, which put codes 0 to 3 at 31.1 to 29.0 GHz small-signal at tt, and code 0 at ss_hot
and code 3 at ff_cold inside the band.

**The trim pins drew 13 uA from their drivers.** Each pin had 1 kohm in series and 101 kohm
to VSS. Fix: 20 kohm in series and 16 straight rppd segments of 49.5 kohm to VSS (812 kohm in
all) ahead of a 0.3/0.13 um input inverter. A pin at 1.32 V now draws at most 1.84 uA, at
ff_cold where rppd is 11 % low, and a released pin reads code 0 (osc_block, extracted). The
input gate sees 97.5 % of the pin, 1.29 V at most, with the logic rail up or down. An input
stage this small can't drive the switches' bias divider, and each bit now has three inverters:
the second drives the gate filter and the third the divider.

**The coil routes cost a quarter of the loop gain.** A line model carries Q 15 at 60 GHz, which
is Q 7.5 at 30 GHz. With 24 um on each end of each coil the small-signal loop gain at ss_hot,
code 3, fell from 1.63 to 1.39 (osc_block, schematic, tails at 5 x IREF from 90 uA). Fix: 0.51
pF emitter capacitors in place of 0.7 pF, a larger divider ratio, for 1.78 at ss_hot, code 3
(osc_block, extracted). The base swing grows with the ratio (2.85 V differential peak to peak
at ff_cold, code 0, against 2.09 V, scratch transients on the schematic), but the collector
swing that drives the buffer grows only 0.2 to 0.4 dB, because the tail current limits it.

**The coils landed inside the block.** The base ports were labels on the core's base vias, and
vbb's only port sat by its decoupling capacitor on the block's right side. Fix: a new floorplan. The p coil lands
on the left edge and the n coil on the right, each base port at the end of its TopMetal1 base
bus (13.4 um from the bus end to the edge) and its vbb landing 10.5 um under it, on the plate of
its own vbb decoupling capacitor (1 um to the edge). The trim logic, the resistor bank and the
VCC decoupling sit over the channel, with the bias, pin and supply ports on the top edge, and
the collectors leave through the bottom edge towards the buffer, 63 and 65 um down on Metal4.
The two vbb landings are joined along the top edge on TopMetal2. The block shrank from 21418
to 17644 um^2.

**The input gate was kicked over 1.32 V at the enable edge.** With a pin at 1.32 V and EN
low, the input gate sits at 1.287 V. As the logic rail came up, the input PMOS coupled the step
onto the gate through its 21 kohm source, and the chain run at ff_cold read 1.346 V on bit 1's
input NMOS (mos_peak, extracted). Fix: 120 fF of cap_cmim on each input gate. With the rail
stepped up in 20 ps the gates now peak at 1.294 and 1.301 V (osc_block, extracted, ff_cold).

**Re-centring the tank with its routes.** Each coil now has a line of 23.5 um at its base end
and 11 um at its vbb end, which add 17 pH, so the coil falls from 138 to 122 pH. At its port,
routes included, each coil is 141 pH with a Q of 13.2 at 30 GHz. The chain's front-end trim
search (1.2 ns runs, extracted blocks) then gives these output frequencies in GHz, with the
picked code in bold:

| Corner | Code 0 | Code 1 | Code 2 | Code 3 |
|---|---|---|---|---|
| tt | 63.22 | **61.52** | 59.75 | 58.37 |
| ss_cold | **60.85** | 59.15 | 57.41 | 56.06 |
| ss_hot | **60.35** | 58.66 | 56.94 | 55.61 |
| ff_cold | 66.16 | 64.57 | 62.84 | **61.45** |

Code 0 keeps 2.35 GHz above 58 GHz at ss_hot and code 3 2.55 GHz under 64 GHz at ff_cold. The
corners spread 9.7 % at one code against a trim span of 8.5 %, so no centring brings both ends
closer to 61 GHz than about 0.55 GHz. Here ss_hot lands 0.65 GHz under and ff_cold 0.45 GHz
over. These runs used this revision's bias block, not the ratio mirror that replaces it, so the
core currents and the frequencies will move a little with the new bias.

**The buffer fell short at ss_hot once its tails followed IREF.** With 0.45 mA a tail cell
(90 uA) and four followers a side on two cells each, buf_gain was -4.32 dB at ss_hot on the
extracted buffer, against -4 dB. On the schematic (-3.77 dB) a third tail cell a follower gained
0.27 dB, a 1.33 pF coupling capacitor 0.11 dB and a 50 ohm stopper 0.07 dB; three followers a
side lost 0.47 dB. Fix: eight followers a side, each on one tail cell, which keeps 16 cells and
8 mA: -3.08 dB on the schematic and -3.71 dB extracted at ss_hot. The drawn wiring costs about
0.6 dB, each 10 fF on the emitters, the bases or the capacitors' far plates about 0.1 dB. In the
chain the eight followers also load the oscillator's collectors: at ss_hot they swing 0.219 V
against 0.238 V on the previous blocks, and the amplifier's input gains only 0.14 dB (0.1147
against 0.1129 V, chain bench, extracted, each at its picked code).

**The 16-column buffer shorted emitp to emitn.** The base and emitter tracks of the two sides
cross at the axis, where each changes track, and the crossing expects a p column just left of
the axis. The first 16-column order put an n column there, and LVS found the short. Fix: the
order nppn pnnp nppn pnnp, still mirror-symmetric with one centroid.

**Buffer tail headroom.** With 0.4 kohm in each tail collector the tails reached 1.56 V at
ff_cold under a 0.35 V peak input swing. Fix: 0.5 kohm, for 0.85 V (ss_cold) to 1.49 V
(ff_cold) over the swing (buf_block, extracted).

**The buffer bench took 2.5 minutes a corner.** Its 32 meas statements on the extracted netlist
cost about 4 s each. Fix: minimum and maximum taken from the vectors with a time mask, 17 s a
corner.

## Amplifier

**Too little gain with 4 CE cells a side.** An npn13G2 cell has about 28.5 ohm of emitter
resistance and a knee current near 2.25 mA, so a 1 mA cell gives about 15 mS, not 38 mS.
Fix: 12 CE cells a side at 0.33 mA, about 4 dB more, with rppd loads setting the swing.

**Load coil first guessed at 200 pH.** The output node holds only about 65 fF, so it resonated
near 40 GHz. Fix: 430 pH, tuned by an AC sweep with the doubler as the load.

**2f common mode on the doubler bases.** The first chain at tt gave only -19 dBm (chain bench): the doubler
bases carried 65 mV of 61 GHz common mode, which the tied collectors pass against the carrier,
and 0.25 V of drive instead of 0.34 V. Ideal traps placed one at a time showed that no single
source dominates (scratch runs): about half comes from the amplifier (mostly its cascode node), the rest from
the class-B doubler inputs. A tail filter (64 pH, 100 fF) left 59 mV and a trap at the
oscillator collectors made the bases worse. Fix: the architecture's trap, two 150 fF cap_cmim
from the amplifier outputs to a midpoint and a 19 pH coil from there to VSS, tuned in the chain
(9.4 mV at tt, code 2). The trap is sharp: 22 pH doubles the common mode.

**The split capacitors detuned the load.** The drive fell from 0.256 to 0.213 V. Fix: 130 pH
load coils in place of 430 pH.

**Too little drive.** With the trap alone the drive was 0.246 V and p_out -7.3 dBm at 8 mA
(scratch runs).
Fix: 12 tail cells (12 mA), since the saturated output scales with the tail, and 6 CB cells a
side to keep each under 2 mA peak. The chain bench gave +3.1 dBm at tt.

**The CE pair saturated at the corners.** With vcas at 2.0 V the CE collectors sat 0.2 to
0.3 V under the CE bases at DC, and the input swing drove the base-collector junctions 0.8 V
forward at ss_hot, where ngspice stalled. Fix: the CB bases sit on VCC through 25 ohm. The CE
pair then has about 1 V of VCE, and the CB pair one VBE plus the output swing.

**Negative common-mode input resistance.** On the real bias, the amplifier's common-mode K fell
to -12.7 at tt and -11.8 at ff_cold (|Scc11| up to 1.02 near 70 and 100 GHz): in common mode
the CE pair drives its tail capacitance like a follower. Fix: about 12 ohm of rsil in series
with each side's CE bases, for a common-mode K of at least 60 and 0.6 dB less gain.

**Trap tuned by AC lands low.** The small-signal minimum is near 56 GHz with 19 pH, the
large-signal one at 59.9 GHz. Fix: the trap is tuned in the chain run.

**The trap was narrow.** The 19 pH, Q 15 trap had a band of about 2 GHz, and a 0.7 or 1.4
times coil moved the common mode on the doubler bases to 38 or 35 mV. Fix: 0.38 pF split
capacitors and 0.9 ohm of rsil to a trap pin whose 14 um route is the inductance (about
7 pH), for a Q near 2. With the route 0.7 and 1.4 times as long p_out moved by -0.3 and
+0.4 dB (scratch runs, 20 um lines). On the extracted chain at tt (`make trap`, code 1,
61.16 GHz), the route at 0.7 and 1.4 times its length gives p_out -0.36 and +1.00 dBm against
+0.22 dBm, and 22.5 and 38.1 mV of common mode on the doubler bases against 26.9 mV: the power
holds, the common mode does not, and cm2f is open (signoff/pending).

**The amplifier did not limit.** Its output followed the oscillator in proportion on the
first chain, because both followed vtail. With vtail held, it compresses a 2:1 input step to
0.8 to 0.9 dB at tt and ff_cold, but to 1.2 to 2.2 dB at ss_hot (amp_limit bench), since a
switched pair at 30 GHz on slow devices and extracted wiring is still partly linear. The drive
is held instead by holding the oscillator's amplitude (osc_hold row).

**The amplifier's drive rose as its tail warmed.** 12 tail cells at 1 mA put +0.3 dB of drive,
and about +0.9 dB of output, into the first 10 ns. Fix: 24 cells at 0.5 mA with 235 ohm.

**Extraction cost the amplifier 2 dB of gain.** Its bases carry 28 fF and its tail 63 fF of
wiring (amp block bench). The drive at ss corners fell to 0.25 V.

## Doubler

The doubler holds its own average current. Its 20 cells (10 a side, 8 ohm of rsil
under each emitter) share one emitter node, vse, and 16 tail cells on vtail, the
same cell as every other tail, pull 80 x IREF out of it. The cells then act as
followers onto vse, which rides about one VBE under the peak of the bases, so the
average current stays a ratio of IREF whatever the drive, the base bias or the
cells' temperature, and the conversion moves with the drive only as the
conduction angle does. A 1.2 pF cap_cmim on a Metal5 plane under the tail rows
holds vse at 61 GHz, where the two sides' currents add (at 30.5 GHz they cancel
there). vdbl only sets headroom now: a diode from vfeed puts it one VBE under
vfeed, and a tail cell sinks 0.5 mA from it, so vse lands 0.55 to 0.82 V over the
corners. With vtail at 0 V every path from VCC to VSS in the block runs through
an off tail cell. The feed coil is 31 pH between two line models: 54 um on col
(the 44 um of TopMetal1 from the collector bus up to the port on the top edge,
whose inductance the extraction leaves out, and 10 um to the coil) and 10 um on
vfeed, 63 pH of series inductance at the ports.

Figures below come from `signoff run signoff/dbl.toml -j 2` (SIGNOFF PASS, run on
2026-12-21) on the extracted block with the stand-in tail line (one tail cell at
5 x IREF), the feed coil and its routes, the chain's output line and a 50 ohm
source a side.

| Figure (extracted) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| output at 0.35 V drive (dBm), dbl_block | +0.72 | -0.23 | -1.23 | +2.47 |
| output at 0.25 V drive (dBm), dbl_hold | -1.19 | -2.03 | -3.24 | +0.69 |
| output at 0.40 V drive (dBm), dbl_hold | +1.35 | +0.36 | -0.57 | +3.05 |
| output change, 0.25 to 0.40 V (dB), dbl_hold | 2.54 | 2.39 | 2.67 | 2.35 |
| VCC current (mA), dbl_block | 8.26 | 7.40 | 7.21 | 9.20 |
| peak current a cell at 0.35 V (mA), dbl_block | 1.70 | 1.53 | 1.43 | 2.00 |
| peak VCE of a cell at 0.35 V (V), dbl_block | 1.87 | 1.90 | 1.70 | 2.03 |
| vse (V), dbl_block | 0.76 | 0.55 | 0.73 | 0.82 |
| cells' rise over ambient (K), dbl_block | 7.7 | 7.6 | 7.3 | 8.0 |
| 30.5 GHz spur at 0.35 V (dBc), dbl_block | -53.4 | -50.6 | -51.1 | -54.8 |
| overshoot on a 5 % reference step (%), dbl_step | 0.21 | 0.22 | 0.28 | 0.21 |
| settling of that step within 5 % (ns), dbl_step | 1.18 | 1.29 | 1.33 | 1.02 |
| cold start: peak current a cell (mA), dbl_start | 1.70 | 1.52 | 1.41 | 2.03 |
| cold start: vdbl over its settled value (mV), dbl_start | 721 | 662 | 772 | 665 |
| cold start: output at 90 % of settled (ns), dbl_start | 3.22 | 3.22 | 3.25 | 3.16 |
| match loss at 61 GHz (dB), dbl_match | 0.93 | 0.88 | 0.88 | 1.00 |
| 30.5 GHz rejection of the match (dB), dbl_match | 15.1 | 13.9 | 13.7 | 16.5 |

The limit of the held-output row, 3.5 dB for drive from 0.25 to 0.40 V, is what
is left of the 8 dB window between -3 dBm at the slow corners and +5 dBm at
ff_cold once the corners at equal drive (4.0 dB from ss_hot to ff_cold at 0.35 V)
are taken out, with 0.5 dB to spare. There is no loop in the block, so the step
row, at most 23 % of overshoot (a second-order loop at 45 degrees of margin),
checks that the tail line and vse settle the held current without ringing.

Sensitivities of the output at tt and 0.34 V of drive, scratch runs. The old
doubler is the previous revision on the previous bias block, its vdbl from the
bias block's divider; the kelvin figure presets the doubler cells' thermal
nodes 10 K higher, which they keep to within about a quarter over the run.

| Output per | held doubler | previous doubler |
|---|---|---|
| dB of drive (0.25 to 0.40 V) | 0.67 dB (0.72 extracted, dbl_hold) | 2.08 dB |
| % of IREF (90 to 110 uA) | 0.045 dB | 0.072 dB |
| kelvin of the doubler cells | -0.006 dB | +0.022 dB |

**A current loop on vdbl could not be built on vtail alone.** The loop was to sense
the average current in the feed resistor under VCC and trim vdbl, a node that
sits 0.6 V over VSS on the cells' base-emitter junctions. With VCC up and vtail
at 0 V (the IP disabled) every node on the VCC side of such a loop rises to VCC,
and every way of carrying its correction down to vdbl either conducts into the
doubler's bases (a follower or a base-collector junction, mA from VCC while
disabled) or leaves a thin-oxide device across more than 1.32 V (a PMOS source
whose drain falls to VSS). vtail, the only switched line, sits 0.94 V over VSS,
too low to bias a follower or a cascode that could carry it. Fix: the tail cells
hold the current in the emitters. vdbl and vse become VCC-side nodes that float
with no current when vtail is 0 V, and the block has no loop left to stabilise,
clamp or wind up.

**A small vse bypass gave more output, through a resonance.** At tt (scratch runs)
the output rose from +0.77 dBm with 2.4 pF on vse to +1.0 with 1.2 pF and +1.9 with
0.15 pF, and fell to +0.6 dBm at ff_cold with only the tails' own capacitance
(+3.6 with 2.4 pF). The peak is a resonance of vse with the cells' emitter
inductance, which the drawn routes would move and the extraction does not
model. Fix: 1.2 pF, where the output moves 0.25 dB for a factor of two.

**The output at ss_hot with 0.25 V of drive was short of -3 dBm.** At 0.25 V the
conduction angle is wide, and the 2f current is about 0.9 of the average current
at tt. In scratch runs 16 tails gave -3.78 dBm and 18 gave -3.65; 20 tails gave
-3.28 dBm extracted with the 70 pH coil of the schematic. Fix: 20 tails, each
step of two costing 1 mA, and the match re-centred (next entry), -2.61 dBm.

**Extraction put the match off centre.** With the 70 pH coil that centred the
schematic, the extracted col node read 44 - j25 ohm at 61 GHz, and the match's
rejection at 30.5 GHz fell to 9.5 dB at ss_hot. Fix: 55 pH, for 50 to 60 ohm
and -11 to +3 ohm at col over the corners, with 0.86 to 0.97 dB of loss; the
output at 0.35 V rose 0.7 dB at tt and ss_hot. 50 pH centred tt exactly but
took the loss to 1.05 dB at ff_cold.

**Thermal presets broke on the extracted netlist.** A deck's `.ic v(xdbl.xqp1.t)`
reached the signoff run as `xdbl.xqp1_t`, an unknown node, because the rewrite of
inner names for extracted netlists also rewrites the kit cell's own thermal node,
which keeps its name there. Fix: the steady benches (dbl_block, dbl_hold,
dbl_step, dbl_start in `benches/dbl_block.py`) write their own decks through
signoff's header and netlist. A 1.5 ns run sets the drive and moves each group's
preset (doubler cells, tails, the vdbl diode and sink) to where its node heads
over the last 0.2 ns, against the cell's 4.88 ns time constant; the measured run
then moves the cells by at most 0.39 K (0.68 K for the upper level of dbl_hold,
which starts from the lower level's presets). The dbl_drive deck, whose figures
are autodbl's rows, starts the cells at ambient.

**The sign-off run took 22 minutes.** Three thermal passes a figure at a 0.25 ps
step, with the cold start's 7 ns run, took 1338 s of spec time on two jobs. Fix:
KLU, a 0.5 ps step and two passes, 252 s; at tt the output moved 0.1 dB.

**The input port shorted the base.** With the inp pad 1.3 um under its
capacitor, the via stack to TopMetal1 met the capacitor's Metal5 bottom plate,
and LVS found inp on eight bases. Fix: pads 2.3 um off the MIM. TopMetal1's
1.64 um width and spacing also set the col stub, which leaves the trunk below
the shunt capacitor.

**vdbl comes down slowly at the enable edge.** Disabled, vdbl floats near
VCC - VBE (2.10 V at tt). After vtail rises at 0.2 ns the 0.5 mA sink pulls it
down through its own 0.3 pF and the two 0.94 pF input capacitors, so it reaches
its settled 1.32 V only after about 4.5 ns (dbl_start, tt), 0.72 to 0.82 V over it
at first. The current is held all the while, and the output reaches 90 % of its
settled amplitude at 3.25 ns at tt and ss_cold, before the drive is complete at
3.5 ns; a faster vdbl would cost another sink.

**The chain at ff_cold with 110 uA ran the cells past 3 mA.** With 20 tails (100 x IREF)
on 8 cells a side, the cells that the drive turns on hardest carried over 3 mA at their peak
in the chain's cold start, and the output stood well over the +5 dBm at which the tied
collectors stay under 3.0 V. Fix: 16 tails (80 x IREF) on 10 cells a side. The chain's
scratch run at ff_cold then gave 2.75 mA a cell and +5.81 dBm (extracted, the previous bias
block), and the rows above. This gives back part of the margin at 0.25 V of drive (-3.24 dBm
at ss_hot), which the chain does not reach, since its drive is about 0.31 to 0.35 V.

**The match moved when the col route was counted.** The extraction gives the 44 um of
TopMetal1 from the collector bus up to col its capacitance but not its inductance, about
22 pH. With the port on the top edge and that length in the col line model, the 55 pH coil
put the match off centre. Fix: 31 pH, with the shunt capacitor trimmed to 2 um and a 3.6 um
slot; the loss is 0.88 to 1.00 dB over the corners (dbl_match).

The entries below come from the previous revision, whose bases sat on a fixed
fraction of the bias line.

**Node impedance too high.** The series capacitor alone with an 85 pH coil put 57 ohm at the
node, 0.40 V of swing and 3.03 V of peak VCE at ff_cold. Fix: a 20 fF shunt capacitor and an
8 um series capacitor bring the node to 50 ohm.

**30 GHz rejection short at wcs.** A 70 pH feed coil gave 9.7 dB of rejection at wcs. Fix:
65 pH gives at least 10.5 dB.

**vdbl at 0.58 V is too low.** It gives about 4.5 mA of I2, roughly 4 dB short. The doubler
needs 0.625 V at tt.

**Thermal settling in the drive sweep.** The 4.9 ns thermal time constant of a cell would need
20 ns per drive step. Fix: each cell's thermal node starts from an .ic iterated with the drive
amplitude.

**The collectors passed 3 V at ff_cold.** The tied collectors swing about VCC plus 0.4 V, and
VCC is 2.625 V there (3.04 V at 0.3 dBm in the drive sweep). Fix: the feed coil returns to VCC
through 33 ohm, bypassed, so the collectors sit about 0.3 V lower at full drive; 2.86 V at
+2 dBm.

**The output rose for 20 ns as the cells warmed.** A doubler cell warms about 10 K with a
time constant near 10 ns, and class C turns that into about 0.3 dB. Fix, in part: 8 ohm of rsil
under each emitter, which takes a third off the sensitivity to vdbl and to temperature.

**The layout script draws the coupling capacitors at their own size only.** Tried as a planted
fault, coupling capacitors of 25 x 2.5 um came out of `layout/dbl.py` with both plates on one
net (the extraction shows a capacitor from inp to inp), so each base sat on its input. LVS
flags that in a whole run. Not mended: the script is written for the committed 25 x 25 um, and
the planted model fault is now the feed coil's value.

## Chain

**The chain bench took 16 CPU-minutes.** The tank noise changed every 0.25 ps and forced a
breakpoint at every step. Fix: a new noise sample every 2 ps, still white far past 90 GHz, and
1.2 ns trim runs (the oscillator settles by 0.6 ns after its kick). The bench now takes about
10 CPU-minutes, over the 5 minutes the architecture aims at.

**The doubler collector peak reached 3.03 V at tt.** With vdbl at 0.62 V the chain gave
+3.1 dBm and the peak VCE of the doubler passed the 3.0 V allowed under the low-impedance rule.
Fix: vdbl 20 mV lower at tt (the class-B stack lost its 1 kohm).

**The chain stalled at ss_cold and ss_hot.** ngspice stopped with 'timestep too small' at 1.9
to 5.5 ns, first on the vdbl follower's tail-cell sinks, whose collectors sat on vdbl 0.3 to
0.4 V under their bases, then on oscillator tails and amplifier CE cells that touch saturation
on a swing peak during start-up. Fix: the vdbl follower sinks into a 200 ohm rppd instead of
tail cells, and the chain decks run with gmin at 1e-10 S and 1 Gohm from every node to ground
(under 1 uA in all). Trapezoidal or Gear integration, tighter tolerances and gmin alone did
not get through.

**Thin-oxide devices at exactly VLOGIC.** At ff_cold VLOGIC is 1.32 V, the stress limit, so
the enable inverter and the switch gates read 1.32 to 1.36 V with edge coupling. Fix: the enable
logic runs from a local rail about 3 % under VLOGIC (2 kohm feed, 60 kohm bleed, 0.3 pF).

**Stress read over the whole run.** Measured from the enable edge, vce_peak_v read 2.5 V on
the bias devices, which sit at VCC with no current until the line comes up. The helper also
charges the line from its collector reservoir at VCC, so for about 0.1 ns it conducts near
0.5 mA with 2 to 2.5 V across it. The chain bench now judges npn stress over the steady last
2 ns and prints the start-up peak apart as vce_startup_v. Open: during start-up the doubler
collectors reach 3.3 to 3.7 V, over the 3.0 V allowed under the low-impedance rule.

**The reference npn at the corners.** With 5 kohm ahead of its collector, the reference npn
reached 1.62 to 1.73 V of VCE at ss_cold, ss_hot and ff_cold, where the pin sits higher. Fix:
8 kohm, for at most 1.50 V.

**t_on at ff_cold is 7.1 ns (extracted).** The carrier keeps rising for the whole run at
ff_cold (2.8 dBm at 3 ns, 4.7 dBm at 20 ns), because the amplifier's tails and the doubler's
cells warm after EN and the doubler multiplies the drive's rise about three times. Tried: the
held bias (6.3 ns at tt on the first run of this chain), degenerated amplifier tails and doubler
emitters (4.5 ns at tt, 7.0 ns at ff_cold), degenerated oscillator tails (4.8 ns at tt, 7.1 ns
at ff_cold). A bias that warms with the tails, or a doubler drive that does not follow the
amplifier's tail current, is the next step. Fixed by the ratio mirror and the held doubler,
and now read against a thermal steady state (next entry).

**The chain bench took 13 CPU-minutes on the schematic.** Fix: reltol 1e-3 in the chain's own
decks (over 5 ns at tt it moved p_out by 0.05 dB and the frequency by 0.2 %) and tank noise
every 10 ps; 7.8 CPU-minutes at tt on the extracted blocks, still over the 6 minutes aimed at.

**The chain bench ran past its 20 minutes at tt in a whole sign-off run.** In scratch runs of
the chain deck on the extracted blocks, the 20 ns run took 13.6 minutes at tt with six other runs on the machine (seed 1), 14.0
with seed 2 and 12.5 with no tank noise, so nothing hung: eight parallel runs pushed the
nominal tt run and sample 1 past the limit. Each time point cost about 18 ms, half of it in the
default sparse solver's factorisation. A 1 ps step limit in place of 0.5 ps moved the output
frequency by -0.43 GHz and p_out by -0.44 dB at tt (Gear's phase error at 33 points a period)
and was dropped. Fix: KLU in every transient deck (the same time points and results within
1e-7 V over 2 ns at tt, at half the time; .noise keeps the default solver), and the tank noise
only over the first 3 ns, where it seeds the start-up (t_on at tt was 4.76 ns with noise and
without), as seeded PWL points: its breakpoints had cost 12 % more time points. The chain bench now
takes 6.4 CPU-minutes at tt with three other runs going (1.6 for the trim runs) and 6.3 alone
(`make chain`), and a whole `make check` 17.3 minutes on 8 cores and 113 CPU-minutes.

**The disabled VCC current read 10.8 to 12.5 uA after EN fell** (extracted, the previous
sign-off run). The off bench read it at 35-40 ns, where the diodes of vbb and vamp still recharge their bypass capacitors: a diode
charging a capacitor gives a current that falls as 1/t, 3 to 5 uA over the static current at
40 ns and 0.3 to 0.7 uA at 190 ns (ff_cold, ss_hot; scratch runs of the fall state to
200 ns on the extracted blocks). The static current with EN low is 7.5 to
8.8 uA (float and no-logic states, extracted, the sign-off run named in the README), of which about 5 uA is the pass-gate string that keeps the
helpers biased. Fix: the fall state runs to 200 ns and reads 180-200 ns.

**Extraction renames devices.** Magic numbers the devices of a cell that labels none, so the
stress rows classify npn devices by their base net, not their name, and every block labels
the internal nets that benches read (tail emitters, the doubler's emitters).

**The oscillator bench did not finish on the extracted blocks.** Its loop over codes with the
bias switched off and on ran past 30 minutes. Fix: the chain's trim runs report the tails'
least VCE while oscillating, the chain covers every MOS device, and the bench is gone.

**t_on was read against an unsettled carrier.** The carrier kept rising for about 50 ns as
the cells warmed, so a 20 ns run read t_on against a value that was still moving. Fix: the
chain bench starts from EN low for 8 ns, presets every npn's thermal node from its own
dissipation over the cold start's last 2 ns (mean rise plus the rest of a 4.87 ns exponential),
and runs up to two 6 ns steady runs from the preset, the second only if the first moved the
output over 0.05 dB or left a cell over 2 K from its target. Every steady figure comes from the
last steady run and t_on from the cold start against it. `make thermal` runs the cold start
to 50 ns beside the preset, at tt and ff_cold, on a configuration of its own
(`corners/thermal.toml`), since a run that long needs more than the sign-off's 20 minutes a
bench. On this design (2026-12-21, extracted) the cold start's 48-50 ns output and the
preset steady run agree to 0.000 dB at tt (+3.065 dBm both) and 0.001 dB at ff_cold
(+5.310 dBm both), well inside the 0.05 dB asked of them, and the preset from the 8 ns cold
start of the sign-off run gave +3.076 and +5.316 dBm. At 8 ns the cold start is still 0.21 to
0.32 dB under its steady value (drift), and the steady run moves 0.001 to 0.002 dB over its
last 4 ns (settle).

**An operating point failed on a small change of the circuit.** At tt the cold start's
operating point (EN low) failed with "timestep too small" on a bias npn, once with the tank
noise's first sample in the circuit and again after the header's divider changed, while the same
deck without either converged. The Newton steps ran a thermal node away. Fix: every chain and
off deck that starts from an operating point without a thermal preset sets each npn's thermal
node to ambient with .nodeset, and the tank noise starts at zero. The listing deck no longer
runs an operating point at all.

**The EN pin read 4.45 uA at the end of the cold start** (ff_cold, extracted). The pin's
0.84 Mohm pull-down is twenty rppd strips, whose own capacitance still charged 6 to 8 ns
after the edge. The settled current is 1.80 uA. Fix: the chain reads each pin from the cold
start only ahead of the enable edge, and high from the steady runs.

**Routes.** Each coil and line now has a line model of its route (a pi section of 0.5 pH and
0.1 fF a um): the base coils 23.5 and 11 um, the feed coil 54 and 10 um, the load coils 36 and
10 um, the oscillator's collectors 94 um to the buffer, the buffer to the amplifier 40 um, the
amplifier to the doubler 50 um, the output 50 um and the trap 14 um. `make routes` runs the
chain at ss_hot and ff_cold on codes 0 and 3 with every route 0.7 and 1.3 times as long
(extracted, the bias block as schematic, scratch runs of the target's commands before the
last change to the bias block's disable path, which is off in these runs):

| Corner, code, routes | f_out (GHz) | p_out (dBm) | t_on (ns) | cm2f (mV) |
|---|---|---|---|---|
| ss_hot, 0, 0.7 | 61.64 | -0.84 | 1.54 | 10.8 |
| ss_hot, 0, 1.3 | 59.26 | -2.90 | 1.54 | 44.3 |
| ss_hot, 3, 0.7 | 56.78 | -3.82 | 1.50 | 2.4 |
| ss_hot, 3, 1.3 | 54.66 | +0.10 | 3.09 | 40.5 |
| ff_cold, 0, 0.7 | 67.65 | +4.84 | 0.84 | 15.3 |
| ff_cold, 0, 1.3 | 65.01 | +2.59 | 0.72 | 82.1 |
| ff_cold, 3, 0.7 | 62.73 | +3.28 | 0.69 | 5.8 |
| ff_cold, 3, 1.3 | 60.32 | +5.11 | 1.21 | 72.2 |

Code 0 stays above 58 GHz at ss_hot with routes 1.3 times as long, and the code the bench
picks (0 at ss_hot, 3 at ff_cold) stays in band at both ends, at -2.90 to +5.11 dBm. The
longer routes move the output's peak down with the tank, so at ss_hot code 3 gains and code 0
loses. The 2f common mode follows the trap's route most of all.

**The 2f common mode on the doubler bases is 31 to 39 mV, over the 20 mV row** (extracted,
chain, the held design). The trap's inductance is its route to VSS, and the route tolerance
above moves the common mode from 2 to 15 mV at 0.7 times the length to 40 to 82 mV at 1.3
times. Shortening the trap's route alone (scratch runs of the chain, the bias block as
schematic) gave 25.9 mV at tt and 16.3 mV at ff_cold with 10 um, and 20.0 mV at tt with 7 um,
where p_out fell from +3.08 to +2.77 dBm. The route stays at 14 um until the floorplan sets it.
The common mode costs about 0.6 dB of output: a doubler block run at ss_hot (scratch,
extracted) driven with the chain's 32 mV at its phase gave -1.41 dBm, and -0.79 dBm with the
common mode nulled. With the average current held, that is a fixed loss, inside the margins
of p_out at every corner.

## Model

These figures come from `signoff sim signoff/autodbl.toml model` on the extracted blocks, at the
corner named, in scratch run folders.

**The doubler driven from 50 ohm gave 1.2 dB too little.** The first model took the doubler's
2f current from a drive sweep of the doubler alone, fed from 50 ohm generators, and the match
from an AC transimpedance. At tt it gave -0.98 dBm against +0.22 dBm from the transistors. The
generators left 26 to 56 mV of 2f common mode on the doubler bases, nearly opposite to the
drive squared (-166 to -174 degrees), where the amplifier and its trap leave 23 to 34 mV at
-74 to -79 degrees. The doubler's 2f current follows that common mode as much as the drive.
The match's transimpedance under drive was also 36.8 ohm, against 43.6 ohm from AC at the
operating point. Fix: the doubler is driven by the amplifier, and Z_T is V_out / I2 from the
same runs.

**A sine at the oscillator's collectors gave 3 to 5 % too much drive.** The second model drove
the buffer from 30 ohm at the collectors with a pure sine. The model then read 0.4 to 1.1 dB
over the transistors (1.07 dB at ff_cold, drive 0.336 V against 0.324 V in the chain). The
core's collectors also carry 0.10 to 0.14 V of 2f common mode and 8 to 36 mV of 3f, and the
buffer and amplifier pass them on. With those added to the source the error fell to 0.13 to
0.57 dB. Fix: the model drives the bases of the whole chain of `circuits/autodbl.spice`, so
every stage sees its real load, source and harmonics and the bench keeps no copy of the
netlist. The error is now 0.11 to 0.16 dB at every corner.

**The loaded Q came out above the coils' own Q.** Referred to the coils' conductance alone
(1.23 to 1.29 mS), Q_L was 16 to 17.5, above the stated 15, because the trim network and the
capacitors add 0.26 to 0.49 mS of loss that the model had counted in the core. Fix: the tank's
loss is Re(Y) across the bases with the tails held off, and Q_L is 12.5 to 13.8. The phase
noise does not move, since L depends only on the noise current, the swing and dB/df, and F
falls as Q_L does.

**rppd and rsil in .noise.** Before the model relied on them, a .noise run of one rppd
(1284 ohm) and one rsil (233 ohm) alone at 30 GHz gave 4kTR to three digits at tt.

## Benches

**ngspice forgets save lists on reset.** Device-current vectors were missing after `reset`
in a stepped run and the bench printed zeros. Fix: `save` after every `reset`.

**An aborted transient printed zeros.** It left one-point vectors that `meas` turned into
zeros. Fix: each figure is checked for length before it is printed.

**A listing run with no analysis exits with status 1.** The chain bench reads the device
list from `listing e`; ngspice reports an empty netlist when no analysis follows. Fix: the
listing run solves the operating point first, which also checks it.

**The model bench ran past its 20 minutes at ff_cold in CI.** A whole sign-off took 42.5
minutes and 243 CPU-minutes for autodbl alone on 8 cores, and the blocks another 30
CPU-minutes. With eight runs at a time each ngspice run takes about 1.5 times as long as with
three, and the model's corners started only after the chain's twelve runs, so a model run took
15 to 19 minutes here and over 20 on the CI machine. The model searched all four codes, ran four
1.5 ns driven runs and a 5 ns free-running chain, though its figures had settled by 1.0 and
2 ns, and every operating point of the chain decks first spent up to 500 plain Newton
iterations that never converged before the gmin stepping that found it (a .noise deck of the
chain 27 s, 13 s without them, the same figures). Fix: the code by bisection where a bench
needs only the code (model, mismatch samples: two or three front-end runs, and a trim whose
frequency does not fall with the code fails the bench), the driven runs at 1.0 ns, the
free-running chain at 3 ns, the nominal steady run at 5 ns and a sample's at 3 ns (each window
within 0.006 dB of the longer run's), noopiter in the chain decks, `op.sp` and `ref_pm.sp`, one
operating point fewer in `ref_pm.sp`, and KLU in the bias block's deck (37 % less time, figures
equal to seven digits). A model run now takes 7.8 to 9.8 minutes in a whole sign-off, and the
whole `.ci/run` 31.3 minutes and 184 CPU-minutes (23.4 and 142 in a second run). A drive stepped through the four swings in
one 2.7 ns run was tried and dropped: 0.6 ns after each step the core's conductance was still
0.2 to 0.5 % short of the separate runs' and the output at ss_hot 0.024 dB low.

## Crossed corners

`make crossed` runs each block's own bench once, on the schematic, outside CI, at six corners
that the specification's ranges allow but the locked corners do not cross: slow HBT and MOS with
fast passives, hot, at 2.375 V; fast devices with slow passives, cold, at 2.625 V; fast devices
at 85 C and 2.375 V; slow devices cold at 2.625 V; and sf and fs MOS at typical for the trim
switches. Last run on this revision of the circuits (build/crossed): every block row was met.

| Row (block bench) | Limit | Worst of the six | Where |
|---|---|---|---|
| bias_headroom, IREF pin under VCC, 90 to 110 uA, EN high and low | >= 0.4 V | 0.660 V | slow devices, fast passives |
| osc_loop_gain, least over the four codes | >= 1.5 | 2.31 | slow devices, fast passives |
| buf_gain | >= -4 dB | -3.31 dB | slow devices, fast passives |
| amp_block_k | >= 1 | 42.0 | fast devices, slow passives |
| dbl_spur30 | <= -20 dBc | -72.7 dBc | fast devices, slow passives |

Nothing needed mending. Two figures sit near a limit without a row of their own: the bias block
alone draws 7.6 uA from VCC with EN low at fast devices, 85 C and 2.375 V (6.1 to 6.9 uA at the
others), and the whole chain's disabled current, 7.5 to 9.1 uA at the locked corners, was not
run at the crossed corners. At sf and fs the oscillator's loop gain and resonance agree
within 1 % of each other at every code, so the trim switches do not care which MOS device is
fast. An earlier run, before the pass gates were tied
to vref with EN low, gave 13.3 uA for the bias block at fast devices and 85 C: the pass-gate
string then held the passes only 0.1 V off, and their leakage at 85 C ran through to VSS.
