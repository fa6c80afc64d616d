# ==============================================================================
# test_model_loop.py  known answers of the linear loop and the runs
# ==============================================================================
import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import loop, settle
from model.parameters import T_REF, Parameters
from model.plant import Controls, Plant

CASE = Path(__file__).parent / "cases" / "measurements_tt.json"


def measurements(**mode_changes):
    data = json.loads(CASE.read_text())
    for entry in data["modes"].values():
        entry.update(copy.deepcopy(mode_changes))
    return data


def ideal(ratio=7, beta=1.0, a1=1e-3):
    return loop.Linear(ratio=ratio, beta=beta, kt_fine=1.0, tau_slope=-1.0, delta_slope=1.0,
                       a=(a1, a1 / 100, a1 / 1000), regulator=None)


# ------------------------------------------------------------------------------
# Frequency loop
# ------------------------------------------------------------------------------

def test_small_gain_crosses_at_g_fref_over_two_pi():
    # per-period gain g1 = (N - 2) K_T,fine a1
    linear = ideal(a1=0.01 / 5)
    bandwidth, margin = loop.crossover(linear, 0, closed=(0,))
    assert bandwidth == pytest.approx(0.01 / (2 * math.pi) / T_REF, rel=0.02)
    assert 80 < margin < 90


def test_twice_the_step_gives_twice_the_bandwidth():
    parameters = Parameters.load(CASE)
    step = parameters.pumps["acc1"].step_v
    low = loop.figures(parameters, 7, step1_v=step / 4)[0]["bw_mhz"]
    high = loop.figures(parameters, 7, step1_v=step / 2)[0]["bw_mhz"]
    assert high / low == pytest.approx(2.0, rel=0.1)


def test_first_sample_zero_costs_margin():
    # DR-14: the wrong-sign first response of DER1 is a right-half-plane zero
    linear = ideal(a1=0.12 / 5, beta=0.5)
    with_zero = loop.crossover(linear, 0, closed=(0,))[1]
    z = np.exp(2j * math.pi * np.logspace(4, 7.6, 400) * T_REF)
    direct = linear.return_ratio(0, z, closed=(0,))
    # the same loop with the detector read as -(N - 2) dT at every frequency
    plain = 0.12 / (z - 1)
    assert with_zero < 180 + np.degrees(np.angle(plain[np.argmin(np.abs(np.abs(direct) - 1))])) - 3


def test_margin_and_stability_agree():
    for gain, margin_positive in ((0.2, True), (1.0, False)):
        linear = ideal(beta=0.5, a1=gain / 5)
        _, margin = loop.crossover(linear, 0, closed=(0,))
        assert (margin > 0) == margin_positive
        assert loop.stable(linear, (0,)) == margin_positive


def test_unstable_loop_is_judged_on_its_negative_margin():
    parameters = Parameters.load(CASE)
    rows, reasons = loop.figures(parameters, 7, step1_v=3e-3)
    assert not loop.stable(loop.Linear.from_parameters(parameters, 7, step1_v=3e-3), (0,))
    assert rows["pm_deg"] < 0
    assert rows["bw_mhz"] > 2
    assert "outside the unit circle" in reasons["closed_loop"]
    stable_rows, stable_reasons = loop.figures(parameters, 7)
    assert stable_rows["pm_deg"] > 0 and "closed_loop" not in stable_reasons


def test_slower_sigma_lowers_the_bandwidth():
    parameters = Parameters.load(CASE)
    fast = loop.figures(parameters, 7, sigma_s=1e-12)[0]["bw_mhz"]
    slow = loop.figures(parameters, 7, sigma_s=2e-12)[0]["bw_mhz"]
    assert slow < fast
    assert fast / slow == pytest.approx(2.0, rel=0.15)


def test_mirror_at_four_times_moves_the_bandwidth_past_two_mhz():
    parameters = Parameters.load(CASE)
    rows = loop.sizing(parameters)
    for ratio, row in rows.items():
        step = row["step_uv"] * 1e-6
        assert loop.figures(parameters, ratio, step1_v=step)[0]["bw_mhz"] == pytest.approx(1.0, rel=1e-3)
        assert loop.figures(parameters, ratio, step1_v=4 * step)[0]["bw_mhz"] > 2.0


def test_common_step_takes_the_narrowest_range_in_either_order():
    rows = {5: {"step_range_uv": (20.0, 80.0)}, 7: {"step_range_uv": (30.0, 60.0)}}
    for order in (rows, dict(reversed(list(rows.items())))):
        step, window = loop.common_step(order)
        assert window == (30.0, 60.0)
        assert step == pytest.approx(math.sqrt(30.0 * 60.0))
    apart = {5: {"step_range_uv": (10.0, 20.0)}, 7: {"step_range_uv": (30.0, 60.0)}}
    assert math.isnan(loop.common_step(apart)[0])


def test_linear_loop_matches_the_plant_on_a_period_step():
    parameters = Parameters.load(CASE)
    mode = parameters.modes[7]
    sigma, runs, warm, after, d_t = 4e-12, 120, 200, 40, 0.3e-12
    x1 = np.zeros((runs, after + 1))
    for seed in range(runs):
        plant = Plant(parameters, 7, law="erf", seed=seed, sigma_s=sigma)
        plant.set_voltages(mode.vc1_v, mode.vc2_v, mode.vc3_v)
        controls = Controls(en=1, inj_en=1, band=mode.band, vrefc=mode.vrefc, dl_code=mode.dl_code, en1=1)
        for _ in range(warm):
            seen = plant.period(controls)
        x1[seed, 0] = seen.x1
        period = 1 / seen.ring_hz
        plant.band_scale *= period / (period + d_t)
        for k in range(after):
            x1[seed, k + 1] = plant.period(controls).x1
    mean = x1.mean(axis=0)
    mean = mean[1:] - mean[0]

    # step response of x1 from the z-domain loop, by inverse transform on |z| = 1.01
    linear = loop.Linear.from_parameters(parameters, 7, sigma_s=sigma)
    size, radius = 2048, 1.01
    z = radius * np.exp(2j * np.pi * np.arange(size) / size)
    d1 = (1 + 1 / z) - 7 * linear.beta / (z - 1 + linear.beta)
    response = d1 / (1 - linear.controller(z)[:, 0] * linear.plant(z)[:, 0, 0]) * d_t * z / (z - 1)
    expected = np.real(np.fft.ifft(response) * radius ** np.arange(size))[:after]
    assert np.max(np.abs(mean - expected)) < 0.1 * np.max(np.abs(expected))
    assert expected[0] > 0 > expected[5]


# ------------------------------------------------------------------------------
# Coupled loops
# ------------------------------------------------------------------------------

def test_offset_loop_is_sped_up_by_n_over_n_less_two():
    linear = ideal(ratio=5, a1=0.06 / 3)
    linear.a = (linear.a[0], 2e-4, 1e-6)
    coupled = loop.crossover(linear, 1, closed=(0, 1), low_hz=100)[0]
    alone = loop.crossover(linear, 1, closed=(1,), low_hz=100)[0]
    assert coupled / alone == pytest.approx(5 / 3, rel=0.05)


def test_slope_loop_of_the_wrong_sign_gives_no_ratio():
    parameters = Parameters.load(CASE)
    rows, reasons = loop.figures(parameters, 7)
    assert "slope_ratio" not in rows
    assert "positive feedback" in reasons["slope_ratio"]
    parameters = Parameters.from_measurements(measurements(delta_slope_s_per_v=2e-12))
    rows, reasons = loop.figures(parameters, 7)
    assert rows["slope_ratio"] > rows["offset_ratio"]


# ------------------------------------------------------------------------------
# Settling and agreement runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("beta", [0.3, 0.5])
def test_agreement_run_takes_the_step_error_as_the_transistor_run(beta):
    flat = {"error_s": [-300e-12, 300e-12], "beta": [beta, beta]}
    data = measurements(beta=flat, delta_s=0.0)
    data["modes"]["7"]["free_run_hz"] = 700e6
    found = settle.agreement_run(Parameters.from_measurements(data), 7, vc1_offset_steps=0)
    # ACC1 keeps stepping during the transient and moves the ring by a few
    # percent of the step, so the sum of the injection alone holds to 5 %.
    expected = sum((1 - beta) ** j for j in range(1, 8))
    assert found.step_error == pytest.approx(expected, rel=0.05)
    assert found.beta_step == pytest.approx(beta, abs=0.005)


def test_negative_step_gives_the_same_error():
    flat = {"error_s": [-300e-12, 300e-12], "beta": [0.4, 0.4]}
    data = measurements(beta=flat, delta_s=0.0)
    data["modes"]["7"]["free_run_hz"] = 700e6
    parameters = Parameters.from_measurements(data)
    up = settle.agreement_run(parameters, 7, phase_step=100e-12, vc1_offset_steps=0).step_error
    down = settle.agreement_run(parameters, 7, phase_step=-100e-12, vc1_offset_steps=0).step_error
    assert up == pytest.approx(down, rel=0.05)


def test_agreement_run_follows_the_measured_drift():
    flat = {"error_s": [-300e-12, 300e-12], "beta": [0.5, 0.5]}
    data = measurements(beta=flat, delta_s=0.0)
    data["modes"]["7"]["free_run_hz"] = 700e6
    steady = settle.agreement_run(Parameters.from_measurements(data), 7, vc1_offset_steps=0)
    data["modes"]["7"]["in_loop_drift_per_s"] = -2e4
    slowing = settle.agreement_run(Parameters.from_measurements(data), 7, vc1_offset_steps=0)
    # A ring that slows by 0.2 % over 100 ns arrives later every period, and
    # with beta 0.5 its injected edge lags by about N dT, 2 ps more each period.
    later = (slowing.offsets_s - steady.offsets_s) * 1e12
    assert np.all(np.diff(later[1:]) > 1.0) and 5 < later[-1] < 40
    assert slowing.step_error < steady.step_error


def test_step_error_pct_picks_the_difference_over_the_transistor_figure():
    assert settle.step_error_pct(1.2, 1.0) == pytest.approx(20.0)
    assert settle.step_error_pct(1.0, 1.2) == pytest.approx(100 * 0.2 / 1.2)
    with pytest.raises(ValueError):
        settle.step_error_pct(1.0, 0.0)
    with pytest.raises(ValueError):
        settle.step_error_pct(math.nan, 1.0)


def test_lock_window_rule():
    ratio = 7
    ones = [1, 0] * 32
    counts = [0] * 63 + [28]
    assert settle.lock_window(counts, ones, ones, ratio)
    assert settle.lock_window([0] * 63 + [29], ones, ones, ratio)
    assert not settle.lock_window([0] * 63 + [30], ones, ones, ratio)
    assert not settle.lock_window(counts, [1] * 60 + [0] * 4, ones, ratio)
    assert not settle.lock_window(counts, ones, [0] * 60 + [1] * 4, ratio)


def test_settling_run_locks_in_every_mode_at_tt():
    parameters = Parameters.load(CASE)
    for ratio in (5, 6, 7):
        found = settle.settling_run(parameters, ratio, vc1_offset_steps=20)
        assert found.locked, ratio
        assert 0 < found.lock_period < settle.ATTEMPT_PERIODS
        assert abs(found.u_s) < 2e-12
        figures = found.figures()
        assert 0.25 <= figures["der1_ones"] <= 0.75


def test_settling_run_reacquires_the_offset_with_acc1_held():
    # At ss, 1.71 V and -40 C the line leaves the acquisition gear ps long, and
    # the tracking step cannot cover that within an attempt
    parameters = Parameters.load(Path(__file__).parent / "cases" / "measurements_ss_cold.json")
    found = settle.settling_run(parameters, 7)
    assert found.locked and found.lock_period < 2000
    assert abs(found.u_s) < 1e-12
    gear = found.record["gear"]
    again = np.flatnonzero(gear[found.gear_periods:]) + found.gear_periods
    assert again.size >= settle.REOFFSET_WAIT
    # VC1 holds through each period of the reacquisition but the first
    held = again[1:][np.diff(again) == 1]
    step = parameters.pumps["acc1"].step_v
    assert np.all(np.abs(found.record["vc1"][held] - found.record["vc1"][held - 1]) < 0.01 * step)


@pytest.mark.parametrize("start, settles", [(2.3, 2), (2.6, 3)])
def test_offset_loop_settles_at_the_nearest_whole_period(start, settles):
    # DR-4: outside 1.5T to 2.5T the offset loop settles at T or 3T
    from scipy import optimize

    data = measurements(delta_s=0.0)
    data["modes"]["7"]["free_run_hz"] = 700e6
    parameters = Parameters.from_measurements(data)
    mode = parameters.modes[7]
    target = T_REF / 7
    vc2 = optimize.brentq(lambda v: parameters.tau_s(5, v) - start * target, 0.3, 1.5)
    plant = Plant(parameters, 7, law="sign")
    plant.set_voltages(mode.vc1_v, vc2, mode.vc3_v)
    controls = Controls(en=1, inj_en=1, gear=1, band=mode.band, vrefc=mode.vrefc, dl_code=5, en2=1)
    for _ in range(600):
        seen = plant.period(controls)
    assert seen.tau_s / target == pytest.approx(settles, abs=0.005)
