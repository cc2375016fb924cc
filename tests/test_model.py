# ==============================================================================
# test_model.py  cases of the distortion and noise model
# ==============================================================================

import math
import shutil
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import dorail_model as model   # noqa: E402
import model_cases             # noqa: E402

VDD = 1.8


def read_case(name):
    return model.read_parameters(model_cases.HERE / name, model_cases.VDD, model_cases.TEMP)


def flat_parameters(gm_n=200e-6, gm_p=200e-6, miller=2e-12, output_input=None, cx=0.0, knee_f=0.0):
    vcm = model.common_mode_grid_v(VDD)
    static = np.linspace(0.05, VDD - 0.05, 137)
    needed = static / 1e5 if output_input is None else output_input(static)
    cin = knee_f * np.exp(-((vcm - 0.55) / 0.05) ** 2)
    opamp = model.Opamp(vcm, np.full(vcm.size, gm_n), np.full(vcm.size, gm_p), cin, miller,
                        static, np.zeros(static.size), static, needed, VDD)
    network = model.Network(55e3, 56e3, 8.4e-12, 3.9e-12, cx, 27.0)
    return model.Parameters(network, opamp, np.array([10.0, 1e7]), np.full(2, 1e-18), np.full(2, 1e-18))


def fundamental(vout, periods):
    return np.fft.rfft(vout)[periods] * 2 / len(vout)


# ------------------------------------------------------------------------------
# Known harmonics
# ------------------------------------------------------------------------------

def test_cubic_harmonics():
    amplitude, cubic = 0.6, 0.01
    phase = 2 * math.pi * np.arange(4 * 1024) / 1024
    wave = amplitude * np.cos(phase)
    levels = model.harmonics_dbc(0.9 + wave + cubic * wave ** 3, 4)
    first = amplitude + 3 * cubic * amplitude ** 3 / 4
    third = cubic * amplitude ** 3 / 4
    assert levels["h3_dbc"] == pytest.approx(20 * math.log10(third / first), abs=1e-6)
    assert levels["thd_dbc"] == pytest.approx(levels["h3_dbc"], abs=1e-6)
    assert levels["h2_dbc"] < -200
    assert levels["fund_vpk"] == pytest.approx(first, rel=1e-9)


def test_output_cubic_through_filter():
    # At 100 Hz the network passes the tone, so vo + k (vo - VDD/2)^3 = vs, solved here sample by sample.
    cubic = 0.01
    parameters = flat_parameters(output_input=lambda vout: vout / 1e5 + cubic * (vout - VDD / 2) ** 3)
    levels = model.thd_dbc(parameters, amplitude_vpp=1.2, freq_hz=100.0, terms=("output",))

    source = 0.6 * np.sin(2 * math.pi * np.arange(1024) / 1024)
    vout = source.copy()
    for _ in range(30):
        vout -= (vout + cubic * vout ** 3 - source) / (1 + 3 * cubic * vout ** 2)
    expected = model.harmonics_dbc(vout, 1)
    assert levels["h3_dbc"] == pytest.approx(expected["h3_dbc"], abs=0.005)
    assert levels["h3_dbc"] == pytest.approx(20 * math.log10(cubic * 0.6 ** 2 / 4), abs=0.2)
    assert levels["h2_dbc"] < -120


def test_steep_charge_settles():
    # 4 pF at the knee makes the plain iteration overshoot; the charge term still doubles with the knee
    levels = [model.thd_dbc(flat_parameters(knee_f=knee), periods=1, terms=("charge",))["thd_dbc"]
              for knee in (2e-12, 4e-12)]
    assert levels[1] - levels[0] == pytest.approx(20 * math.log10(2), abs=0.5)


def test_terms_add_up():
    parameters = read_case("model_known")
    alone = {term: model.thd_dbc(parameters, terms=(term,))["thd_dbc"] for term in model.TERMS}
    together = model.thd_dbc(parameters)["thd_dbc"]
    assert alone["charge"] == max(alone.values())
    assert together == pytest.approx(alone["charge"], abs=3)


# ------------------------------------------------------------------------------
# Linear loop
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("freq", [20e3, 500e3, 2e6])
def test_linear_loop_closed_form(freq):
    # Sallen-Key with follower gain K = 1 / (1 + s C/gm): vo/vs = K / (1 + s (C2 (Ra + R2) + C1 Ra (1 - K)) + s^2 Ra R2 C1 C2)
    parameters = flat_parameters()
    network = parameters.network
    time, vout = model.filter_output_v(parameters, 0.2, freq, periods=2, terms=("loop",))
    measured = fundamental(vout, 2) / (0.1 / 1j)

    s = 2j * math.pi * freq
    gain = 1 / (1 + s * 2e-12 / 400e-6)
    ra, r2, c1, c2 = network.ra_ohm, network.r2_ohm, network.c1_f, network.c2_f
    expected = gain / (1 + s * (c2 * (ra + r2) + c1 * ra * (1 - gain)) + s ** 2 * ra * r2 * c1 * c2)
    ideal = 1 / (1 + s * c2 * (ra + r2) + s ** 2 * ra * r2 * c1 * c2)
    assert measured == pytest.approx(expected, rel=1e-9)
    assert abs(measured - ideal) > 1e-4 * abs(ideal)


def test_cutoff_of_butterworth_network():
    parameters = flat_parameters(miller=1e-18)
    network = parameters.network
    ra, r2, c1, c2 = network.ra_ohm, network.r2_ohm, network.c1_f, network.c2_f
    omega = np.geomspace(1e5, 1e8, 200001)
    level = np.abs(1 / (1 + 1j * omega * c2 * (ra + r2) - omega ** 2 * ra * r2 * c1 * c2))
    expected = omega[np.argmin(np.abs(level - 1 / math.sqrt(2)))] / (2 * math.pi)
    assert model.cutoff_hz(parameters) == pytest.approx(expected, rel=1e-3)


# ------------------------------------------------------------------------------
# Unequal N and P gm
# ------------------------------------------------------------------------------

def test_pair_offsets_follow_their_gm():
    draw = model.Draw(pair_n_v=1e-3)
    unequal = flat_parameters(gm_n=300e-6, gm_p=100e-6).opamp
    swapped = flat_parameters(gm_n=100e-6, gm_p=300e-6).opamp
    base = unequal.offset_v(0.9)
    assert unequal.offset_v(0.9, draw) - base == pytest.approx(0.75e-3, rel=1e-9)
    assert swapped.offset_v(0.9, draw) - base == pytest.approx(0.25e-3, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_curves_in_either_order(order):
    vcm = model.common_mode_grid_v(VDD)[::order]
    gm_n, gm_p = model_cases.gm_curves(vcm)
    cin = model_cases.input_capacitance(vcm)
    static = np.linspace(0.05, VDD - 0.05, 137)[::order]
    opamp = model.Opamp(vcm, gm_n, gm_p, cin, 2e-12, static, 1e-3 * static, static, static / 1e4, VDD)
    points = np.array([0.3, 0.7, 1.1, 1.5])
    assert opamp.gm_n_s(points) == pytest.approx(model_cases.gm_curves(points)[0], rel=1e-9, abs=1e-12)
    assert opamp.gm_p_s(points) == pytest.approx(model_cases.gm_curves(points)[1], rel=1e-9, abs=1e-12)
    assert opamp.offset_v(1.1) - opamp.offset_v(0.7) == pytest.approx(0.4e-3 - 0.4e-4, rel=1e-6)

    # lowest loop gain where total gm is lowest, at either end
    tone_range = np.linspace(0.1, 1.7, 161)
    weakest = tone_range[np.argmin(opamp.loop_gain_at_tone(tone_range))]
    assert weakest < 0.41 or weakest > 1.39


def test_mirror_step_follows_its_gm():
    # a mirror's step is a current error gm * step, referred through the input gm
    vcm = model.common_mode_grid_v(VDD)
    static = np.linspace(0.05, VDD - 0.05, 137)
    gm_top = 400e-6 + 500e-6 * (vcm - vcm[0]) / (vcm[-1] - vcm[0])
    opamp = model.Opamp(vcm, np.full(vcm.size, 200e-6), np.full(vcm.size, 200e-6), np.zeros(vcm.size), 2e-12,
                        static, np.zeros(static.size), static, static / 1e5, VDD, mirrors={"mirror_top": (vcm, gm_top)})
    draw = model.Draw(mirror_top_v=1e-3)
    for point in (0.3, 0.9, 1.5):
        expected = np.interp(point, vcm, gm_top) * 1e-3 / 400e-6
        assert opamp.offset_v(point, draw) - opamp.offset_v(point) == pytest.approx(expected, rel=1e-6)


def test_mirror_step_without_its_curve_fails():
    opamp = flat_parameters().opamp
    with pytest.raises(model.ModelError, match="mirror_bottom, whose gm over common mode was not read"):
        opamp.offset_v(0.9, model.Draw(mirror_bottom_v=1e-3))


def test_known_case_steps():
    steps = read_case("model_known").steps
    for name in model.MATCHED:
        assert getattr(steps, f"{name}_v") == pytest.approx(model_cases.STEPS[name], rel=1e-9)
    spread = math.sqrt((model_cases.STEPS["pair_n"] ** 2 + model_cases.STEPS["pair_p"] ** 2) / 2)
    assert steps.split == pytest.approx(model_cases.GM_OVER_ID * spread, rel=1e-6)


def test_known_case_copy_points():
    curves = model.read_devices(model_cases.HERE / "model_known", VDD)
    points = {name: model.copy_point(curves, name, VDD) for name in model.MATCHED}
    assert points["pair_n"].vcm_v == pytest.approx(VDD / 2 + 0.6)
    assert points["pair_n"].current_a == pytest.approx(model_cases.PAIR_CURRENT, rel=1e-6)
    assert points["pair_n"].vbs_v == pytest.approx(model_cases.N_VBS, rel=1e-9)
    assert points["pair_p"].current_a == pytest.approx(model_cases.PAIR_CURRENT, rel=1e-6)
    top = -model_cases.device_curves(np.array([VDD / 2]))["mirror_top"][0][0]
    assert points["mirror_top"].current_a == pytest.approx(top, rel=1e-3)
    assert points["mirror_top"].gm_s == pytest.approx(model_cases.GM_OVER_ID * points["mirror_top"].current_a,
                                                      rel=1e-3)


def test_pair_without_current_has_no_step(tmp_path):
    shutil.copytree(model_cases.HERE / "model_known", tmp_path / "run")
    curves = model.read_devices(tmp_path / "run", VDD)
    vcm, current, gm, vbs = curves["pair_n"]
    curves["pair_n"] = (vcm, current * 0, gm, vbs)
    with pytest.raises(model.ModelError, match="pair_n carries no current"):
        model.copy_point(curves, "pair_n", VDD)


def test_missing_copy_fails(tmp_path):
    shutil.copytree(model_cases.HERE / "model_known", tmp_path / "run")
    path = tmp_path / "run" / "copies_mirror_top.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [" ".join(lines[-1].split()[:-2])]) + "\n")
    with pytest.raises(model.ModelError, match="copies_mirror_top.txt holds 299 gate voltages, expected 300"):
        model.read_parameters(tmp_path / "run", VDD, 27.0)


def test_draws_take_their_steps():
    steps = model.MismatchSteps(1e-3, 2e-3, 0.5e-3, 0.7e-3, 0.02)
    draws = model.mismatch_draws(steps, 4000, seed=5)
    assert draws[:3] == model.mismatch_draws(steps, 3, seed=5)
    for name, sigma in (("pair_n_v", 1e-3), ("pair_p_v", 2e-3), ("mirror_bottom_v", 0.5e-3),
                        ("mirror_top_v", 0.7e-3), ("split", 0.02)):
        assert np.std([getattr(draw, name) for draw in draws]) == pytest.approx(sigma, rel=0.05)


# ------------------------------------------------------------------------------
# Ramps and noise
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_ramp_lag_cancels(order):
    sweep, direction = model_cases.ramp_rows(0.1, 1.7)
    sweep, direction = sweep[::order], direction[::order] * order
    value = 1e-3 * sweep + 5e-6 * direction
    grid, mean = model.ramp_mean_v(sweep, sweep, value, 0.1, 1.7, "ramp")
    assert mean == pytest.approx(1e-3 * grid, abs=1e-12)


def test_noise_record_power():
    parameters = flat_parameters()
    count, sample_hz = 1 << 16, 20e6
    sources = model.noise_sources(parameters, count, sample_hz, seed=3)
    record = np.fft.irfft(sources.opamp_v, count)
    assert np.sqrt(np.mean(record ** 2)) == pytest.approx(math.sqrt(1e-18 * sample_hz / 2), rel=0.02)


def test_thermal_noise_of_resistors():
    network = model.Network(55e3, 56e3, 8.4e-12, 3.9e-12, 0.0, 27.0)
    density = model.thermal_density_v2_per_hz(network, [1.0])[0]
    assert density == pytest.approx(4 * model.BOLTZMANN_J_PER_K * 300.15 * 111e3, rel=1e-6)


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def sweep_pairs(driven, c3):
    return [{"freq": row[0], "mid": row[1] + 1j * row[2], "current": row[4] + 1j * row[5]}
            for row in (model_cases.network_port(driven, freq, c3) for freq in model_cases.NETWORK_FREQ)]


@pytest.mark.parametrize("c3", [0.0, 1.6e-12, 5e-12])
def test_network_splits_c2_from_the_off_units(c3):
    network = model.network_from_sweeps(sweep_pairs("inp", c3), sweep_pairs("out", c3), sweep_pairs("both", c3), 27.0)
    assert network.c1_f == pytest.approx(model_cases.C1, rel=1e-6)
    assert network.c2_f == pytest.approx(model_cases.C2, rel=1e-6)
    assert network.c3_f == pytest.approx(c3, abs=1e-18)
    assert network.cx_f == pytest.approx(model_cases.CX, rel=1e-3)


def test_bootstrapped_c3_leaves_the_response():
    # an ideal follower holds C3's two ends together, so it carries nothing
    parameters = flat_parameters()
    s = 2j * math.pi * np.array([1e3, 200e3, 500e3, 2e6])
    plain = model.output_phasor(parameters.network, s, 1.0, 0.0, 0.0, 1.0)[1]
    loaded = model.output_phasor(replace(parameters.network, c3_f=3e-12), s, 1.0, 0.0, 0.0, 1.0)[1]
    assert np.allclose(loaded, plain, rtol=1e-12)


def test_c3_loads_a_lagging_follower():
    parameters = flat_parameters()
    s = 2j * math.pi * np.array([500e3])
    gain = 1 / (1 + s * 20e-9)
    plain = model.output_phasor(parameters.network, s, 1.0, 0.0, 0.0, gain)[1]
    loaded = model.output_phasor(replace(parameters.network, c3_f=3e-12), s, 1.0, 0.0, 0.0, gain)[1]
    assert abs(loaded[0] - plain[0]) > 1e-4 * abs(plain[0])


def test_known_case_read_back():
    parameters = read_case("model_known")
    network, opamp = parameters.network, parameters.opamp
    assert network.r1_ohm == pytest.approx(model_cases.R1, rel=1e-6)
    assert network.r2_ohm == pytest.approx(model_cases.R2, rel=1e-6)
    assert network.c1_f == pytest.approx(model_cases.C1, rel=1e-6)
    assert network.c2_f == pytest.approx(model_cases.C2, rel=1e-6)
    assert network.cx_f == pytest.approx(model_cases.CX, rel=1e-3)
    assert opamp.miller_f == pytest.approx(model_cases.MILLER, rel=1e-9)
    assert opamp.dc_gain == pytest.approx(model_cases.DC_GAIN, rel=1e-6)
    assert opamp.input_capacitance_f(0.55) == pytest.approx(260e-15, rel=1e-3)
    assert opamp.output_stage_error_v(1.4) == pytest.approx(0.5 / model_cases.DC_GAIN, rel=1e-6)
    assert opamp.offset_v(1.4) == pytest.approx(model_cases.OFFSET + 0.5 * model_cases.OFFSET_SLOPE
                                                - 0.5 / model_cases.DC_GAIN, rel=1e-6)


def test_missing_file_fails(tmp_path):
    shutil.copytree(model_cases.HERE / "model_known", tmp_path / "run")
    (tmp_path / "run" / "differential.txt").unlink()
    with pytest.raises(model.ModelError, match="parameter file differential.txt is missing"):
        model.read_parameters(tmp_path / "run", VDD, 27.0)


def test_short_file_fails():
    with pytest.raises(model.ModelError, match=r"differential.txt has 192 rows, expected 195"):
        read_case("model_short")


def test_cut_ramp_fails():
    with pytest.raises(model.ModelError, match="output.txt does not sweep up and back"):
        read_case("model_cut")


def test_cut_line_fails(tmp_path):
    shutil.copytree(model_cases.HERE / "model_known", tmp_path / "run")
    path = tmp_path / "run" / "common.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [" ".join(lines[-1].split()[:3])]) + "\n")
    with pytest.raises(model.ModelError, match="common.txt line 65 has 3 columns, expected 5"):
        model.read_parameters(tmp_path / "run", VDD, 27.0)


def test_cases_are_current(tmp_path):
    model_cases.make(tmp_path)
    made = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*.txt"))
    kept = sorted(path.relative_to(model_cases.HERE) for path in model_cases.HERE.glob("model_*/*.txt"))
    assert made == kept, "rerun tests/cases/model_cases.py"
    for name in made:
        assert (tmp_path / name).read_text() == (model_cases.HERE / name).read_text(), name
