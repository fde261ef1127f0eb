#!/usr/bin/env python3
"""Chain bench: trim search on the front end, a cold start from EN, then a thermally preset steady run."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from spice import (TRANSIENT, BenchError, ambient_start, chain_includes, echoed, environment, listing,  # noqa: E402
                   simulate)

from measure import devices, spectrum  # noqa: E402

TARGET_GHZ = 61.0
CODES = (0, 1, 2, 3)
STEP = 0.5e-12
# Tank noise seeds the cold start as the coils' own noise would: samples every
# 10 ps, white to 50 GHz, well past the tank's band, from the start of the run
# to 3 ns, past the oscillator's growth at every corner. Later it would only add
# phase noise, which this bench does not read, and each sample is a breakpoint.
# A fixed seed.
NOISE_STEP = 10e-12
NOISE_STOP = 3e-9
NOISE_SEED = 1
TRIM_STOP = 1.2e-9
EN_EDGE = 0.2e-9
WINDOW = 2e-9
LINE_TOLERANCE = 0.02

# The cold start runs from EN low to COLD_STOP and gives t_on, the start-up and
# the stress at the edge. AUTODBL_COLD_STOP lengthens it for the make target
# that compares its end with the steady run.
COLD_STOP = float(os.environ.get("AUTODBL_COLD_STOP", "8e-9"))
# the oscillator's amplitude is held to its settled value from here to the cold start's end
HOLD_FROM = 5e-9

# The steady run starts with EN high and every npn's thermal node preset to its
# own dissipation over the cold start's last WINDOW times rth, so that its
# figures are those of the thermally settled chain. Its last WINDOW gives them,
# the window before it the settling. A second steady run, preset from the first,
# follows only where the first still moves its output or leaves a cell far from
# its own dissipation. A mismatch sample has no cold start and one steady run,
# from the operating point's own thermal state, which holds every cell's DC
# dissipation: its rows read output power and spurs with margins of dB.
# The chain has settled 1 ns after the kick: the output over 1-3 ns is within 0.006 dB of
# that over 3-5 ns at every corner (extracted).
STEADY_STOP = 5e-9
# A sample's rows read only output power and spurs, over its last 2 ns; from the
# operating point it has settled by 1 ns (output over 1-3 ns within 0.004 dB of that over
# 2-4 ns in samples 1, 4 and 8), and its settling is its last 1 ns against the 1 ns before.
SAMPLE_STOP = 3e-9
SAMPLE_SETTLE = 1e-9
STEADY_RUNS = 2
STEADY_SETTLE_DB = 0.05
# 4 K: a first run that left up to 3.3 K on a bias sink moved p_out 0.03 to 0.05 dB in a
# second run at every corner (extracted), at 5 CPU-minutes a run
PRESET_TOLERANCE = 4.0
# rth cth of one Nx = 1 npn13G2 in the kit (11.35 kK/W, 0.429 pJ/K)
THERMAL_TAU = 4.869e-9

# a code to run in place of the one nearest 61 GHz, for the make target that
# records every code at every corner (the datasheet's trim table)
FORCED_CODE = os.environ.get("AUTODBL_CODE")
# every route's length over its drawn value, for the make target that checks their tolerance
ROUTE_SCALE = float(os.environ.get("AUTODBL_ROUTE_SCALE", "1"))

BIAS_LINES = {
    "vtail": "xdut.vtail",
    "vbb": "xdut.xfront.vbb",
    "vamp": "xdut.xfront.vamp",
    "vcas": "xdut.xfront.vcas",
    "iref": "iref",
}
# the doubler's base line only sets its headroom, so it is printed, not held to 1 ns
VDBL = "xdut.xdbl.vdbl"
PINS = ("ven", "vtrim1", "vtrim0")

# Bases held by a low impedance, with the DC resistance from the base to a
# bypassed rail or a follower (the architecture, DC levels and device stress).
# Every other npn must stay at or under 1.6 V at all times.
LOW_IMPEDANCE_BASES = {
    "vcc": (0, "diode-connected cells of vbb and vamp"),
    "xdut.xfront.basep": (15, "oscillator core, coil to vbb"),
    "xdut.xfront.basen": (15, "oscillator core, coil to vbb"),
    "xdut.vtail": (50, "tail cells on the line driver and its pass"),
    "xdut.xfront.xbias.no": (1000, "line driver, tied to vtail by Q_off while disabled"),
    "xdut.xfront.xbuf.basep": (63, "buffer followers, stopper and oscillator load"),
    "xdut.xfront.xbuf.basen": (63, "buffer followers, stopper and oscillator load"),
    "xdut.xfront.vcas": (25, "amplifier cascode, vcas rail"),
    "xdut.xdbl.bp": (143, "doubler, base feed and vdbl follower"),
    "xdut.xdbl.bn": (143, "doubler, base feed and vdbl follower"),
}
DOUBLER_COLLECTOR = "xdut.col"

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
FRONT = f""".subckt trimview vcc vlogic vss iref en trim1 trim0
xfront vcc vlogic vss iref en trim1 trim0 ampoutp ampoutn vtail autodbl_front route_scale={ROUTE_SCALE:g}
.ends trimview
xdut vcc vlogic 0 iref en trim1 trim0 trimview
"""

CHAIN = "xdut vcc vlogic 0 iref en trim1 trim0 rfout autodbl route_scale={scale:g}\nrload rfout 0 50\n"
KICK = "ikick xdut.xfront.basep xdut.xfront.basen pulse(0 200u 10p 5p 5p 10p 1)\n"


def trim_levels(code, vlogic="{vlogic}"):
    return (f"vtrim1 trim1_src 0 {vlogic if code & 2 else 0}\n"
            f"vtrim0 trim0_src 0 {vlogic if code & 1 else 0}\n")


def coil_noise(folder, includes, frequency):
    """Parallel noise current density of one base coil at the oscillation frequency, from .noise."""
    text = f"""base coil noise
{includes}
xtank node 0 0 0 tank_coils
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
xtank node 0 0 0 tank_coils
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


def trim_run(folder, includes, npn, mos, code, stress):
    """One front-end run at the code: its doubled frequency in GHz and, with stress, the peaks and tail headroom."""
    reference = ("xdut.xfront.basep", "xdut.xfront.basen")
    circuit = SOURCES + trim_levels(code) + FRONT + "ven en_src 0 {vlogic}\n" + KICK + ambient_start(npn)
    saves = f"v({reference[0]}) v({reference[1]})"
    lines = []
    if stress:
        tails = [path for path, (_, base, _) in npn.items()
                 if base == "xdut.vtail" and path.startswith(("xdut.xfront.xosc.", "xdut.xfront.xbuf."))]
        saves = " ".join(f"v({net})" for net in devices.nets(npn, mos)) + " " + saves
        lines = [*devices.peak_lines(npn, mos), "* tail headroom while oscillating",
                 f"let late = time ge {TRIM_STOP - 0.6e-9:.4g}", *devices.least_vce_lines(npn, tails, "late")]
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
{chr(10).join(lines)}
.endc
.end
"""
    output = simulate(folder, f"trim{code}", text)
    time, (vosc,) = spectrum.read_waveform(folder / f"trim{code}.txt", ["vosc"])
    frequency = 2 * spectrum.fundamental(time, vosc, TRIM_STOP - 0.6e-9, TRIM_STOP) / 1e9
    return frequency, output


def trim_search(folder, includes, npn, mos):
    """Every code, with the stress and tail headroom of each, for the rows that hold over every code."""
    frequencies, peaks, headroom = {}, {"vce": {}, "mos": {}}, {}
    for code in CODES:
        frequencies[code], output = trim_run(folder, includes, npn, mos, code, stress=True)
        for path, value in devices.read_least(output).items():
            headroom[path] = min(value, headroom.get(path, value))
        for kind, values in devices.read_peaks(output).items():
            for path, value in values.items():
                peaks[kind][path] = max(value, peaks[kind].get(path, value))
    if not headroom:
        raise BenchError("the trim runs name no oscillator or buffer tail")
    falling(frequencies)
    return frequencies, peaks, headroom


def nearest_trim(folder, includes, npn, mos):
    """The frequencies of the codes run to find the one nearest TARGET_GHZ, for a bench that needs
    only the code: two or three front-end runs."""
    return bisect_code(lambda code: trim_run(folder, includes, npn, mos, code, stress=False)[0])


def bisect_code(frequency, codes=CODES, target=TARGET_GHZ):
    """The frequencies (GHz) of the codes that bisection runs to find the one nearest the target.

    Each code adds trim capacitance, so the frequency falls as the code rises;
    the two codes whose frequencies bracket the target, or the end code beyond
    it, hold the nearest one. frequency(code) runs one code.
    """
    frequencies = {}

    def run(index):
        code = codes[index]
        if code not in frequencies:
            frequencies[code] = frequency(code)
        return frequencies[code]

    low, high = 0, len(codes) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if run(middle) >= target:
            low = middle
        else:
            high = middle
    run(low)
    run(high)
    falling(frequencies)
    return frequencies


def falling(frequencies):
    """Refuse a trim whose frequency does not fall as the code rises: the search rests on it."""
    codes = sorted(frequencies)
    for lower, higher in zip(codes, codes[1:]):
        if not frequencies[lower] > frequencies[higher]:
            raise BenchError(f"code {higher} gives {frequencies[higher]:.3f} GHz, not under code {lower}'s "
                             f"{frequencies[lower]:.3f} GHz")


def noise_points(sigma):
    """Two seeded white noise currents as PWL points, NOISE_STEP apart, zero at t = 0 and after NOISE_STOP."""
    generator = np.random.default_rng(NOISE_SEED)
    steps = int(round(NOISE_STOP / NOISE_STEP))
    times = np.arange(steps + 1) * NOISE_STEP
    sources = []
    for _ in range(2):
        values = generator.normal(0.0, sigma, steps + 1)
        # a current at t = 0 enters the operating point, whose disabled state then fails to converge
        values[0] = values[-1] = 0.0
        pairs = [f"{t:.4g} {v:.4g}" for t, v in zip(times, values)]
        sources.append("\n+ ".join(" ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8)))
    return sources


def tank_noise(sigma):
    noise = noise_points(sigma)
    return f"""* tank noise from the base coils' loss, sized by .noise; ngspice devices are silent
inoisep xdut.xfront.basep xdut.xfront.vbb pwl(
+ {noise[0]})
inoisen xdut.xfront.basen xdut.xfront.vbb pwl(
+ {noise[1]})
"""


def doubler_cells(npn):
    cells = sorted(path for path, (collector, _, _) in npn.items() if collector == DOUBLER_COLLECTOR)
    if not cells:
        raise BenchError(f"no npn has its collector on {DOUBLER_COLLECTOR}")
    return cells


def chain_run(folder, includes, name, code, npn, mos, stop, start, preset=None):
    """One transient of the whole chain, written to NAME.txt, with peaks and thermal figures echoed.

    start holds the EN source and what starts the oscillator; preset maps npn
    paths to their thermal nodes' initial values in kelvin.
    """
    circuit = SOURCES + trim_levels(code) + CHAIN.format(scale=ROUTE_SCALE) + start
    if preset:
        circuit += "\n".join(f".ic v({path}.t)={value:.4f}" for path, value in sorted(preset.items())) + "\n"
    else:
        circuit += ambient_start(npn)
    cells = doubler_cells(npn)
    wanted = ["vcc", "vlogic", "rfout", "en", "iref", "xdut.xfront.basep", "xdut.xfront.basen", "xdut.xdbl.bp",
              "xdut.xdbl.bn", "xdut.xfront.colp", "xdut.xfront.coln", "xdut.xfront.ampinp", "xdut.xfront.ampinn",
              VDBL, *BIAS_LINES.values()]
    saves = " ".join(f"v({net})" for net in sorted(set(devices.nets(npn, mos)) | set(wanted)))
    saves += " " + " ".join(f"v({path}.t)" for path in sorted(npn))
    saves += " " + " ".join(f"@q.{path}.qnpn13g2[ic]" for path in cells)
    lines = " ".join(f"v({net})" for net in BIAS_LINES.values())
    pins = " ".join(f"i({source})" for source in PINS)
    cell_current = " ".join(f"@q.{path}.qnpn13g2[ic]" for path in cells)
    text = f"""autodbl chain, {name} run at trim code {code}
{includes}
{circuit}
.control
save {saves} i(vcc) i(vlog) {pins}
tran {STEP:.3g} {stop:.3g} 0 {STEP:.3g}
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
let icell = vector(length(time)) * 0
{chr(10).join(f"let icell = (icell ge {current}) * icell + (icell lt {current}) * {current}"
              for current in cell_current.split())}
wrdata {name}.txt v(rfout) vosc v(en) vcm pdc vdrive vampin vcol ivcc ivlogic icell v({VDBL}) {lines}
* each pin's current from its driver, settled at its level: at the end, and
* ahead of the enable edge in a cold start
{chr(10).join(pin_lines(stop))}
* device stress over the whole run
{chr(10).join(devices.peak_lines(npn, mos))}
{chr(10).join(devices.thermal_lines(npn, stop - WINDOW, stop))}
.endc
.end
"""
    return simulate(folder, name, text)


def pin_lines(stop):
    lines = []
    for source in PINS:
        for name, start, end in (("early", 0.02e-9, EN_EDGE - 0.02e-9), ("late", stop - WINDOW, stop)):
            lines += [f"let {name} = -1e30", f"meas tran {name} avg i({source}) from={start:.4g} to={end:.4g}"]
        lines.append(f"echo pin {source} $&early $&late")
    return lines


def read_pins(output, windows=(0, 1)):
    """Each pin's larger settled current over the given windows (0 early, 1 late), as a magnitude."""
    pins = {}
    for source in PINS:
        values = [echoed(output, f"pin {source}", 2)[window] for window in windows]
        if min(values) <= -1e29:
            raise BenchError(f"the current of {source} was not measured")
        pins[source] = max(abs(value) for value in values)
    return pins


def classify(peaks, npn):
    """Split the npn peaks by base net: exempt (low-impedance base) and held to 1.6 V."""
    exempt, held = {}, {}
    for path, value in peaks.items():
        base = npn[path][1]
        (exempt if base in LOW_IMPEDANCE_BASES else held)[path] = value
    return exempt, held


def line_settling(time, records, period, edge, stop):
    """Latest time after the edge at which a period-averaged bias line leaves 2 % of its end value."""
    worst, times = 0.0, {}
    for name, record in records.items():
        grid, average = spectrum.period_average(time, record, period, 0.1e-12)
        final = float(average[grid >= stop - period].mean())
        settle = max(spectrum.last_outside(grid, average, final, LINE_TOLERANCE) - edge, 0.0)
        times[name] = (settle, final)
        worst = max(worst, settle)
    return worst, times


def window_levels(time, rfout, vosc, stop, periods):
    return spectrum.spectrum(time, rfout, vosc, stop, periods=periods)


def steady_runs(folder, includes, code, npn, mos, f_osc, preset, count, stop=STEADY_STOP):
    """At most count steady runs from the preset (None: the operating point's own thermal state)."""
    residuals = []
    for run in range(1, count + 1):
        output = chain_run(folder, includes, f"steady{run}", code, npn, mos, stop,
                           "ven en_src 0 {vlogic}\n" + KICK, preset)
        values = devices.read_thermal(output)
        targets = devices.thermal_targets(values, WINDOW, THERMAL_TAU)
        start = preset or {path: first for path, (_, first, _) in values.items()}
        residual, device = spectrum.peak({path: abs(targets[path] - start[path]) for path in targets})
        residuals.append(residual)
        if run == count:
            break
        time, (rfout, vosc) = spectrum.read_waveform(folder / f"steady{run}.txt", ["v(rfout)", "vosc"])
        periods = int(WINDOW * f_osc)
        moved = abs(window_levels(time, rfout, vosc, stop, periods)["p_out_dbm"]
                    - window_levels(time, rfout, vosc, stop - WINDOW, periods)["p_out_dbm"])
        if moved <= STEADY_SETTLE_DB and residual <= PRESET_TOLERANCE:
            break
        preset = targets
    return output, run, residuals, device, start


def main():
    env = environment()
    folder = Path(env["dir"])
    includes = chain_includes(env)
    transient = includes + TRANSIENT
    # a mismatch sample gives only the steady figures that its rows read
    sample = bool(os.environ.get("SIGNOFF_SEED"))

    front_circuit = SOURCES + trim_levels(0) + FRONT + "ven en_src 0 {vlogic}\n"
    front_npn, front_mos = listing(folder, transient, front_circuit)
    # a sample's rows read no stress, so it searches only for its code
    if sample and FORCED_CODE is None:
        frequencies = nearest_trim(folder, transient, front_npn, front_mos)
    else:
        frequencies, trim_peaks, tail_headroom = trim_search(folder, transient, front_npn, front_mos)
    code = spectrum.nearest_code(frequencies, TARGET_GHZ) if FORCED_CODE is None else int(FORCED_CODE)
    if code not in CODES:
        raise BenchError(f"AUTODBL_CODE={FORCED_CODE} is not a trim code")

    chain_circuit = SOURCES + trim_levels(code) + CHAIN.format(scale=ROUTE_SCALE) + "ven en_src 0 0\n"
    npn, mos = listing(folder, transient, chain_circuit)
    f_osc = frequencies[code] / 2 * 1e9

    stop = SAMPLE_STOP if sample else STEADY_STOP
    if sample:
        cold_output, preset = None, None
    else:
        # Linear steps between the samples shape the density by sinc^4(f T), so the
        # samples are scaled up to give the coils' density at the oscillation frequency.
        shaping = np.sinc(f_osc * NOISE_STEP) ** 2
        sigma = coil_noise(folder, includes, f_osc) * math.sqrt(1 / (2 * NOISE_STEP)) / shaping
        enable = (f"ven en_src 0 pwl(0 0 {EN_EDGE - 10e-12:.4g} 0 {EN_EDGE + 10e-12:.4g} {{vlogic}})\n"
                  + tank_noise(sigma))
        cold_output = chain_run(folder, transient, "cold", code, npn, mos, COLD_STOP, enable)
        preset = devices.thermal_targets(devices.read_thermal(cold_output), WINDOW, THERMAL_TAU)
    steady_output, run, residuals, residual_device, preset = steady_runs(
        folder, transient, code, npn, mos, f_osc, preset, 1 if sample else STEADY_RUNS, stop)

    names = ["v(rfout)", "vosc", "v(en)", "vcm", "pdc", "vdrive", "vampin", "vcol", "ivcc", "ivlogic", "icell",
             f"v({VDBL})"]
    line_names = [f"v({net})" for net in BIAS_LINES.values()]
    time, records = spectrum.read_waveform(folder / f"steady{run}.txt", names + line_names)
    rfout, vosc, _, vcm, pdc, vdrive, vampin, vcol, ivcc, ivlogic, _, vdbl = records[:len(names)]

    # steady figures over the last WINDOW of the steady run
    last = window_levels(time, rfout, vosc, stop, int(WINDOW * f_osc))
    f_osc = last["f_osc_hz"]
    periods = int(WINDOW * f_osc)
    start = stop - periods / f_osc
    p_dc, i_vcc, i_vlogic = (float(spectrum.uniform(time, record, start, stop, 0.05e-12)[1].mean())
                             for record in (pdc, ivcc, ivlogic))
    if sample:
        half = int(SAMPLE_SETTLE * f_osc)
        settle_db = abs(window_levels(time, rfout, vosc, stop, half)["p_out_dbm"]
                        - window_levels(time, rfout, vosc, stop - SAMPLE_SETTLE, half)["p_out_dbm"])
    else:
        settle_db = abs(last["p_out_dbm"] - window_levels(time, rfout, vosc, stop - WINDOW, periods)["p_out_dbm"])
    final = abs(spectrum.harmonic(time, rfout, 2 * f_osc, start, 2 * periods))
    osc_final = abs(spectrum.harmonic(time, vosc, f_osc, start, periods))
    cm2f = abs(spectrum.harmonic(time, vcm, 2 * f_osc, start, 2 * periods))
    swings = {name: abs(spectrum.harmonic(time, record, f_osc, start, periods))
              for name, record in (("osc_col_v", vcol), ("amp_in_v", vampin), ("drive_v", vdrive))}
    vdbl_steady = float(spectrum.uniform(time, vdbl, start, stop, 0.05e-12)[1].mean())
    p_out_watts = 1e-3 * 10 ** (last["p_out_dbm"] / 10)

    for trim, value in sorted(frequencies.items()):
        print(f"f_code{trim}_ghz = {value:.3f}")
    print(f"code = {code}")
    print(f"f_out_ghz = {last['f_out_hz'] / 1e9:.3f}")
    print(f"p_out_dbm = {last['p_out_dbm']:.3f}")
    print(f"spur30_dbc = {last['spur30_dbc']:.2f}")
    print(f"spur90_dbc = {last['spur90_dbc']:.2f}")
    print(f"settle_db = {settle_db:.3f}")
    print(f"p_dc_mw = {p_dc * 1e3:.2f}")
    print(f"i_vcc_ma = {i_vcc * 1e3:.3f}")
    print(f"i_vlogic_ma = {i_vlogic * 1e3:.3f}")
    print(f"efficiency_pct = {100 * p_out_watts / p_dc:.3f}")
    print(f"cm2f_mv = {cm2f * 1e3:.2f}")
    print(f"vdbl_v = {vdbl_steady:.4f}")
    for name, value in swings.items():
        print(f"{name} = {value:.4f}")
    print(f"thermal_residual_k = {residuals[-1]:.3f}")
    print(f"steady_runs = {len(residuals)}")
    print(f"thermal residual device {residual_device}; residuals by run {' '.join(f'{r:.3f}' for r in residuals)} K")
    hottest = max(preset, key=preset.get)
    print(f"hottest cell {hottest} at {preset[hottest]:.2f} K over ambient")
    if sample:
        return

    # cold start against the steady amplitude
    cold_time, cold_records = spectrum.read_waveform(folder / "cold.txt", names + line_names)
    cold_rfout, cold_vosc, enable_record = cold_records[:3]
    cold_icell = cold_records[names.index("icell")]
    cold_vdbl = cold_records[names.index(f"v({VDBL})")]
    cold_lines = dict(zip(BIAS_LINES, cold_records[len(names):]))
    edge = spectrum.edge_time(cold_time, enable_record, 0.5 * float(enable_record[-1]))
    centres, amplitudes = spectrum.envelope(cold_time, cold_rfout, f_osc, 2, edge, COLD_STOP)
    try:
        t_on = spectrum.turn_on_time(centres, amplitudes, final) - edge
    except spectrum.WaveformError as error:
        t_on = None
        t_on_reason = str(error)
    cold_end = window_levels(cold_time, cold_rfout, cold_vosc, COLD_STOP, periods)
    bias_settle, line_times = line_settling(cold_time, cold_lines, 1 / f_osc, edge, COLD_STOP)
    _, hold = spectrum.envelope(cold_time, cold_vosc, f_osc, 1, HOLD_FROM, COLD_STOP)
    osc_hold_db = float(np.max(np.abs(20 * np.log10(hold / osc_final))))
    vdbl_grid, vdbl_average = spectrum.period_average(cold_time, cold_vdbl, 1 / f_osc, 0.1e-12)
    vdbl_overshoot = float(np.max(vdbl_average)) - vdbl_steady

    # stress over both runs; the trim runs leave the amplifier unloaded, so only their MOS peaks count
    peaks = devices.read_peaks(cold_output + steady_output)
    for path, value in trim_peaks["mos"].items():
        peaks["mos"][path] = max(value, peaks["mos"].get(path, value))
    exempt, held = classify(peaks["vce"], npn)
    vce_peak, vce_device = spectrum.peak(held)
    lowz_peak, lowz_device = spectrum.peak(exempt)
    mos_peak, mos_device = spectrum.peak(peaks["mos"])
    # the cold start's end is not settled: the pull-down strips' own RC still charges EN then
    pins = {source: max(a, b) for (source, a), b in zip(read_pins(cold_output, (0,)).items(),
                                                        read_pins(steady_output).values())}

    print(f"drift_db = {abs(cold_end['p_out_dbm'] - last['p_out_dbm']):.3f}")
    print(f"cold_p_out_dbm = {cold_end['p_out_dbm']:.3f}")
    print(f"cold_stop_ns = {COLD_STOP * 1e9:g}")
    if t_on is None:
        print(f"t_on not read: the cold start {t_on_reason} (the steady run's amplitude)")
    else:
        print(f"t_on_ns = {t_on * 1e9:.3f}")
    print(f"osc_hold_db = {osc_hold_db:.3f}")
    print(f"t_bias_settle_ns = {bias_settle * 1e9:.3f}")
    for name, (settle, value) in line_times.items():
        print(f"{name}_v = {value:.4f}")
        print(f"{name}_settle_ns = {settle * 1e9:.3f}")
    print(f"vdbl_overshoot_mv = {vdbl_overshoot * 1e3:.2f}")
    print(f"dbl_cell_peak_ma = {float(np.max(cold_icell)) * 1e3:.3f}")
    for source, value in pins.items():
        print(f"{source[1:]}_pin_ua = {value * 1e6:.3f}")
    print(f"vce_peak_v = {vce_peak:.3f}")
    print(f"vce_peak_lowz_v = {lowz_peak:.3f}")
    print(f"mos_peak_v = {mos_peak:.3f}")
    least, least_device = min((value, path) for path, value in tail_headroom.items())
    print(f"osc_tail_vce_v = {least:.3f}")
    print(f"noise_sigma_ua = {sigma * 1e6:.3f}")
    print(f"vce_peak device {vce_device}; covers {len(held)} devices, over both runs: {' '.join(sorted(held))}")
    print(f"vce_peak_lowz device {lowz_device}; covers {len(exempt)} devices, over both runs:")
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
