# autodbl

autodbl is a 60 GHz local-oscillator source IP for a V-band transceiver on IHP SG13G2. A 30 GHz
differential Colpitts oscillator with a 2-bit cap_cmim trim drives emitter followers and a
differential cascode amplifier. The amplifier drives a push-push doubler whose collectors share
one node, where the odd harmonics cancel and the second adds, and a lumped match delivers the
58 to 64 GHz carrier into 50 ohm. Everything is biased from a 100 uA reference current and
switched off by one enable pin, and the IP is off by default: with EN low, floating, or VLOGIC
absent, every tail is off.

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

## Results

Every figure below is from one `make check` of this revision on 2026-12-20 (its `signoff run
signoff/autodbl.toml`, build/signoff/autodbl), on the **extracted** netlists of the five drawn
blocks, with coils and lines as lumped models. The chain figures come from the `chain` bench: a
trim search on the front end (four 1.2 ns runs), then one 20 ns run of the whole chain from EN
low at the code nearest 61 GHz, output figures from its last 2 ns and stress over the whole run.
The model figures come from the `model` bench (the power and noise model on the extracted
blocks); its phase noise is a Leeson-type estimate on .noise. A figure in bold misses its limit
and stands in `signoff/pending`. The datasheet, `doc/datasheet.md`, gives every figure with its
minimum, typical and maximum, its source and run, with the trim table, supply currents, area
and plots.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| trim code (front-end search) | | 1 | 0 | 0 | 3 |
| output frequency (GHz) | 58 to 64 | 61.16 | 60.38 | 59.73 | 61.29 |
| output power (dBm) | >= -6 (>= -3 at tt) | +0.22 | -4.89 | -3.69 | +4.43 |
| 30 GHz spur (dBc) | <= -20 | -62.1 | -63.0 | -64.9 | -57.0 |
| 90 GHz spur (dBc) | <= -20 | -64.1 | -63.8 | -67.3 | -62.0 |
| enable to 90 % output (ns), t_on | <= 5 | 4.76 | 3.53 | 2.33 | **7.13** |
| DC power (mW) | <= 180 at tt | 111.3 | 97.4 | 100.2 | 121.0 |
| DC-to-RF efficiency (%) | >= 1 at tt (stretch, missed) | 0.95 | 0.33 | 0.43 | 2.29 |
| output change, 16-18 ns to 18-20 ns (dB), settle | <= 0.1 | 0.069 | 0.064 | 0.044 | 0.093 |
| output change, 10-12 ns to 18-20 ns (dB), drift | <= 0.5 | 0.37 | 0.33 | 0.20 | 0.50 |
| oscillator amplitude change after 5 ns (dB), osc_hold | <= 1 | 0.23 | 0.06 | 0.04 | 0.36 |
| 2f common mode on the doubler bases (mV), cm2f | <= 20 | **26.9** | 19.4 | **21.4** | **26.4** |
| bias lines within 2 % of their 20 ns value (ns after EN), bias_settle | <= 1 | **1.72** | **2.15** | **2.07** | **1.44** |
| peak VCE, bases not held low (V) | <= 1.6 | 1.455 | 1.273 | 1.335 | 1.578 |
| peak VCE, low-impedance bases (V) | <= 3.0 | 2.645 | 2.459 | 2.512 | 2.936 |
| peak sg13_lv voltage (V), chain | <= 1.32 | 1.202 | 1.213 | 1.193 | 1.319 |
| least oscillator and buffer tail VCE while oscillating (V) | >= 0.3 | 0.594 | 0.335 | 0.497 | 0.745 |
| least tail VCE at the operating point (V), op | >= 0.3 | 0.620 | 0.389 | 0.545 | 0.718 |
| IREF pin under VCC, 90 to 110 uA, EN high and low (V), op | >= 0.4 | 0.677 | 0.445 | 0.603 | 0.763 |
| line driver phase margin (deg), ref_pm | >= 45 | 65.5 | 65.5 | 65.5 | 65.1 |
| amplifier K, least, 1 to 100 GHz (amp_sp) | >= 1 | 81.0 | 73.5 | 94.9 | 69.7 |
| amplifier \|delta\|, greatest (amp_sp) | <= 1 | 0.866 | 0.870 | 0.851 | 0.869 |
| amplifier common-mode K, least (amp_sp) | >= 1 | 32.0 | 23.0 | 38.6 | 27.4 |
| doubler peak current a cell at 0.35 V drive (mA), dbl_drive | <= 3 | 2.02 | 1.73 | 1.93 | 2.11 |
| doubler 30 GHz spur at 0.35 V drive (dBc), dbl_drive | <= -20 | -69.8 | -72.8 | -76.0 | -71.5 |
| doubler bias shift at its driven peak (%), dbl_bias | <= 20 | 10.1 | 6.1 | 14.4 | 9.5 |
| VCC current 180-200 ns after EN falls (uA), off | <= 10 | 8.60 | 8.04 | 8.25 | 9.12 |
| VCC current, VLOGIC at 0 V (uA), off | <= 10 | 8.07 | 7.55 | 7.49 | 8.76 |
| VCC current, EN floating (uA), off | <= 10 | 8.07 | 7.55 | 7.49 | 8.76 |
| VLOGIC current with EN low (uA), off | <= 10 | 6.20 | 5.04 | 4.99 | 7.78 |
| peak sg13_lv voltage while disabled (V), off | <= 1.32 | 1.199 | 1.182 | 1.167 | 1.317 |
| phase noise at 10 MHz offset (dBc/Hz), model | <= -95 at ss_hot | -115.2 | -115.3 | -112.8 | -116.6 |
| model against transistors, output power (dB), model | <= 1.5 | 0.16 | 0.16 | 0.11 | 0.16 |
| output power from the model (dBm), model | >= -6 at ss_hot | +0.05 | -5.04 | -3.82 | +4.25 |
| tank loaded Q, model | | 13.1 | 13.8 | 13.4 | 12.5 |
| tank power (dBm), model | | -3.6 | -4.3 | -5.3 | -3.2 |

In the 8 mismatch samples at tt the worst 30 GHz spur is -47.5 dBc and the worst 90 GHz spur
-47.4 dBc. The planted circuit faults were caught: `tests/faults/vdbl_divider_length.patch` by
row dbl_peak_cell, and `tests/faults/feed_coil_decimal.patch` (the match's feed coil at 6.5 pH
in place of 65 pH) by row model_p_out, where the sign-off run's rerun of the model bench on the
patched copy gave -32.8 dBm at ss_hot. LVS caught the planted layout fault of the buffer
(`tests/faults/buf_layout.patch`). Each block's own configuration passed DRC, LVS and its row
at tt, ss_hot and ff_cold (SIGNOFF PASS for bias, osc, buf, amp and dbl).

Open, with what was tried, in `signoff/pending`: t_on at ff_cold, where the carrier keeps
rising about 2 dB from 3 to 20 ns as the amplifier's tails and the doubler's cells warm; vdbl,
which settles within 2 % by 1.4 to 2.2 ns (vtail, vbb and vamp by 0.64 to 1.23 ns, over 1 ns at
the slow corners); and the 2f common mode on the doubler bases through the drawn 50 um routes.
Each has had three recorded attempts. The output power at the slow corners (-4.9 and -3.7 dBm)
meets the -6 dBm limit but not the -3 dBm margin that the architecture budgets on the
schematic. The model meets the transistors within 0.2 dB at every corner. The crossed corners
(`make crossed`) and the trap's tolerance (`make trap`) are recorded in `doc/design_notes.md`.

## Set-up

Two commands, from the project's root:

| Command | What it runs |
|---|---|
| `make chain` | draws the five blocks, then the whole chain at typical on their extracted netlists: the trim search, then the 20 ns chain run |
| `make check` | the unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

The project needs ngspice 45 with the PDK's OSDI models, the IHP SG13G2 PDK under `$PDK_ROOT`,
KLayout's Python module (`$PYTHON_EXE`, or `python3` with the klayout package), Python 3 with
NumPy and pytest, and `signoff`, the sign-off command, which draws nothing and designs nothing:
it runs DRC, LVS, extraction and the benches, and judges the rows. `.ci/run` installs NumPy,
pytest and klayout from PyPI and calls `make check`. The last line that `signoff run` prints is
its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss stands on the
open list in `signoff/pending`, which `make check` prints at the end.

Other targets: `make layout` (the five GDS files under `build/gds`), `make budget` (the hand
budget below), and, outside CI: `make crossed` (each block's bench at six crossed corners),
`make trap` (the chain at tt with the trap route 0.7 and 1.4 times as long), `make codes` (the
chain at every trim code and corner, for the datasheet's trim table), `make phase_noise` (the
model's phase noise from 100 kHz to 100 MHz at every corner) and `make plots` (the datasheet's
plots from the outputs of `make check` and `make codes`; it needs matplotlib).

## Pins

| Pin | Kind | Level | Use |
|---|---|---|---|
| VCC | supply | 2.5 V +-5 % | every RF stage |
| VLOGIC | supply | 1.2 V +-10 % | trim and enable levels; may be absent while VCC is up |
| VSS | ground | 0 V | substrate and RF return |
| IREF | input | 100 uA +-10 % into the pin, at most 1 pF on it | reference current; the pin sits 0.44 V or more under VCC at every corner, enabled or not, so a PMOS mirror on VCC can feed it (row iref_headroom) |
| EN | input | VLOGIC CMOS | high: on. Low, floating, or VLOGIC absent: every tail off, VCC and VLOGIC each under 10 uA (IREF excluded) |
| TRIM1, TRIM0 | input | VLOGIC CMOS | tank trim code; code 0 (both low) gives the highest frequency |
| RFOUT | output | 50 ohm | the carrier, AC-coupled inside the match |

## Blocks

Each block is one hand-written SPICE subcircuit in `circuits/`, on npn13G2 (one Nx = 1 cell per
instance), sg13_lv MOS, rppd, rsil and cap_cmim, and one KLayout script in `layout/` that draws
it from the kit's PCells. Coils and lines are lumped models with a stated Q in
`circuits/passives.spice`, placed only in the top level `circuits/autodbl.spice`. Each block
has a configuration of its own (`signoff/BLOCK.toml`): DRC, LVS, extraction and one row from a
short bench at tt, ss_hot and ff_cold on its extracted netlist.

| Block | Design | Current at tt | Area |
|---|---|---|---|
| bias | IREF into two diodes and 1.9 kohm (half rsil, for PTAT); ten helpers follow the pin onto vref; PMOS passes switch vref onto the tail line and a 0.68 divider (vdbl); their gates sit at vref unless EN is high. vbb and vamp one VBE under VCC, vcas at VCC, and ven, a copy of VLOGIC while EN is high, for the trim logic | 5.9 mA | 6213 um^2 |
| osc | differential Colpitts, 2 x 6 cells, each on two 0.5 mA tail cells with 235 ohm; 96 fF base-emitter and 0.7 pF emitter capacitors; 138 pH base coils (Q 15) to vbb; 2-bit trim of cap_cmim pairs across the bases, switched by mirrored sg13_lv halves | 12 mA | 21418 um^2 |
| buf | emitter followers, 4 cells a side, 33 ohm base stoppers, 1.0 pF coupling into the amplifier | 8 mA | 3264 um^2 |
| amp | cascode, 12 CE cells a side on 24 tail cells of 0.5 mA with 235 ohm, 6 CB cells a side on vcas, 60 pH load coils, and a common-mode trap of 2 x 0.38 pF and 0.9 ohm whose 14 um route to VSS (a line model, about 7 pH) is its inductance | 12 mA | 9380 um^2 |
| dbl | push-push pair, 8 cells a side with 8 ohm emitter resistors, 91 ohm base feeds from vdbl, collectors tied; the feed coil (65 pH) returns to VCC through 33 ohm; the match's 97 fF series cap_cmim | about 7 mA driven | 11658 um^2 |

The five blocks take 0.052 mm^2 without coils and pads (each block's `area_um2` from its own
signoff run). Every block is mirror-symmetric about its differential axis, and the paired cells
of the oscillator core, the amplifier and the doubler interleave (ABBA). The views below are
generated: `layout/BLOCK.py --png doc/layout_BLOCK.png` writes each one with its GDS.

| bias | osc | buf | amp | dbl |
|---|---|---|---|---|
| ![bias](doc/layout_bias.png) | ![osc](doc/layout_osc.png) | ![buf](doc/layout_buf.png) | ![amp](doc/layout_amp.png) | ![dbl](doc/layout_dbl.png) |

## Budget

The budget below is printed by `model/budget.py` (`make budget`), the hand model that set each
block's target at typical before the design; its figures are not simulated.

| Block | Target at typical | Gain, loss or level |
|---|---|---|
| osc | 0.40 V base, 0.225 V collector peak a side | tank -1.9 dBm, Q 7 |
| buf | 0.201 V peak a side | -1.0 dB |
| amp | 0.34 V peak a side on the doubler bases | +4.6 dB saturated, >= 15 dB small-signal |
| dbl | I2 7.13 mA, 0.357 V at the node | +1.0 dBm at 50 ohm, DC 10.7 mA |
| match | +0.0 dBm into 50 ohm | -1.0 dB |

The budget's DC current is 48.5 mA (121 mW at 2.5 V), 0.83 % efficiency, and its Leeson estimate
at 10 MHz offset is -100.4 dBc/Hz at the 60 GHz output, 85 C and a noise factor of 15 dB.

## Benches and CPU time

CPU time of each bench at one corner: user time of `signoff sim signoff/autodbl.toml BENCH
--corner C --samples 0` on this revision, one thread a run, three or four runs at a time:

| Bench | What it runs | CPU time |
|---|---|---|
| chain | trim search (four 1.2 ns front-end runs, 1.6 min), then the 20 ns chain run (4.5 min) on the extracted blocks | 6.4 min at tt |
| off | the chain disabled three ways: EN falling at 3 ns (to 200 ns), VLOGIC at 0 V, EN floating | 2.2 min at ss_hot, 2.7 min at ff_cold |
| op | IREF headroom at 90 and 110 uA, enabled and disabled, and the operating point | 0.6 min at tt |
| model | trim search (four 1.2 ns front-end runs), four 1.5 ns runs of the whole chain with its bases driven, AC and .noise runs of the tank and the chain, then a 5 ns free-running run of the whole chain | 4.8 min at ss_hot to 6.7 min at ff_cold (wall time, four runs at a time) |
| dbl_drive, ref_pm, amp_sp, dbl_bias | doubler drive sweep, line driver step, amplifier S-parameters, doubler quiescent shift | under 1 min each (wall time of their folders in the sign-off run) |

A whole `signoff run` of every configuration (the chain at four corners and in eight mismatch
samples, every other bench at four corners, the planted faults' reruns, and the five blocks'
DRC, LVS, extraction and benches) took 24.0 minutes on 8 cores and 137.5 CPU-minutes in that
`make check`, unit tests included; four chain runs of `make codes` shared the machine for its
first ten minutes. The chain bench is over the 6 CPU-minutes aimed at by about
0.4 minutes. The transient decks use ngspice's KLU solver, which halves a chain
run against the default solver with the same time points; `.noise` keeps the default solver.

## Documents

- `doc/datasheet.md`: every figure with its minimum, typical and maximum over the corners, its
  source and run; phase noise, the trim table, supply currents, area and plots.
- `doc/design_review.rst`: the findings of the design review and the run that covers each.
- `doc/design_notes.md`: each design failure met so far, with its cause and fix, the crossed
  corners and the trap's tolerance.
- `signoff/pending`: what is not met or not built yet, with its best figure.
