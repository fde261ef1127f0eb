* autodbl bias: reference mirror, rails and enable

.subckt bias vcc vlogic vss iref en vtail vbb vamp vcas vdbl

* enable logic on a local rail
* The rail sits about 3 % under VLOGIC so that the inverter and the switch gates
* stay under 1.32 V at ff_cold, where VLOGIC itself is 1.32 V and any ripple or
* edge coupling would push them over.
xrlocal vlogic vlocal vss rppd w=0.5u l=3.8u
* about 2 kohm
xrbleed_local vlocal vss vss rppd w=0.5u l=115u
* about 60 kohm, 21 uA
xclocal vlocal vss cap_cmim w=14u l=14u
* 0.3 pF: holds the rail while the switch gates charge
xrenin en engate vss rppd w=0.5u l=5.8u
xrenpd engate vss vss rppd w=0.5u l=190u
* 3 kohm and 100 kohm: the gate sees 97 % of the pin, under 1.32 V at ff_cold
xinv_p enb engate vlocal vlocal sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinv_n enb engate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reference cell
* IREF into a degenerated npn, beta helper on the line. The helper base sits one
* VBE above the line and is reached through rhelper so that the enable switch can
* pull it down while IREF keeps flowing into the pin.
xrdrop iref refc vss rppd w=1u l=30u
* about 8 kohm: takes 0.65 V off the reference collector so its VCE stays under 1.5 V
* at ss_cold, where the pin rises to 2.37 V
xqref refc vtail refe vss npn13G2 Nx=1
xrref refe vss vss rppd w=1u l=8.7u
* about 2.4 kohm: IREF x R sets the tail line 0.1 V plus one VBE above VSS
xrhelper iref hbase vss rppd w=0.5u l=42.5u
* about 21.5 kohm: helper base and class-B stack feed, 0.3 ns with the base node
xqhelper hcol hbase vtail vss npn13G2 Nx=1
xrhcol vcc hcol vss rppd w=1u l=11u
* about 3 kohm: drops the helper collector so its VCE stays near 1 V
xrbleed vtail vss vss rppd w=1u l=36u
* about 9.5 kohm: keeps 0.1 mA in the helper so the line stays stiff when tails switch
xcline vtail vss cap_cmim w=12u l=12u
* 0.2 pF line bypass; more slows the enable edge
xchcol hcol vss cap_cmim w=25u l=25u
* 0.95 pF reservoir: the helper charges the line from it on enable, faster than rhcol allows

* disable switches
* The helper base sits near 1.8 V, so its pull-down is two sg13_lv NMOS in series
* with the upper gate on the local rail: the middle node stays near it less a
* threshold and neither device sees more than 1.3 V. With the base pulled down the
* pin sees IREF x 21.5 kohm, which is its operating voltage because the stack feed
* draws a fifth of IREF through rhelper when enabled, so the pin needs no recharge
* when EN rises.
xmsw_h1 hbase vlocal swhm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsw_h2 swhm enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrswhm vlocal swhm vss rppd w=0.5u l=38u
* about 20 kohm: holds the middle node near the local rail while the switch is off,
* so the upper device sees at most 1 V when the helper base is at 1.96 V (ss_cold)
xmsw_t vtail enb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=6.8u pd=6.8u
* line pull-down; the line is never above 1.1 V
xmsw_d vdbl enb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=6.8u pd=6.8u

* vbb: one VBE under VCC
* Two cells at 1 mA each: the line must fall about 0.5 V through the oscillator's
* decoupling when EN rises, and 2 mA does it in under 1 ns.
xqbb1 vcc vcc vbb vss npn13G2 Nx=1
xqbb2 vcc vcc vbb vss npn13G2 Nx=1
xrbbs vbb bbsink vss rppd w=2u l=1.1u
* 0.3 V drop keeps the sinks' VCE under 1.6 V at ff_cold
xqbbs1 bbsink vtail bbe1 vss npn13G2 Nx=1
xqbbs2 bbsink vtail bbe2 vss npn13G2 Nx=1
xrbbe1 bbe1 vss vss rppd w=2u l=0.5u
xrbbe2 bbe2 vss vss rppd w=2u l=0.5u

* vcas: VCC through 25 ohm
* The cascode bases sit at VCC so that the CE collectors stay above the CE bases.
* With vcas at 2.0 V the CE pair saturated on its input peaks at ss_cold and ss_hot.
* The CB pair then sees one VBE plus the output swing, under 1.3 V.
xrcas vcc vcas vss rppd w=8u l=0.8u

* vamp: follower from the pin
* The pin sits at the line plus one VBE plus the helper-feed drop, so one low-density
* follower VBE below it lands near 1.4 V and tracks VSS. With EN low the sink is off,
* so vamp floats up under the pin with no path for current from VCC.
xqamp vcc iref vamp vss npn13G2 Nx=1
xqamps vamp vtail amps vss npn13G2 Nx=1
xramps amps vss vss rppd w=0.5u l=8u
* about 4.2 kohm: 50 uA sink, so the follower VBE is about 0.75 V
xcamp vamp vss cap_cmim w=20u l=20u

* vdbl: translinear class-B stack and follower
* vdbl = 2 VBE at the stack density less one VBE of the follower, so the doubler
* cells idle at about (stack density)^2 / (follower density).
xrystack hbase ystack vss rppd w=0.5u l=27u
* about 14 kohm from the helper base: 19 uA, and nothing once the base is pulled down
xqd1 ystack ystack ymid vss npn13G2 Nx=1
xqd2 ymid ymid vss vss npn13G2 Nx=1
xqf fcol ystack fe1 vss npn13G2 Nx=1
xqf2 fcol ystack fe2 vss npn13G2 Nx=1
xqf3 fcol ystack fe3 vss npn13G2 Nx=1
* three cells at 1 mA each for about 18 ohm out
xrfe1 fe1 vdbl vss rsil w=2u l=0.5u
xrfe2 fe2 vdbl vss rsil w=2u l=0.5u
xrfe3 fe3 vdbl vss rsil w=2u l=0.5u
* small ballast between the follower cells
xrfcol vcc fcol vss rppd w=4u l=2.4u
* 0.4 V drop keeps the follower's VCE under 1.6 V
xrfs vdbl vss vss rppd w=4u l=3u
* about 200 ohm, 3 mA: a resistor, not tail cells, since a tail cell's collector at
* vdbl would sit 0.3 to 0.4 V below its base and saturate
xcdbl vdbl vss cap_cmim w=25u l=25u

* wire estimates
cwire_line vtail vss 10f
* estimate: 100 um of tail line to the blocks
cwire_iref iref vss 3f
* estimate: 30 um from the pin

.ends bias
