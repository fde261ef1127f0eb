* autodbl bias: ratio mirror for the tail line, rails and enable

.subckt bias vcc vlogic vss iref en vtail vbb vamp vcas ven

* enable input
* 2.5 kohm in series and 0.84 Mohm to VSS in twenty straight 42 kohm strips: EN's
* driver sees under 2 uA at 1.32 V, a floating pin reads low, enin sits at 99.7 %
* of EN and follows it in about 0.15 ns through the wiring on enin
xrenin en enin vss rppd w=0.5u l=4.75u
xrenpd1 enin enpd1 vss rppd w=0.5u l=82u
xrenpd2 enpd1 enpd2 vss rppd w=0.5u l=82u
xrenpd3 enpd2 enpd3 vss rppd w=0.5u l=82u
xrenpd4 enpd3 enpd4 vss rppd w=0.5u l=82u
xrenpd5 enpd4 enpd5 vss rppd w=0.5u l=82u
xrenpd6 enpd5 enpd6 vss rppd w=0.5u l=82u
xrenpd7 enpd6 enpd7 vss rppd w=0.5u l=82u
xrenpd8 enpd7 enpd8 vss rppd w=0.5u l=82u
xrenpd9 enpd8 enpd9 vss rppd w=0.5u l=82u
xrenpd10 enpd9 enpd10 vss rppd w=0.5u l=82u
xrenpd11 enpd10 enpd11 vss rppd w=0.5u l=82u
xrenpd12 enpd11 enpd12 vss rppd w=0.5u l=82u
xrenpd13 enpd12 enpd13 vss rppd w=0.5u l=82u
xrenpd14 enpd13 enpd14 vss rppd w=0.5u l=82u
xrenpd15 enpd14 enpd15 vss rppd w=0.5u l=82u
xrenpd16 enpd15 enpd16 vss rppd w=0.5u l=82u
xrenpd17 enpd16 enpd17 vss rppd w=0.5u l=82u
xrenpd18 enpd17 enpd18 vss rppd w=0.5u l=82u
xrenpd19 enpd18 enpd19 vss rppd w=0.5u l=82u
xrenpd20 enpd19 vss vss rppd w=0.5u l=82u

* local logic rail
* 40 kohm and 1.35 pF: VLOGIC reaches the logic through a 54 ns filter, so its
* steps do not ring the logic past 1.32 V. The diode bleeds about 1.7 uA and holds
* vloc 5 % under VLOGIC: the input inverter's own feedthrough lifts enb 30 mV
* over vloc at the enable edge
xrloc vlogic vloc vss rppd w=0.5u l=77u
xmloc vloc vloc vss vss sg13_lv_nmos w=0.15u l=5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcloc vloc vss cap_cmim w=30u l=30u

* input inverter and buffers
* minimum-size input stage; INV2 drives the five gates on ena; INV3 pulls hgate
* down hard and up weakly, so that the ctl kick is fast at enable and Q_c's VCE
* stays low at disable
* the input pair's NMOS is the wider: its low threshold and stronger pull-down
* bring ena up 0.45 ns sooner at ss_hot
xmin_n enb enin vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmin_p enb enin vloc vloc sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmena_n ena enb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmena_p ena enb vloc vloc sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmhg_n hgate ena vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmhg_p hgate ena vloc vloc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmen_n enl hgate vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmen_p enl hgate vloc vloc sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* switched logic rail
* the header's gate rests at a sixth of VLOGIC when on (|VGS| near 1.1 V at
* VLOGIC 1.32 V); 37 fF on hg2 holds INV5's overshoot at the enable edge.
* 5 and 25 kohm bring ven up 2 ns after EN, ahead of the trim gates
xmhd_n hg2 ena vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhd_p hg2 ena vloc vloc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xchg2 hg2 vss cap_cmim w=5u l=5u
xrhead hg2 hgf vss rppd w=0.5u l=9.5u
xrheadup1 vlogic headup1 vss rppd w=0.5u l=16u
xrheadup2 headup1 headup2 vss rppd w=0.5u l=16u
xrheadup3 headup2 hgf vss rppd w=0.5u l=16u
xmhead ven hgf vlogic vlogic sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xcven ven vss cap_cmim w=20u l=20u
* 3 um kick from ena: the header's Cgd pulled ven 4 mV under VSS at the enable
* edge, past 1.32 V across the header at VLOGIC 1.32 V; ena leads hgf and
* lifts ven first
xckven ena ven cap_cmim w=3u l=3u

* reference
* 3.3 kohm under Q1 (0.33 V at 100 uA) makes the Q1-Q2 copy insensitive to VBE
* mismatch; S1 matches S2's drop; ptap feeds the keeper of the switched rail
xrtap1 iref ptap vss rppd w=1u l=3.6u
xrtap2 ptap pinl vss rppd w=1u l=3.6u
xq1 pinl pinl e1 vss npn13G2 Nx=1
xr1 e1 s1 vss rppd w=1u l=12.4u
xs1 s1 pinl vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* IREF copy into R_A
* R_A is five units of 1.48 kohm (w = 2 um for matching), 0.74 V at 100 uA
xq2 c2 pinl e2 vss npn13G2 Nx=1
xr2 e2 s2 vss rppd w=1u l=12.4u
xs2 s2 enl vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xq2c na vcb c2 vss npn13G2 Nx=1
xra1 vsw ra1 vss rppd w=2u l=11.2u
xra2 ra1 ra2 vss rppd w=2u l=11.2u
xra3 ra2 ra3 vss rppd w=2u l=11.2u
xra4 ra3 ra4 vss rppd w=2u l=11.2u
xra5 ra4 na vss rppd w=2u l=11.2u

* tail replica into R_B
* Q3 and its 237 ohm are a tail cell; Q3c holds c3 near the tails' VCC - 2 VBE.
* R_B is one R_A unit drawn 1.3 % short, which centres the ratio over the corners
xq3 c3 vtail e3 vss npn13G2 Nx=1
xr3 e3 vss vss rppd w=1u l=0.65u
xq3c nb vcb c3 vss npn13G2 Nx=1
xrb vsw nb vss rppd w=2u l=11.05u

* cascode base, one VBE under the switched rail
* about 0.17 mA from a sink on vtail
xqcb vsw vsw vcb vss npn13G2 Nx=1
xrcbc vcb cbs vss rppd w=1u l=15u
xqcbs cbs vtail ecbs vss npn13G2 Nx=1
xrcbs ecbs vss vss rppd w=1u l=3.25u

* error amplifier
* 330 ohm degeneration and 0.34 mA tail; Cc 0.43 pF with a 200 ohm zero resistor
* on the output
xq4 no na pe4 vss npn13G2 Nx=1
xq5 c5 nb pe5 vss npn13G2 Nx=1
xre4 pe4 pe vss rppd w=1u l=1u
xre5 pe5 pe vss rppd w=1u l=1u
xrtail pe vss vss rppd w=1u l=9.5u
xmpd c5 c5 vsw vsw sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmpo no c5 vsw vsw sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xcc1 vsw nz cap_cmim w=17u l=17u
xrz nz no vss rppd w=4u l=2.8u

* line driver
* Q6 follows no onto vtail, and 1.2 kohm to VSS takes 0.8 mA. 0.54 kohm in its
* collector keeps its VCE near 1.1 V, since no is a high-impedance node while
* enabled. Q_off ties no to vtail while disabled; its base rises through a 40 um
* long PMOS and a kick from hgate, and ena clamps it
xq6 c6 no vtail vss npn13G2 Nx=1
xrc6 vcc c6 vss rppd w=2u l=3.9u
xqoff no dis vtail vss npn13G2 Nx=1
xmdis_p dis vss pinl pinl sg13_lv_pmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmdis_n dis ena vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcdis hgate dis cap_cmim w=2.5u l=2.5u
xrpd vtail vss vss rppd w=1u l=4.4u
xmnobleed no no vtail vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* switched rail
* 80 um switch and 120 um cascode from VCC, the cascode's gate on a diode chain
* from pinl, so that no device sees over 1.32 V with the rail off; ctl rests at
* VCC through 16.7 kohm and is pulled to about 1.5 V by Q_c, with a 0.6 pF kick
* from hgate at enable
xmps m ctl vcc vcc sg13_lv_pmos w=80u l=0.13u ng=16 as=17.4p ad=15.2p ps=104.5u pd=86.08u
xmpc vsw cgate m m sg13_lv_pmos w=120u l=0.13u ng=24 as=25.5p ad=22.8p ps=155.2u pd=129.1u
xmtrickle m g1 vcc vcc sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xqkeep ptap ptap vsw vss npn13G2 Nx=1
xmg1 g1 g1 vcc vcc sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmg2 cgate cgate g1 vcc sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmg3 cgate pinl g3 vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg4 g3 pinl vss vss sg13_lv_nmos w=0.15u l=12u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 0.94 pF: the cascode's gate charge pulled cgate 0.5 V down as the rail fell
* at disable, and the switch then saw 1.37 V (1.44 V at ff_cold)
xccgate cgate vss cap_cmim w=25u l=25u
xrctl vcc ctl vss rppd w=1u l=64u
xckick hgate ctl cap_cmim w=20u l=20u
xqc cc pinl ec vss npn13G2 Nx=1
xrcc ctl cc vss rppd w=0.5u l=19u
xrec ec sc vss rppd w=1u l=21u
xsc sc enl sc2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsc2 sc2 ena vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcsc sc vss cap_cmim w=3.7u l=3.7u
xmtie ec ena pinl pinl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* vbb: one VBE under VCC
* two diodes, 1.9 mA of sinks on vtail (100 ohm each); the long NMOS keep the
* diodes barely on while disabled
xqbb1 vcc vcc vbb vss npn13G2 Nx=1
xqbb2 vcc vcc vbb vss npn13G2 Nx=1
xrbbs vbb bbsink vss rppd w=2u l=1.1u
xqbbs1 bbsink vtail bbe1 vss npn13G2 Nx=1
xqbbs2 bbsink vtail bbe2 vss npn13G2 Nx=1
xrbbe1 bbe1 vss vss rppd w=2u l=0.5u
xrbbe2 bbe2 vss vss rppd w=2u l=0.5u
xmbbk vbb pinl bbk vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbbl bbk pinl vss vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* vamp: one VBE under VCC
* 0.58 mA sink, 0.6 pF
xqamp vcc vcc vamp vss npn13G2 Nx=1
xramps vamp amps vss rppd w=2u l=4.3u
xqamps amps vtail ampe vss npn13G2 Nx=1
xrampe ampe vss vss rppd w=1u l=0.5u
xcamp vamp vss cap_cmim w=20u l=20u
xmampk vamp pinl ampk vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmampl ampk pinl vss vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* vcas: VCC through 35 ohm
xrcas vcc vcas vss rppd w=8u l=0.8u

.ends bias
