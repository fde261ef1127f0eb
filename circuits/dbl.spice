* Push-push frequency doubler on a held current, with the series half of the output match

.subckt dbl vcc vss vtail inp inn col rfout vfeed

* input coupling, 0.94 pF (5.5 ohm at 30.5 GHz)
xcinp inp bp cap_cmim w=25u l=25u
xcinn inn bn cap_cmim w=25u l=25u

* base feeds from vdbl, 91 ohm (97 ohm at wcs) a side
* Keep these under 100 ohm: they hold the bases for the avalanche rule at
* the collectors' driven peak, and load the amplifier down to its swing.
xrbp vdbl bp vss rppd w=2.2u l=0.5u
xrbn vdbl bn vss rppd w=2.2u l=0.5u

* positive side, 10 cells
* Ten cells a side keep the peak a cell under 3 mA at ff_cold, where the
* amplifier's drive is largest and the pulses narrowest. 8 ohm of rsil under
* each emitter shares the current between the cells.
xqp1 col bp ep1 vss npn13G2 Nx=1
xrep1 ep1 vse vss rsil w=3u l=2u
xqp2 col bp ep2 vss npn13G2 Nx=1
xrep2 ep2 vse vss rsil w=3u l=2u
xqp3 col bp ep3 vss npn13G2 Nx=1
xrep3 ep3 vse vss rsil w=3u l=2u
xqp4 col bp ep4 vss npn13G2 Nx=1
xrep4 ep4 vse vss rsil w=3u l=2u
xqp5 col bp ep5 vss npn13G2 Nx=1
xrep5 ep5 vse vss rsil w=3u l=2u
xqp6 col bp ep6 vss npn13G2 Nx=1
xrep6 ep6 vse vss rsil w=3u l=2u
xqp7 col bp ep7 vss npn13G2 Nx=1
xrep7 ep7 vse vss rsil w=3u l=2u
xqp8 col bp ep8 vss npn13G2 Nx=1
xrep8 ep8 vse vss rsil w=3u l=2u
xqp9 col bp ep9 vss npn13G2 Nx=1
xrep9 ep9 vse vss rsil w=3u l=2u
xqp10 col bp ep10 vss npn13G2 Nx=1
xrep10 ep10 vse vss rsil w=3u l=2u

* negative side
xqn1 col bn en1 vss npn13G2 Nx=1
xren1 en1 vse vss rsil w=3u l=2u
xqn2 col bn en2 vss npn13G2 Nx=1
xren2 en2 vse vss rsil w=3u l=2u
xqn3 col bn en3 vss npn13G2 Nx=1
xren3 en3 vse vss rsil w=3u l=2u
xqn4 col bn en4 vss npn13G2 Nx=1
xren4 en4 vse vss rsil w=3u l=2u
xqn5 col bn en5 vss npn13G2 Nx=1
xren5 en5 vse vss rsil w=3u l=2u
xqn6 col bn en6 vss npn13G2 Nx=1
xren6 en6 vse vss rsil w=3u l=2u
xqn7 col bn en7 vss npn13G2 Nx=1
xren7 en7 vse vss rsil w=3u l=2u
xqn8 col bn en8 vss npn13G2 Nx=1
xren8 en8 vse vss rsil w=3u l=2u
xqn9 col bn en9 vss npn13G2 Nx=1
xren9 en9 vse vss rsil w=3u l=2u
xqn10 col bn en10 vss npn13G2 Nx=1
xren10 en10 vse vss rsil w=3u l=2u

* held current
* The emitters share vse, and 16 tail cells on vtail pull 80 x IREF out of it,
* so the doubler's average current is a ratio of IREF whatever its drive, bias
* or temperature. The cells act as followers onto vse, which rides about one
* VBE under the peak of the bases.
xqt1 vse vtail et1 vss npn13G2 Nx=1
xrt1 et1 vss vss rppd w=1u l=0.65u
xqt2 vse vtail et2 vss npn13G2 Nx=1
xrt2 et2 vss vss rppd w=1u l=0.65u
xqt3 vse vtail et3 vss npn13G2 Nx=1
xrt3 et3 vss vss rppd w=1u l=0.65u
xqt4 vse vtail et4 vss npn13G2 Nx=1
xrt4 et4 vss vss rppd w=1u l=0.65u
xqt5 vse vtail et5 vss npn13G2 Nx=1
xrt5 et5 vss vss rppd w=1u l=0.65u
xqt6 vse vtail et6 vss npn13G2 Nx=1
xrt6 et6 vss vss rppd w=1u l=0.65u
xqt7 vse vtail et7 vss npn13G2 Nx=1
xrt7 et7 vss vss rppd w=1u l=0.65u
xqt8 vse vtail et8 vss npn13G2 Nx=1
xrt8 et8 vss vss rppd w=1u l=0.65u
xqt9 vse vtail et9 vss npn13G2 Nx=1
xrt9 et9 vss vss rppd w=1u l=0.65u
xqt10 vse vtail et10 vss npn13G2 Nx=1
xrt10 et10 vss vss rppd w=1u l=0.65u
xqt11 vse vtail et11 vss npn13G2 Nx=1
xrt11 et11 vss vss rppd w=1u l=0.65u
xqt12 vse vtail et12 vss npn13G2 Nx=1
xrt12 et12 vss vss rppd w=1u l=0.65u
xqt13 vse vtail et13 vss npn13G2 Nx=1
xrt13 et13 vss vss rppd w=1u l=0.65u
xqt14 vse vtail et14 vss npn13G2 Nx=1
xrt14 et14 vss vss rppd w=1u l=0.65u
xqt15 vse vtail et15 vss npn13G2 Nx=1
xrt15 et15 vss vss rppd w=1u l=0.65u
xqt16 vse vtail et16 vss npn13G2 Nx=1
xrt16 et16 vss vss rppd w=1u l=0.65u

* 1.2 pF holds vse at 61 GHz, where the two sides' currents add. A smaller
* capacitor gave more output in the block runs, but through a resonance with the
* cells' emitter inductance that the drawn routes would move.
xcse vss vse cap_cmim w=28u l=28u

* vdbl: one VBE under vfeed
* vfeed sits 33 ohm x 100 IREF under VCC, so vdbl lands about 0.3 V and a VBE
* under VCC. It only sets headroom, not current: vse follows about 0.5 to 0.9 V
* over the corners, enough for the tails and well under the collectors' trough.
* The diode off vfeed draws its 0.5 mA through the feed resistor and needs no
* supply of its own, and with vtail at 0 V nothing in the block conducts.
xqbuf vfeed vfeed vdbl vss npn13G2 Nx=1
xqsink vdbl vtail esink vss npn13G2 Nx=1
xresink esink vss vss rppd w=1u l=0.65u
xcdbl vdbl vss cap_cmim w=14u l=14u

* collector feed
* The feed coil returns to vfeed, 33 ohm under VCC and bypassed, which keeps the
* 61 GHz ripple off VCC and the collectors' peak off 3 V at ff_cold.
xrfeed vcc vfeed vss rppd w=10u l=1u
xcfeed vfeed vss cap_cmim w=40u l=40u

* output match: the feed coil (outside) resonates col, these set about 50 ohm there
* 73 fF series, 36 ohm at 61 GHz, for 11 dB of rejection at 30.5 GHz with the coil's routes
xcout col rfout cap_cmim w=7u l=7u
* 6 fF shunt, trimmed down as the ten cells a side added their own capacitance
xcshunt col vss cap_cmim w=2u l=2u

.ends dbl
