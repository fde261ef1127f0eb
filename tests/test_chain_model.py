import json
import math

import numpy as np
import pytest

from model import chain_model, phase_noise
from model.chain_model import ModelError

KT_300 = chain_model.BOLTZMANN * 300.0


def test_leeson_gives_the_architecture_budget():
    # tank -2 dBm, Q 7, F 15 dB at 85 C and 30 GHz, doubled: -100.4 dBc/Hz at 10 MHz
    level = chain_model.leeson(10 ** -0.2 * 1e-3, 10 ** 1.5, 358.15, 7, 30e9, 10e6) + chain_model.DOUBLING_DB
    assert level == pytest.approx(-100.4, abs=0.05)


def test_leeson_falls_20_db_a_decade_inside_the_tank_bandwidth():
    near = chain_model.leeson(1e-3, 3, 300, 13, 30e9, 1e6)
    far = chain_model.leeson(1e-3, 3, 300, 13, 30e9, 10e6)
    assert near - far == pytest.approx(20, abs=0.01)


def test_leeson_is_flat_far_outside_it():
    floor = 10 * math.log10(2 * 3 * KT_300 / 1e-3)
    assert chain_model.leeson(1e-3, 3, 300, 13, 30e9, 1e12) == pytest.approx(floor, abs=0.01)


def test_phase_noise_does_not_depend_on_how_the_loss_is_split():
    # L rests on S_in, V and dB/df only: a larger G raises P and lowers Q and F together
    s_in, swing, slope, f0 = 8e-23, 0.73, 1.38e-12, 30.58e9
    levels = []
    for g in (1.2e-3, 1.6e-3, 2.4e-3):
        p = chain_model.tank_power(swing, g)
        q = chain_model.loaded_q(f0, slope, g)
        factor = chain_model.noise_factor(s_in, g, 300)
        levels.append(chain_model.leeson(p, factor, 300, q, f0, 10e6))
    assert np.ptp(levels) < 0.01


def test_noise_factor_of_a_noiseless_core_is_one():
    g = 1.5e-3
    assert chain_model.noise_factor(4 * KT_300 * g, g, 300) == pytest.approx(1)


def test_tank_swing_where_the_core_pays_for_the_loss():
    amplitudes = [0.4, 0.6, 0.8, 1.0]
    g_core = [-2.7e-3, -1.9e-3, -1.5e-3, -1.2e-3]
    swing = chain_model.tank_swing(amplitudes, g_core, 1.6e-3)
    assert swing == pytest.approx(0.6 + 0.2 * 0.3 / 0.4)


def test_tank_swing_refuses_a_core_that_cannot_pay():
    with pytest.raises(ModelError):
        chain_model.tank_swing([0.4, 0.6], [-1e-3, -0.5e-3], 1.6e-3)


def test_interpolate_refuses_to_extrapolate():
    with pytest.raises(ModelError):
        chain_model.interpolate([0.1, 0.2], [1, 2], 0.25)
    assert chain_model.interpolate([0.2, 0.1], [2, 1], 0.15) == pytest.approx(1.5)


def test_output_power_of_a_known_current_and_match():
    # 10 mA through 50 ohm: 0.5 V peak, 2.5 mW
    assert chain_model.output_power(10e-3, 50.0) == pytest.approx(2.5e-3)
    assert chain_model.transimpedance([1e-3, 2e-3], [0.036, 0.074]) == pytest.approx(36.8, abs=0.1)


def test_floor_of_thermal_noise_on_a_0_dbm_carrier_is_minus_177():
    # kT into 50 ohm on a 0 dBm carrier: S_v = k T 50, V = 0.316 V peak
    v = math.sqrt(2 * 50 * 1e-3)
    level = chain_model.floor(chain_model.BOLTZMANN * 290 * 50, v)
    assert level == pytest.approx(-177, abs=0.1)


def test_chain_joins_the_stages():
    stages = {
        "f_osc": 30e9,
        "runs": {"swing": np.array([0.4, 0.6, 0.8, 1.0]),
                 "g_core": np.array([-2.7e-3, -1.9e-3, -1.5e-3, -1.2e-3]),
                 "v_col": np.array([0.25, 0.28, 0.29, 0.30]),
                 "drive": np.array([0.290, 0.291, 0.292, 0.291]),
                 "i2": np.array([8.5e-3, 8.6e-3, 8.65e-3, 8.7e-3]),
                 "v_out": np.array([0.313, 0.317, 0.319, 0.321])},
        "g_tank": 1.6e-3, "slope": 1.4e-12, "s_in": 7.7e-23, "s_drive": 7e-17,
        "s_out": 1e-18,
    }
    figures, parameters = chain_model.chain(stages, 300.15)
    assert figures["tank_swing_v"] == pytest.approx(0.75)
    assert figures["loaded_q"] == pytest.approx(30e9 * 1.4e-12 / 3.2e-3)
    # read at the settled swing even where the limited drive is not monotonic
    assert figures["i2_ma"] == pytest.approx(8.6375)
    assert figures["drive_v"] == pytest.approx(0.29175)
    assert figures["p_out_model_dbm"] == pytest.approx(
        chain_model.dbm(chain_model.output_power(figures["i2_ma"] * 1e-3, figures["z_t_ohm"])))
    assert figures["pn_10m_dbc"] == pytest.approx(chain_model.output_phase_noise(parameters, 10e6))
    assert figures["pn_10m_dbc"] >= figures["pn_osc_dbc"] + chain_model.DOUBLING_DB


def test_phase_noise_curve_reads_a_run(tmp_path):
    parameters = {"f_osc": 30e9, "p_tank": 4e-4, "factor": 3.0, "temperature": 300.0, "q": 13.0, "floor": -150.0}
    (tmp_path / "model_noise.json").write_text(json.dumps(parameters))
    values = phase_noise.curve(tmp_path)
    assert len(values) == len(phase_noise.OFFSETS) == 13
    assert phase_noise.OFFSETS[0] == pytest.approx(1e5) and phase_noise.OFFSETS[-1] == pytest.approx(1e8)
    assert all(later < earlier for earlier, later in zip(values, values[1:]))


def test_phase_noise_curve_fails_without_a_run(tmp_path):
    with pytest.raises(SystemExit):
        phase_noise.curve(tmp_path)
