* Push-push frequency doubler with the series half of the output match

.subckt dbl vss vdbl inp inn col rfout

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

* output match: the feed coil (outside) resonates col, these set 50 ohm there
* 97 fF series, 27 ohm at 61 GHz, for >= 10 dB rejection at 30 GHz
xcout col rfout cap_cmim w=8u l=8u
* 20 fF shunt so that the coil can be smaller, for rejection at 30 GHz
xcshunt col vss cap_cmim w=3.6u l=3.6u

* wire load estimates at 0.1 fF/um: 80 um of base route a side, 150 um at col
cwire_bp bp vss 8f
cwire_bn bn vss 8f
cwire_col col vss 15f

.ends dbl
