#!/usr/bin/env python3
"""Doubler block benches at thermal steady state: block, hold, step and start.

Each preset of the cells' thermal nodes is iterated from the runs themselves, so
these benches write their own decks: signoff rewrites a deck's three-level names
such as xdbl.xqp1.t for the extracted netlist, where the node keeps that name.
"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import spectrum  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

from spice import BenchError, environment  # noqa: E402

FREQUENCY = 30.5e9
PERIOD = 1 / FREQUENCY
TAU = 4.88e-9               # rth 11.35 kK/W times cth 0.43 pJ/K of one Nx=1 cell
STEADY = 1.5e-9
PASSES = 2
GROUPS = {
    "cell": [f"xq{side}{index}" for side in "pn" for index in range(1, 9)],
    "tail": [f"xqt{index}" for index in range(1, 21)],
    "diode": ["xqbuf"],
    "sink": ["xqsink"],
}
GUESS = {"cell": 9.0, "tail": 3.0, "diode": 4.0, "sink": 4.0}
STEP_SIZE = 0.05            # of the reference, for the step bench



def circuit(drive, extra=""):
    return f"""
.include {ROOT}/circuits/passives.spice
.include {ROOT}/benches/tail_line.spice
.include {ROOT}/benches/dbl_load.spice
vcc vcc 0 {{vdd}}
vsupply vcc vccdbl dc 0
xline vcc vtail 0 tail_line iset={{iref}}
xload col vfeed rfout 0 dbl_load
{drive}
rdrvp drvp inp 50
rdrvn drvn inn 50
xdbl vccdbl 0 vtail inp inn col rfout vfeed dbl
eprobebp probebp 0 xdbl.bp 0 1
eprobebn probebn 0 xdbl.bn 0 1
eprobec probec 0 col 0 1
eprobeep probeep 0 xdbl.ep1 0 1
eprobeen probeen 0 xdbl.en1 0 1
vprobep probec probecp dc 0
vproben probec probecn dc 0
xqprobep probecp probebp probeep 0 npn13G2 Nx=1
xqproben probecn probebn probeen 0 npn13G2 Nx=1
{extra}
"""


def sine(amplitude):
    return (f"vdrvp drvp 0 dc {{vdd}} sin({{vdd}} {amplitude:.6g} {FREQUENCY:g})\n"
            f"vdrvn drvn 0 dc {{vdd}} sin({{vdd}} {-amplitude:.6g} {FREQUENCY:g})")


def presets(rises):
    nodes = [f"v(xdbl.{device}.t)={rises[group]:.4f}" for group, names in GROUPS.items() for device in names]
    nodes += [f"v(xqprobep.t)={rises['cell']:.4f}", f"v(xqproben.t)={rises['cell']:.4f}"]
    return "".join(f".ic {' '.join(nodes[index:index + 6])}\n" for index in range(0, len(nodes), 6))


SAVED = ["v(xdbl.bp)", "v(xdbl.bn)", "v(xload.out)", "v(col)", "v(xdbl.vse)", "v(xdbl.vdbl)", "v(vfeed)",
         "i(vsupply)", "i(vprobep)", "i(vproben)"]
THERMAL = [f"v(xdbl.{names[0]}.t)" for names in GROUPS.values()] + ["v(xdbl.xqn1.t)"]


def simulate(env, name, body, stop, step=0.5e-12):
    folder = Path(env["dir"])
    vectors = SAVED + THERMAL
    # KLU halves a transient of this block, with the same time points
    text = (f"doubler {name}\n.include {env['header']}\n.include {env['netlist']}\n{body}\n.option klu\n"
            f".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nsave {' '.join(vectors)}\n"
            f"tran {step:g} {stop:g} 0 {step:g}\nwrdata {name}.dat {' '.join(vectors)}\n.endc\n.end\n")
    (folder / f"{name}.sp").write_text(text)
    (folder / f"{name}.dat").unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    failed = [line for line in output.splitlines()
              if line.lower().startswith("error") or "timestep too small" in line.lower()]
    if done.returncode != 0 or failed:
        raise BenchError(f"{name}: ngspice failed ({'; '.join(failed[:3]) or done.returncode})")
    time, columns = spectrum.read_waveform(folder / f"{name}.dat", vectors)
    if time[-1] < 0.999 * stop:
        raise BenchError(f"{name}: the run stopped at {time[-1]:.4g} s")
    return time, dict(zip(vectors, columns))


def base_drive(time, wave, start, periods):
    return abs(spectrum.harmonic(time, (wave["v(xdbl.bp)"] - wave["v(xdbl.bn)"]) / 2, FREQUENCY, start, periods))


def steady(env, target, name, extra="", last=STEADY, start=None):
    """Runs at a base drive of target volts, thermal presets iterated; the last run's record.

    The last run alone takes extra and lasts last seconds. Given the state of an
    earlier call, one run starts from its presets and scales its amplitude."""
    amplitude, rises = 1.66 * target, dict(GUESS)
    passes = PASSES
    if start is not None:
        amplitude, rises, passes = start["amplitude"] * target / start["drive"], dict(start["rises"]), 1
    relax = 1 - math.exp(-(STEADY - 0.1e-9) / TAU)
    for number in range(passes):
        final = number == passes - 1
        stop = last if final else STEADY
        body = circuit(sine(amplitude), extra if final else "") + presets(rises)
        time, wave = simulate(env, f"{name}{number}", body, stop)
        start = (STEADY if final and extra else stop) - 15 * PERIOD
        drive = base_drive(time, wave, start, 15)
        if drive < 0.01:
            raise BenchError(f"{name}: no drive on the bases")
        heated = time >= stop - 0.2e-9
        ends = {group: float(np.mean(wave[f"v(xdbl.{names[0]}.t)"][heated])) for group, names in GROUPS.items()}
        ends["cell"] = (ends["cell"] + float(np.mean(wave["v(xdbl.xqn1.t)"][heated]))) / 2
        moved = abs((ends["cell"] - rises["cell"]) / relax)
        if not final:
            amplitude *= target / drive
            rises = {group: rises[group] + (ends[group] - rises[group]) / relax for group in rises}
    return time, wave, {"drive": drive, "rises": rises, "moved": moved, "amplitude": amplitude}


def figures(time, wave, start, periods=15):
    out = wave["v(xload.out)"]
    carrier = abs(spectrum.harmonic(time, out, 2 * FREQUENCY, start, 2 * periods))
    spur = abs(spectrum.harmonic(time, out, FREQUENCY, start, periods))
    window = time >= start
    return {
        "p_out_dbm": spectrum.power_dbm(carrier),
        "spur30_dbc": 20 * math.log10(spur / carrier),
        "i_peak_cell_ma": 1e3 * float(max(wave["i(vprobep)"][window].max(), wave["i(vproben)"][window].max())),
        "vce_peak_v": float((wave["v(col)"] - wave["v(xdbl.vse)"])[window].max()),
        "vse_v": float(np.mean(wave["v(xdbl.vse)"][window])),
        "vse_min_v": float(wave["v(xdbl.vse)"][window].min()),
        "vdbl_v": float(np.mean(wave["v(xdbl.vdbl)"][window])),
        "i_dc_ma": 1e3 * float(np.mean(wave["i(vsupply)"][window])),
    }


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.4f}")


def block(env):
    time, wave, state = steady(env, 0.35, "block")
    values = figures(time, wave, STEADY - 15 * PERIOD)
    values.update(drive_v=state["drive"], cell_rise_k=state["rises"]["cell"], tail_rise_k=state["rises"]["tail"],
                  thermal_moved_k=state["moved"])
    report(values)


def hold(env):
    # output over the drive range that the amplifier gives across the corners
    # The held current keeps the cells' dissipation nearly the same over the
    # range, so the high level starts from the low level's presets.
    time, wave, state = steady(env, 0.25, "low")
    low = figures(time, wave, STEADY - 15 * PERIOD)["p_out_dbm"]
    time, wave, upper = steady(env, 0.40, "high", start=state)
    high = figures(time, wave, STEADY - 15 * PERIOD)["p_out_dbm"]
    report({"p_out_low_dbm": low, "p_out_high_dbm": high, "hold_db": high - low,
            "hold_db_per_db": (high - low) / (20 * math.log10(upper["drive"] / state["drive"])),
            "drive_low_v": state["drive"], "drive_high_v": upper["drive"], "thermal_moved_k": upper["moved"]})


def step(env):
    # A small step of the reference current in a driven, thermally steady run: the
    # line driver's current into vtail rises by STEP_SIZE at 1.5 ns.
    begin, stop = 1.5e-9, 4.0e-9
    extra = f"istep vcc vtail pwl(0 0 {begin:g} 0 {begin + 20e-12:g} {{{STEP_SIZE}*5*iref}})"
    time, wave, state = steady(env, 0.34, "step", extra, stop)
    if state["drive"] < 0.01:
        raise BenchError("step: no drive on the bases")
    grid, current = spectrum.period_average(time, wave["i(vsupply)"], PERIOD, 0.05e-12)
    # the last period's average runs on a shortened window, so it is dropped
    whole = grid < stop - PERIOD
    grid, current = grid[whole], current[whole]
    before = float(np.mean(current[(grid > begin - 0.3e-9) & (grid < begin - 0.05e-9)]))
    after = float(np.mean(current[grid > stop - 0.3e-9]))
    rise = after - before
    if rise <= 0:
        raise BenchError(f"step: the doubler's current did not rise ({before:.5g} to {after:.5g} A)")
    later = grid > begin
    overshoot = max(0.0, float(current[later].max()) - after) / rise
    settle = spectrum.last_outside(grid[later], current[later] - before, rise, 0.05) - begin
    report({"step_overshoot_pct": 100 * overshoot, "step_settle_ns": 1e9 * settle,
            "step_rise_pct": 100 * rise / before, "drive_v": state["drive"]})


def start(env):
    # settled output first: the same drive at thermal steady state
    time, wave, state = steady(env, 0.34, "settled")
    final = abs(spectrum.harmonic(time, wave["v(xload.out)"], 2 * FREQUENCY, STEADY - 15 * PERIOD, 30))
    amplitude = state["amplitude"]

    # Cold start: vtail held at 0 V until 0.2 ns, then the line's current let
    # through in 50 ps; the drive grows from zero over 2 ns after 1.5 ns, as the
    # oscillator's would. Every thermal node starts at ambient.
    envelope = "min(max((time-1.5n)/2n, 0), 1)"
    drive = (f"bdrvp drvp 0 v = {{vdd}} + {amplitude:.6g}*{envelope}*sin(2*pi*{FREQUENCY:g}*time)\n"
             f"bdrvn drvn 0 v = {{vdd}} - {amplitude:.6g}*{envelope}*sin(2*pi*{FREQUENCY:g}*time)")
    hold_off = "bhold vtail 0 i = 5*{iref}*min(max((0.25n-time)/50p, 0), 1)"
    stop = 7.0e-9
    time, wave = simulate(env, "start", circuit(drive, hold_off) + presets({group: 0.0 for group in GROUPS}), stop)
    centres, amplitudes = spectrum.envelope(time, wave["v(xload.out)"], FREQUENCY, 2, 1.5e-9, stop)
    t90 = spectrum.turn_on_time(centres, amplitudes, final)
    vdbl = wave["v(xdbl.vdbl)"]
    vdbl_end = float(np.mean(vdbl[time >= stop - 0.5e-9]))
    vdbl_over = float(vdbl[time >= 0.3e-9].max()) - vdbl_end
    report({"start_i_peak_cell_ma": 1e3 * float(max(wave["i(vprobep)"].max(), wave["i(vproben)"].max())),
            "start_vdbl_over_mv": 1e3 * vdbl_over,
            "start_vce_peak_v": float((wave["v(col)"] - wave["v(xdbl.vse)"]).max()),
            "start_t90_ns": 1e9 * t90, "start_after_drive_ns": 1e9 * (t90 - 3.5e-9),
            "start_end_db": 20 * math.log10(amplitudes[-1] / final)})


BENCHES = {"block": block, "hold": hold, "step": step, "start": start}


if __name__ == "__main__":
    try:
        if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
            raise BenchError(f"usage: dbl_block.py {'|'.join(BENCHES)}")
        BENCHES[sys.argv[1]](environment())
    except (BenchError, spectrum.WaveformError) as error:
        print(f"dbl_block: {error}", file=sys.stderr)
        sys.exit(1)
