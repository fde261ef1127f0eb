Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They
worked cases by hand on the kit's npn13G2 parameters and simulated nothing. A second
reading of the plan and the specification added S1 and S2. Each finding below names the
run that covers it and what that run shows so far, all on the schematic. Runs are the
benches of ``signoff/autodbl.toml``; a figure is from ``signoff sim`` at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result so far
   * - R1
     - Doubler biased at 0.8 V and driven at 0.35 V draws 28 to 34 mA, 6 to 7.5 mA peak a
       cell, beyond the model's 3 mA.
     - blocks p_dc
     - Near class B on vdbl, 50 ohm at the node, budget by base voltage, base feed
       at most 100 ohm a side.
     - ``dbl_drive`` sweeps the drive on the real bias. Row ``dbl_peak_cell``
       (at most 3 mA at 0.35 V): met at every corner, 1.54 mA at tt and 2.84 mA at ff_cold, where vdbl is 0.67 V. The chain's DC power at tt is 100.5 mW.
   * - R2
     - Base feed of 1 kohm a side lets avalanche current regenerate the doubler bias
       (loop gain 1.14 at ss_hot).
     - blocks p_out
     - Feed under 100 ohm from a follower; exemption rule R_B gm (M-1) <= 0.3 at 85 C.
     - ``dbl_bias`` holds the collector at 1 V and at its driven peak. Row
       ``dbl_bias_shift`` (at most 20 %): met at every corner, at most 11.6 % (ss_hot). By hand, R_B gm (M-1) is about 0.007 for the doubler (97 ohm, 85 C), 0.007 to 0.06 for the CB pair, and about 0.01 for the Colpitts pair (coil and vbb diode, about 15 ohm).
   * - R3
     - Buffer DC-coupled into the amplifier saturates the amplifier tail at ss_cold.
     - blocks p_out
     - Buffer AC-coupled, amplifier bases on their own line.
     - ``op`` prints every tail's VCE, row ``tail_vce`` (at least 0.3 V); ``osc``
       prints the least tail VCE while oscillating, row ``osc_tail_vce``: met, least 0.43 V at ss_cold (op) and 0.35 V at ss_cold while oscillating (osc).
   * - R4
     - A small tank and a 2 x 4 core give -91 to -95 dBc/Hz.
     - blocks pn_10m
     - Tank near 35 ohm a side, 2 x 6 core at 12 mA, budget from swing, reactance
       and Q.
     - ``osc`` prints tank_q, tank_power_dbm and base_swing_v; ``model/budget.py``
       gives -100.4 dBc/Hz. The model bench (pn_10m) is not built: at ss_hot, code 0: Q 13.6, tank power -4.8 dBm, base swing 0.35 V a side. The pn_10m row is pending.
   * - R5
     - A cell's 4.9 ns thermal time constant makes short windows read low.
     - costs margin, CI time
     - Code from short front-end runs, every figure from one 20 ns chain run.
     - ``chain`` prints settle_db, row ``settle`` (at most 0.1 dB): 0.05 dB at tt; 0.22, 1.05 and 0.35 dB at ss_cold, ss_hot and ff_cold, pending with the vdbl tracking. The chain bench takes about 10 CPU-minutes, over the 5 minutes aimed at.
   * - R6
     - Beta helper with its collector on VCC sees 1.8 V at ff_cold with a 2 kohm base.
     - blocks vce_peak
     - Helper collector on a dropped node.
     - ``chain`` prints vce_peak_v over every npn outside the low-impedance list, bias
       included, and names both lists: met at every corner in steady operation, at most 1.50 V (the reference npn at ff_cold). During start-up the bench prints vce_startup_v apart, which the row does not cover: the doubler reaches 3.3 to 3.7 V, and the bias devices sit at up to VCC as EN rises while they carry no current yet. This is open.
   * - R7
     - Off trim switch at ff_cold sees 1.5 to 1.7 V from gate to drain.
     - costs margin
     - Off-state source and drain near VLOGIC/2 through rppd.
     - ``osc`` and the trim runs of ``chain`` print mos_peak_v at every code, rows
       ``osc_mos_peak`` and ``mos_peak`` (at most 1.32 V): met, at most 1.29 V (ff_cold) in both.
   * - R8
     - The saturated amplifier's tail puts 61 GHz common mode on the doubler bases.
     - costs margin
     - Above 10 mV, a 61 GHz trap at the midpoint of a split capacitor across the
       amplifier outputs.
     - ``chain`` prints cm2f_mv: the trap is built: 8.0 mV at tt, 8.0 and 8.6 mV at ss_hot and ff_cold, 29.4 mV at ss_cold, where the carrier sits at 62.2 GHz and the trap is tuned for 60 GHz. No row holds it.
   * - R9
     - A 1 ns rectangular record reads a spur half a bin off 3.9 dB low.
     - blocks spur rows
     - The record is cut to whole periods of the measured fundamental.
     - ``tests/test_spectrum.py`` reads an off-bin -17 dBc spur at 30.37 GHz within
       0.2 dB: passes.
   * - R10
     - EN low with IREF still flowing overdrives the pin or the helper.
     - cosmetic
     - EN pulls the helper base down; IREF keeps flowing into the pin.
     - ``off`` prints the VCC current with IREF excluded, row ``off_current`` (at most
       10 uA), and the pin voltage: met at every corner, 1.54 mA at tt and 2.84 mA at ff_cold, where vdbl is 0.67 V. The chain's DC power at tt is 100.5 mW.0
   * - S1
     - An IREF shunt switch from a two-VBE node to VSS sees about 1.8 V, and the
       reference npn about 1.7 V of VCE.
     - costs margin
     - The pin is never shunted. The helper base (up to 1.9 V) is pulled down by two
       NMOS in series with the upper gate on VLOGIC, and 5 kohm drops 0.4 V ahead of
       the reference collector.
     - ``chain`` row ``mos_peak`` over every sg13_lv device; vce_peak_v covers the
       reference: met, at most 1.29 V at ff_cold; the reference npn sees at most 1.50 V.
   * - S2
     - With the pin shunted while disabled, IREF alone recharges the pin capacitance
       after enable: 18 ns with 1 pF.
     - blocks t_on
     - The pin is held at its operating voltage while disabled: IREF then flows through
       the helper feed (21.5 kohm) into the pulled-down helper base. The largest pin
       capacitance allowed is 1 pF.
     - ``chain`` and ``bias_on`` feed IREF through 1 Mohm and 1 pF; ``off`` prints the
       disabled pin voltage: t_on is 1.4 to 1.6 ns at tt, ss_cold and ss_hot. ff_cold misses at 14.5 ns for the doubler's overdrive, not the pin.
