* autodbl osc: differential Colpitts, 30 GHz, 2-bit trim across the bases

.subckt osc vcc vlogic vss vtail vbb trim1 trim0 basep basen colp coln

* core, 6 cells a side at 1 mA each
xqp1 colp basep emitp vss npn13G2 Nx=1
xqp2 colp basep emitp vss npn13G2 Nx=1
xqp3 colp basep emitp vss npn13G2 Nx=1
xqp4 colp basep emitp vss npn13G2 Nx=1
xqp5 colp basep emitp vss npn13G2 Nx=1
xqp6 colp basep emitp vss npn13G2 Nx=1
xqn1 coln basen emitn vss npn13G2 Nx=1
xqn2 coln basen emitn vss npn13G2 Nx=1
xqn3 coln basen emitn vss npn13G2 Nx=1
xqn4 coln basen emitn vss npn13G2 Nx=1
xqn5 coln basen emitn vss npn13G2 Nx=1
xqn6 coln basen emitn vss npn13G2 Nx=1

* tails, two cells of 0.5 mA per core cell
* 235 ohm of rppd under each emitter: half the power per cell and twice the
* drop of the other tails' 100 ohm. The amplitude follows the tail current, and
* this cuts its rise as the tails warm up after EN to under a third.
xqtp1 emitp vtail etp1 vss npn13G2 Nx=1
xqtp2 emitp vtail etp2 vss npn13G2 Nx=1
xqtp3 emitp vtail etp3 vss npn13G2 Nx=1
xqtp4 emitp vtail etp4 vss npn13G2 Nx=1
xqtp5 emitp vtail etp5 vss npn13G2 Nx=1
xqtp6 emitp vtail etp6 vss npn13G2 Nx=1
xqtp7 emitp vtail etp7 vss npn13G2 Nx=1
xqtp8 emitp vtail etp8 vss npn13G2 Nx=1
xqtp9 emitp vtail etp9 vss npn13G2 Nx=1
xqtp10 emitp vtail etp10 vss npn13G2 Nx=1
xqtp11 emitp vtail etp11 vss npn13G2 Nx=1
xqtp12 emitp vtail etp12 vss npn13G2 Nx=1
xqtn1 emitn vtail etn1 vss npn13G2 Nx=1
xqtn2 emitn vtail etn2 vss npn13G2 Nx=1
xqtn3 emitn vtail etn3 vss npn13G2 Nx=1
xqtn4 emitn vtail etn4 vss npn13G2 Nx=1
xqtn5 emitn vtail etn5 vss npn13G2 Nx=1
xqtn6 emitn vtail etn6 vss npn13G2 Nx=1
xqtn7 emitn vtail etn7 vss npn13G2 Nx=1
xqtn8 emitn vtail etn8 vss npn13G2 Nx=1
xqtn9 emitn vtail etn9 vss npn13G2 Nx=1
xqtn10 emitn vtail etn10 vss npn13G2 Nx=1
xqtn11 emitn vtail etn11 vss npn13G2 Nx=1
xqtn12 emitn vtail etn12 vss npn13G2 Nx=1
xretp1 etp1 vss vss rppd w=1u l=0.65u
xretp2 etp2 vss vss rppd w=1u l=0.65u
xretp3 etp3 vss vss rppd w=1u l=0.65u
xretp4 etp4 vss vss rppd w=1u l=0.65u
xretp5 etp5 vss vss rppd w=1u l=0.65u
xretp6 etp6 vss vss rppd w=1u l=0.65u
xretp7 etp7 vss vss rppd w=1u l=0.65u
xretp8 etp8 vss vss rppd w=1u l=0.65u
xretp9 etp9 vss vss rppd w=1u l=0.65u
xretp10 etp10 vss vss rppd w=1u l=0.65u
xretp11 etp11 vss vss rppd w=1u l=0.65u
xretp12 etp12 vss vss rppd w=1u l=0.65u
xretn1 etn1 vss vss rppd w=1u l=0.65u
xretn2 etn2 vss vss rppd w=1u l=0.65u
xretn3 etn3 vss vss rppd w=1u l=0.65u
xretn4 etn4 vss vss rppd w=1u l=0.65u
xretn5 etn5 vss vss rppd w=1u l=0.65u
xretn6 etn6 vss vss rppd w=1u l=0.65u
xretn7 etn7 vss vss rppd w=1u l=0.65u
xretn8 etn8 vss vss rppd w=1u l=0.65u
xretn9 etn9 vss vss rppd w=1u l=0.65u
xretn10 etn10 vss vss rppd w=1u l=0.65u
xretn11 etn11 vss vss rppd w=1u l=0.65u
xretn12 etn12 vss vss rppd w=1u l=0.65u

* collector loads
* About 30 ohm: 0.3 V peak of fundamental into the buffer, which is enough to
* hold the amplifier in limiting at ss_hot. The 0.18 V of DC drop keeps the
* base-collector junction within 0.2 V of forward bias at the top of the base
* swing, even at ff_cold where the swing is largest.
xrload_p colp vcc vss rppd w=10u l=0.9u
xrload_n coln vcc vss rppd w=10u l=0.9u

* base-emitter capacitors
* The pi capacitance of 6 cells alone gives about 3 mS of negative
* conductance a side, too little against the 2 mS of the coil. 96 fF across
* each base-emitter junction raises it to 8-11 mS.
xcbe_p basep emitp cap_cmim w=8u l=8u
xcbe_n basen emitn cap_cmim w=8u l=8u

* emitter capacitors
* 0.51 pF a side against about 0.14 pF from base to emitter sets the divider.
* 0.7 pF held the base swing lower, but with the coil routes in the tank it left
* a small-signal loop gain of 1.4 at ss_hot, code 3. The two halves meet at emitmid,
* which is tied to VSS through about 10 ohm. Without that tie the common mode
* sees only the tail capacitance at the emitters, resonates near 55-60 GHz and
* rings at the second harmonic, and with a hard tie it shows negative
* conductance near 40 GHz.
xce_p emitp emitmid cap_cmim w=18.5u l=18.5u
xce_n emitn emitmid cap_cmim w=18.5u l=18.5u
xrcm emitmid vss vss rppd w=20u l=0.5u

* fixed base capacitors, centre codes 1 and 2 around 30.5 GHz
* They are split to a midpoint that goes to VSS through about 280 ohm, which
* the differential mode never sees. For the common mode it is a loss near its
* 55-60 GHz resonance, where the emitter tie alone leaves almost no margin at
* ff_cold.
xcbb_p basep basemid cap_cmim w=2.55u l=2.55u
xcbb_n basen basemid cap_cmim w=2.55u l=2.55u
xrbm basemid vss vss rppd w=1u l=0.8u

* trim bit 0, about 13 fF a side more when on
xct0_p basep sw0_p cap_cmim w=3.6u l=3.6u
xct0_n basen sw0_n cap_cmim w=3.6u l=3.6u
* 16 um in two mirrored halves: about 50 ohm on, 9 fF off at each side, and the
* same junction area on both bases
xmsw0a sw0_p gate0 sw0_n vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmsw0b sw0_n gate0 sw0_p vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* trim bit 1, about 26 fF a side more when on
xct1_p basep sw1_p cap_cmim w=5.1u l=5.1u
xct1_n basen sw1_n cap_cmim w=5.1u l=5.1u
* 32 um in two mirrored halves: about 25 ohm on, 18 fF off at each side
xmsw1a sw1_p gate1 sw1_n vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xmsw1b sw1_n gate1 sw1_p vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

* switch source and drain bias
* Each mid node is a divider from the inverted bit, the logic rail and VSS:
* about half the rail when the switch is off and 0.12 of it when it is on. The
* off switch then sees at most about 1 V across any pair of terminals with the
* swing on top, and the on switch keeps VGS under VLOGIC although its drain
* swings a little below its DC level.
xrsd0_p sw0_p mid0 vss rppd w=0.5u l=40u
xrsd0_n sw0_n mid0 vss rppd w=0.5u l=40u
xrdiv0_h gateb0 mid0 vss rppd w=0.5u l=25.7u
xrdiv0_x logic mid0 vss rppd w=0.5u l=80.8u
xrdiv0_l mid0 vss vss rppd w=0.5u l=19.5u
xrsd1_p sw1_p mid1 vss rppd w=0.5u l=40u
xrsd1_n sw1_n mid1 vss rppd w=0.5u l=40u
xrdiv1_h gateb1 mid1 vss rppd w=0.5u l=25.7u
xrdiv1_x logic mid1 vss rppd w=0.5u l=80.8u
xrdiv1_l mid1 vss vss rppd w=0.5u l=19.5u

* local logic rail
* The inverters and dividers run from this rail, 2-4% under VLOGIC, so that
* the few microvolts of ripple that reach the inverter outputs cannot take
* them past the 1.32 V limit at VLOGIC 1.32 V.
xrlogic vlogic logic vss rppd w=2u l=2u
xrbleed logic vss vss rppd w=0.5u l=58u
xclogic logic vss cap_cmim w=12u l=12u

* trim inputs
* 20 kohm in series and 16 straight 49.5 kohm segments to VSS: a pin at 1.32 V
* draws at most about 1.85 uA (ff_cold), a floating pin reads code 0, and the
* input gate sees 97.5 % of the pin, which keeps it under 1.32 V while the
* logic rail is down and the pin is still high.
xrtrimin0 trim0 trimin0 vss rppd w=0.5u l=38.5u
xrpull0_1 trimin0 pull0_1 vss rppd w=0.5u l=96u
xrpull0_2 pull0_1 pull0_2 vss rppd w=0.5u l=96u
xrpull0_3 pull0_2 pull0_3 vss rppd w=0.5u l=96u
xrpull0_4 pull0_3 pull0_4 vss rppd w=0.5u l=96u
xrpull0_5 pull0_4 pull0_5 vss rppd w=0.5u l=96u
xrpull0_6 pull0_5 pull0_6 vss rppd w=0.5u l=96u
xrpull0_7 pull0_6 pull0_7 vss rppd w=0.5u l=96u
xrpull0_8 pull0_7 pull0_8 vss rppd w=0.5u l=96u
xrpull0_9 pull0_8 pull0_9 vss rppd w=0.5u l=96u
xrpull0_10 pull0_9 pull0_10 vss rppd w=0.5u l=96u
xrpull0_11 pull0_10 pull0_11 vss rppd w=0.5u l=96u
xrpull0_12 pull0_11 pull0_12 vss rppd w=0.5u l=96u
xrpull0_13 pull0_12 pull0_13 vss rppd w=0.5u l=96u
xrpull0_14 pull0_13 pull0_14 vss rppd w=0.5u l=96u
xrpull0_15 pull0_14 pull0_15 vss rppd w=0.5u l=96u
xrpull0_16 pull0_15 vss vss rppd w=0.5u l=96u
xrtrimin1 trim1 trimin1 vss rppd w=0.5u l=38.5u
xrpull1_1 trimin1 pull1_1 vss rppd w=0.5u l=96u
xrpull1_2 pull1_1 pull1_2 vss rppd w=0.5u l=96u
xrpull1_3 pull1_2 pull1_3 vss rppd w=0.5u l=96u
xrpull1_4 pull1_3 pull1_4 vss rppd w=0.5u l=96u
xrpull1_5 pull1_4 pull1_5 vss rppd w=0.5u l=96u
xrpull1_6 pull1_5 pull1_6 vss rppd w=0.5u l=96u
xrpull1_7 pull1_6 pull1_7 vss rppd w=0.5u l=96u
xrpull1_8 pull1_7 pull1_8 vss rppd w=0.5u l=96u
xrpull1_9 pull1_8 pull1_9 vss rppd w=0.5u l=96u
xrpull1_10 pull1_9 pull1_10 vss rppd w=0.5u l=96u
xrpull1_11 pull1_10 pull1_11 vss rppd w=0.5u l=96u
xrpull1_12 pull1_11 pull1_12 vss rppd w=0.5u l=96u
xrpull1_13 pull1_12 pull1_13 vss rppd w=0.5u l=96u
xrpull1_14 pull1_13 pull1_14 vss rppd w=0.5u l=96u
xrpull1_15 pull1_14 pull1_15 vss rppd w=0.5u l=96u
xrpull1_16 pull1_15 vss vss rppd w=0.5u l=96u
* 120 fF on each input gate: as the logic rail comes up with a pin high, the
* input PMOS couples the step onto the gate through its 21 kohm source, which
* took it 60 mV over the pin's 97.5 % at ff_cold.
xctrim0 trimin0 vss cap_cmim w=9u l=9u
xctrim1 trimin1 vss cap_cmim w=9u l=9u

* trim inverters, three per bit
* The input stage is the narrowest pair that the PDK's PCell draws without a
* dogbone, so the pin sees under 1 fF. The second stage drives the gate filter
* (a high pin closes its switch), the third the source and drain divider.
xminv0a_n ntrim0 trimin0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xminv0a_p ntrim0 trimin0 logic logic sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xminv0b_n drive0 ntrim0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xminv0b_p drive0 ntrim0 logic logic sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xminv0c_n gateb0 drive0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminv0c_p gateb0 drive0 logic logic sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xminv1a_n ntrim1 trimin1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xminv1a_p ntrim1 trimin1 logic logic sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xminv1b_n drive1 ntrim1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xminv1b_p drive1 ntrim1 logic logic sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xminv1c_n gateb1 drive1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminv1c_p gateb1 drive1 logic logic sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* switch gate filters
* The switch couples some of the second-harmonic common mode into its gate.
* 1 kohm and 0.12 pF keep most of that ripple off the inverter and settle in
* 0.12 ns, since the logic only powers up with EN and the code must be in place
* before the oscillator has built up.
xrgate0 drive0 gate0 vss rppd w=0.5u l=1.8u
xcgate0 gate0 vss cap_cmim w=9u l=9u
xrgate1 drive1 gate1 vss rppd w=0.5u l=1.8u
xcgate1 gate1 vss cap_cmim w=9u l=9u

* decoupling
* vbb is decoupled at each coil's landing, one capacitor a side
xcvbb_p vbb vss cap_cmim w=13u l=34u
xcvbb_n vbb vss cap_cmim w=13u l=34u
xcvcc vcc vss cap_cmim w=30u l=30u

.ends osc
