#!/usr/bin/env python3
"""Chain bench: trim search on the front end, then one 20 ns run of the whole chain."""

import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import devices, spectrum  # noqa: E402

TARGET_GHZ = 61.0
CODES = (0, 1, 2, 3)
STEP = 0.25e-12
# noise samples every 2 ps: white far past 90 GHz, and fewer breakpoints than at STEP
NOISE_STEP = 2e-12
TRIM_STOP = 1.2e-9
CHAIN_STOP = 20e-9
EN_EDGE = 0.2e-9
WINDOW = 2e-9
IREF_PIN_CAP = "1p"

# devices whose bases are held by a low impedance (the architecture, DC levels and device stress)
LOW_IMPEDANCE = ("xdut.xfront.xosc.xqp", "xdut.xfront.xosc.xqn", "xdut.xfront.xamp.xqcb", "xdut.xdbl.xq")

SOURCES = f"""
vcc vcc 0 {{vdd}}
vlog vlogic 0 {{vlogic}}
iref 0 iref dc 100u
riref iref 0 1meg
ciref iref 0 {IREF_PIN_CAP}
ren en_src en 1k
cen en 0 20f
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k
"""


# the front end alone, named as in the chain so that device paths agree
FRONT = """.subckt trimview vcc vlogic vss iref en trim1 trim0
xfront vcc vlogic vss iref en trim1 trim0 ampoutp ampoutn vdbl autodbl_front
.ends trimview
xdut vcc vlogic 0 iref en trim1 trim0 trimview
"""


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("header", "netlist", "dir")}
    except KeyError as error:
        raise BenchError(f"{error} is not set: run this bench through signoff") from error


def include_lines(paths):
    # The kit's VBIC stalls ('timestep too small') when a tail or CE cell touches
    # saturation on a swing peak during start-up at ss_cold and ss_hot. 1e-10 S of gmin
    # and 1 Gohm from every node to ground, together under 1 uA, let the run through.
    return "\n".join(f".include {path}" for path in paths) + "\n.option gmin=1e-10 rshunt=1e9"


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    output = done.stdout + done.stderr
    failed = [line for line in output.splitlines()
              if line.lower().startswith(("error", "doanalyses")) or "simulation(s) aborted" in line
              or "timestep too small" in line.lower()]
    if done.returncode != 0 or failed:
        raise BenchError(f"{name}: ngspice failed ({'; '.join(failed[:3]) or done.returncode}), see {log}")
    return output


def trim_levels(code, vlogic="{vlogic}"):
    return (f"vtrim1 trim1_src 0 {vlogic if code & 2 else 0}\n"
            f"vtrim0 trim0_src 0 {vlogic if code & 1 else 0}\n")


def listing(folder, includes, circuit):
    text = f"autodbl device listing\n{includes}\n{circuit}\n.control\nop\nlisting e\n.endc\n.end\n"
    return devices.parse_listing(simulate(folder, "listing", text))


def coil_noise(folder, includes, frequency):
    """Parallel noise current density of one base coil at the oscillation frequency, from .noise."""
    text = f"""base coil noise
{includes}
xtank node 0 0 0 autodbl_tank
idrive 0 node dc 0 ac 1
.control
noise v(node) idrive lin 1 {frequency:.6g} {frequency:.6g}
setplot noise1
let density = onoise_spectrum
echo coilnoise $&density
.endc
.end
"""
    output = simulate(folder, "coil_noise", text)
    ac = f"""base coil impedance
{includes}
xtank node 0 0 0 autodbl_tank
idrive 0 node dc 0 ac 1
.control
ac lin 1 {frequency:.6g} {frequency:.6g}
let magnitude = mag(v(node))
echo coilimpedance $&magnitude
.endc
.end
"""
    impedance = simulate(folder, "coil_impedance", ac)
    density = float(next(line.split()[1] for line in output.splitlines() if line.startswith("coilnoise")))
    magnitude = float(next(line.split()[1] for line in impedance.splitlines() if line.startswith("coilimpedance")))
    return density / magnitude


def trim_search(folder, includes, npn, mos):
    front = FRONT + """ven en_src 0 {vlogic}
* one differential kick starts the symmetric oscillator
ikick xdut.xfront.basep xdut.xfront.basen pulse(0 200u 10p 5p 5p 10p 1)
"""
    frequencies, peaks = {}, {"vce": {}, "mos": {}}
    reference = ("xdut.xfront.basep", "xdut.xfront.basen")
    for code in CODES:
        circuit = SOURCES + trim_levels(code) + front
        saves = " ".join(f"v({net})" for net in devices.nets(npn, mos)) + f" v({reference[0]}) v({reference[1]})"
        text = f"""autodbl front end at trim code {code}
{includes}
{circuit}
.control
save {saves}
tran {STEP:.3g} {TRIM_STOP:.3g} 0 {STEP:.3g}
set wr_singlescale
set wr_vecnames
let vosc = v({reference[0]}) - v({reference[1]})
wrdata trim{code}.txt vosc
{chr(10).join(devices.peak_lines(npn, mos))}
.endc
.end
"""
        output = simulate(folder, f"trim{code}", text)
        time, (vosc,) = spectrum.read_waveform(folder / f"trim{code}.txt", ["vosc"])
        frequencies[code] = 2 * spectrum.fundamental(time, vosc, TRIM_STOP - 0.6e-9, TRIM_STOP) / 1e9
        for kind, values in devices.read_peaks(output).items():
            for path, value in values.items():
                peaks[kind][path] = max(value, peaks[kind].get(path, value))
    return frequencies, peaks


def chain_run(folder, includes, code, npn, mos, noise_sigma):
    circuit = SOURCES + trim_levels(code) + f"""
xdut vcc vlogic 0 iref en trim1 trim0 rfout autodbl
rload rfout 0 50
ven en_src 0 pwl(0 0 {EN_EDGE - 10e-12:.4g} 0 {EN_EDGE + 10e-12:.4g} {{vlogic}})
* tank noise from the base coils' loss, sized by .noise; ngspice devices are silent
inoisep xdut.xfront.basep xdut.xfront.vbb dc 0 trrandom(2 {NOISE_STEP:.3g} 0 {noise_sigma:.4g} 0)
inoisen xdut.xfront.basen xdut.xfront.vbb dc 0 trrandom(2 {NOISE_STEP:.3g} 0 {noise_sigma:.4g} 0)
"""
    wanted = ["vcc", "vlogic", "rfout", "en", "xdut.xfront.basep", "xdut.xfront.basen", "xdut.xdbl.bp", "xdut.xdbl.bn",
              "xdut.xfront.colp", "xdut.xfront.coln", "xdut.xfront.ampinp", "xdut.xfront.ampinn"]
    saves = " ".join(f"v({net})" for net in sorted(set(devices.nets(npn, mos)) | set(wanted)))
    text = f"""autodbl chain at trim code {code}
{includes}
{circuit}
.control
save {saves} i(vcc) i(vlog)
tran {STEP:.3g} {CHAIN_STOP:.3g} 0 {STEP:.3g}
set wr_singlescale
set wr_vecnames
let vosc = v(xdut.xfront.basep) - v(xdut.xfront.basen)
let vcm = (v(xdut.xdbl.bp) + v(xdut.xdbl.bn)) / 2
let vdrive = (v(xdut.xdbl.bp) - v(xdut.xdbl.bn)) / 2
let vampin = (v(xdut.xfront.ampinp) - v(xdut.xfront.ampinn)) / 2
let vcol = (v(xdut.xfront.colp) - v(xdut.xfront.coln)) / 2
let pdc = -v(vcc) * i(vcc) - v(vlogic) * i(vlog)
wrdata chain.txt v(rfout) vosc v(en) vcm pdc vdrive vampin vcol
* npn stress in steady operation, the last {WINDOW * 1e9:g} ns, and apart over the start-up
let steady = time ge {CHAIN_STOP - WINDOW:.4g}
let startup = (time ge {EN_EDGE - 10e-12:.4g}) * (time lt {CHAIN_STOP - WINDOW:.4g})
{chr(10).join(devices.peak_lines(npn, mos, npn_window="steady"))}
{chr(10).join(devices.peak_lines(npn, None, tag="startpeak", npn_window="startup"))}
.endc
.end
"""
    output = simulate(folder, "chain", text)
    return output


def main():
    env = environment()
    folder = Path(env["dir"])
    includes = include_lines([env["header"], env["netlist"], ROOT / "circuits/passives.spice",
                              ROOT / "circuits/autodbl.spice"])

    front_circuit = SOURCES + trim_levels(0) + FRONT + "ven en_src 0 {vlogic}\n"
    front_npn, front_mos = listing(folder, includes, front_circuit)
    frequencies, trim_peaks = trim_search(folder, includes, front_npn, front_mos)
    code = spectrum.nearest_code(frequencies, TARGET_GHZ)

    chain_circuit = SOURCES + trim_levels(code) + "xdut vcc vlogic 0 iref en trim1 trim0 rfout autodbl\nven en_src 0 0\nrload rfout 0 50\n"
    npn, mos = listing(folder, includes, chain_circuit)
    sigma = coil_noise(folder, includes, frequencies[code] / 2 * 1e9) * math.sqrt(1 / (2 * NOISE_STEP))
    output = chain_run(folder, includes, code, npn, mos, sigma)

    time, (rfout, vosc, enable, vcm, pdc, vdrive, vampin, vcol) = spectrum.read_waveform(
        folder / "chain.txt", ["v(rfout)", "vosc", "v(en)", "vcm", "pdc", "vdrive", "vampin", "vcol"])
    last = spectrum.spectrum(time, rfout, vosc, CHAIN_STOP, periods=int(WINDOW * frequencies[code] / 2 * 1e9))
    f_osc = last["f_osc_hz"]
    periods = int(WINDOW * f_osc)
    start = CHAIN_STOP - periods / f_osc
    earlier = spectrum.spectrum(time, rfout, vosc, CHAIN_STOP - WINDOW, periods=periods)
    grid, power = spectrum.uniform(time, pdc, start, CHAIN_STOP, 0.05e-12)
    p_dc = float(power.mean())

    edge = spectrum.edge_time(time, enable, 0.5 * float(enable[-1]))
    final = abs(spectrum.harmonic(time, rfout, 2 * f_osc, start, 2 * periods))
    centres, amplitudes = spectrum.envelope(time, rfout, f_osc, 2, edge, CHAIN_STOP)
    t_on = spectrum.settling_time(centres, amplitudes, final) - edge
    cm2f = abs(spectrum.harmonic(time, vcm, 2 * f_osc, start, 2 * periods))
    swings = {name: abs(spectrum.harmonic(time, record, f_osc, start, periods))
              for name, record in (("osc_col_v", vcol), ("amp_in_v", vampin), ("drive_v", vdrive))}

    # the trim runs leave the amplifier unloaded, so only their MOS peaks count
    peaks = devices.read_peaks(output)
    startup = devices.read_peaks(output, tag="startpeak")["vce"]
    for path, value in trim_peaks["mos"].items():
        peaks["mos"][path] = max(value, peaks["mos"].get(path, value))
    exempt = {path: value for path, value in peaks["vce"].items() if path.startswith(LOW_IMPEDANCE)}
    held = {path: value for path, value in peaks["vce"].items() if path not in exempt}
    vce_peak, vce_device = spectrum.peak(held)
    lowz_peak, lowz_device = spectrum.peak(exempt) if exempt else (0.0, "none")
    mos_peak, mos_device = spectrum.peak(peaks["mos"])
    start_peak, start_device = spectrum.peak(startup)
    p_out_watts = 1e-3 * 10 ** (last["p_out_dbm"] / 10)

    for trim, value in sorted(frequencies.items()):
        print(f"f_code{trim}_ghz = {value:.3f}")
    print(f"code = {code}")
    print(f"f_out_ghz = {last['f_out_hz'] / 1e9:.3f}")
    print(f"p_out_dbm = {last['p_out_dbm']:.3f}")
    print(f"spur30_dbc = {last['spur30_dbc']:.2f}")
    print(f"spur90_dbc = {last['spur90_dbc']:.2f}")
    print(f"t_on_ns = {t_on * 1e9:.3f}")
    print(f"p_dc_mw = {p_dc * 1e3:.2f}")
    print(f"efficiency_pct = {100 * p_out_watts / p_dc:.3f}")
    print(f"settle_db = {abs(last['p_out_dbm'] - earlier['p_out_dbm']):.3f}")
    print(f"cm2f_mv = {cm2f * 1e3:.2f}")
    for name, value in swings.items():
        print(f"{name} = {value:.4f}")
    print(f"vce_peak_v = {vce_peak:.3f}")
    print(f"vce_peak_lowz_v = {lowz_peak:.3f}")
    print(f"mos_peak_v = {mos_peak:.3f}")
    print(f"vce_startup_v = {start_peak:.3f}")
    print(f"noise_sigma_ua = {sigma * 1e6:.3f}")
    print(f"vce_peak device {vce_device}; covers {len(held)} devices: {' '.join(sorted(held))}")
    print(f"vce_peak_lowz device {lowz_device}; covers {len(exempt)} devices: {' '.join(sorted(exempt))}")
    print(f"mos_peak device {mos_device}; covers {len(peaks['mos'])} devices")
    print(f"vce_startup device {start_device}, from the enable edge to {(CHAIN_STOP - WINDOW) * 1e9:g} ns")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spectrum.WaveformError, devices.ListingError) as error:
        print(f"chain bench failed: {error}", file=sys.stderr)
        sys.exit(1)
