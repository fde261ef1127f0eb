# autodbl datasheet

autodbl is a 60 GHz local-oscillator source for a V-band transceiver on IHP SG13G2. A 30 GHz
differential Colpitts oscillator with a 2-bit trim drives emitter followers and a differential
cascode amplifier, which limits, so that the push-push doubler behind it sees a steady drive.
The doubler's tied collectors feed a lumped match into 50 ohm. Everything runs from one 2.5 V
supply, is biased from a 100 uA reference current and is switched off by one enable pin. The
coils and lines are lumped models with a stated Q and are not part of the drawn core.

```
 IREF  EN          TRIM[1:0]
   |    |              |
 +-v----v-+  vtail  +--v------------+   +-----+    +---------+    +--------+   +-------+
 |  bias  |-------->| osc  30 GHz   |-->| buf |-||-| amp     |-||-| dbl    |-->| match |--> RFOUT
 |        |  vbb    | Colpitts+trim |   | EF  |    | cascode |    | x2 CE  |   | lumped|    50 ohm
 +--------+  vamp   +---------------+   +-----+    +---------+    +--------+   +-------+
    ven      vcas vdbl   ^ base coils     -||- AC coupling  ^ load coils,    ^ feed coil
                                                              2f trap route
```

## Sources of the figures

Every figure says where it comes from:

| Source | Meaning |
|---|---|
| extraction | transistor-level ngspice run on the netlists extracted from the five drawn blocks, coils and lines as lumped models |
| schematic | the same benches on the hand-written schematics with estimated wire loads |
| model | the power and noise model in `model/chain_model.py`, its parameters from block runs on the extracted netlists at the same corner (`model` bench) |

Runs, all of 2026-12-20: **check** is `make check` (`signoff run signoff/autodbl.toml`,
build/signoff/autodbl), **codes** is `make codes` (the chain bench at every code and corner,
build/codes), **pn** is `make phase_noise` (the model bench at every corner, build/pn) and
**crossed** is `make crossed` (schematic, six crossed corners). Each ran this revision, except
that check's model bench had no output noise in its white floor yet; pn has it, and it moves
none of the model's figures in the table below by 0.01. The corners are those of the specification:

| Corner | Process, passives, HBT | VCC | VLOGIC | Temperature |
|---|---|---|---|---|
| tt | typical | 2.5 V | 1.2 V | 27 C |
| ss_cold | slow | 2.375 V | 1.08 V | -20 C |
| ss_hot | slow | 2.375 V | 1.08 V | 85 C |
| ff_cold | fast | 2.625 V | 1.32 V | -20 C |

## Pins

| Pin | Kind | Level | Use |
|---|---|---|---|
| VCC | supply | 2.5 V +-5 % | every RF stage |
| VLOGIC | supply | 1.2 V +-10 % | trim and enable levels; may be absent while VCC is up |
| VSS | ground | 0 V | substrate and RF return |
| IREF | input | 100 uA +-10 % into the pin, at most 1 pF | reference current; the pin sits at least 0.4 V under VCC, so a PMOS mirror on VCC can feed it |
| EN | input | VLOGIC CMOS | high: on. Low, floating or with VLOGIC absent, every tail is off |
| TRIM1, TRIM0 | input | VLOGIC CMOS | tank trim code; code 0 (both low) gives the highest frequency |
| RFOUT | output | 50 ohm | the carrier, AC-coupled inside the match |

EN and TRIM are static levels into CMOS inverters. The IP has no clocked logic, so it has no
logic bench, no Liberty and no digital flow.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VCC | 2.375 | 2.5 | 2.625 | V |
| VLOGIC | 1.08 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 85 | C |
| IREF into the pin | 90 | 100 | 110 | uA |
| Capacitance on IREF | | | 1 | pF |
| Load on RFOUT | | 50 | | ohm |

## Performance

Min and max are over the four corners, at the trim code nearest 61 GHz that the chain bench
picks (code 1 at tt, 0 at ss_cold and ss_hot, 3 at ff_cold). Typical is tt.

| Figure | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|
| Output frequency, picked code (GHz) | 59.73 (ss_hot) | 61.16 | 61.29 (ff_cold) | 58 to 64 | extraction |
| Output power into 50 ohm (dBm) | -4.89 (ss_cold) | +0.22 | +4.42 (ff_cold) | >= -6 (>= -3 at tt) | extraction |
| 30 GHz at the output (dBc) | -64.9 (ss_hot) | -62.1 | -57.0 (ff_cold) | <= -20 | extraction |
| 90 GHz at the output (dBc) | -67.3 (ss_hot) | -64.1 | -62.0 (ff_cold) | <= -20 | extraction |
| Enable to 90 % of the output (ns) | 2.33 (ss_hot) | 4.76 | 7.13 (ff_cold) | <= 5 | extraction |
| DC power (mW) | 97.4 (ss_cold) | 111.3 | 121.0 (ff_cold) | <= 180 at tt | extraction |
| DC-to-RF efficiency (%) | 0.33 (ss_cold) | 0.95 | 2.29 (ff_cold) | >= 1 at tt (stretch) | extraction |
| Output change 10-12 to 18-20 ns (dB) | 0.20 (ss_hot) | 0.37 | 0.50 (ff_cold) | <= 0.5 | extraction |
| Oscillator amplitude change after 5 ns (dB) | 0.04 (ss_hot) | 0.23 | 0.36 (ff_cold) | <= 1 | extraction |
| Doubler drive, peak a side (V) | 0.251 (ss_hot) | 0.290 | 0.324 (ff_cold) |  | extraction |
| 2f common mode on the doubler bases (mV) | 19.4 (ss_cold) | 26.9 | 26.9 (tt) | <= 20 | extraction |
| Bias lines within 2 % after EN (ns) | 1.44 (ff_cold) | 1.72 | 2.15 (ss_cold) | <= 1 | extraction |
| Peak VCE, bases not held low (V) | 1.273 (ss_cold) | 1.455 | 1.578 (ff_cold) | <= 1.6 | extraction |
| Peak VCE, low-impedance bases (V) | 2.459 (ss_cold) | 2.645 | 2.936 (ff_cold) | <= 3.0 | extraction |
| Peak sg13_lv voltage (V) | 1.193 (ss_hot) | 1.202 | 1.319 (ff_cold) | <= 1.32 | extraction |
| Phase noise at 10 MHz offset, output (dBc/Hz) | -116.6 (ff_cold) | -115.2 | -112.8 (ss_hot) | <= -95 at ss_hot | model |
| Model against transistors, output power (dB) | 0.11 (ss_hot) | 0.16 | 0.16 (tt) | <= 1.5 | model |
| Output power from the model (dBm) | -5.04 (ss_cold) | +0.05 | +4.25 (ff_cold) | >= -6 at ss_hot | model |
| Tank swing, differential peak (V) | 0.619 (ss_hot) | 0.732 | 0.746 (ff_cold) |  | model |
| Tank power (dBm) | -5.3 (ss_hot) | -3.6 | -3.2 (ff_cold) |  | model |
| Tank loaded Q | 12.5 (ff_cold) | 13.1 | 13.8 (ss_cold) |  | model |
| Noise factor F (dB) | 4.0 (ff_cold) | 4.6 | 5.1 (ss_cold) |  | model |
| Amplifier K, least, 1-100 GHz | 69.7 (ff_cold) | 81.0 | 94.8 (ss_hot) | > 1 | extraction |
| Amplifier \|delta\|, greatest, 1-100 GHz | 0.851 (ss_hot) | 0.866 | 0.870 (ss_cold) | < 1 | extraction |
| Amplifier common-mode K, least | 23.0 (ss_cold) | 32.0 | 38.6 (ss_hot) | >= 1 | extraction |
| Amplifier gain at 30.5 GHz (dB) | 5.4 (ss_hot) | 8.8 | 11.6 (ff_cold) |  | extraction |
| IREF pin under VCC (V) | 0.445 (ss_cold) | 0.677 | 0.763 (ff_cold) | >= 0.4 | extraction |
| Least tail VCE at the operating point (V) | 0.389 (ss_cold) | 0.620 | 0.718 (ff_cold) | >= 0.3 | extraction |
| Line driver phase margin (deg) | 65.1 (ff_cold) | 65.5 | 65.5 (tt) | >= 45 | extraction |

Run check: extraction rows from the chain, amp_sp, op and ref_pm benches, model rows from the
model bench. At six crossed corners (schematic, crossed) every block's own row was met; the
worst figures are in `doc/design_notes.md`. In the 8 fixed-seed mismatch samples at tt (check) the worst 30 GHz spur is
-47.5 dBc and the worst 90 GHz spur -47.4 dBc. The model's figures are those at the swing where
the model's oscillator settles; "model against transistors" compares the model's output power
with a free-running run of the whole chain at the same corner and code in the same bench.

The spurs of the nominal runs, -57 dBc and under, are at the resolution of the record. The
same 2 ns record shows lines 60 to 90 dB under the carrier at multiples of f/5 (6.1 GHz at tt),
which nothing in the circuit makes. Five periods are 327 time points of 0.5 ps, so we take
them for the record's sampling, and spurs under about -55 dBc are not resolved. The mismatch
samples' -47 dBc are above that level.

## Phase noise

Phase noise is a Leeson-type model estimate built on .noise, not a simulation of the
oscillator's noise:

    L(fm) = 2 F k T / P_tank (1 + (f0 / (2 Q_L fm))^2),  plus 6 dB for the doubling

P_tank and Q_L come from the driven and AC runs of the extracted oscillator, and F from the
.noise density of every device and resistor across the bases at the oscillation frequency.
The .noise densities on the doubler bases (buffer and amplifier) and at the output (doubler
and match), with the oscillator's bases held, add a white floor near -146 to -150 dBc/Hz. The estimate is
linear: .noise sees each device at its operating point, so noise that the switching core folds
onto the carrier, and flicker noise, are not in it. F from .noise is 4 to 5 dB against the
15 dB that the architecture's budget assumed, and the 10 MHz figure has 18 dB of margin. A
real oscillator will sit above this line near the carrier, where flicker noise is upconverted.

L(fm) in dBc/Hz at the output, run pn (model, from the extracted blocks), which prints it at
four points a decade.

| Offset | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0.1 MHz | -75.2 | -75.3 | -72.8 | -76.6 |
| 1 MHz | -95.2 | -95.3 | -92.8 | -96.6 |
| 10 MHz | -115.2 | -115.3 | -112.8 | -116.6 |
| 100 MHz | -135.0 | -135.1 | -132.7 | -136.1 |

## Trim table

Output frequency in GHz of each code at each corner, from the front end's trim runs (check),
and the output power in dBm of the whole chain run at that code (codes). Bold marks the code
that the chain bench picks, the one nearest 61 GHz.

| Code (TRIM1 TRIM0) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0 (0 0) | 62.92 GHz, -3.0 dBm | **60.37 GHz, -4.9 dBm** | **59.69 GHz, -3.7 dBm** | 66.27 GHz, -5.7 dBm |
| 1 (0 1) | **61.16 GHz, +0.2 dBm** | 58.60 GHz, -1.1 dBm | 57.94 GHz, -1.0 dBm | 64.51 GHz, -1.3 dBm |
| 2 (1 0) | 59.35 GHz, +2.9 dBm | 56.81 GHz, +1.9 dBm | 56.17 GHz, +1.2 dBm | 62.70 GHz, +2.3 dBm |
| 3 (1 1) | 57.95 GHz, +4.5 dBm | 55.44 GHz, +3.4 dBm | 54.79 GHz, +2.2 dBm | **61.28 GHz, +4.4 dBm** |

The output power falls by 6 to 10 dB from code 3 to code 0 at every corner, so the chain's
gain falls with frequency across the band. Which of the match, the amplifier's load and the
doubler sets that slope has not been analysed. At 64.5 GHz (ff_cold, code 1) the chain still
gives -1.3 dBm.

## Supply currents

Average currents over the last 2 ns of the chain run at the picked code (enabled), and from
the off bench (disabled), IREF excluded, run check.

| Supply | State | tt | ss_cold | ss_hot | ff_cold | Limit | Source |
|---|---|---|---|---|---|---|---|
| VCC | enabled, oscillating (mA) | 44.4 | 40.9 | 42.1 | 46.0 |  | extraction |
| VLOGIC | enabled, oscillating (mA) | 0.157 | 0.153 | 0.150 | 0.156 |  | extraction |
| VCC | EN low, 180-200 ns after it falls (uA) | 8.60 | 8.04 | 8.25 | 9.12 | <= 10 | extraction |
| VCC | VLOGIC at 0 V (uA) | 8.07 | 7.55 | 7.49 | 8.76 | <= 10 | extraction |
| VCC | EN floating (uA) | 8.07 | 7.55 | 7.49 | 8.76 | <= 10 | extraction |
| VLOGIC | EN low (uA) | 6.20 | 5.04 | 4.99 | 7.78 | <= 10 | extraction |

## Area

From the drawn layouts (`make layout`, the bounding box of each block's top cell). The core
is the sum of the five blocks; coils, lines and pads are outside it.

| Block | Width x height (um) | Area (um^2) |
|---|---|---|
| bias | 152.5 x 40.7 | 6213 |
| osc | 201.9 x 106.1 | 21418 |
| buf | 60.4 x 54.0 | 3264 |
| amp | 152.2 x 61.6 | 9380 |
| dbl | 108.4 x 107.6 | 11658 |
| core | | 51933 (0.052 mm^2) |

## Plots

Made by `make plots` (`doc/plots.py`) from the outputs of check, codes, pn and the layouts.

| | |
|---|---|
| ![output spectrum](plot_spectrum.png) | ![start-up](plot_startup.png) |
| ![trim](plot_trim.png) | ![amplifier stability](plot_amp_stability.png) |
| ![phase noise](plot_phase_noise.png) | |

![drawn core](plot_layout_core.png)

## Open items

Three rows of the specification's sign-off stay open after three recorded attempts each
(`signoff/pending`, `doc/design_notes.md`):

| Row | Limit | Best figure | Why |
|---|---|---|---|
| t_on | <= 5 ns | 7.13 ns at ff_cold (2.3 to 4.8 ns elsewhere) | the carrier keeps rising 2 dB from 3 to 20 ns at ff_cold as the amplifier's tails and the doubler's cells warm with a time constant of about 5 to 10 ns |
| cm2f | <= 20 mV | 19.4 to 26.9 mV | the drawn 50 um route between the trap and the doubler bases (11 to 15 mV with 20 um on the schematic) |
| bias_settle | <= 1 ns | 1.44 to 2.15 ns (vdbl) | vdbl's divider charging its bypass; a 300 ohm divider took 3.3 ns and a compensated one left a 7.8 ns tail |

The efficiency stretch row is missed at tt (0.95 % against 1 %). The output power at ss_cold and
ss_hot (-4.9 and -3.7 dBm) meets the specification's -6 dBm but not the -3 dBm margin that the
architecture budgeted on the schematic.
