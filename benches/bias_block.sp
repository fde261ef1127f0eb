Bias block: IREF pin headroom and line voltages, EN high and low

.include benches/iref_source.spice

.param en_on=1

* supplies, and IREF from a mirror on a supply of its own so that VCC's current
* leaves it out
vcc vcc 0 {vdd}
vlog vlogic 0 {vlogic}
viref iref_supply 0 {vdd}
xiref iref_supply iref 0 iref_source

* EN through 1 kohm
ven en_src 0 {en_on*vlogic}
ren en_src en 1k

xdut vcc vlogic 0 iref en vtail vbb vamp vcas vdbl ven bias

* vtail: base current of 40 tail cells, metered in vtailmeter. Their
* collectors sit at 1 V as the oscillator's and amplifier's tails do, since
* avalanche at 1.9 V would reverse the base current at ff_cold.
vtailmeter vtail vtail_load 0
vcollector collector 0 1
xtails1 collector vtail_load 0 tail_cells
xtails2 collector vtail_load 0 tail_cells
xtails3 collector vtail_load 0 tail_cells
xtails4 collector vtail_load 0 tail_cells

* The oscillator cores, the amplifier's CE cells and its CB cells each draw
* the base current of about 12 mA, so vbb, vamp and vcas sink 12/40 of the
* metered tail base current.
fvbb vbb 0 vtailmeter 0.3
fvamp vamp 0 vtailmeter 0.3
fvcas vcas 0 vtailmeter 0.3

* vdbl: the doubler's coupling capacitors, other plates on VCC
cdbl vdbl vcc 2p

.subckt tail_cells collector base vss
xq1 collector base e1 vss npn13G2 Nx=1
xq2 collector base e2 vss npn13G2 Nx=1
xq3 collector base e3 vss npn13G2 Nx=1
xq4 collector base e4 vss npn13G2 Nx=1
xq5 collector base e5 vss npn13G2 Nx=1
xq6 collector base e6 vss npn13G2 Nx=1
xq7 collector base e7 vss npn13G2 Nx=1
xq8 collector base e8 vss npn13G2 Nx=1
xq9 collector base e9 vss npn13G2 Nx=1
xq10 collector base e10 vss npn13G2 Nx=1
xre1 e1 vss vss rppd w=2u l=0.5u b=0
xre2 e2 vss vss rppd w=2u l=0.5u b=0
xre3 e3 vss vss rppd w=2u l=0.5u b=0
xre4 e4 vss vss rppd w=2u l=0.5u b=0
xre5 e5 vss vss rppd w=2u l=0.5u b=0
xre6 e6 vss vss rppd w=2u l=0.5u b=0
xre7 e7 vss vss rppd w=2u l=0.5u b=0
xre8 e8 vss vss rppd w=2u l=0.5u b=0
xre9 e9 vss vss rppd w=2u l=0.5u b=0
xre10 e10 vss vss rppd w=2u l=0.5u b=0
.ends tail_cells

.control
set num_threads=1
save v(iref) v(vcc) v(vtail) v(vbb) v(vamp) v(vcas) v(vdbl) v(ven) i(vcc) i(vtailmeter)
let failed = 0

* states: EN high, then low, each at IREF 90, 110 and 100 uA
compose enables values 1 1 1 0 0 0
compose currents values 90e-6 110e-6 100e-6 90e-6 110e-6 100e-6
let headroom = vector(6)
let supply = vector(6)
let lines = vector(7)

* Each state is a 4 ns transient read at its last point, because a failed
* operating point would quietly turn into a transient one.
let state = 0
while state < 6
  let enable = enables[state]
  let current = currents[state]
  alterparam en_on = $&enable
  alterparam iref_source iset = $&current
  reset
  tran 10p 4n
  let last = length(time) - 1
  if time[last] < 3.99e-9
    let failed = 1
    break
  end
  let headroom[state] = v(vcc)[last] - v(iref)[last]
  let supply[state] = -i(vcc)[last]

  * line voltages and the tails' base current with EN high at 100 uA
  if state = 2
    let lines[0] = v(vtail)[last]
    let lines[1] = v(vbb)[last]
    let lines[2] = v(vamp)[last]
    let lines[3] = v(vcas)[last]
    let lines[4] = v(vdbl)[last]
    let lines[5] = v(ven)[last]
    let lines[6] = i(vtailmeter)[last]
  end
  let state = state + 1
end

if failed = 0
  let headroom_on_90_v = headroom[0]
  let headroom_on_110_v = headroom[1]
  let headroom_off_90_v = headroom[3]
  let headroom_off_110_v = headroom[4]
  let headroom_min_v = min(min(headroom[0], headroom[1]), min(headroom[3], headroom[4]))
  let vtail_v = lines[0]
  let vbb_v = lines[1]
  let vamp_v = lines[2]
  let vcas_v = lines[3]
  let vdbl_v = lines[4]
  let ven_v = lines[5]
  let i_tail_base_ua = lines[6] * 1e6
  let i_vcc_off_ua = supply[5] * 1e6
  print headroom_on_90_v headroom_on_110_v headroom_off_90_v headroom_off_110_v headroom_min_v
  print vtail_v vbb_v vamp_v vcas_v vdbl_v ven_v
  print i_tail_base_ua i_vcc_off_ua
else
  echo "bias_block: a transient stopped short, figures withheld"
end
.endc

.end
