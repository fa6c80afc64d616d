# ==============================================================================
# test_settle.py  known answers for the behavioural settling run
# ==============================================================================
import pytest

from mazurka import measure, settle

T_REF = 10e-9


def fit(**changes):
    values = dict(ratio=7, t_ref=T_REF, f0=700e6, kf=150e6, vc1_0=0.9, beta=0.5, tau_slope=-2e-9, vc2_0=0.9,
                  delta_0=0.0, delta_slope=0.0, step_up=90e-6, step_down=90e-6, lock_offset=0.7e-9)
    values.update(changes)
    return settle.Fit(**values)


def test_detector_equations_for_a_fast_ring():
    # N = 7, dT = -1 ps, u = 0, delta = 0: x1 = +5 ps, x2 = x3 = -2 ps
    period = T_REF / 7 - 1e-12
    model = fit(f0=1 / period, kf=0.0, beta=1.0, step_up=0.0, step_down=0.0)
    _, edges, ders, _ = settle.run(model, 0.9, 0.9, 0.9, periods=6)
    assert list(ders[-1]) == [1, 0, 0]
    x1 = (edges[-6] - edges[-8]) - 2 * T_REF / 7
    assert x1 == pytest.approx(5e-12, abs=1e-15)


def test_detector_equations_for_a_slow_ring_swap_sign():
    period = T_REF / 7 + 1e-12
    model = fit(f0=1 / period, kf=0.0, beta=1.0, step_up=0.0, step_down=0.0)
    _, _, ders, _ = settle.run(model, 0.9, 0.9, 0.9, periods=6)
    assert list(ders[-1]) == [0, 1, 1]


def test_beta_sets_the_realignment_ratio():
    model = fit(kf=0.0, beta=0.4, step_up=0.0, step_down=0.0)
    reference, edges, _, _ = settle.run(model, 0.9, 0.9, 0.9, periods=12, phase_step=100e-12, step_period=3)
    offsets = measure.phase_offsets(reference, edges) - model.lock_offset
    errors = offsets[3:8] - offsets[2]
    assert errors[1] / errors[0] == pytest.approx(0.6, rel=1e-6)


def test_frequency_loop_pulls_vc1_back_and_locks():
    model = fit()
    reference, edges, ders, controls = settle.run(model, 0.9 + 20 * 90e-6, 0.9, 0.9, periods=251, phase_step=100e-12)
    assert controls[30, 0] < 0.9 + 20 * 90e-6
    counts = measure.counts_per_period(reference, edges)
    offsets = measure.phase_offsets(reference[:-1], edges)
    assert measure.lock_rule(counts, ders[1:, 0], ders[1:, 1], offsets, 7, 64, 2e-12)


def test_controls_stay_inside_their_range():
    model = fit(delta_0=50e-12)
    _, _, _, controls = settle.run(model, 0.9, 0.9, 1.39, periods=100)
    assert controls.min() >= model.vc_low and controls.max() <= model.vc_high
