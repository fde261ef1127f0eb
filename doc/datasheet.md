# autodbl datasheet

autodbl is a 60 GHz local-oscillator source for a V-band transceiver on IHP SG13G2. A 30 GHz
differential Colpitts oscillator with a 2-bit trim drives emitter followers and a differential
cascode amplifier into a push-push doubler, whose tail cells hold its average current at
80 x IREF, so that its output follows neither the drive nor its own temperature closely. The
doubler's tied collectors feed a lumped match into 50 ohm. Everything runs from one 2.5 V
supply, is biased from a 100 uA reference current through a ratio mirror and is switched off by
one enable pin. The coils and lines are lumped models with a stated Q and are not part of the
drawn core; each carries a line model of its route to the block.

```
 IREF  EN          TRIM[1:0]
   |    |              |
 +-v----v-+  vtail  +--v------------+   +-----+    +---------+    +--------+   +-------+
 |  bias  |-------->| osc  30 GHz   |-->| buf |-||-| amp     |-||-| dbl    |-->| match |--> RFOUT
 | ratio  |  vbb    | Colpitts+trim |   | EF  |    | cascode |    | x2, 80 |   | lumped|    50 ohm
 | mirror |  vamp   +---------------+   +-----+    +---------+    | x IREF |   +-------+
 +--------+  vcas      ^ base coils      -||- AC coupling  ^ load  +--------+     ^ feed coil
    ven (trim logic)                                         coils, 2f trap
```

## Sources of the figures

Every figure says where it comes from:

| Source | Meaning |
|---|---|
| extraction | transistor-level ngspice run on the netlists extracted from the five drawn blocks, coils and lines as lumped models |
| schematic | the same benches on the hand-written schematics with estimated wire loads |
| model | the power and noise model in `model/chain_model.py` (`model` bench, extracted netlists, same corner and code). The oscillator's swing, the doubler's drive and 2f current and the output come from the whole chain of the top level with a source across the oscillator's bases at four swings; only the tank's loss, its susceptance slope and the noise across the bases come from AC and .noise runs of the front end. Its agreement row compares it with the same chain free-running, so it is no independent check |

Runs, all of 2026-12-21 on this design: **check** is `make check` (`signoff run
signoff/autodbl.toml`, build/signoff/autodbl), **thermal** is `make thermal` (build/thermal: the 50 ns cold start and the preset steady run
agree to 0.001 dB at tt and ff_cold) and
**routes** is the route tolerance of `doc/design_notes.md` (Chain); thermal and routes ran
with the chain bench's earlier 6 ns steady run, now 5 ns. The trim table's output
power at every code, the phase noise sweep and the crossed corners were not rerun on this
revision. The corners are those of the specification, each with its IREF:

| Corner | Process, passives, HBT | VCC | VLOGIC | Temperature | IREF |
|---|---|---|---|---|---|
| tt | typical | 2.5 V | 1.2 V | 27 C | 100 uA |
| ss_cold | slow | 2.375 V | 1.08 V | -20 C | 90 uA |
| ss_hot | slow | 2.375 V | 1.08 V | 85 C | 90 uA |
| ff_cold | fast | 2.625 V | 1.32 V | -20 C | 110 uA |

## Pins

| Pin | Kind | Level | Use |
|---|---|---|---|
| VCC | supply | 2.5 V +-5 % | every RF stage |
| VLOGIC | supply | 1.2 V +-10 % | trim and enable levels; may be absent while VCC is up |
| VSS | ground | 0 V | substrate and RF return |
| IREF | input | 90 to 110 uA into the pin, at most 1 pF on it | reference current; the pin sits at least 0.4 V under VCC at every corner, enabled or not (row iref_headroom), so a PMOS mirror on VCC can feed it |
| EN | input | VLOGIC CMOS | high: on, t_on after the EN edge with VCC and VLOGIC settled; VLOGIC reaches the enable logic through a 54 ns filter (40 kohm, 1.35 pF), and start-up with EN already high when the supplies rise is not characterised (no figure). Low, floating, or VLOGIC absent: every tail off, VCC and VLOGIC each under 10 uA (IREF excluded). 5 kohm in series and 0.84 Mohm to VSS, always on: at most 2 uA from the driver |
| TRIM1, TRIM0 | input | VLOGIC CMOS | tank trim code; code 0 (both low, or open) gives the highest frequency. 20 kohm in series and 0.79 Mohm to VSS: at most 2 uA from the driver |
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

Every figure is given at each corner, with that corner's IREF; the least and greatest over the
four columns are the minimum and maximum, and tt is typical. The chain figures are at the trim
code nearest 61 GHz that the chain bench picks (code 1 at tt, 0 at ss_cold and ss_hot, 3 at
ff_cold), read at thermal steady state; t_on, the settling of the bias lines and the start-up
peak come from the 8 ns cold start from EN low. Source: extraction, run check; the model rows
are model, from check's model bench.
A figure in bold misses its limit and stands in `signoff/pending`.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| trim code (front-end search) |  | 1 | 0 | 0 | 3 |
| output frequency (GHz) | 58 to 64 | 61.57 | 60.91 | 60.42 | 61.49 |
| output power (dBm) | >= -6 (>= -3 budget) | +3.08 | +1.14 | -0.77 | +5.32 |
| 30 GHz spur (dBc) | <= -20 | -54.3 | -55.9 | -59.1 | -52.8 |
| 90 GHz spur (dBc) | <= -20 | -55.6 | -60.0 | -62.6 | -50.9 |
| enable to 90 % output (ns), t_on, from the EN edge with VCC and VLOGIC settled | <= 5 (3 aimed at) | 1.67 | 2.84 | 2.60 | 1.61 |
| DC power (mW) | <= 180 at tt | 113.2 | 95.8 | 96.0 | 131.7 |
| DC-to-RF efficiency (%) | >= 1 at tt (stretch) | 1.79 | 1.36 | 0.87 | 2.58 |
| doubler drive, peak a side (V) |  | 0.283 | 0.249 | 0.227 | 0.296 |
| output change over the steady run (dB), settle | <= 0.1 | 0.003 | 0.004 | 0.004 | 0.002 |
| cold start end against the steady run (dB), drift | <= 0.5 | 0.248 | 0.314 | 0.299 | 0.214 |
| oscillator amplitude from 5 ns to 8 ns against settled (dB), osc_hold | <= 1 | 0.19 | 0.34 | 0.27 | 0.15 |
| 2f common mode on the doubler bases (mV), cm2f | <= 20 | **39.1** | **38.0** | **32.9** | **31.2** |
| bias lines within 2 % after EN (ns), bias_settle | <= 1 | **1.72** | **2.54** | **2.07** | **1.31** |
| peak current a doubler cell, cold start (mA), dbl_cell_start | <= 3 | 2.39 | 1.96 | 1.64 | **3.04** |
| vdbl over its settled value in the cold start (mV) |  | 523 | 480 | 561 | 488 |
| peak VCE, bases not held low (V) | <= 1.6 | 1.449 | 1.495 | 1.331 | 1.496 |
| peak VCE, low-impedance bases (V) | <= 3.0 | 2.500 | 2.375 | 2.374 | 2.625 |
| peak sg13_lv voltage (V), chain | <= 1.32 | 1.207 | 1.252 | 1.147 | 1.320 |
| least oscillator and buffer tail VCE while oscillating (V) | >= 0.3 | 0.618 | 0.385 | 0.544 | 0.751 |
| thermal residual of the steady run (K) |  | 2.69 | 2.96 | 2.61 | 3.13 |
| EN current, chain (uA) |  | 1.46 | 1.21 | 1.19 | 1.80 |
| least tail VCE at the operating point (V), op | >= 0.3 | 0.635 | 0.428 | 0.590 | 0.702 |
| IREF pin under VCC, 90 to 110 uA, EN high and low (V), op | >= 0.4 | 1.129 | 0.902 | 0.993 | 1.271 |
| line driver phase margin (deg), ref_pm | >= 45 | 65.5 | 65.5 | 65.5 | 65.5 |
| amplifier K, least, 1 to 100 GHz (amp_sp) | >= 1 | 104.3 | 97.7 | 130.3 | 85.0 |
| amplifier \|delta\|, greatest (amp_sp) | <= 1 | 0.863 | 0.868 | 0.853 | 0.864 |
| amplifier common-mode K, least (amp_sp) | >= 1 | 8.4 | 6.5 | 14.3 | **-2.2** |
| doubler peak current a cell at 0.35 V drive (mA), dbl_drive | <= 3 | 1.69 | 1.52 | 1.41 | 2.00 |
| doubler 30 GHz spur at 0.35 V drive (dBc), dbl_drive | <= -20 | -53.9 | -51.5 | -50.6 | -54.7 |
| doubler bias shift at its driven peak (%), dbl_bias | <= 20 | 0.7 | 0.7 | 0.7 | 0.7 |
| VCC current 180-200 ns after EN falls (uA), off | <= 10 | 5.46 | 5.34 | 4.81 | 6.58 |
| VCC current, VLOGIC at 0 V (uA), off | <= 10 | 4.83 | 4.80 | 3.75 | 6.24 |
| VCC current, EN floating (uA), off | <= 10 | 5.02 | 4.80 | 3.75 | 6.24 |
| VCC current, EN released from high (uA), off | <= 10 | 6.35 | 6.64 | 6.48 | 7.10 |
| VLOGIC current with EN low (uA), off | <= 10 | 4.12 | 3.16 | 2.43 | 6.55 |
| EN current from its driver, every state (uA), off | <= 2 | 1.46 | 1.21 | 1.19 | 1.80 |
| TRIM current from its driver, every state (uA), off | <= 2 | 1.52 | 1.26 | 1.24 | 1.87 |
| trim gates with both TRIM pins open, EN high (V), off | <= 0.1 | 0.000 | 0.000 | 0.000 | 0.000 |
| peak sg13_lv voltage while disabled (V), off | <= 1.32 | 1.207 | 1.246 | 1.195 | 1.320 |
| phase noise at 10 MHz offset (dBc/Hz), model | <= -95 at ss_hot | -115.7 | -115.5 | -113.4 | -117.8 |
| model against the same chain free-running, output power (dB), model | <= 1.5 | 0.006 | 0.008 | 0.010 | 0.001 |
| output power from the model (dBm), model | >= -6 at ss_hot | +3.02 | +1.10 | -0.82 | +5.25 |
| tank loaded Q, model |  | 11.9 | 12.6 | 12.4 | 11.2 |
| tank power (dBm), model |  | -2.24 | -3.42 | -4.06 | -0.85 |

In the 8 fixed-seed mismatch samples at tt (check) the output power is +2.45 to +3.42 dBm, the
worst 30 GHz spur -42.7 dBc and the worst 90 GHz spur -45.7 dBc. The spurs of the nominal runs,
-51 dBc and under, are near the resolution of the 2 ns record (lines 60 to 90 dB under the
carrier at multiples of f/5 come from its sampling), so spurs under about -55 dBc are not
resolved.

The output is held: the doubler's average current is 80 x IREF whatever its drive and its
cells' temperature, and the tails follow IREF through the ratio mirror. At tt, IREF at 90 and 110 uA gives +1.95 and +4.05 dBm against +3.08 dBm at 100 uA (chain, extraction, `signoff sim signoff/autodbl.toml chain --corner tt --at iref=90e-6,110e-6`), about 0.1 dB per %, and the doubler alone moves 0.57 to 0.65 dB per dB of drive (dbl_hold, `signoff/dbl.toml`).

## Phase noise

Phase noise is a Leeson-type model estimate built on .noise, not a simulation of the
oscillator's noise:

    L(fm) = 2 F k T / P_tank (1 + (f0 / (2 Q_L fm))^2),  plus 6 dB for the doubling

P_tank is the tank's loss at the swing where the core's conductance, read from the whole chain
driven across the oscillator's bases, meets that loss; the loss, Q_L and F come from AC and
.noise runs of the extracted front end across the bases at the oscillation frequency (F from
the .noise density of every device and resistor there). The
estimate is linear, so flicker noise and the noise that the switching core folds onto the
carrier are not in it; a real oscillator will sit above this line near the carrier. The 10 MHz
figure at each corner is in the table above. The sweep from 100 kHz to 100 MHz (`make
phase_noise`) was not rerun on this design.

## Trim table

Output frequency in GHz of each code at each corner, from the front end's trim runs (check).
Bold marks the code that the chain bench picks, the one nearest 61 GHz. The output power at
every code (`make codes`) was not rerun on this design; the route tolerance runs give codes 0
and 3 at ss_hot and ff_cold with the routes 0.7 and 1.3 times as long (`doc/design_notes.md`).

| Code (TRIM1 TRIM0) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0 (0 0) | 63.27 | **60.89** | **60.40** | 66.29 |
| 1 (0 1) | **61.56** | 59.20 | 58.72 | 64.62 |
| 2 (1 0) | 59.80 | 57.47 | 57.00 | 62.87 |
| 3 (1 1) | 58.42 | 56.13 | 55.68 | **61.48** |

## Supply currents

Enabled: the steady run at the picked code (chain). Disabled: the off bench, IREF excluded.
Run check.

| Supply | State | tt | ss_cold | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| VCC | enabled, oscillating (mA) | 45.2 | 40.3 | 40.4 | 50.1 |  |
| VLOGIC | enabled, oscillating (mA) | 0.162 | 0.156 | 0.153 | 0.163 |  |
| VCC | EN low, 180-200 ns after it falls (uA) | 5.46 | 5.34 | 4.81 | 6.58 | <= 10 |
| VCC | VLOGIC at 0 V (uA) | 4.83 | 4.80 | 3.75 | 6.24 | <= 10 |
| VCC | EN floating (uA) | 5.02 | 4.80 | 3.75 | 6.24 | <= 10 |
| VCC | EN released from high (uA) | 6.35 | 6.64 | 6.48 | 7.10 | <= 10 |
| VLOGIC | EN low (uA) | 4.12 | 3.16 | 2.43 | 6.55 | <= 10 |

## Area

From the drawn layouts (`make layout`, the bounding box of each block's top cell). Coils,
lines and pads are outside the blocks, and the blocks are not yet drawn as one core.

| Block | Width x height (um) | Area (um^2) |
|---|---|---|
| bias | 225.7 x 138.6 | 31275 |
| osc | 106.0 x 166.5 | 17644 |
| buf | 107.2 x 54.6 | 5857 |
| amp | 152.2 x 61.6 | 9380 |
| dbl | 142.0 x 75.7 | 10752 |
| all five | | 74908 (0.075 mm^2) |

## Plots

Made by `make plots` (`doc/plots.py`) from the outputs of check and the drawn blocks.

| | |
|---|---|
| ![output spectrum](plot_spectrum.png) | ![start-up](plot_startup.png) |
| ![trim](plot_trim.png) | ![amplifier stability](plot_amp_stability.png) |

![the five blocks](plot_layout_core.png)

## Open items

The rows below are open in `signoff/pending`, each with what was tried; every row of the
specification is met at every corner.

| Row | Limit | Best figure | Why |
|---|---|---|---|
| dbl_cell_start | <= 3 mA | 3.04 mA at ff_cold (2.39 at tt) | the oscillator starts on code 0 before the trim gates are up and overshoots |
| amp_k_cm | >= 1 | -2.18 at 56.5 GHz, ff_cold (6.5 to 14.3 elsewhere) | the held doubler's cells are followers onto a capacitive emitter node, a negative common-mode resistance near 2f at the fast corner |
| cm2f | <= 20 mV | 31 to 39 mV | the trap's route and the route to the doubler, which the floorplan sets; about 0.6 dB of output |
| bias_settle | <= 1 ns | 1.31 to 2.54 ns | the tail line comes up through the enable logic, the rail switch and the mirror's loop |

Not built yet, and listed in `signoff/pending` under the design review's numbers: the five
blocks drawn as one core with a floorplan (G2; the route lengths are each block's own), and a
model built as a cascade of block runs (G4, H5; the model's agreement row compares it with the
same chain free-running).
