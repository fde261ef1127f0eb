# autodbl

autodbl is a 60 GHz local-oscillator source IP for a V-band transceiver on IHP SG13G2. A 30 GHz
differential Colpitts oscillator with a 2-bit cap_cmim trim drives emitter followers and a
differential cascode amplifier. The amplifier saturates, so the push-push doubler behind it sees a
fixed base swing. The doubler's collectors share one node, where the odd harmonics cancel and the
second adds, and a lumped match delivers the 58 to 64 GHz carrier into 50 ohm. Everything is biased
from a 100 uA reference current and switched off by one enable pin.

```
 IREF  EN          TRIM[1:0]
   |    |              |
 +-v----v-+  vtail  +--v------------+   +-----+    +---------+    +--------+   +-------+
 |  bias  |-------->| osc  30 GHz   |-->| buf |-||-| amp     |-||-| dbl    |-->| match |--> RFOUT
 |        |  vbb    | Colpitts+trim |   | EF  |    | cascode |    | x2 CE  |   | lumped|    50 ohm
 +--------+  vamp   +---------------+   +-----+    +---------+    +--------+   +-------+
             vcas vdbl   ^ base coils     -||- AC coupling  ^ load coils,    ^ feed coil
                                                              61 GHz trap
```

## Results

All figures are schematic simulations from one `signoff run signoff/autodbl.toml` of this
revision. The chain figures come from the `chain` bench: a trim search on the front end, then one
20 ns run of the whole chain from EN low at the code nearest 61 GHz, every figure from its last
2 ns, device stress included. The start-up stress is printed apart (vce_startup_v) and is open:
the doubler collectors reach 3.3 to 3.7 V then. A figure in bold misses its limit, and the miss stands in `signoff/pending`.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| trim code | | 2 | 0 | 0 | 3 |
| output frequency (GHz) | 58 to 64 | 59.93 | 62.16 | 61.61 | 61.44 |
| output power (dBm) | >= -6 (>= -3 at tt) | +1.75 | +3.77 | **-8.17** | +6.13 |
| 30 GHz spur (dBc) | <= -20 | -70.4 | -65.1 | -60.8 | -80.1 |
| 90 GHz spur (dBc) | <= -20 | -70.1 | -65.1 | -60.2 | -82.1 |
| enable to 90 % output (ns) | <= 5 | 1.55 | 1.56 | 1.41 | **14.5** |
| DC power (mW) | <= 180 at tt | 100.5 | 109.4 | 81.6 | 121.4 |
| DC-to-RF efficiency (%) | >= 1 at tt (stretch) | 1.49 | 2.18 | 0.19 | 3.38 |
| peak VCE, devices not exempt (V) | <= 1.6 | 1.43 | 1.50 | 1.43 | 1.50 |
| peak VCE, low-impedance bases (V) | <= 3.0 | 2.92 | 2.88 | 2.51 | **3.35** |
| peak MOS voltage (V) | <= 1.32 | 1.20 | 1.12 | 1.06 | 1.29 |
| power change, 16-18 ns to 18-20 ns (dB) | <= 0.1 | 0.05 | **0.22** | **1.05** | **0.35** |
| 61 GHz common mode at the doubler bases (mV) | trap above 10 | 8.0 | 29.4 | 8.0 | 8.6 |
| amplifier K, least (amp_sp) | > 1 | 64.2 | 56.8 | 75.3 | 55.7 |
| amplifier \|delta\|, greatest (amp_sp) | < 1 | 0.839 | 0.841 | 0.830 | 0.840 |
| VCC current with EN low (uA, off) | <= 10 | 0.0005 | 0.0004 | 0.0007 | 0.0005 |
| bias lines within 2 % after EN (ns, bias_on) | <= 1 | **1.37** | **2.22** | **2.38** | **1.69** |

In the 8 mismatch samples at tt the worst 30 GHz spur is -36.5 dBc and the worst 90 GHz spur
-37.8 dBc. Phase noise (-95 dBc/Hz at ss_hot) and the model's agreement are not measured yet,
because the model is not built. The block benches (`osc`, `dbl_drive`, `dbl_bias`, `op`,
`amp_sp`) print more figures, which `build/signoff/autodbl/spec/values.csv` lists after a run.

The corner misses share one cause: vdbl, the doubler's bias, comes from a translinear stack that
tracks a VBE, while the doubler wants a weaker temperature slope (about 0.62 V at ss_hot and
0.63 V at ff_cold, against 0.52 and 0.67 V now). The doubler is then underdriven at ss_hot and
overdriven, still heating at 20 ns, at ff_cold.

## Set-up

Two commands, from the project's root:

| Command | What it runs |
|---|---|
| `make chain` | the whole chain at typical: trim search, then the 20 ns chain run (about 10 CPU-minutes) |
| `make check` | the unit tests, then `signoff run` on every configuration in `signoff/` |

The project needs ngspice 45 with the OSDI models of the PDK, the IHP SG13G2 PDK under `$PDK_ROOT`,
Python 3 with NumPy and pytest, and `signoff`, the sign-off command. `.ci/run` installs NumPy and
pytest from PyPI and calls `make check`. The last line that `signoff run` prints is its verdict:
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the open list in
`signoff/pending`, which `make check` prints.

## Pins

| Pin | Kind | Level | Use |
|---|---|---|---|
| VCC | supply | 2.5 V +-5 % | every RF stage |
| VLOGIC | supply | 1.2 V +-10 % | enable and trim logic |
| VSS | ground | 0 V | substrate and RF return |
| IREF | input | 100 uA into the pin, at most 1 pF on it | reference current |
| EN | input | VLOGIC CMOS | high: on; low: every tail off, VCC current under 10 uA (IREF excluded) |
| TRIM1, TRIM0 | input | VLOGIC CMOS | tank trim code; code 0 (both low) is the highest frequency |
| RFOUT | output | 50 ohm | the carrier, AC-coupled inside the match |

## Blocks

Each block is one hand-written SPICE subcircuit in `circuits/`, on npn13G2 (one Nx = 1 cell per
instance), sg13_lv MOS, rppd, rsil and cap_cmim. Coils and lines are lumped models with a stated Q
in `circuits/passives.spice`, placed only in the top level `circuits/autodbl.spice`.

| Block | File | Design | Current at tt |
|---|---|---|---|
| bias | `bias.spice` | IREF into a degenerated npn reference with a beta helper on the tail line (vtail); vbb one VBE under VCC; vcas at VCC through 25 ohm; vamp from a follower off the IREF pin; vdbl from a follower on a class-B translinear stack. EN pulls the helper base and the line down through sg13_lv NMOS, and IREF then holds the pin near its operating voltage. | 5.8 mA |
| osc | `osc.spice` | differential Colpitts, 2 x 6 cells on tail cells, 96 fF base-emitter and 0.7 pF emitter capacitors, base coils 156 pH (Q 15) to vbb, 2-bit binary trim of cap_cmim pairs across the bases switched by sg13_lv NMOS biased near VLOGIC/2 | 12 mA |
| buf | `buf.spice` | emitter followers, 4 cells a side, 33 ohm base stoppers, 0.6 pF coupling into the amplifier | 8 mA |
| amp | `amp.spice` | cascode, 12 CE cells a side on a 12-cell tail, 6 CB cells a side on vcas, 130 pH load coils, 61 GHz common-mode trap (2 x 150 fF to a midpoint, 19 pH to VSS) | 12 mA |
| dbl | `dbl.spice` | push-push pair, 8 cells a side, 91 ohm base feeds from vdbl, collectors tied; 65 pH feed coil and 97 fF series cap_cmim as the match | about 7 mA driven |

## Budget

The budget below is printed by `model/budget.py` (`make budget`), a hand model that sets each
block's target at typical; its figures are not simulated.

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

CPU time of one run of each bench at tt, on one thread (user time of `signoff sim`, which
includes reading the PDK models):

| Bench | What it runs | CPU time at tt |
|---|---|---|
| chain | trim search (four 1.2 ns front-end runs), then the 20 ns chain run | about 10 min |
| osc | oscillator, buffer and amplifier over the four codes, with AC loop gain and tank Q | 2.3 min |
| dbl_drive | doubler drive sweep at four drive levels | 46 s |
| bias_on | whole chain for 4 ns from EN low | 55 s |
| off | whole chain for 5 ns with EN low | 5 s |
| op, amp_sp, dbl_bias | operating point, S-parameters, doubler quiescent current | 3 s each |

The chain bench is over the 5 CPU-minutes that the architecture aims at. A whole `signoff run`
(every bench at four corners, the chain in eight mismatch samples at tt, and the planted fault's
reruns) took 24.4 minutes on 8 cores and 164 CPU-minutes; `make check` adds under 5 seconds of
unit tests.

## Documents

- `doc/design_review.rst`: the findings of the design review and the run that covers each.
- `doc/design_notes.md`: each design failure met so far, with its cause and fix.
