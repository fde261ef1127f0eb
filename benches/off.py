#!/usr/bin/env python3
"""Disabled states: EN falling from high, VLOGIC absent and EN floating."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from spice import TRANSIENT, BenchError, chain_includes, echoed, environment, listing, simulate  # noqa: E402

from measure import devices, spectrum  # noqa: E402

# After EN falls, the diodes of vbb and vamp recharge their bypass capacitors with a
# current that dies away as 1/t, since a diode charges them: 3 to 5 uA over the
# static current at 40 ns, 0.3 to 0.7 uA at 190 ns (ff_cold, ss_hot). The disabled
# current is read at 180-200 ns. The step limit only matters once the IP is off:
# while it oscillates, the error control takes steps near 1 ps (about 2000 points
# in 2 ns at ff_cold).
STEP = 50e-12
STOP = 200e-9
FALL = 3e-9
AVERAGE_FROM = 180e-9

SUPPLIES = """
vcc vcc 0 {vdd}
vccref vccref 0 {vdd}
xiref vccref iref 0 iref_source iset={iref}
xdut vcc vlogic 0 iref en trim1 trim0 rfout autodbl
rload rfout 0 50
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k
vtrim1 trim1_src 0 {vlogic}
vtrim0 trim0_src 0 0
"""

# each state: VLOGIC and EN as the pins see them
STATES = {
    "fall": "vlog vlogic 0 {vlogic}\nven en_src 0 pwl(0 {vlogic} %g {vlogic} %g 0)\nren en_src en 1k\n"
            "ikick xdut.xfront.basep xdut.xfront.basen pulse(0 200u 0.1n 5p 5p 10p 1)\n"
            % (FALL - 10e-12, FALL + 10e-12),
    "nologic": "vlog vlogic 0 0\nven en_src 0 0\nren en_src en 1k\n",
    "float": "vlog vlogic 0 {vlogic}\n",
}


def run_state(folder, includes, name, circuit, npn, mos):
    text = f"""autodbl disabled, {name}
{includes}
{circuit}
.control
save {" ".join(f"v({net})" for net in devices.nets(npn, mos))} i(vcc) i(vlog)
tran {STEP:.3g} {STOP:.3g} 0 {STEP:.3g}
meas tran i_vcc avg i(vcc) from={AVERAGE_FROM:.3g} to={STOP:.3g}
meas tran i_vlogic avg i(vlog) from={AVERAGE_FROM:.3g} to={STOP:.3g}
echo supply {name} $&i_vcc $&i_vlogic
{chr(10).join(devices.peak_lines(npn, mos))}
.endc
.end
"""
    output = simulate(folder, name, text)
    currents = [abs(value) * 1e6 for value in echoed(output, f"supply {name}", 2)]
    return currents, devices.read_peaks(output)


def main():
    env = environment()
    folder = Path(env["dir"])
    includes = chain_includes(env) + TRANSIENT
    worst = {"vce": {}, "mos": {}}
    for name, state in STATES.items():
        circuit = SUPPLIES + state
        npn, mos = listing(folder, includes, circuit, name=f"listing_{name}")
        (i_vcc, i_vlogic), peaks = run_state(folder, includes, name, circuit, npn, mos)
        print(f"i_vcc_{name}_ua = {i_vcc:.4f}")
        if name == "fall":
            print(f"i_vlogic_off_ua = {i_vlogic:.4f}")
        for kind in worst:
            for path, value in peaks[kind].items():
                worst[kind][path] = max(value, worst[kind].get(path, value))
        print(f"mos_peak_{name}_v = {spectrum.peak(peaks['mos'])[0]:.3f}")
        print(f"vce_peak_{name}_v = {spectrum.peak(peaks['vce'])[0]:.3f}")
    mos_peak, mos_device = spectrum.peak(worst["mos"])
    vce_peak, vce_device = spectrum.peak(worst["vce"])
    print(f"mos_peak_off_v = {mos_peak:.3f}")
    print(f"mos_peak device {mos_device}; vce peak device {vce_device} ({vce_peak:.3f} V)")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spectrum.WaveformError, devices.ListingError) as error:
        print(f"off bench failed: {error}", file=sys.stderr)
        sys.exit(1)
