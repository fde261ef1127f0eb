* autodbl bias: reference stack, line driver, rails and enable

.subckt bias vcc vlogic vss iref en vtail vbb vamp vcas vdbl ven

* enable input
* 3 kohm and 30 kohm: a floating EN reads low, and the gates see 91 % of the pin,
* which leaves room for pgate to ring under VSS at the enable edge at VLOGIC 1.32 V
xrenin en enin vss rppd w=0.5u l=5.8u
xrenpd enin vss vss rppd w=0.5u l=57u

* switched logic rail
* ven is VLOGIC while EN is high and 0 V otherwise, so the trim logic draws
* nothing from VLOGIC with EN low. The header gate rests at 85 % of VLOGIC and is
* pulled down to 9 % of it with EN. Resting at VLOGIC itself, it left the header
* at exactly 1.32 V at ff_cold, and the enable edge kicked it 55 mV over.
xrhup vlogic hgate vss rppd w=0.5u l=57u
xrhbl hgate vss vss rppd w=0.5u l=330u
xrhdn hgate hgs vss rppd w=0.5u l=5.5u
* two in series: ven's rise couples hgate over VLOGIC for a moment at the edge
xmhg1 hgs enin hgm vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmhg2 hgm enin vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmhead ven hgate vlogic vlogic sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xcven ven vss cap_cmim w=12u l=12u

* reference stack
* IREF into two diodes and 1.9 kohm: the pin sits at 2 VBE + 0.19 V, at least
* 0.4 V under VCC, on about 2.4 kohm in both states. Nothing else hangs on the
* pin but the helper bases. Half the 1.9 kohm is rsil, whose +3000 ppm/K puts
* PTAT on the line: the tails run at ten times the reference density, and their
* VT ln 10 would otherwise cost them current as they warm.
xqrefb iref iref refm vss npn13G2 Nx=1
xqrefa refm refm refe vss npn13G2 Nx=1
xrref refe refr vss rppd w=1u l=4.75u
xrrefs refr vss vss rsil w=0.5u l=65u

* line driver
* Ten helper cells at about 0.21 mA each. Fewer cells would couple less of vref's
* step at the enable edge into the pin, more would need a larger base current.
xqh1 hcol iref vref vss npn13G2 Nx=1
xqh2 hcol iref vref vss npn13G2 Nx=1
xqh3 hcol iref vref vss npn13G2 Nx=1
xqh4 hcol iref vref vss npn13G2 Nx=1
xqh5 hcol iref vref vss npn13G2 Nx=1
xqh6 hcol iref vref vss npn13G2 Nx=1
xqh7 hcol iref vref vss npn13G2 Nx=1
xqh8 hcol iref vref vss npn13G2 Nx=1
xqh9 hcol iref vref vss npn13G2 Nx=1
xqh10 hcol iref vref vss npn13G2 Nx=1
* 50 ohm under VCC keeps the helpers' VCE near 1.5 V at ff_cold. A larger drop
* would step with their current at the enable edge and couple into the pin
* through their Cbc.
xrhcol vcc hcol vss rppd w=4u l=0.52u

* pass gate bias
* With EN low a PMOS ties the pass gates to vref, so both passes are off
* without a logic level, and the 5 uA through the string is all that the
* helpers carry. With EN high the gates go to VSS and the vdbl divider is the
* helpers' load. The PMOS also lifts the gates quickly when EN falls: the
* string alone took 6 ns, and the passes fought the pull-downs meanwhile.
xrpgate vref pgate vss rppd w=0.5u l=38u
xrpgdn pgate vss vss rppd w=0.5u l=345u
xmpgate pgate enin vss vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmpgup pgate enin vref vref sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tail line
* The pass carries only the tails' base current, so its drop stays near 3 mV.
xmpass vtail pgate vref vref sg13_lv_pmos w=60u l=0.13u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
xmtail_off vtail pgate vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xcline vtail vss cap_cmim w=12u l=12u

* vdbl: a fixed fraction of vref
* 0.68 x vref follows the doubler's turn-on voltage at its peak current over
* process and temperature. The divider also loads the helpers. Its 110 ohm
* source settles the doubler's coupling capacitors (about 2 pF, whose other
* plates sit on VCC through the amplifier's coils) in about 1 ns.
xmpassd vdtop pgate vref vref sg13_lv_pmos w=200u l=0.13u ng=20 as=47.2p ad=38p ps=276.5u pd=207.6u
xrdbl_hi vdtop vdbl vss rppd w=4u l=2.05u
xrdbl_lo vdbl vss vss rppd w=2u l=2.24u
xmdbl_off vdbl pgate vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* vbb: one VBE under VCC
* Two cells at 1 mA each: the line must fall about 0.5 V through the
* oscillator's decoupling when EN rises, and 2 mA does it in under 1 ns.
xqbb1 vcc vcc vbb vss npn13G2 Nx=1
xqbb2 vcc vcc vbb vss npn13G2 Nx=1
* 0.3 V drop keeps the sinks' VCE under 1.6 V at ff_cold
xrbbs vbb bbsink vss rppd w=2u l=1.1u
xqbbs1 bbsink vtail bbe1 vss npn13G2 Nx=1
xqbbs2 bbsink vtail bbe2 vss npn13G2 Nx=1
xrbbe1 bbe1 vss vss rppd w=2u l=0.5u
xrbbe2 bbe2 vss vss rppd w=2u l=0.5u

* vamp: one VBE under VCC
* The amplifier's CE bases sit one VBE under VCC, so its tail keeps
* VCC - 2 VBE - 0.1 V (0.42 V at ss_cold) across it.
xqamp vcc vcc vamp vss npn13G2 Nx=1
xramps vamp amps vss rppd w=2u l=4.3u
xqamps amps vtail ampe vss npn13G2 Nx=1
xrampe ampe vss vss rppd w=1u l=0.5u
xcamp vamp vss cap_cmim w=20u l=20u

* vcas: VCC through 25 ohm
* The cascode bases sit at VCC so that the CE collectors stay above the CE bases.
xrcas vcc vcas vss rppd w=8u l=0.8u

.ends bias
