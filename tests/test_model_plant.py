# ==============================================================================
# test_model_plant.py  known answers of the phase-domain plant
# ==============================================================================
import copy
import json
from pathlib import Path

import pytest

from model.parameters import T_REF, Parameters
from model.plant import Controls, Plant

CASE = Path(__file__).parent / "cases" / "measurements_tt.json"


def measurements(**mode_changes):
    data = json.loads(CASE.read_text())
    for entry in data["modes"].values():
        entry.update(copy.deepcopy(mode_changes))
    return data


def exact_plant(parameters, ratio, d_t=0.0, u=0.0, law="sign"):
    """Plant whose ring runs at T* + dT and whose line gives 2T* + u at the mode's codes."""
    mode = parameters.modes[ratio]
    target = T_REF / ratio
    vreg = parameters.vreg_running(ratio, mode.vrefc, mode.vc1_v)
    band_scale = 1 / ((target + d_t) * parameters.ring_hz(mode.band, vreg))
    tau_scale = (2 * target + u) / parameters.tau_s(mode.dl_code, mode.vc2_v)
    plant = Plant(parameters, ratio, law=law, band_scale=band_scale, tau_scale=tau_scale)
    plant.set_voltages(mode.vc1_v, mode.vc2_v, mode.vc3_v)
    controls = Controls(en=1, inj_en=1, band=mode.band, vrefc=mode.vrefc, dl_code=mode.dl_code)
    return plant, controls


# ------------------------------------------------------------------------------
# Detector equations (DR-2)
# ------------------------------------------------------------------------------

def test_fast_ring_at_n7_reads_5_and_minus_2_ps():
    parameters = Parameters.from_measurements(measurements(delta_s=0.0))
    plant, controls = exact_plant(parameters, 7, d_t=-1e-12)
    for _ in range(200):
        seen = plant.period(controls)
    assert seen.x1 == pytest.approx(5e-12, abs=1e-16)
    assert seen.x2 == pytest.approx(-2e-12, abs=1e-16)
    assert seen.x3 == pytest.approx(-2e-12, abs=1e-16)
    assert (seen.der1, seen.der2, seen.der3) == (1, 0, 0)
    assert seen.r == pytest.approx(7e-12, abs=1e-16)


def test_slow_ring_and_long_line_swap_the_signs():
    parameters = Parameters.from_measurements(measurements(delta_s=0.0))
    plant, controls = exact_plant(parameters, 5, d_t=+1e-12, u=+0.5e-12)
    for _ in range(200):
        seen = plant.period(controls)
    assert seen.x1 == pytest.approx(-3.5e-12, abs=1e-16)
    assert seen.x2 == pytest.approx(1.5e-12, abs=1e-16)
    assert (seen.der1, seen.der2, seen.der3) == (0, 1, 1)


def test_slope_shift_enters_x1_and_x3_only():
    parameters = Parameters.from_measurements(measurements(delta_s=0.4e-12))
    plant, controls = exact_plant(parameters, 7)
    for _ in range(200):
        seen = plant.period(controls)
    assert seen.delta == pytest.approx(0.4e-12, abs=1e-18)
    assert seen.x3 == pytest.approx(0.4e-12, abs=1e-16)
    assert seen.x2 == pytest.approx(0.0, abs=1e-16)
    # lock gives r = -delta, so x1 = 0
    assert seen.x1 == pytest.approx(0.0, abs=1e-16)


# ------------------------------------------------------------------------------
# Sign detector after a reference step, steps off (DR-3)
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("beta", [0.25, 0.5, 0.8])
def test_integrated_error_after_a_step_is_one_less_beta_over_beta(beta):
    flat = {"error_s": [-300e-12, 300e-12], "beta": [beta, beta]}
    parameters = Parameters.from_measurements(measurements(beta=flat, delta_s=0.0))
    plant, controls = exact_plant(parameters, 7)
    for _ in range(10):
        plant.period(controls)
    step = 100e-12
    plant.shift_reference(step)
    errors = [plant.period(controls).phase_error_s for _ in range(200)]
    integrated = sum(errors[1:]) / -step
    assert integrated == pytest.approx((1 - beta) / beta, rel=0.02)
    assert errors[0] == pytest.approx(-step, rel=1e-9)


def test_beta_curve_is_read_with_its_sign():
    curve = {"error_s": [-100e-12, 100e-12], "beta": [0.3, 0.7]}
    parameters = Parameters.from_measurements(measurements(beta=curve, delta_s=0.0))
    plant, controls = exact_plant(parameters, 7)
    plant.period(controls)
    plant.shift_reference(100e-12)
    early = plant.period(controls)
    # the ring is now 100 ps early, so the early end of the curve applies
    assert early.r == pytest.approx(0.3 * 100e-12, rel=1e-9)


# ------------------------------------------------------------------------------
# Right-half-plane zero of the first sample (DR-14)
# ------------------------------------------------------------------------------

def test_first_der1_after_a_period_change_has_the_wrong_sign():
    parameters = Parameters.from_measurements(measurements(delta_s=0.0))
    plant, controls = exact_plant(parameters, 7)
    for _ in range(20):
        plant.period(controls)

    # one VREFC code down: the ring slows, so DER1 must settle at 0
    controls.vrefc -= 1
    bits = [plant.period(controls).der1 for _ in range(40)]
    assert bits[0] == 1
    assert bits[-20:] == [0] * 20


# ------------------------------------------------------------------------------
# Prescaler, polarity and pumps
# ------------------------------------------------------------------------------

def test_prescaler_counts_16_ring_cycles_per_edge():
    parameters = Parameters.from_measurements(measurements())
    plant, controls = exact_plant(parameters, 6)
    controls.div_en = 1
    edges = sum(len(plant.period(controls).div_edges) for _ in range(256))
    assert edges == 16 * 6


def test_free_ring_count_recovers_after_a_slow_ring():
    # A ring slower than N x 100 MHz once ran ahead of time with injection off,
    # and the count stayed low for hundreds of periods after it sped up again
    parameters = Parameters.from_measurements(measurements())
    plant, controls = exact_plant(parameters, 5)
    controls.inj_en, controls.div_en = 0, 1
    nominal = controls.vrefc
    controls.vrefc = 0
    slow = 1e-8 * plant.period(controls).ring_hz
    for _ in range(100):
        plant.period(controls)
    controls.vrefc = nominal
    plant.period(controls)
    cycles = sum(plant.period(controls).cycles for _ in range(300))
    assert slow < 4.5
    assert abs(cycles - 300 * 5) <= 2


def test_delay_line_ring_runs_at_two_tau():
    parameters = Parameters.from_measurements(measurements())
    plant, controls = exact_plant(parameters, 7, u=0.0)
    controls.inj_en, controls.osc, controls.sel, controls.div_en = 0, 1, 1, 1
    edges = sum(len(plant.period(controls).div_edges) for _ in range(256))
    # 2560 ns at 2 tau = 5.714 ns is 448 cycles, 28 = 4 N prescaled edges
    assert edges == 4 * 7


def test_inverted_start_reads_wrong_polarity_until_injection_is_retried():
    parameters = Parameters.from_measurements(measurements())
    mode = parameters.modes[7]
    plant = Plant(parameters, 7, law="sign", start_inverted=True)
    plant.set_voltages(mode.vc1_v, mode.vc2_v, mode.vc3_v)
    controls = Controls(en=1, inj_en=1, band=mode.band, vrefc=mode.vrefc, dl_code=mode.dl_code)
    assert [plant.period(controls).pol for _ in range(30)][-1] == 0
    controls.inj_en = 0
    plant.period(controls)
    controls.inj_en = 1
    assert [plant.period(controls).pol for _ in range(30)][-5:] == [1] * 5


def test_pump_moves_vc_down_on_der_one_and_gear_scales_it():
    parameters = Parameters.from_measurements(measurements(delta_s=0.0))
    pump = parameters.pumps["acc1"]
    plant, controls = exact_plant(parameters, 7, d_t=-1e-12)
    for _ in range(50):
        plant.period(controls)
    before = plant.vc[0]
    controls.en1 = 1
    seen = plant.period(controls)
    assert seen.der1 == 1
    assert seen.vc1 - before == pytest.approx((pump.residual_c - pump.down_c) / pump.cap_f, rel=1e-9)
    controls.gear = 1
    before = seen.vc1
    seen = plant.period(controls)
    assert seen.vc1 - before == pytest.approx((pump.residual_c - pump.gear_down_c) / pump.cap_f, rel=1e-9)


def test_erf_law_is_seeded_and_follows_sigma():
    parameters = Parameters.from_measurements(measurements(delta_s=0.0))
    runs = []
    for _ in range(2):
        plant, controls = exact_plant(parameters, 7, d_t=-0.1e-12, law="erf")
        plant.sigma = 1e-12
        runs.append([plant.period(controls).der1 for _ in range(2000)])
    assert runs[0] == runs[1]
    # x1 = +0.5 ps at sigma 1 ps gives 69 percent ones
    assert sum(runs[0][100:]) / 1900 == pytest.approx(0.691, abs=0.04)


def test_bad_control_fails():
    parameters = Parameters.from_measurements(measurements())
    plant = Plant(parameters, 7)
    with pytest.raises(ValueError):
        plant.period(Controls(en=1, band=16))


def test_vc1_moves_the_ring_by_the_measured_fine_gain():
    parameters = Parameters.from_measurements(measurements())
    for ratio, mode in parameters.modes.items():
        plant = Plant(parameters, ratio)
        controls = Controls(en=1, band=mode.band, vrefc=mode.vrefc)
        frequencies = []
        for vc1 in (mode.vc1_v - 1e-3, mode.vc1_v + 1e-3):
            vreg = parameters.vreg_running(ratio, mode.vrefc, vc1)
            frequencies.append(1 / plant.ring_period(controls, vreg))
        assert (frequencies[1] - frequencies[0]) / 2e-3 == pytest.approx(mode.fine_gain_hz_per_v, rel=0.01)
        assert 1 / plant.ring_period(controls, parameters.vreg_running(ratio, mode.vrefc, mode.vc1_v)) == \
            pytest.approx(mode.free_run_hz, rel=1e-6)
