"""Power and noise model of the autodbl chain at one corner and trim code, from the driven chain's
stages and the front end's AC and .noise runs (benches/model.py)."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
LOAD = 50.0
DOUBLING_DB = 20 * math.log10(2)


class ModelError(RuntimeError):
    pass


def crossing(x, y, target=0.0):
    """x where the piecewise-linear y(x) first crosses target (x ascending)."""
    x, y = np.asarray(x, float), np.asarray(y, float) - target
    for k in range(1, len(x)):
        if y[k - 1] == 0:
            return float(x[k - 1])
        if y[k - 1] * y[k] < 0:
            return float(x[k - 1] - y[k - 1] * (x[k] - x[k - 1]) / (y[k] - y[k - 1]))
    raise ModelError(f"no crossing of {target:g} between {x[0]:g} and {x[-1]:g}")


def interpolate(x, y, at):
    """y at x = at on a monotonic sweep, refusing to extrapolate."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if not x.min() <= at <= x.max():
        raise ModelError(f"{at:g} lies outside the swept {x.min():g} to {x.max():g}")
    order = np.argsort(x)
    return float(np.interp(at, x[order], y[order]))


def tank_swing(amplitudes, g_core, g_tank):
    """Differential peak base swing V where G_core(V) + G_tank = 0.

    G_core is the core's large-signal conductance across the bases from driven
    runs, G_tank the tank's own loss (coils, trim network, capacitors).
    """
    return crossing(amplitudes, np.asarray(g_core) + g_tank)


def tank_power(swing, g_tank):
    """P_tank = G_tank V^2 / 2."""
    return g_tank * swing ** 2 / 2


def loaded_q(frequency, susceptance_slope, g_tank):
    """Q_L = w0 / (2 G) dB/dw, with the slope dB/df of the whole tank and core."""
    return frequency * susceptance_slope / (2 * g_tank)


def transimpedance(i2, v_out):
    """Z_T = |V_out / I2| at 2f through the match, least squares through the origin."""
    i2, v_out = np.abs(np.asarray(i2)), np.abs(np.asarray(v_out))
    return float(np.sum(i2 * v_out) / np.sum(i2 * i2))


def span_db(values):
    """Largest over smallest of a swept amplitude, in dB."""
    values = np.abs(np.asarray(values, float))
    return 20 * math.log10(values.max() / values.min())


def output_power(i2, z_t):
    """P_out = |I2 Z_T|^2 / (2 R_L)."""
    return abs(i2 * z_t) ** 2 / (2 * LOAD)


def noise_factor(s_in, g_tank, temperature):
    """F = S_in / (4 k T G_tank), S_in the whole noise current density across the bases.

    L from leeson() rests on S_in, V and dB/df alone: where the loss is split
    between G_tank and G_core moves Q_L and F but not L.
    """
    return s_in / (4 * BOLTZMANN * temperature * g_tank)


def leeson(p_tank, factor, temperature, q, f0, offset):
    """L(fm) = 2 F k T / P_tank (1 + (f0 / (2 Q_L fm))^2), in dBc/Hz."""
    return 10 * math.log10(2 * factor * BOLTZMANN * temperature / p_tank * (1 + (f0 / (2 * q * offset)) ** 2))


def floor(s_v, v_drive):
    """S_v / V^2 in dBc/Hz: additive noise on a carrier of peak V, AM and PM as in leeson()."""
    return 10 * math.log10(s_v / v_drive ** 2)


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def power_sum_db(*levels):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


def output_phase_noise(parameters, offset):
    """L(fm) at the output: the oscillator's, 6 dB up for the doubling, with the white floor."""
    oscillator = leeson(parameters["p_tank"], parameters["factor"], parameters["temperature"],
                        parameters["q"], parameters["f_osc"], offset)
    return power_sum_db(oscillator + DOUBLING_DB, parameters["floor"])


def chain(stages, temperature, offset=10e6):
    """Every figure of the model at one corner and code.

    stages: f_osc (Hz); runs, the driven runs at four base swings, each a
    sequence: swing (differential peak V), g_core (S), v_col and drive (peak
    a side V, at the oscillator's collectors and the doubler's bases), i2 (A)
    and v_out (V) at 2f; g_tank (S, differential), slope (dB/df, S/Hz), s_in
    (A^2/Hz across the bases), s_drive (V^2/Hz, differential on the doubler
    bases at f0), s_out (V^2/Hz at the output at 2 f0). Each stage's figure
    is read from the runs at the swing where the oscillator settles. Returns
    the printed figures and the noise parameters of output_phase_noise().
    """
    f_osc = stages["f_osc"]
    runs = stages["runs"]
    swing = tank_swing(runs["swing"], runs["g_core"], stages["g_tank"])
    p_tank = tank_power(swing, stages["g_tank"])
    v_col, drive, i2, v_out = (interpolate(runs["swing"], runs[name], swing)
                               for name in ("v_col", "drive", "i2", "v_out"))
    z_t = transimpedance(runs["i2"], runs["v_out"])
    p_out = output_power(i2, z_t)
    q = loaded_q(f_osc, stages["slope"], stages["g_tank"])
    factor = noise_factor(stages["s_in"], stages["g_tank"], temperature)
    parameters = {
        "f_osc": f_osc, "p_tank": p_tank, "factor": factor, "temperature": temperature, "q": q,
        "floor": power_sum_db(floor(stages["s_drive"], 2 * drive) + DOUBLING_DB,
                              floor(stages["s_out"], v_out)),
    }
    oscillator = leeson(p_tank, factor, temperature, q, f_osc, offset)
    figures = {
        "tank_swing_v": swing,
        "tank_power_dbm": dbm(p_tank),
        "osc_col_v": v_col,
        "drive_v": drive,
        "col_span_db": span_db(runs["v_col"]),
        "drive_span_db": span_db(runs["drive"]),
        "i2_ma": i2 * 1e3,
        "dbl_conversion_ms": i2 / drive * 1e3,
        "z_t_ohm": z_t,
        "loaded_q": q,
        "noise_factor_db": 10 * math.log10(factor),
        "pn_osc_dbc": oscillator,
        "pn_floor_dbc": parameters["floor"],
        "pn_10m_dbc": output_phase_noise(parameters, offset),
        "p_out_model_dbm": dbm(p_out),
    }
    return figures, parameters
