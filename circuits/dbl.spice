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

* positive side, 8 cells for about 2 mA peak a cell at 0.35 V drive
* About 8 ohm of rsil under each emitter: it takes a third off the output's
* sensitivity to vdbl and to the cells' own warming.
xqp1 col bp ep1 vss npn13G2 Nx=1
xrep1 ep1 vss vss rsil w=3u l=2u
xqp2 col bp ep2 vss npn13G2 Nx=1
xrep2 ep2 vss vss rsil w=3u l=2u
xqp3 col bp ep3 vss npn13G2 Nx=1
xrep3 ep3 vss vss rsil w=3u l=2u
xqp4 col bp ep4 vss npn13G2 Nx=1
xrep4 ep4 vss vss rsil w=3u l=2u
xqp5 col bp ep5 vss npn13G2 Nx=1
xrep5 ep5 vss vss rsil w=3u l=2u
xqp6 col bp ep6 vss npn13G2 Nx=1
xrep6 ep6 vss vss rsil w=3u l=2u
xqp7 col bp ep7 vss npn13G2 Nx=1
xrep7 ep7 vss vss rsil w=3u l=2u
xqp8 col bp ep8 vss npn13G2 Nx=1
xrep8 ep8 vss vss rsil w=3u l=2u

* negative side
xqn1 col bn en1 vss npn13G2 Nx=1
xren1 en1 vss vss rsil w=3u l=2u
xqn2 col bn en2 vss npn13G2 Nx=1
xren2 en2 vss vss rsil w=3u l=2u
xqn3 col bn en3 vss npn13G2 Nx=1
xren3 en3 vss vss rsil w=3u l=2u
xqn4 col bn en4 vss npn13G2 Nx=1
xren4 en4 vss vss rsil w=3u l=2u
xqn5 col bn en5 vss npn13G2 Nx=1
xren5 en5 vss vss rsil w=3u l=2u
xqn6 col bn en6 vss npn13G2 Nx=1
xren6 en6 vss vss rsil w=3u l=2u
xqn7 col bn en7 vss npn13G2 Nx=1
xren7 en7 vss vss rsil w=3u l=2u
xqn8 col bn en8 vss npn13G2 Nx=1
xren8 en8 vss vss rsil w=3u l=2u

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
