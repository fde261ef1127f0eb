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
 | ratio  |  vbb    | Colpitts+trim |   | EF  |    | cascode |    | x2, 80 |   | lumped|    50 ohm
 | mirror |  vamp   +---------------+   +-----+    +---------+    | x IREF |   +-------+
 +--------+  vcas      ^ base coils      -||- AC coupling  ^ load  +--------+     ^ feed coil
    ven (trim logic)                                         coils, 2f trap
```

## Results

@@RESULTS@@

## Set-up

Two commands, from the project's root:

| Command | What it runs |
|---|---|
| `make chain` | draws the five blocks, then the whole chain at typical on their extracted netlists: the trim search, the 8 ns cold start from EN low and the thermally preset steady runs |
| `make check` | the unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

The project needs ngspice 45 with the PDK's OSDI models, the IHP SG13G2 PDK under `$PDK_ROOT`,
KLayout's Python module (`$PYTHON_EXE`, or `python3` with the klayout package), Python 3 with
NumPy and pytest, and `signoff`, the sign-off command, which draws nothing and designs nothing:
it runs DRC, LVS, extraction and the benches, and judges the rows. `.ci/run` installs NumPy,
pytest and klayout from PyPI and calls `make check`. The last line that `signoff run` prints is
its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss stands on the
open list in `signoff/pending`, which `make check` prints at the end.

Other targets: `make layout` (the five GDS files under `build/gds`), `make budget` (the hand
budget below), and, outside CI: `make thermal` (the chain's cold start run to 50 ns beside its
thermally preset steady run, at tt and ff_cold), `make routes` (the chain at ss_hot and ff_cold
on codes 0 and 3 with every route 0.7 and 1.3 times as long), `make crossed` (each block's bench
at six crossed corners), `make codes` (the chain at every trim code and corner), `make
phase_noise` (the model's phase noise from 100 kHz to 100 MHz at every corner) and `make plots`
(the datasheet's plots from the outputs of `make check` and the drawn blocks; it needs
matplotlib).

## Pins

| Pin | Kind | Level | Use |
|---|---|---|---|
| VCC | supply | 2.5 V +-5 % | every RF stage |
| VLOGIC | supply | 1.2 V +-10 % | trim and enable levels; may be absent while VCC is up |
| VSS | ground | 0 V | substrate and RF return |
| IREF | input | 90 to 110 uA into the pin, at most 1 pF on it | reference current; the pin sits at least 0.4 V under VCC at every corner, enabled or not (row iref_headroom), so a PMOS mirror on VCC can feed it |
| EN | input | VLOGIC CMOS | high: on. Low, floating, or VLOGIC absent: every tail off, VCC and VLOGIC each under 10 uA (IREF excluded). 5 kohm in series and 0.84 Mohm to VSS, always on: at most 2 uA from the driver |
| TRIM1, TRIM0 | input | VLOGIC CMOS | tank trim code; code 0 (both low, or open) gives the highest frequency. 20 kohm in series and 0.79 Mohm to VSS: at most 2 uA from the driver |
| RFOUT | output | 50 ohm | the carrier, AC-coupled inside the match |

## Blocks

Each block is one hand-written SPICE subcircuit in `circuits/`, on npn13G2 (one Nx = 1 cell per
instance), sg13_lv MOS, rppd, rsil and cap_cmim, and one KLayout script in `layout/` that draws
it from the kit's PCells. Coils and lines are lumped models with a stated Q in
`circuits/passives.spice`, placed only in the top level `circuits/autodbl.spice`; each coil has
a line model of its route on each end, its drawn length to the block's edge plus 10 um. Each
block has a configuration of its own (`signoff/BLOCK.toml`): DRC, LVS, extraction and rows from
short benches at tt, ss_cold, ss_hot and ff_cold on its extracted netlist.

| Block | Design | Current at tt | Area |
|---|---|---|---|
| bias | ratio mirror: IREF into R_A, a replica tail cell into R_B, an error pair driving the tail line vtail through a follower, so every tail cell carries 5 x IREF; the sense rail is switched by EN. vbb and vamp one VBE under VCC, vcas at VCC, and ven, VLOGIC switched by EN, for the trim logic | @@BIASI@@ | 31275 um^2 |
| osc | differential Colpitts, 2 x 6 cells, each on two tail cells; 96 fF base-emitter and 0.51 pF emitter capacitors; 122 pH base coils (Q 15) to vbb, 139 pH at the ports with their routes; 2-bit trim of cap_cmim pairs across the bases, switched by mirrored sg13_lv halves | 12 mA | 17644 um^2 |
| buf | emitter followers, 8 cells a side on 16 tail cells, 0.6 pF coupling into the amplifier | 8 mA | 5857 um^2 |
| amp | cascode, 12 CE cells a side on 24 tail cells, 6 CB cells a side on vcas, 24 pH load coils (47 pH at the ports with their routes), and a common-mode trap of 2 x 0.38 pF and 0.9 ohm whose 14 um route to VSS is its inductance | 12 mA | 9380 um^2 |
| dbl | push-push pair, 10 cells a side with 8 ohm emitter resistors on one emitter node, held at 80 x IREF by 16 tail cells; vdbl one VBE under the feed; 31 pH feed coil (63 pH at the ports with their routes) and the match's series cap_cmim | 8.3 mA | 10752 um^2 |

The five blocks take 0.075 mm^2 without coils and pads (each block's `area_um2` from its own
signoff run). The oscillator, buffer, amplifier and doubler are mirror-symmetric about their
differential axis, and their paired cells interleave; the bias block mirrors its matched pairs
about the replica. The views below are generated: `layout/BLOCK.py --png doc/layout_BLOCK.png`
writes each one with its GDS.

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
