Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They
worked cases by hand on the kit's npn13G2 parameters and simulated nothing. A second reading
of the plan added S1 and S2, a review of the first chain as built added F1 to F5 and the
smaller items at the end, and reviews of the drawn chain and of the revised plan added G1 to G5
and H1 to H5. Each finding below names the run that covers it and what that run
shows. Runs are the benches of ``signoff/autodbl.toml`` on the extracted blocks, from the
``signoff run`` named in the README, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - R1
     - Doubler biased at 0.8 V and driven at 0.35 V draws 28 to 34 mA, 6 to 7.5 mA peak a
       cell, beyond the model's 3 mA.
     - blocks p_dc
     - Near class B on vdbl, 50 ohm at the node, budget by base voltage, base feed
       at most 100 ohm a side.
     - ``dbl_drive`` sweeps the drive on the real bias, row ``dbl_peak_cell`` (at most 3 mA at
       0.35 V). The chain's DC power at tt is row ``p_dc``.
   * - R2
     - Base feed of 1 kohm a side lets avalanche current regenerate the doubler bias
       (loop gain 1.14 at ss_hot).
     - blocks p_out
     - Feed of 91 ohm a side from the vdbl divider (110 ohm); exemption rule
       R_B gm (M-1) <= 0.3 at 85 C.
     - ``dbl_bias`` holds the collector at 1 V and at its driven peak, row ``dbl_bias_shift``
       (at most 20 %). The loop gains of every exempt group are in the table under F2.
   * - R3
     - Buffer DC-coupled into the amplifier saturates the amplifier tail at ss_cold.
     - blocks p_out
     - Buffer AC-coupled; the amplifier's bases sit one VBE under VCC (vamp), so its tail has
       VCC - 2 VBE - 0.1 V.
     - ``op`` prints every tail's VCE, row ``tail_vce`` (at least 0.3 V); the chain's trim runs
       give the least VCE of the oscillator and buffer tails while oscillating, row
       ``osc_tail_vce``.
   * - R4
     - A small tank and a 2 x 4 core give -91 to -95 dBc/Hz.
     - blocks pn_10m
     - Tank near 35 ohm a side, 2 x 6 core at 12 mA, budget from swing, reactance and Q.
     - ``model/budget.py`` gives -100.4 dBc/Hz. The ``model`` bench prints the tank's loaded Q,
       power and swing at every corner and judges row ``pn_10m`` at ss_hot: -113.4 dBc/Hz,
       Q_L 12.4, tank -4.06 dBm at 0.69 V (Leeson-type estimate on .noise; check's model bench
       at ss_hot).
   * - R5
     - A cell's 4.9 ns thermal time constant makes short windows read low.
     - costs margin, CI time
     - Code from short front-end runs, every figure from one 20 ns chain run.
     - ``chain`` prints settle_db (row ``settle``, at most 0.1 dB) and drift_db (row ``drift``,
       10-12 ns against 18-20 ns, at most 0.5 dB).
   * - R6
     - Beta helper with its collector on VCC sees 1.8 V at ff_cold with a 2 kohm base.
     - blocks vce_peak
     - The helpers follow the pin onto vref; 50 ohm under VCC keeps their VCE near 1.5 V.
     - ``chain`` row ``vce_peak`` over the whole run, with the list of devices it covers.
   * - R7
     - Off trim switch at ff_cold sees 1.5 to 1.7 V from gate to drain.
     - costs margin
     - Off-state source and drain near the logic rail's half through rppd.
     - The chain's trim runs at every code and its 20 ns run, row ``mos_peak``
       (at most 1.32 V).
   * - R8
     - The saturated amplifier's tail puts 61 GHz common mode on the doubler bases.
     - costs margin
     - A trap on the amplifier outputs, broadband since F5.
     - ``chain`` prints cm2f_mv, row ``cm2f`` (at most 20 mV). The ``model`` bench carries
       the path: the doubler is driven by the amplifier in the chain, and the model meets
       the transistors within 0.2 dB (row ``model_agreement``). Driven from 50 ohm
       generators, which leave their own 2f common mode against the carrier, the doubler gave
       1.2 dB less at tt (a scratch model run, extracted; ``doc/design_notes.md``, Model).
   * - R9
     - A 1 ns rectangular record reads a spur half a bin off 3.9 dB low.
     - blocks spur rows
     - The record is cut to whole periods of the measured fundamental.
     - ``tests/test_spectrum.py`` reads an off-bin -17 dBc spur at 30.37 GHz within 0.2 dB.
   * - R10
     - EN low with IREF still flowing either draws 100 uA through the IREF node, drives it to
       its compliance across an sg13_lv device, or feeds the helper's base.
     - cosmetic
     - IREF keeps flowing into its diode stack in both states; the disabled VCC current is
       judged with IREF excluded.
     - ``off`` prints the VCC current in three disabled states, rows ``off_current``,
       ``off_current_nologic`` and ``off_current_float`` (at most 10 uA each).
   * - S1
     - An IREF shunt switch from a two-VBE node to VSS sees about 1.8 V, and the reference npn
       about 1.7 V of VCE.
     - costs margin
     - The pin is never switched. EN acts only on low-voltage nodes: the pass gates (at most
       vref, 1.2 V), the line pull-downs and the logic rail's header.
     - ``chain`` row ``mos_peak`` over every sg13_lv device; ``off`` row ``off_mos_peak`` in
       the three disabled states.
   * - S2
     - With the pin shunted while disabled, IREF alone recharges the pin capacitance after
       enable: 18 ns with 1 pF.
     - blocks t_on
     - The pin sits on the same diode stack in both states.
     - ``chain`` prints the pin's settling with the other bias lines (row ``bias_settle``);
       ``op`` prints its headroom in both states.
   * - F1
     - The pin sat at 2.21 to 2.36 V, 19 mV under VCC at ss_cold, so a PMOS mirror on VCC
       could not feed it.
     - blocks p_out with a real reference
     - Pin on two diodes and 1.9 kohm (1.68 to 1.90 V).
     - ``op`` row ``iref_headroom`` (at least 0.4 V, enabled and disabled, 90 and 110 uA);
       every bench feeds IREF from ``benches/iref_source.spice``, a PMOS mirror on its own
       supply with 1 pF on the pin.
   * - F2
     - vce_peak was judged over the last 2 ns only, and the doubler reached 3.3 to 3.7 V in
       start-up.
     - blocks vce_peak
     - Stress judged over the whole run. The doubler's feed coil returns through 33 ohm, so
       its collectors sit 0.3 V under VCC at full drive, and the bias no longer overshoots.
     - ``chain`` rows ``vce_peak`` and ``vce_peak_lowz`` from time zero, EN low included; the
       bench names each exempt device with its base net and R_B.
   * - F3
     - With VLOGIC at 0 V every pull-down was off, the chain drew 33 to 36 mA and a stacked
       switch saw 1.8 V.
     - blocks the disabled state
     - Off is the state that needs no logic level: a PMOS ties the pass gates to vref unless
       EN is high; the trim logic runs from a rail that VLOGIC feeds only while EN is high.
     - ``off``: EN falling from high, VLOGIC at 0 V, and EN floating; rows for VCC current in
       each, VLOGIC current with EN low, and MOS stress. After EN falls the current is read
       at 180-200 ns, once the diodes of vbb and vamp have recharged their bypass capacitors
       (at 35-40 ns the previous sign-off run, extracted, still read 10.8 to 12.5 uA).
   * - F4
     - t_on was the first crossing of 90 % while the output still moved 1.05 dB.
     - t_on unproven
     - t_on is the time after which the envelope stays at or above 90 % of the settled
       amplitude, read only where settle_db is at most 0.1 dB.
     - ``tests/test_spectrum.py``: an envelope that overshoots and dips under 90 % at
       2.5 ns (answer 3.25 ns), and one still rising (refused against a value it never
       reaches, 4.79 ns against its own end). Row ``t_on`` at every corner.
   * - F5
     - The Q 15 trap had a 2 GHz band; a drawn route of 6 to 20 um moved it to 49-57 GHz.
     - likely blocks p_out extracted
     - 2 x 0.38 pF split capacitors and 0.9 ohm to a trap pin whose route (a line model in
       the top level, about 7 pH) is the inductance, Q near 2.
     - ``chain`` row ``cm2f`` (open, see ``signoff/pending``). The trap's route scales with
       every other route in ``make routes`` (G2 below).

   * - G1
     - t_on was read against the 18-20 ns amplitude while the carrier kept rising for 50 ns.
     - blocks t_on
     - Every steady figure from a thermal steady state: the chain bench presets each npn's
       thermal node from its own dissipation at the end of an 8 ns cold start and runs up to
       two 5 ns steady runs. t_on is read on the cold start against the steady amplitude, and
       the output is held (G3).
     - ``tests/test_spectrum.py`` reads an envelope with an 11 ns tail and 0.38 dB to come at
       20 ns as 10.67 ns, not 7.08 ns. Rows ``t_on``, ``drift`` (cold start's end against the
       steady run) and ``settle``: t_on 1.61 to 2.84 ns, drift 0.21 to 0.32 dB, settle at most
       0.002 dB (check). ``make thermal``: the 50 ns cold start's end and the preset steady run
       agree to 0.000 dB at tt and 0.001 dB at ff_cold.
   * - G2
     - The feed coil and the load coils landed inside their blocks with no route.
     - blocks p_out
     - Ports on the block edges; every coil has a line model on each end (its drawn length to
       the edge plus 10 um), and the match, the tank and the load were re-centred on them.
     - The chain at every corner with the routes. Every row above at every corner with the routes in place (check); ``make routes``, see H3.
   * - G3
     - IREF's range was never simulated, and the tails did not follow IREF in ratio.
     - blocks p_out and vce_peak_lowz
     - Corners carry iref (90 uA at ss, 110 uA at ff); the bias is a ratio mirror with a
       replica tail cell, and the doubler's average current is 80 x IREF.
     - Every row at the corners with their iref. ``signoff/bias.toml`` row ``tail_ratio``
       (at most 3 % from 90 to 110 uA): 0.40 to 0.79 % over the four corners at thermal steady state (extracted).
   * - G4
     - The model bench read its I2 and V_out from the chain it is compared with.
     - fakes model_agreement
     - A cascade of block models, each stage from its own block run; not built.
     - Open (``signoff/pending``, G4): row ``model_agreement`` compares the model with the same
       chain free-running.
   * - G5
     - The TRIM and EN pins drew 13 and 36 uA from their drivers.
     - costs margin
     - An always-on pull-down of at least 0.79 Mohm on each pin ahead of a small input stage.
     - ``off`` rows ``en_pin`` and ``trim_pin`` (at most 2 uA, every state): EN at most 1.80 uA
       and TRIM at most 1.87 uA, at ff_cold (check).
   * - H1
     - A replica alone leaves the doubler tripling the drive's spread: 13.5 to 15 dB against a
       window of about 8 dB.
     - blocks p_out or vce_peak_lowz
     - The doubler's average current is held, by its tail cells rather than a loop; the
       sensitivity budget is in ``doc/design_notes.md`` (Output sensitivity).
     - ``dbl_hold`` (``signoff/dbl.toml``): 2.35 to 2.67 dB of output for 0.25 to 0.40 V of
       drive, about 0.6 dB per dB. The chain: p_out from -0.77 dBm at ss_hot (90 uA) to +5.32 dBm at ff_cold (110 uA), where the
       low-impedance peak VCE is 2.625 V (check); at tt +1.95 and +4.05 dBm at 90 and 110 uA.
   * - H2
     - A servo on the doubler's average current winds vdbl up while the doubler is undriven.
     - blocks t_on, 3 mA a cell
     - No loop: the tail cells hold the current from the enable edge, and vdbl only sets
       headroom, so there is nothing to wind up or clamp.
     - The chain's cold start prints vdbl's overshoot and the peak current a cell from time
       zero, row ``dbl_cell_start`` (at most 3 mA): vdbl starts 480 to 561 mV over its settled value while the current stays
       held; the peak a cell is 1.64 to 2.39 mA at tt and the slow corners and 3.04 mA at ff_cold,
       where the oscillator starts on code 0 before the trim gates are up (open, in
       ``signoff/pending``).
   * - H3
     - Route lines on the base coils pull code 0 under 58 GHz at ss_hot unless the tank is
       re-centred.
     - blocks f_out
     - Base coils of 122 pH with 23.5 and 11 um of route, 139 pH at each port.
     - ``make routes``: the chain at ss_hot and ff_cold on codes 0 and 3 with every route 0.7
       and 1.3 times as long. Code 0 at ss_hot gives 61.64 GHz at 0.7 and 59.26 GHz at 1.3 times the routes,
       and the picked codes stay in band at -2.90 to +5.11 dBm (the target's commands, bias block
       as schematic; ``doc/design_notes.md``, Chain).
   * - H4
     - 2 uA at 1.32 V needs at least 660 kohm; a switched pull-down leaves a released pin
       floating.
     - blocks the floating-EN rows and t_on
     - Always-on pull-downs (0.84 Mohm on EN and 0.79 Mohm on each TRIM pin, behind 5 and 20 kohm) ahead of
       minimum-size input stages.
     - ``off`` states "release" (EN high, then released) and "trim_release" (both TRIM pins
       released with EN high), rows ``off_current_release`` and ``trim_release_low``:
       VCC 6.35 to 7.10 uA after EN is released; both TRIM pins open with EN high put the
       trim gates at 0 V. A released TRIM pin decays through its pull-down and the input's 120 fF
       in about 0.1 us, so 17 ns after its release it still reads 1.04 to 1.28 V (check). Row ``t_on``.
   * - H5
     - The cascade model repeats errors already measured.
     - puts model_agreement at risk
     - Block runs driven by the upstream block's recorded waveforms; not built.
     - Open, with G4 (``signoff/pending``, H5).
   * - I1
     - The tables' model rows read n/a, t_on had no enable condition, and the model claimed block runs.
     - hides pn_10m
     - Rows filled; condition and sources stated.
     - Model bench, four corners: pn_10m -113.4 dBc/Hz at ss_hot.

Smaller items of the same review: the R10 and S1 rows above carried wrong text (R1's figures
and 5 kohm), now rewritten for the current design. The trim switches are two mirrored halves
each, with equal junction area on both bases, and are drawn so. The oscillator's own bench is
gone (it did not finish on the extracted blocks); its rows moved to the chain's trim runs,
which load the amplifier with the real doubler as the chain does. The line driver's stability
is row ``ref_pm`` (at least 45 degrees): the ratio mirror's error amplifier drives the line
through a follower, and its pin-to-line response shows the loop's damping; the bias block's own
configuration gives the loop's phase margin directly (row ``bias_loop_pm``).
The start-up stress is no longer a figure apart: both stress rows cover the whole run, each
for its own group of devices.

Exempt devices
--------------

The chain bench exempts an npn from the 1.6 V rule when its base net has a low DC
resistance R_B to a bypassed rail or a follower. The avalanche loop gain
R_B x dI_C/dV_B x (M - 1) below uses M - 1 of a cell at 85 C from a swept VCE at fixed VBE
(0.7e-4 at 1.3 V, 9e-4 at 1.6 V, 2.8e-3 at 1.8 V, 0.019 at 2.3 V, 0.063 at 2.8 V), the group's
own current, and its highest VCE while it conducts. The rule allows 0.3.

.. list-table::
   :header-rows: 1

   * - Group (base net)
     - R_B
     - Peak VCE, any corner
     - Loop gain at 85 C
   * - vbb and vamp diodes (vcc)
     - 0
     - 0.91 V
     - 0
   * - Oscillator core (basep, basen)
     - 15 ohm
     - 1.85 V
     - 15 x 0.2 S x 3.5e-3 = 0.01
   * - Tail cells (vtail)
     - 50 ohm
     - 2.07 V with EN low, under 1.4 V conducting
     - 50 x 1.1 S x 1e-4 = 0.006
   * - Buffer followers
     - 63 ohm
     - 1.20 V
     - under 0.001
   * - Amplifier cascode (vcas)
     - 25 ohm
     - 1.11 V
     - under 0.001
   * - Doubler (bp, bn)
     - 143 ohm
     - 2.29 V at the collector peak, when the cell is off
     - 143 x 0.04 S x 0.018 = 0.10 (average current's slope against bias, at the average VCE
       of 2.3 V)
   * - Line driver (no)
     - 1 kohm, Q_off to vtail while disabled
     - 2.63 V with EN low, about 1.0 V enabled
     - 1 kohm x 0.5 mS x 0.019 = 0.01 (13 nA of collector current while disabled)
