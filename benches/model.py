#!/usr/bin/env python3
"""Model bench: the chain's power and noise model from the driven chain and the front end's AC and
.noise runs, against the same chain free-running."""

import json
import re
import sys
from pathlib import Path

import numpy as np

# the project's root ahead of benches/, so that "model" is the package, not this file
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from chain import FRONT, SOURCES, TARGET_GHZ, nearest_trim, trim_levels  # noqa: E402
from spice import (TRANSIENT, BenchError, ambient_start, chain_includes, echoed, environment, listing,  # noqa: E402
                   simulate)

from measure import spectrum  # noqa: E402
from model import chain_model  # noqa: E402

STEP = 0.5e-12
# Each driven run has settled 1 ns after the drive starts: read over its last PERIODS
# periods, the admittance that the drive sees came within 0.0005 mS and the output within
# 0.0003 V of the same reading at 1.5 ns, at every swing (tt and ss_cold, extracted).
DRIVEN_STOP = 1.0e-9
PERIODS = 10
OSC_SWINGS = (0.4, 0.6, 0.8, 1.0)        # V, differential peak across the bases
# The free-running chain has settled 2 ns after its kick: the output over 1-2 ns is
# within 0.003 dB of that over 2-3 ns at every corner (extracted).
CHAIN_STOP = 3e-9
OFFSET = 10e6
CELLS_A_SIDE = 10

# The whole chain of circuits/autodbl.spice, EN high, its bases driven apart.
DRIVEN = """xdut vcc vlogic 0 iref en trim1 trim0 rfout autodbl
rload rfout 0 50
ven en_src 0 {{vlogic}}
vdrive xdut.xfront.basep xdut.xfront.basen dc 0 ac 1 sin(0 {{source_amp}} {f:.6g})
* probe cells: one npn13G2 a side with cell 1's base, emitter and collector
* voltages, so that its collector current is that of one doubler cell
eprobe_bp probe_bp 0 xdut.xdbl.bp 0 1
eprobe_bn probe_bn 0 xdut.xdbl.bn 0 1
eprobe_ep probe_ep 0 xdut.xdbl.ep1 0 1
eprobe_en probe_en 0 xdut.xdbl.en1 0 1
eprobe_c probe_c 0 xdut.col 0 1
vprobe_p probe_c probe_cp dc 0
vprobe_n probe_c probe_cn dc 0
xqprobe_p probe_cp probe_bp probe_ep 0 npn13G2 Nx=1
xqprobe_n probe_cn probe_bn probe_en 0 npn13G2 Nx=1
"""


def temperature(header):
    match = re.search(r"^\.temp\s+(\S+)", Path(header).read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError("the header sets no .temp")
    return float(match.group(1)) + 273.15


def sweep(folder, name, includes, circuit, levels, saves, stop):
    """One transient per level of source_amp, the k-th written to NAMEk.txt."""
    runs = "\n".join(f"""alterparam source_amp = {level}
reset
save {saves}
tran {STEP:.3g} {stop:.3g} 0 {STEP:.3g}
wrdata {name}{index}.txt {saves}""" for index, level in enumerate(levels))
    text = f"""autodbl model, {name}
{includes}
.param source_amp={levels[0]}
{circuit}
.control
set wr_singlescale
set wr_vecnames
{runs}
.endc
.end
"""
    simulate(folder, name, text)
    return [folder / f"{name}{index}.txt" for index in range(len(levels))]


def driven(folder, includes, quiet, code, f_osc, ambient):
    """The whole chain with its bases driven apart at f_osc, four swings.

    Every stage is read at its own ports in the same runs, with the impedances
    and harmonics that it meets in the chain: the admittance that the drive
    sees (the core with its tank), the collector swing, the doubler's drive and
    2f common mode, its 2f collector current and the output at 2f. A .noise run
    of the same circuit (on quiet, the includes without KLU), with the
    oscillator's bases held by the drive, gives the noise on the doubler bases
    at f_osc and at the output at 2 f_osc.
    """
    circuit = SOURCES + trim_levels(code) + DRIVEN.format(f=f_osc) + ambient
    saves = ("v(xdut.xfront.basep) v(xdut.xfront.basen) v(xdut.xfront.colp) v(xdut.xfront.coln) i(vdrive) "
             "v(xdut.xdbl.bp) v(xdut.xdbl.bn) i(vprobe_p) i(vprobe_n) v(rfout)")
    files = sweep(folder, "driven", includes, circuit, OSC_SWINGS, saves, DRIVEN_STOP)
    names = ("amplitude", "admittance", "v_col", "drive", "cm2f", "i2", "v_out")
    curves = {name: [] for name in names}
    start = DRIVEN_STOP - PERIODS / f_osc
    for path in files:
        time, (bp, bn, cp, cn, current, dp, dn, ip, i_n, rfout) = spectrum.read_waveform(path, saves.split())
        v1 = spectrum.harmonic(time, bp - bn, f_osc, start, PERIODS)
        # the source delivers -i(vdrive) into basep
        i1 = spectrum.harmonic(time, -current, f_osc, start, PERIODS)
        curves["amplitude"].append(abs(v1))
        curves["admittance"].append(i1 / v1)
        curves["v_col"].append(abs(spectrum.harmonic(time, (cp - cn) / 2, f_osc, start, PERIODS)))
        curves["drive"].append(abs(spectrum.harmonic(time, (dp - dn) / 2, f_osc, start, PERIODS)))
        curves["cm2f"].append(abs(spectrum.harmonic(time, (dp + dn) / 2, 2 * f_osc, start, 2 * PERIODS)))
        curves["i2"].append(CELLS_A_SIDE * abs(spectrum.harmonic(time, ip + i_n, 2 * f_osc, start, 2 * PERIODS)))
        curves["v_out"].append(abs(spectrum.harmonic(time, rfout, 2 * f_osc, start, 2 * PERIODS)))
    densities = {}
    for name, output, frequency in (("s_drive", "v(xdut.xdbl.bp,xdut.xdbl.bn)", f_osc),
                                    ("s_out", "v(rfout)", 2 * f_osc)):
        noise = f"""autodbl model, noise at {output}
{quiet}
.param source_amp=0
{circuit}
.control
noise {output} vdrive lin 1 {frequency:.6g} {frequency:.6g}
setplot noise1
let density = onoise_spectrum^2
echo density $&density
.endc
.end
"""
        densities[name] = echoed(simulate(folder, f"driven_{name}", noise), "density")[0]
    return {name: np.array(values) for name, values in curves.items()}, densities


def tank(folder, includes, code, f_osc, ambient):
    """The tank's loss, the slope of its susceptance with the core, and the noise across the bases.

    The loss is Re(Y) at f_osc with the tails held off (vtail at VSS), so that
    it holds the coils, the trim network and the capacitors but no gain. The
    slope and the noise are taken with the core biased.
    """
    coil = f"""autodbl model, coils
{includes}
xtank tp tn 0 0 tank_coils
iprobe tn tp dc 0 ac 1
.control
ac lin 1 {f_osc:.6g} {f_osc:.6g}
let y = 1/(v(tp)-v(tn))
let g = real(y)
echo gcoils $&g
.endc
.end
"""
    g_coils = echoed(simulate(folder, "coil", coil), "gcoils")[0]
    probe = "iprobe xdut.xfront.basen xdut.xfront.basep dc 0 ac 1\n"
    across = "1/(v(xdut.xfront.basep)-v(xdut.xfront.basen))"
    front = SOURCES + trim_levels(code) + FRONT + "ven en_src 0 {vlogic}\n" + probe + ambient
    loss = f"""autodbl model, tank loss with the tails off
{includes}
{front}vtailoff xdut.vtail 0 dc 0
.control
ac lin 1 {f_osc:.6g} {f_osc:.6g}
let g = real({across})
echo gloss $&g
.endc
.end
"""
    g_loss = echoed(simulate(folder, "tank_loss", loss), "gloss")[0]
    low, high = 0.99 * f_osc, 1.01 * f_osc
    text = f"""autodbl model, front end across the bases
{includes}
{front}
.control
ac lin 3 {low:.6g} {high:.6g}
let susceptance = imag({across})
let slope = (susceptance[2]-susceptance[0])/({high - low:.6g})
echo slope $&slope
noise v(xdut.xfront.basep,xdut.xfront.basen) iprobe lin 1 {f_osc:.6g} {f_osc:.6g}
setplot noise1
let s_in = inoise_spectrum^2
echo noisein $&s_in
.endc
.end
"""
    output = simulate(folder, "front_ac", text)
    return g_coils, g_loss, echoed(output, "slope")[0], echoed(output, "noisein")[0]


def transistors(folder, includes, code, f_osc, ambient):
    """The whole chain free-running at the code, 5 ns from the operating point with EN high."""
    circuit = SOURCES + trim_levels(code) + """xdut vcc vlogic 0 iref en trim1 trim0 rfout autodbl
rload rfout 0 50
ven en_src 0 {vlogic}
* one differential kick starts the symmetric oscillator
ikick xdut.xfront.basep xdut.xfront.basen pulse(0 200u 10p 5p 5p 10p 1)
""" + ambient
    saves = "v(rfout) v(xdut.xfront.basep) v(xdut.xfront.basen)"
    text = f"""autodbl model, transistor chain
{includes}
{circuit}
.control
save {saves}
tran {STEP:.3g} {CHAIN_STOP:.3g} 0 {STEP:.3g}
set wr_singlescale
set wr_vecnames
let vosc = v(xdut.xfront.basep) - v(xdut.xfront.basen)
wrdata transistor.txt v(rfout) vosc
.endc
.end
"""
    simulate(folder, "transistor", text)
    time, (rfout, vosc) = spectrum.read_waveform(folder / "transistor.txt", ["v(rfout)", "vosc"])
    periods = int(1e-9 * f_osc)
    return spectrum.spectrum(time, rfout, vosc, CHAIN_STOP, periods)


def main():
    env = environment()
    folder = Path(env["dir"])
    includes = chain_includes(env)
    transient = includes + TRANSIENT
    kelvin = temperature(env["header"])

    front_circuit = SOURCES + trim_levels(0) + FRONT + "ven en_src 0 {vlogic}\n"
    npn, mos = listing(folder, transient, front_circuit)
    frequencies = nearest_trim(folder, transient, npn, mos)
    code = spectrum.nearest_code(frequencies, TARGET_GHZ)
    f_osc = frequencies[code] / 2 * 1e9

    # every deck starts its thermal nodes at ambient: its operating point can fail without
    driven_npn, _ = listing(folder, transient, ".param source_amp=0\n" + SOURCES + trim_levels(code)
                            + DRIVEN.format(f=f_osc), name="listing_driven")
    chain_npn = {path: nets for path, nets in driven_npn.items() if path.startswith("xdut.")}
    curves, densities = driven(folder, transient, includes, code, f_osc, ambient_start(driven_npn))
    g_coils, g_tank, slope, s_in = tank(folder, includes, code, f_osc, ambient_start(npn))
    g_core = curves["admittance"].real - g_tank
    stages = {
        "f_osc": f_osc,
        "runs": {"swing": curves["amplitude"], "g_core": g_core, "v_col": curves["v_col"],
                 "drive": curves["drive"], "i2": curves["i2"], "v_out": curves["v_out"]},
        "g_tank": g_tank, "slope": slope, "s_in": s_in, **densities,
    }
    for name, values in (("swing_v", curves["amplitude"]), ("g_core_ms", 1e3 * g_core),
                         ("col_v", curves["v_col"]), ("drive_v", curves["drive"]),
                         ("cm2f_mv", 1e3 * curves["cm2f"]), ("i2_ma", 1e3 * curves["i2"]),
                         ("out_v", curves["v_out"])):
        print(f"curve {name}: " + " ".join(f"{value:.4g}" for value in values))
    print(f"code = {code}")
    print(f"f_osc_ghz = {f_osc / 1e9:.3f}")
    print(f"g_coils_ms = {g_coils * 1e3:.4f}")
    print(f"g_tank_ms = {g_tank * 1e3:.4f}")
    try:
        figures, parameters = chain_model.chain(stages, kelvin, OFFSET)
    except chain_model.ModelError as error:
        raise BenchError(f"model: {error}") from error
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    # this run's noise parameters, for the phase-noise curve (make phase_noise)
    (folder / "model_noise.json").write_text(json.dumps(parameters, indent=1) + "\n")

    measured = transistors(folder, transient, code, f_osc, ambient_start(chain_npn))
    print(f"p_out_transistor_dbm = {measured['p_out_dbm']:.3f}")
    print(f"p_out_error_db = {abs(figures['p_out_model_dbm'] - measured['p_out_dbm']):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spectrum.WaveformError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
