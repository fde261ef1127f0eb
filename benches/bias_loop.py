#!/usr/bin/env python3
"""Tail-line loop gain of the bias block (Tian's two injections at the replica's base) and device stress."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from spice import BenchError, echoed, environment, listing, simulate  # noqa: E402

from measure import devices  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# the line's wiring, as in bias_block.sp
LINE_CAP = "0.3p"

# the replica: the npn between these collector and emitter nets
REPLICA = ("c3", "e3")

# Base nets held by a low impedance wherever their devices see more than
# 1.6 V: vtail (the driver, or 1.2 kohm to VSS when disabled), VCC, vsw (the
# switched rail) and no, which Q_off ties to vtail while the block is disabled.
LOW_IMPEDANCE = {"vtail", "vcc", "vsw", "no"}

SWEEP = "ac dec 40 1meg 100g"

SUPPLIES = f"""
vcc vcc 0 {{vdd}}
vccl vccl 0 {{vdd}}
viref iref_supply 0 {{vdd}}
xiref iref_supply iref 0 iref_source iset={{iref}}
cline vtail 0 {LINE_CAP}
xload vccl vtail vbb vamp vcas 0 line_load
"""


def tian_control(source, forward, back):
    """Control lines that echo 'loop DC_DB FU_HZ PM_DEG' for a loop broken by `source`.

    `source` is the series voltage source from the return side `back` to the
    forward side `forward`; a current source from ground into `forward` takes
    the parameter iz and the voltage source vz.
    """
    return f"""
alterparam vz=1
alterparam iz=0
reset
op
{SWEEP}
let tv = -v({back})/v({forward})
alterparam vz=0
alterparam iz=1
reset
op
{SWEEP}
let iy = -i({source})
let ti = -iy/(1 + iy)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac dc_db find tdb at=1meg
meas ac fu when tdb=0 fall=1
meas ac ph find tph when tdb=0 fall=1
let pm = 180 + ph
echo loop $&dc_db $&fu $&pm
"""


def known_loop(folder, header):
    """Tian's deck on two transconductors with RC nodes; its phase margin against the formula."""
    g1, r1, c1, g2, r2, rl, cl = 1e-3, 100e3, 10e-12, 10e-3, 1e3, 500.0, 1e-12
    text = f"""bias loop bench: a loop of known gain
.include {header}
.param vz=1 iz=0
g1 n1 0 x 0 {g1}
r1 n1 0 {r1}
c1 n1 0 {c1}
g2 0 y n1 0 {g2}
r2 y 0 {r2}
rl x 0 {rl}
cl x 0 {cl}
vinj x y dc 0 ac {{vz}}
iinj 0 x dc 0 ac {{iz}}
.control
{tian_control("vinj", "x", "y")}
.endc
.end
"""
    dc_db, fu, pm = echoed(simulate(folder, "known_loop", text), "loop", 3)
    frequency = np.logspace(6, 11, 400001)
    s = 2j * np.pi * frequency
    z1 = 1 / (1 / r1 + s * c1)
    zy = 1 / (1 / r2 + 1 / rl + s * cl)
    gain = g1 * g2 * z1 * zy
    cross = np.argmin(np.abs(np.abs(gain) - 1))
    expected = (20 * np.log10(abs(gain[0])), frequency[cross], 180 + np.degrees(np.angle(gain[cross])))
    if abs(dc_db - expected[0]) > 0.05 or abs(fu / expected[1] - 1) > 0.01 or abs(pm - expected[2]) > 0.2:
        raise BenchError(f"known loop read {dc_db:.2f} dB, {fu:.4g} Hz, {pm:.2f} deg; "
                         f"expected {expected[0]:.2f} dB, {expected[1]:.4g} Hz, {expected[2]:.2f} deg")


def broken(netlist):
    """The bias subcircuit with the replica's base on its own net vrep, fed from vtail."""
    text = Path(netlist).read_text()
    found = re.search(r"^\.subckt\s+bias\s.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not found:
        raise BenchError(f"no bias subcircuit in {netlist}")
    block = found.group(0)
    lines = block.splitlines()
    hits = [index for index, line in enumerate(lines)
            if re.match(rf"^x\S*\s+{REPLICA[0]}\s+vtail\s+{REPLICA[1]}\s+\S+\s+npn13g2\b", line, re.I)]
    if len(hits) != 1:
        raise BenchError(f"{len(hits)} replica devices ({REPLICA[0]}, vtail, {REPLICA[1]}) in {netlist}, one expected")
    words = lines[hits[0]].split()
    words[2] = "vrep"
    lines[hits[0]] = " ".join(words)
    lines[0] = re.sub(r"^\.subckt\s+bias\b", ".subckt bias_loop", lines[0], flags=re.I)
    lines[-1:-1] = ["vinj vrep vtail dc 0 ac {vz}", "iinj 0 vrep dc 0 ac {iz}"]
    return "\n".join(lines)


def loop_gain(folder, header, netlist):
    text = f"""bias loop bench: loop gain at the replica's base
.include {header}
.include {ROOT / "benches/iref_source.spice"}
.include {ROOT / "benches/bias_line_load.spice"}
.option gmin=1e-10 rshunt=1e9
.param vz=1 iz=0
{broken(netlist)}
{SUPPLIES}
vlog vlogic 0 {{vlogic}}
ven en_src 0 {{vlogic}}
ren en_src en 1k
xdut vcc vlogic 0 iref en vtail vbb vamp vcas ven bias_loop
.control
{tian_control("v.xdut.vinj", "xdut.vrep", "vtail")}
.endc
.end
"""
    return echoed(simulate(folder, "loop_gain", text), "loop", 3)


# states for stress: VLOGIC level, and EN as a pwl of the driver (1 kohm)
STATES = {
    # EN rises at 2 ns and falls at 12 ns, VLOGIC at the corner
    "edges": ("{vlogic}", "pwl(0 0 2n 0 2.05n {vlogic} 12n {vlogic} 12.05n 0)"),
    # the same at the top of VLOGIC's range
    "edges_top": ("1.32", "pwl(0 0 2n 0 2.05n 1.32 12n 1.32 12.05n 0)"),
    # VLOGIC absent while EN's own driver sits at 1.32 V
    "nologic": ("0", "dc 1.32"),
}


def stress(folder, header, netlist):
    includes = f""".include {header}
.include {netlist}
.include {ROOT / "benches/iref_source.spice"}
.include {ROOT / "benches/bias_line_load.spice"}
.option gmin=1e-10 rshunt=1e9"""
    worst = {"vce": {}, "mos": {}}
    npn = mos = None
    for name, (logic, enable) in STATES.items():
        circuit = f"""{SUPPLIES}
vlog vlogic 0 {logic}
ven en_src 0 {enable}
ren en_src en 1k
xdut vcc vlogic 0 iref en vtail vbb vamp vcas ven bias
"""
        npn, mos = listing(folder, includes, circuit, name=f"listing_{name}")
        text = f"""bias stress, {name}
{includes}
{circuit}
.control
save {" ".join(f"v({net})" for net in devices.nets(npn, mos))}
tran 5p 20n
{chr(10).join(devices.peak_lines(npn, mos))}
.endc
.end
"""
        peaks = devices.read_peaks(simulate(folder, f"stress_{name}", text))
        for kind in worst:
            for path, value in peaks[kind].items():
                worst[kind][path] = max(value, worst[kind].get(path, value))
    bias = {path: nets for path, nets in npn.items() if path.startswith("xdut.")}
    high = {path: value for path, value in worst["vce"].items()
            if path in bias and bias[path][1].split(".")[-1] not in LOW_IMPEDANCE}
    low = {path: value for path, value in worst["vce"].items()
           if path in bias and bias[path][1].split(".")[-1] in LOW_IMPEDANCE}
    gates = {path: value for path, value in worst["mos"].items() if path.startswith("xdut.")}
    if not high or not low or not gates:
        raise BenchError("stress: no bias device found in the listing")
    return high, low, gates


def report(name, peaks):
    path = max(peaks, key=peaks.get)
    print(f"worst {name}: {path} {peaks[path]:.4f}")
    return peaks[path]


def main():
    env = environment()
    folder = Path(env["dir"])
    known_loop(folder, env["header"])
    dc_db, fu, pm = loop_gain(folder, env["header"], env["netlist"])
    print(f"loop_dc_db = {dc_db:.2f}")
    print(f"loop_fu_ghz = {fu / 1e9:.3f}")
    print(f"loop_pm_deg = {pm:.1f}")
    high, low, gates = stress(folder, env["header"], env["netlist"])
    print(f"vce_peak_v = {report('vce, base not held low', high):.4f}")
    print(f"vce_lowz_v = {report('vce, base held low', low):.4f}")
    print(f"mos_peak_v = {report('sg13_lv', gates):.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"bias_loop: {error}")
