#!/usr/bin/env python3
"""Disabled states and released pins: supply currents, each pin's current from its driver, stress."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from spice import (TRANSIENT, BenchError, ambient_start, chain_includes, echoed, environment, listing,  # noqa: E402
                   simulate)

from measure import devices, spectrum  # noqa: E402

# After EN falls, the diodes of vbb and vamp recharge their bypass capacitors with a
# current that dies away as 1/t, since a diode charges them: 3 to 5 uA over the
# static current at 40 ns, 0.3 to 0.7 uA at 190 ns (ff_cold, ss_hot). The disabled
# current is read at 180-200 ns. The step limit only matters once the IP is off:
# while it oscillates, the error control takes steps near 1 ps, so 0.25 ns is enough.
STEP = 250e-12
STOP = 200e-9
# the kick at 0.1 ns has the chain oscillating by 1 ns
EDGE = 1.5e-9
AVERAGE_FROM = 180e-9
# A released TRIM pin decays through its 0.81 Mohm and the input's 120 fF, about
# 0.1 us, longer than a run of the oscillating chain can last: the release run
# gives the pins' currents and the stress, and the floating pins' level is read
# at the operating point with both pins open and EN high.
TRIM_STOP = 20e-9
FLOAT_STOP = 3.5e-9

SUPPLIES = """
vcc vcc 0 {vdd}
vccref vccref 0 {vdd}
xiref vccref iref 0 iref_source iset={iref}
xdut vcc vlogic 0 iref en trim1 trim0 rfout autodbl
rload rfout 0 50
.model driver_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
"""


def driver(pin, level, released=False):
    """A pin's driver: a source through 1 kohm, opened at EDGE where released."""
    if not released:
        return f"v{pin} {pin}_src 0 {level}\nr{pin} {pin}_src {pin} 1k\n"
    return (f"v{pin} {pin}_src 0 {level}\nr{pin} {pin}_src {pin}_sw 1k\n"
            f"s{pin} {pin}_sw {pin} {pin}_hold 0 driver_switch\n"
            f"v{pin}_hold {pin}_hold 0 pwl(0 1 {EDGE - 10e-12:.4g} 1 {EDGE + 10e-12:.4g} 0)\n")


FALLING = f"pwl(0 {{vlogic}} {EDGE - 10e-12:.4g} {{vlogic}} {EDGE + 10e-12:.4g} 0)"

# each state: VLOGIC, and the pins as their drivers leave them; None is a pin with no driver
STATES = {
    "fall": ("{vlogic}", {"en": (FALLING, False), "trim1": ("{vlogic}", False), "trim0": ("0", False)},
             "ikick xdut.xfront.basep xdut.xfront.basen pulse(0 200u 0.1n 5p 5p 10p 1)\ncen en 0 20f\n"),
    "nologic": ("0", {"en": ("0", False), "trim1": ("0", False), "trim0": ("0", False)}, ""),
    "float": ("{vlogic}", {"en": None, "trim1": ("{vlogic}", False), "trim0": ("0", False)}, ""),
    "release": ("{vlogic}", {"en": ("{vlogic}", True), "trim1": ("{vlogic}", False), "trim0": ("0", False)},
                "cen en 0 20f\n"),
    "trim_release": ("{vlogic}", {"en": ("{vlogic}", False), "trim1": ("{vlogic}", True),
                                  "trim0": ("{vlogic}", True)}, "cen en 0 20f\n"),
    "trim_float": ("{vlogic}", {"en": ("{vlogic}", False), "trim1": None, "trim0": None}, "cen en 0 20f\n"),
}
# the states in which the IP must be off, with their VCC current read at 180-200 ns
DISABLED = ("fall", "nologic", "float", "release")
TRIM_GATES = ("xdut.xfront.xosc.gate0", "xdut.xfront.xosc.gate1")


def circuit_of(name):
    vlogic, pins, extra = STATES[name]
    text = SUPPLIES + f"vlog vlogic 0 {vlogic}\n" + extra
    for pin, drive in pins.items():
        if drive is not None:
            text += driver(pin, *drive)
    return text


def sources_of(name):
    return [f"v{pin}" for pin, drive in STATES[name][1].items() if drive is not None]


def pin_lines(name, sources, stop):
    """Each driver's current, settled ahead of the edge and at the end of the run."""
    lines = []
    for source in sources:
        for label, start, end in (("early", EDGE - 1e-9, EDGE - 20e-12), ("late", stop - 2e-9, stop)):
            lines += [f"let {label} = -1e30", f"meas tran {label} avg i({source}) from={start:.4g} to={end:.4g}"]
        lines.append(f"echo pin {name} {source} $&early $&late")
    return lines


def run_state(folder, includes, name, npn, mos):
    sources = sources_of(name)
    stop = {"trim_release": TRIM_STOP, "trim_float": FLOAT_STOP}.get(name, STOP)
    average_from = stop - 2e-9 if name.startswith("trim") else AVERAGE_FROM
    gates = " ".join(f"v({gate})" for gate in TRIM_GATES)
    text = f"""autodbl disabled or released, {name}
{includes}
{circuit_of(name)}
{ambient_start(npn)}.control
save {" ".join(f"v({net})" for net in devices.nets(npn, mos))} {gates} i(vcc) i(vlog) {" ".join(f"i({s})" for s in sources)}
tran {STEP:.3g} {stop:.3g} 0 {STEP:.3g}
meas tran i_vcc avg i(vcc) from={average_from:.3g} to={stop:.3g}
meas tran i_vlogic avg i(vlog) from={average_from:.3g} to={stop:.3g}
echo supply {name} $&i_vcc $&i_vlogic
{chr(10).join(pin_lines(name, sources, stop))}
let gates = vector(2)
{chr(10).join(f"let gates[{index}] = v({gate})[length(time) - 1]" for index, gate in enumerate(TRIM_GATES))}
echo gates {name} $&gates
{chr(10).join(devices.peak_lines(npn, mos))}
.endc
.end
"""
    output = simulate(folder, name, text)
    currents = [abs(value) * 1e6 for value in echoed(output, f"supply {name}", 2)]
    pins = {}
    for source in sources:
        values = echoed(output, f"pin {name} {source}", 2)
        if min(values) <= -1e29:
            raise BenchError(f"{name}: the current of {source} was not measured")
        pins[source] = max(abs(value) for value in values) * 1e6
    return currents, pins, echoed(output, f"gates {name}", 2), devices.read_peaks(output)


def main():
    env = environment()
    folder = Path(env["dir"])
    includes = chain_includes(env) + TRANSIENT
    worst = {"vce": {}, "mos": {}}
    pin_worst = {}
    for name in STATES:
        npn, mos = listing(folder, includes, circuit_of(name), name=f"listing_{name}")
        (i_vcc, i_vlogic), pins, gates, peaks = run_state(folder, includes, name, npn, mos)
        if name in DISABLED:
            print(f"i_vcc_{name}_ua = {i_vcc:.4f}")
        if name == "fall":
            print(f"i_vlogic_off_ua = {i_vlogic:.4f}")
        if name == "trim_release":
            print(f"trim_gate_at_release_end_v = {max(gates):.4f}")
        if name == "trim_float":
            print(f"trim_gate_floating_v = {max(gates):.4f}")
        for source, value in pins.items():
            print(f"pin_{source[1:]}_{name}_ua = {value:.4f}")
            pin = "trim" if source.startswith("vtrim") else "en"
            pin_worst[pin] = max(value, pin_worst.get(pin, value))
        for kind in worst:
            for path, value in peaks[kind].items():
                worst[kind][path] = max(value, worst[kind].get(path, value))
        print(f"mos_peak_{name}_v = {spectrum.peak(peaks['mos'])[0]:.3f}")
        print(f"vce_peak_{name}_v = {spectrum.peak(peaks['vce'])[0]:.3f}")
    for pin, value in sorted(pin_worst.items()):
        print(f"{pin}_pin_ua = {value:.4f}")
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
