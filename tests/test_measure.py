# ==============================================================================
# test_measure.py  known answers for the waveform measurements
# ==============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from mazurka import measure
from mazurka.measure import MeasureError

CASES = Path(__file__).parent / "cases"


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
    output = np.arange(0.3e-9, 1.02e-7, 1e-8 / 7)
    counts = measure.counts_per_period(reference, output)
    assert list(counts) == [7] * 10


def test_counts_catch_a_slipped_cycle():
    reference = np.arange(0, 5e-8 + 1e-12, 1e-8)
    output = np.arange(0.3e-9, 5.2e-8, 1e-8 / 7)
    output = np.delete(output, 10)
    assert list(measure.counts_per_period(reference, output)) == [7, 6, 7, 7, 7]


def edges_on_the_reference(wander, period=1.429e-9, ratio=7):
    """One output edge of each period sits wander[i] after its reference edge."""
    reference = np.arange(len(wander) + 1) * 1e-8
    output = [edge + offset + k * period for edge, offset in zip(reference, wander) for k in range(ratio)]
    output += [reference[-1] + wander[-1] + k * period for k in range(2)]
    return reference, np.array(output)


def test_counts_hold_when_an_edge_sits_within_a_picosecond_of_the_reference():
    reference, output = edges_on_the_reference([0.6e-12, -0.6e-12] * 5)
    direct = np.diff(np.searchsorted(output, reference, side="left"))
    assert 6 in direct and 8 in direct
    assert list(measure.counts_per_period(reference, output)) == [7] * 10


def test_counts_of_the_slow_corner_case():
    # CLK_OUT 1337 to 1423 ps after REF_CLK in a 1429 ps ring period; one edge
    # wanders 14 ps across the reference edge.
    table = np.loadtxt(CASES / "loop_ss_edges.txt")
    reference, output = table[table[:, 0] == 0, 1], table[table[:, 0] == 1, 1]
    direct = np.diff(np.searchsorted(output, reference, side="left"))
    assert 6 in direct
    assert list(measure.counts_per_period(reference, output)) == [7] * (reference.size - 1)


def test_counts_fail_on_short_or_garbled_edges():
    reference, output = edges_on_the_reference([-20e-12] * 4)
    with pytest.raises(MeasureError):
        measure.counts_per_period(reference, output[:-3])
    with pytest.raises(MeasureError):
        measure.counts_per_period(reference, output[::-1])
    with pytest.raises(MeasureError):
        measure.counts_per_period(reference[:1], output)


def test_phase_offsets_sign_and_value():
    reference = np.arange(0, 5e-8, 1e-8)
    output = np.sort(np.concatenate([reference + 0.4e-9, reference + 5e-9]))
    assert np.allclose(measure.phase_offsets(reference, output), 0.4e-9)
    with pytest.raises(MeasureError):
        measure.phase_offsets(reference, output[:-2])


def test_phase_offsets_do_not_jump_across_the_reference_edge():
    wander = np.array([3e-12, -3e-12, 2e-12, -2e-12])
    reference, output = edges_on_the_reference(list(wander))
    offsets = measure.phase_offsets(reference[:-1], output)
    assert np.allclose(offsets, 1.429e-9 + wander, atol=1e-16)
    later = measure.phase_offsets(reference[:-1], output, earliest=0.2e-9)
    assert np.allclose(later, 1.429e-9 + wander, atol=1e-16)


def test_phase_offsets_take_an_edge_after_the_earliest_delay():
    reference = np.arange(0, 5e-8, 1e-8)
    output = np.arange(0.3e-9, 5.3e-8, 1e-8 / 7)
    assert np.allclose(measure.phase_offsets(reference, output), 0.3e-9 + 1e-8 / 7)
    assert np.allclose(measure.phase_offsets(reference, output, earliest=0.5e-9), 0.3e-9 + 1e-8 / 7)
    assert np.allclose(measure.phase_offsets(reference, output, earliest=-1e-9), 0.3e-9)


# ------------------------------------------------------------------------------
# Duty cycle and step response
# ------------------------------------------------------------------------------

def test_duty_cycle_of_a_known_square():
    time, value = square(1.4e-9, 0.4, 10e-9, delay=0.1e-9)
    duties = measure.duty_cycles(time, value, 0.9)
    assert duties.size >= 5
    assert np.allclose(duties, 40, atol=0.5)


def test_duty_cycle_keeps_each_cycle_in_either_order():
    for first, second in ((0.45, 0.56), (0.56, 0.45)):
        t1, v1 = square(1.4e-9, first, 1.4e-9 * 3)
        t2, v2 = square(1.4e-9, second, 1.4e-9 * 3)
        time = np.concatenate([t1, t2 + t1[-1] + t1[1]])
        duties = measure.duty_cycles(time, np.concatenate([v1, v2]), 0.9)
        assert duties.min() == pytest.approx(45, abs=0.5)
        assert duties.max() == pytest.approx(56, abs=0.5)


def test_duty_cycle_fails_without_edges():
    time = np.linspace(0, 1e-8, 100)
    with pytest.raises(MeasureError):
        measure.duty_cycles(time, np.full(100, 1.8), 0.9)
    time, value = square(1.4e-9, 0.5, 10e-9)
    value[40] = np.nan
    with pytest.raises(MeasureError):
        measure.duty_cycles(time, value, 0.9)
    with pytest.raises(MeasureError):
        measure.duty_cycles(time[::-1], value, 0.9)


def realigned(beta, step=100e-12, periods=11, step_index=4, offset=0.7e-9):
    """Delays of a loop that removes beta of every error."""
    offsets = np.full(periods, offset)
    for k in range(step_index, periods):
        offsets[k] -= step * (1 - beta) ** (k - step_index + 1)
    return offsets


def test_step_response_of_a_sign_loop_is_its_realignment_series():
    for beta in (0.3, 0.5, 0.8):
        expected = sum((1 - beta) ** k for k in range(1, 8))
        found = measure.step_response(realigned(beta), 4, 100e-12)
        assert found[0] == pytest.approx(beta, rel=1e-9)
        assert found[1] == pytest.approx(expected, rel=1e-9)
    assert measure.step_response(realigned(0.5, step=-100e-12), 4, -100e-12)[1] == pytest.approx(0.9921875)
    assert measure.step_response(realigned(0.5), 4, -100e-12)[1] < 0


def test_step_response_reads_a_slower_loop_as_a_larger_error():
    fast = measure.step_response(realigned(0.6), 4, 100e-12)
    slow = measure.step_response(realigned(0.3), 4, 100e-12)
    assert slow[1] > 2 * fast[1]


def test_step_response_rejects_bad_input():
    with pytest.raises(MeasureError):
        measure.step_response(realigned(0.5), 0, 100e-12)
    with pytest.raises(MeasureError):
        measure.step_response(realigned(0.5), 4, 0.0)
    broken = realigned(0.5)
    broken[6] = np.nan
    with pytest.raises(MeasureError):
        measure.step_response(broken, 4, 100e-12)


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


# ------------------------------------------------------------------------------
# placing_delay
# ------------------------------------------------------------------------------

def test_placing_delay_puts_the_first_pulse_lag_before_a_free_edge():
    sout = 0.3e-9 + 1.4e-9 * np.arange(6)          # free edges 0.3, 1.7, 3.1, 4.5 ns before the pulse
    delay = measure.placing_delay([5.0e-9], sout, 1.43e-9, 1.05e-9)
    assert delay == pytest.approx(1.25e-9, abs=1e-15)
    moved = 5.0e-9 + delay
    following = sout[0] + 1.4e-9 * np.ceil((moved - sout[0]) / 1.4e-9)
    assert following - moved == pytest.approx(1.05e-9, abs=1e-15)


def test_placing_delay_tells_lags_apart():
    sout = 0.3e-9 + 1.4e-9 * np.arange(6)
    early = measure.placing_delay([5.0e-9], sout, 1.43e-9, 0.35e-9)
    late = measure.placing_delay([5.0e-9], sout, 1.43e-9, 0.65e-9)
    # A larger lag puts the pulse earlier before the same edge
    assert (early - late) % 1.4e-9 == pytest.approx(0.3e-9, abs=1e-15)


def test_placing_delay_rejects_missing_edges():
    with pytest.raises(measure.MeasureError):
        measure.placing_delay([], [1e-9, 2e-9], 1e-9, 0.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.placing_delay([5e-9], [4e-9], 1e-9, 0.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.placing_delay([5e-9], [2e-9, 1e-9], 1e-9, 0.5e-9)


# ------------------------------------------------------------------------------
# settled_level
# ------------------------------------------------------------------------------

def settling(final, start, tau, times):
    return [final + (start - final) * math.exp(-t / tau) for t in times]


def test_settled_level_of_a_falling_exponential():
    samples = settling(1.2117, 1.2345, 500e-9, (100e-9, 200e-9, 300e-9))
    assert measure.settled_level(*samples) == pytest.approx(1.2117, abs=1e-9)


def test_settled_level_of_a_rising_exponential():
    samples = settling(0.652, 0.600, 150e-9, (100e-9, 200e-9, 300e-9))
    assert measure.settled_level(*samples) == pytest.approx(0.652, abs=1e-9)
    # taken in reverse order the steps grow, so nothing is extrapolated
    assert measure.settled_level(*reversed(samples)) == pytest.approx(samples[0])


def test_settled_level_keeps_a_still_or_ringing_node():
    assert measure.settled_level(1.0, 1.0, 1.0) == 1.0
    assert measure.settled_level(1.0, 1.01, 1.005) == 1.005
    assert measure.settled_level(0.5, 0.5000004, 0.5000006) == 0.5000006


def test_settled_level_bounds_a_ramp():
    # a VREFC DAC node at ss and -40 C crept 15.7 uV every 100 ns; Aitken's
    # formula alone put it at 2.2 MV
    samples = (0.6052015, 0.6052172, 0.6052329)
    assert measure.settled_level(*samples) == pytest.approx(0.6052329 + 99 * 15.7e-6, abs=1e-9)
    falling = tuple(-value for value in samples)
    assert measure.settled_level(*falling) == pytest.approx(-0.6052329 - 99 * 15.7e-6, abs=1e-9)
    # a mode of 20 us is taken as one of about 10 us: part of the way, never past the end
    slow = settling(0.652, 0.600, 20e-6, (100e-9, 200e-9, 300e-9))
    assert slow[2] < measure.settled_level(*slow) < 0.652
    assert measure.settled_level(*slow) == pytest.approx(slow[2] + 99 * (slow[2] - slow[1]), rel=1e-9)
    # the regulator's source node at ss, a ratio of 0.97 (about 3 us), is resolved
    resolved = settling(0.652, 0.600, 3.3e-6, (100e-9, 200e-9, 300e-9))
    assert measure.settled_level(*resolved) == pytest.approx(0.652, abs=1e-9)


def test_settled_level_rejects_garbled_samples():
    with pytest.raises(MeasureError):
        measure.settled_level(1.0, float("nan"), 1.1)
    with pytest.raises(MeasureError):
        measure.settled_level(1.0, 1.1, float("inf"))
