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
| model | the power and noise model in `model/chain_model.py`, its parameters from block runs on the extracted netlists at the same corner (`model` bench) |

Runs, all of @@DATE@@ on this revision: **check** is `make check` (`signoff run
signoff/autodbl.toml`, build/signoff/autodbl), **thermal** is `make thermal` (build/thermal) and
**routes** is the route tolerance of `doc/design_notes.md` (Chain). The trim table's output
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
| EN | input | VLOGIC CMOS | high: on. Low, floating, or VLOGIC absent: every tail off, VCC and VLOGIC each under 10 uA (IREF excluded). 5 kohm in series and 0.84 Mohm to VSS, always on: at most 2 uA from the driver |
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

@@PERFORMANCE@@
