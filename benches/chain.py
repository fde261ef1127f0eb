#!/usr/bin/env python3
"""Chain bench: trim search on the front end, then one 20 ns run of the whole chain."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from spice import TRANSIENT, BenchError, chain_includes, echoed, environment, listing, simulate  # noqa: E402

from measure import devices, spectrum  # noqa: E402

TARGET_GHZ = 61.0
CODES = (0, 1, 2, 3)
STEP = 0.5e-12
# Tank noise seeds the start-up as the coils' own noise would: samples every
# 10 ps, white to 50 GHz, well past the tank's band, from the start of the run
# to 3 ns, past the oscillator's growth at every corner. Later it would only add
# phase noise, which this bench does not read, and each sample is a breakpoint:
# over the whole run they cost 12 % more time points. A fixed seed.
NOISE_STEP = 10e-12
NOISE_STOP = 3e-9
NOISE_SEED = 1
TRIM_STOP = 1.2e-9
CHAIN_STOP = 20e-9
EN_EDGE = 0.2e-9
WINDOW = 2e-9
DRIFT_FROM = 10e-9
HOLD_FROM = 5e-9
SETTLE_DB = 0.1
# the trap route's length over its drawn value, for the make target that checks its tolerance
TRAP_SCALE = float(os.environ.get("AUTODBL_TRAP_SCALE", "1"))
# a code to run in place of the one nearest 61 GHz, for the make target that
# records every code at every corner (the datasheet's trim table)
FORCED_CODE = os.environ.get("AUTODBL_CODE")
LINE_TOLERANCE = 0.02

BIAS_LINES = {
    "vtail": "xdut.xfront.vtail",
    "vbb": "xdut.xfront.vbb",
    "vamp": "xdut.xfront.vamp",
    "vcas": "xdut.xfront.vcas",
    "vdbl": "xdut.vdbl",
    "iref": "iref",
}

# Bases held by a low impedance, with the DC resistance from the base to a
# bypassed rail or a follower (the architecture, DC levels and device stress).
# Every other npn must stay at or under 1.6 V at all times.
LOW_IMPEDANCE_BASES = {
    "vcc": (0, "diode-connected cells of vbb and vamp"),
    "xdut.xfront.basep": (15, "oscillator core, coil to vbb"),
    "xdut.xfront.basen": (15, "oscillator core, coil to vbb"),
    "xdut.xfront.vtail": (50, "tail cells on the line driver and its pass"),
    "xdut.xfront.xbuf.basep": (63, "buffer followers, stopper and oscillator load"),
    "xdut.xfront.xbuf.basen": (63, "buffer followers, stopper and oscillator load"),
    "xdut.xfront.vcas": (25, "amplifier cascode, vcas rail"),
    "xdut.xdbl.bp": (200, "doubler, base feed and vdbl divider"),
    "xdut.xdbl.bn": (200, "doubler, base feed and vdbl divider"),
}

SOURCES = """
vcc vcc 0 {vdd}
vccref vccref 0 {vdd}
vlog vlogic 0 {vlogic}
xiref vccref iref 0 iref_source iset={iref}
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


def trim_levels(code, vlogic="{vlogic}"):
    return (f"vtrim1 trim1_src 0 {vlogic if code & 2 else 0}\n"
            f"vtrim0 trim0_src 0 {vlogic if code & 1 else 0}\n")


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
    return echoed(output, "coilnoise", 1)[0] / echoed(impedance, "coilimpedance", 1)[0]


def trim_search(folder, includes, npn, mos):
    front = FRONT + """ven en_src 0 {vlogic}
* one differential kick starts the symmetric oscillator
ikick xdut.xfront.basep xdut.xfront.basen pulse(0 200u 10p 5p 5p 10p 1)
"""
    frequencies, peaks, headroom = {}, {"vce": {}, "mos": {}}, {}
    reference = ("xdut.xfront.basep", "xdut.xfront.basen")
    tails = [path for path, (_, base, _) in npn.items()
             if base == "xdut.xfront.vtail" and path.startswith(("xdut.xfront.xosc.", "xdut.xfront.xbuf."))]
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
* tail headroom while oscillating
let late = time ge {TRIM_STOP - 0.6e-9:.4g}
{chr(10).join(devices.least_vce_lines(npn, tails, "late"))}
.endc
.end
"""
        output = simulate(folder, f"trim{code}", text)
        for path, value in devices.read_least(output).items():
            headroom[path] = min(value, headroom.get(path, value))
        time, (vosc,) = spectrum.read_waveform(folder / f"trim{code}.txt", ["vosc"])
        frequencies[code] = 2 * spectrum.fundamental(time, vosc, TRIM_STOP - 0.6e-9, TRIM_STOP) / 1e9
        for kind, values in devices.read_peaks(output).items():
            for path, value in values.items():
                peaks[kind][path] = max(value, peaks[kind].get(path, value))
    if not headroom:
        raise BenchError("the trim runs name no oscillator or buffer tail")
    return frequencies, peaks, headroom


def noise_points(sigma):
    """Two seeded white noise currents as PWL points, NOISE_STEP apart, zero after NOISE_STOP."""
    generator = np.random.default_rng(NOISE_SEED)
    steps = int(round(NOISE_STOP / NOISE_STEP))
    times = np.arange(steps + 1) * NOISE_STEP
    sources = []
    for _ in range(2):
        values = generator.normal(0.0, sigma, steps + 1)
        values[-1] = 0.0
        pairs = [f"{t:.4g} {v:.4g}" for t, v in zip(times, values)]
        sources.append("\n+ ".join(" ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8)))
    return sources


def chain_run(folder, includes, code, npn, mos, noise_sigma):
    noise = noise_points(noise_sigma)
    circuit = SOURCES + trim_levels(code) + f"""
xdut vcc vlogic 0 iref en trim1 trim0 rfout autodbl trap_scale={TRAP_SCALE:g}
rload rfout 0 50
ven en_src 0 pwl(0 0 {EN_EDGE - 10e-12:.4g} 0 {EN_EDGE + 10e-12:.4g} {{vlogic}})
* tank noise from the base coils' loss, sized by .noise; ngspice devices are silent
inoisep xdut.xfront.basep xdut.xfront.vbb pwl(
+ {noise[0]})
inoisen xdut.xfront.basen xdut.xfront.vbb pwl(
+ {noise[1]})
"""
    wanted = ["vcc", "vlogic", "rfout", "en", "iref", "xdut.xfront.basep", "xdut.xfront.basen", "xdut.xdbl.bp",
              "xdut.xdbl.bn", "xdut.xfront.colp", "xdut.xfront.coln", "xdut.xfront.ampinp", "xdut.xfront.ampinn",
              *BIAS_LINES.values()]
    saves = " ".join(f"v({net})" for net in sorted(set(devices.nets(npn, mos)) | set(wanted)))
    lines = " ".join(f"v({net})" for net in BIAS_LINES.values())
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
let ivcc = -i(vcc)
let ivlogic = -i(vlog)
wrdata chain.txt v(rfout) vosc v(en) vcm pdc vdrive vampin vcol ivcc ivlogic {lines}
* device stress over the whole run, EN low and the enable edge included
{chr(10).join(devices.peak_lines(npn, mos))}
.endc
.end
"""
    return simulate(folder, "chain", text)


def classify(peaks, npn):
    """Split the npn peaks by base net: exempt (low-impedance base) and held to 1.6 V."""
    exempt, held = {}, {}
    for path, value in peaks.items():
        base = npn[path][1]
        (exempt if base in LOW_IMPEDANCE_BASES else held)[path] = value
    return exempt, held


def line_settling(time, records, period, edge):
    """Latest time after the edge at which a period-averaged bias line leaves 2 % of its end value."""
    worst, times = 0.0, {}
    for name, record in records.items():
        grid, average = spectrum.period_average(time, record, period, 0.1e-12)
        final = float(average[grid >= CHAIN_STOP - period].mean())
        settle = max(spectrum.last_outside(grid, average, final, LINE_TOLERANCE) - edge, 0.0)
        times[name] = (settle, final)
        worst = max(worst, settle)
    return worst, times


def main():
    env = environment()
    folder = Path(env["dir"])
    includes = chain_includes(env)
    transient = includes + TRANSIENT

    front_circuit = SOURCES + trim_levels(0) + FRONT + "ven en_src 0 {vlogic}\n"
    front_npn, front_mos = listing(folder, transient, front_circuit)
    frequencies, trim_peaks, tail_headroom = trim_search(folder, transient, front_npn, front_mos)
    code = spectrum.nearest_code(frequencies, TARGET_GHZ) if FORCED_CODE is None else int(FORCED_CODE)
    if code not in CODES:
        raise BenchError(f"AUTODBL_CODE={FORCED_CODE} is not a trim code")

    chain_circuit = SOURCES + trim_levels(code) + "xdut vcc vlogic 0 iref en trim1 trim0 rfout autodbl\nven en_src 0 0\nrload rfout 0 50\n"
    npn, mos = listing(folder, transient, chain_circuit)
    # Linear steps between the samples shape the density by sinc^4(f T), so the
    # samples are scaled up to give the coils' density at the oscillation frequency.
    f_osc = frequencies[code] / 2 * 1e9
    shaping = np.sinc(f_osc * NOISE_STEP) ** 2
    sigma = coil_noise(folder, includes, f_osc) * math.sqrt(1 / (2 * NOISE_STEP)) / shaping
    output = chain_run(folder, transient, code, npn, mos, sigma)

    names = ["v(rfout)", "vosc", "v(en)", "vcm", "pdc", "vdrive", "vampin", "vcol", "ivcc", "ivlogic"]
    line_names = [f"v({net})" for net in BIAS_LINES.values()]
    time, records = spectrum.read_waveform(folder / "chain.txt", names + line_names)
    rfout, vosc, enable, vcm, pdc, vdrive, vampin, vcol, ivcc, ivlogic = records[:len(names)]
    lines = dict(zip(BIAS_LINES, records[len(names):]))

    last = spectrum.spectrum(time, rfout, vosc, CHAIN_STOP, periods=int(WINDOW * frequencies[code] / 2 * 1e9))
    f_osc = last["f_osc_hz"]
    periods = int(WINDOW * f_osc)
    start = CHAIN_STOP - periods / f_osc
    earlier = spectrum.spectrum(time, rfout, vosc, CHAIN_STOP - WINDOW, periods=periods)
    middle = spectrum.spectrum(time, rfout, vosc, DRIFT_FROM + WINDOW, periods=periods)
    p_dc, i_vcc, i_vlogic = (float(spectrum.uniform(time, record, start, CHAIN_STOP, 0.05e-12)[1].mean())
                             for record in (pdc, ivcc, ivlogic))
    settle_db = abs(last["p_out_dbm"] - earlier["p_out_dbm"])

    edge = spectrum.edge_time(time, enable, 0.5 * float(enable[-1]))
    final = abs(spectrum.harmonic(time, rfout, 2 * f_osc, start, 2 * periods))
    centres, amplitudes = spectrum.envelope(time, rfout, f_osc, 2, edge, CHAIN_STOP)
    cm2f = abs(spectrum.harmonic(time, vcm, 2 * f_osc, start, 2 * periods))
    swings = {name: abs(spectrum.harmonic(time, record, f_osc, start, periods))
              for name, record in (("osc_col_v", vcol), ("amp_in_v", vampin), ("drive_v", vdrive))}
    bias_settle, line_times = line_settling(time, lines, 1 / f_osc, edge)
    hold_centres, hold = spectrum.envelope(time, vosc, f_osc, 1, HOLD_FROM, CHAIN_STOP)
    osc_hold_db = float(np.max(np.abs(20 * np.log10(hold / hold[-1]))))

    # the trim runs leave the amplifier unloaded, so only their MOS peaks count
    peaks = devices.read_peaks(output)
    for path, value in trim_peaks["mos"].items():
        peaks["mos"][path] = max(value, peaks["mos"].get(path, value))
    exempt, held = classify(peaks["vce"], npn)
    vce_peak, vce_device = spectrum.peak(held)
    lowz_peak, lowz_device = spectrum.peak(exempt)
    mos_peak, mos_device = spectrum.peak(peaks["mos"])
    p_out_watts = 1e-3 * 10 ** (last["p_out_dbm"] / 10)

    for trim, value in sorted(frequencies.items()):
        print(f"f_code{trim}_ghz = {value:.3f}")
    print(f"code = {code}")
    print(f"f_out_ghz = {last['f_out_hz'] / 1e9:.3f}")
    print(f"p_out_dbm = {last['p_out_dbm']:.3f}")
    print(f"spur30_dbc = {last['spur30_dbc']:.2f}")
    print(f"spur90_dbc = {last['spur90_dbc']:.2f}")
    print(f"settle_db = {settle_db:.3f}")
    print(f"drift_db = {abs(last['p_out_dbm'] - middle['p_out_dbm']):.3f}")
    if settle_db <= SETTLE_DB:
        t_on = spectrum.turn_on_time(centres, amplitudes, final) - edge
        print(f"t_on_ns = {t_on * 1e9:.3f}")
    else:
        print(f"t_on not read: the output still moves {settle_db:.3f} dB over the last {2 * WINDOW * 1e9:g} ns")
    print(f"p_dc_mw = {p_dc * 1e3:.2f}")
    print(f"i_vcc_ma = {i_vcc * 1e3:.3f}")
    print(f"i_vlogic_ma = {i_vlogic * 1e3:.3f}")
    print(f"efficiency_pct = {100 * p_out_watts / p_dc:.3f}")
    print(f"cm2f_mv = {cm2f * 1e3:.2f}")
    print(f"osc_hold_db = {osc_hold_db:.3f}")
    print(f"t_bias_settle_ns = {bias_settle * 1e9:.3f}")
    for name, (settle, value) in line_times.items():
        print(f"{name}_v = {value:.4f}")
        print(f"{name}_settle_ns = {settle * 1e9:.3f}")
    for name, value in swings.items():
        print(f"{name} = {value:.4f}")
    print(f"vce_peak_v = {vce_peak:.3f}")
    print(f"vce_peak_lowz_v = {lowz_peak:.3f}")
    print(f"mos_peak_v = {mos_peak:.3f}")
    least, least_device = min((value, path) for path, value in tail_headroom.items())
    print(f"osc_tail_vce_v = {least:.3f}")
    print(f"noise_sigma_ua = {sigma * 1e6:.3f}")
    print(f"vce_peak device {vce_device}; covers {len(held)} devices, over the whole run: {' '.join(sorted(held))}")
    print(f"vce_peak_lowz device {lowz_device}; covers {len(exempt)} devices, over the whole run:")
    for path in sorted(exempt):
        base = npn[path][1]
        resistance, group = LOW_IMPEDANCE_BASES[base]
        print(f"  {path} base {base} R_B {resistance} ohm ({group}) peak {exempt[path]:.3f} V")
    print(f"mos_peak device {mos_device}; covers {len(peaks['mos'])} devices")
    print(f"osc_tail_vce device {least_device}, over {len(tail_headroom)} oscillator and buffer tails and every code")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spectrum.WaveformError, devices.ListingError) as error:
        print(f"chain bench failed: {error}", file=sys.stderr)
        sys.exit(1)
