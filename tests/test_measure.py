# ==============================================================================
# test_measure.py  known answers for the waveform measurements
# ==============================================================================
import math

import numpy as np
import pytest

from mazurka import measure
from mazurka.measure import MeasureError


def square(period, duty, stop, delay=0.0, points_per_period=200, low=0.0, high=1.8):
    time = np.arange(0, stop, period / points_per_period)
    phase = ((time - delay) / period) % 1.0
    return time, np.where(phase < duty, high, low)


def sine(frequency, stop, points=20000, phase=0.0):
    time = np.linspace(0, stop, points)
    return time, np.sin(2 * np.pi * frequency * time + phase)


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def test_sine_rising_and_falling_crossings():
    time, value = sine(1e9, 3.2e-9)
    rise = measure.edge_times(time, value, 0.0, "rise")
    fall = measure.edge_times(time, value, 0.0, "fall")
    assert np.allclose(rise, [1e-9, 2e-9, 3e-9], atol=1e-13)
    assert np.allclose(fall, [0.5e-9, 1.5e-9, 2.5e-9], atol=1e-13)


def test_level_moves_crossing_on_a_ramp():
    time = np.array([0.0, 1e-9])
    value = np.array([0.0, 1.8])
    assert measure.edge_times(time, value, 0.9)[0] == pytest.approx(0.5e-9)
    assert measure.edge_times(time, value, 0.45)[0] == pytest.approx(0.25e-9)


def test_edge_rejects_bad_input():
    with pytest.raises(MeasureError):
        measure.edge_times([], [], 0.9)
    with pytest.raises(MeasureError):
        measure.edge_times([0, 1, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasureError):
        measure.edge_times([0, 1, 2], [0, float("nan"), 0], 0.5)
    with pytest.raises(MeasureError):
        measure.edge_times([0, 1], [0, 1], 0.5, "both")


def test_levels_at_samples_and_bounds():
    time, value = square(1e-8, 0.5, 5e-8)
    assert list(measure.levels_at(time, value, [2e-9, 7e-9, 1.2e-8], 0.9)) == [1, 0, 1]
    with pytest.raises(MeasureError):
        measure.levels_at(time, value, [6e-8], 0.9)


# ------------------------------------------------------------------------------
# Counts and phase
# ------------------------------------------------------------------------------

def test_counts_seven_per_period():
    reference = np.arange(0, 1e-7 + 1e-12, 1e-8)
    output = np.arange(0.3e-9, 1e-7, 1e-8 / 7)
    counts = measure.counts_per_period(reference, output)
    assert list(counts) == [7] * 10


def test_counts_catch_a_slipped_cycle():
    reference = np.arange(0, 5e-8 + 1e-12, 1e-8)
    output = np.arange(0.3e-9, 5e-8, 1e-8 / 7)
    output = np.delete(output, 10)
    assert list(measure.counts_per_period(reference, output)) == [7, 6, 7, 7, 7]


def test_phase_offsets_sign_and_value():
    reference = np.arange(0, 5e-8, 1e-8)
    output = np.sort(np.concatenate([reference + 0.4e-9, reference + 5e-9]))
    assert np.allclose(measure.phase_offsets(reference, output), 0.4e-9)
    with pytest.raises(MeasureError):
        measure.phase_offsets(reference, output[:-2])


def test_settling_decided_by_last_windows():
    offsets = np.concatenate([np.linspace(100e-12, 0, 50), np.zeros(128)])
    ok, drift, spread = measure.settled(offsets, 64, 1e-12)
    assert ok and drift == 0 and spread == 0
    moving = np.linspace(10e-12, 0, 128)
    assert not measure.settled(moving, 64, 1e-12)[0]
    with pytest.raises(MeasureError):
        measure.settled(np.zeros(100), 64, 1e-12)


def test_first_settled_index():
    offsets = np.concatenate([[50e-12, 20e-12, 5e-12], np.zeros(70)])
    assert measure.first_settled(offsets, 64, 1e-12) == 3
    assert measure.first_settled(offsets[::-1][:64], 32, 1e-12) == 0


def test_ones_fraction():
    assert measure.ones_fraction([1, 0, 1, 1]) == 0.75
    with pytest.raises(MeasureError):
        measure.ones_fraction([])
    with pytest.raises(MeasureError):
        measure.ones_fraction([0, 2])


# ------------------------------------------------------------------------------
# Spur
# ------------------------------------------------------------------------------

def edges_with_tone(carrier, reference, amplitude, periods=30, harmonic=1):
    ideal = np.arange(int(periods * carrier / reference)) / carrier
    return ideal + amplitude * np.sin(2 * np.pi * harmonic * reference * ideal + 0.3)


def test_spur_known_tone():
    edges = edges_with_tone(700e6, 100e6, 8.1e-12)
    expected = 20 * math.log10(math.pi * 700e6 * 8.1e-12)
    assert measure.spur_dbc(edges, 100e6) == pytest.approx(expected, abs=0.05)
    assert expected == pytest.approx(-34.9, abs=0.1)


def test_spur_scales_with_amplitude():
    small = measure.spur_dbc(edges_with_tone(700e6, 100e6, 1e-12), 100e6)
    large = measure.spur_dbc(edges_with_tone(700e6, 100e6, 2e-12), 100e6)
    assert large - small == pytest.approx(6.02, abs=0.05)


def test_spur_picks_the_worst_harmonic_in_either_order():
    first = edges_with_tone(700e6, 100e6, 2e-12, harmonic=1)
    second = edges_with_tone(700e6, 100e6, 0.5e-12, harmonic=2)
    both = first + (second - edges_with_tone(700e6, 100e6, 0.0))
    swapped = edges_with_tone(700e6, 100e6, 0.5e-12, harmonic=1) + (edges_with_tone(700e6, 100e6, 2e-12, harmonic=2) - edges_with_tone(700e6, 100e6, 0.0))
    expected = 20 * math.log10(math.pi * 700e6 * 2e-12)
    assert measure.spur_dbc(both, 100e6) == pytest.approx(expected, abs=0.1)
    assert measure.spur_dbc(swapped, 100e6) == pytest.approx(expected, abs=0.1)


def test_spur_clean_carrier_is_far_down():
    edges = edges_with_tone(700e6, 100e6, 0.0)
    assert measure.spur_dbc(edges, 100e6) < -150


def test_spur_rejects_short_or_bad_input():
    with pytest.raises(MeasureError):
        measure.spur_dbc(np.arange(5) / 700e6, 100e6)
    with pytest.raises(MeasureError):
        measure.spur_dbc(edges_with_tone(700e6, 100e6, 1e-12), 0)
    with pytest.raises(MeasureError):
        measure.spur_dbc(np.arange(10) / 700e6, 100e6)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def test_power_of_constant_and_square_current():
    time = np.linspace(0, 1e-7, 1001)
    assert measure.average_power(time, np.full_like(time, 1e-3), 1.8, 1e-8, 9e-8) == pytest.approx(1.8e-3)
    t, i = square(1e-8, 0.25, 1e-7, points_per_period=1000, low=0.0, high=4e-3)
    assert measure.average_power(t, i, 1.8, 0, 9e-8) == pytest.approx(1.8e-3, rel=1e-2)


def test_power_window_checks():
    time = np.linspace(0, 1e-7, 11)
    with pytest.raises(MeasureError):
        measure.average_power(time, np.ones(11), 1.8, 5e-8, 5e-8)
    with pytest.raises(MeasureError):
        measure.average_power(time, np.ones(11), 1.8, 0, 2e-7)


# ------------------------------------------------------------------------------
# Lock rule
# ------------------------------------------------------------------------------

def locked_record(periods=250):
    counts = np.full(periods, 7)
    der1 = np.tile([0, 1], periods // 2)
    der2 = np.tile([1, 1, 0, 0], periods // 4 + 1)[:periods]
    offsets = np.concatenate([np.linspace(100e-12, 0, 20), np.zeros(periods - 20)]) + 0.35e-9
    return counts, der1, der2, offsets


def test_lock_rule_holds_on_a_locked_record():
    assert measure.lock_rule(*locked_record(), ratio=7)


def test_lock_rule_fails_on_slip_wrong_ratio_or_one_sided_der():
    counts, der1, der2, offsets = locked_record()
    slipped = counts.copy()
    slipped[-3] = 6
    assert not measure.lock_rule(slipped, der1, der2, offsets, ratio=7)
    assert not measure.lock_rule(counts, der1, der2, offsets, ratio=5)
    one_sided = der2.copy()
    one_sided[-64:] = 1
    assert not measure.lock_rule(counts, der1, one_sided, offsets, ratio=7)
    drifting = offsets + np.linspace(0, 20e-12, offsets.size)
    assert not measure.lock_rule(counts, der1, der2, drifting, ratio=7)


def test_first_lock_finds_the_settling_period():
    counts, der1, der2, offsets = locked_record()
    counts[:40] = 6
    assert measure.first_lock(counts, der1, der2, offsets, 7) == 40 + 128
    assert measure.first_lock(np.full(250, 6), der1, der2, offsets, 7) is None


def test_lock_rule_needs_two_windows():
    counts, der1, der2, offsets = locked_record(100)
    with pytest.raises(MeasureError):
        measure.lock_rule(counts, der1, der2, offsets, ratio=7)


# ------------------------------------------------------------------------------
# Detector inputs
# ------------------------------------------------------------------------------

def locked_edges(period=10e-9 / 7, tau=None, delta=0.0, periods=4):
    tau = 2 * period if tau is None else tau
    sout, pulses = [], []
    for k in range(periods):
        e0 = 1e-9 + k * 7 * period
        pulses.append(e0 - period / 2)
        sout += [e0] + [e0 + period + delta + j * period for j in range(6)]
    sout = np.array(sout)
    return np.array(pulses), sout, sout + tau


def test_detector_inputs_balanced_and_signs():
    pulses, sout, delayed = locked_edges()
    rows = measure.detector_inputs(pulses[1:], sout, delayed)
    assert np.allclose(rows[:, :3], 0, atol=1e-15)
    assert np.allclose(rows[:, 3], 2e-8 / 7)
    short = measure.detector_inputs(*locked_edges(tau=2e-8 / 7 - 3e-12))
    assert np.all(short[:, :3] > 2.9e-12)
    long = measure.detector_inputs(*locked_edges(tau=2e-8 / 7 + 3e-12))
    assert np.all(long[:, :3] < -2.9e-12)


def test_detector_inputs_slope_shift_reaches_x3_only():
    pulses, sout, delayed = locked_edges(delta=4e-12)
    rows = measure.detector_inputs(pulses[1:], sout, delayed)
    assert np.allclose(rows[:, 1], 4e-12, atol=1e-15)
    assert np.allclose(rows[:, 2], 0, atol=1e-15)
    assert np.allclose(rows[:, 0], 0, atol=1e-15)


def test_detector_inputs_fail_without_delayed_edges():
    pulses, sout, delayed = locked_edges()
    with pytest.raises(MeasureError):
        measure.detector_inputs(pulses[1:], sout, delayed[:3])
    with pytest.raises(MeasureError):
        measure.detector_inputs([], sout, delayed)
