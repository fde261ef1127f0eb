* Push-push frequency doubler with the series half of the output match

.subckt dbl vcc vss vdbl inp inn col rfout vfeed

* input coupling, 0.94 pF (5.5 ohm at 30.5 GHz)
xcinp inp bp cap_cmim w=25u l=25u
xcinn inn bn cap_cmim w=25u l=25u

* base feed from vdbl, 91 ohm (97 ohm at wcs) a side
* Keep these under 100 ohm: they hold the bases for the avalanche rule at
* 2.9 V VCE and load the amplifier down to its 0.35 V swing.
xrbp vdbl bp vss rppd w=2.2u l=0.5u
xrbn vdbl bn vss rppd w=2.2u l=0.5u

* positive side, 8 cells for 1.9 mA peak a cell at 0.35 V drive
xqp1 col bp vss vss npn13G2
xqp2 col bp vss vss npn13G2
xqp3 col bp vss vss npn13G2
xqp4 col bp vss vss npn13G2
xqp5 col bp vss vss npn13G2
xqp6 col bp vss vss npn13G2
xqp7 col bp vss vss npn13G2
xqp8 col bp vss vss npn13G2

* negative side
xqn1 col bn vss vss npn13G2
xqn2 col bn vss vss npn13G2
xqn3 col bn vss vss npn13G2
xqn4 col bn vss vss npn13G2
xqn5 col bn vss vss npn13G2
xqn6 col bn vss vss npn13G2
xqn7 col bn vss vss npn13G2
xqn8 col bn vss vss npn13G2

* collector feed
* The feed coil returns to vfeed, 33 ohm under VCC and bypassed, so the tied
* collectors sit about 0.3 V under VCC at full drive. Their peak VCE is VCC plus
* the swing, and this drop keeps it under 3 V at ff_cold (2.625 V) while the
* trough keeps over 1.6 V at ss_cold.
xrfeed vcc vfeed vss rppd w=10u l=1u
xcfeed vfeed vss cap_cmim w=40u l=40u

* output match: the feed coil (outside) resonates col, these set 50 ohm there
* 97 fF series, 27 ohm at 61 GHz, for >= 10 dB rejection at 30 GHz
xcout col rfout cap_cmim w=8u l=8u
* 20 fF shunt so that the coil can be smaller, for rejection at 30 GHz
xcshunt col vss cap_cmim w=3.6u l=3.6u

.ends dbl
