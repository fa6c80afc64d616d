# ==============================================================================
# test_blocks.py  figures of the block measurements
# ==============================================================================
import math
import re

import numpy as np
import pytest

from mazurka import blocks
from mazurka.measure import MeasureError
from mazurka.spice import SimulationError

T_REF = 10e-9


# ------------------------------------------------------------------------------
# K_T from three VREG points
# ------------------------------------------------------------------------------

def parabola(vreg):
    return 1e9 * (0.2 * vreg ** 2 + 1.0 * vreg - 0.8)


def test_ring_fit_known_answer():
    vreg = [1.0, 1.225, 1.45]
    level, slope, kt = blocks.ring_fit(vreg, [parabola(v) for v in vreg], 700e6)
    assert parabola(level) == pytest.approx(700e6, rel=1e-9)
    assert slope == pytest.approx(1e9 * (0.4 * level + 1.0), rel=1e-9)
    assert kt == pytest.approx(slope / 700e6 ** 2, rel=1e-9)
    assert kt > 0


def test_ring_fit_either_order():
    vreg = [1.45, 1.0, 1.225]
    forward = blocks.ring_fit(sorted(vreg), [parabola(v) for v in sorted(vreg)], 600e6)
    shuffled = blocks.ring_fit(vreg, [parabola(v) for v in vreg], 600e6)
    assert shuffled == pytest.approx(forward, rel=1e-12)


def test_ring_fit_rejects_garbled_points():
    with pytest.raises(MeasureError):
        blocks.ring_fit([1.0, 1.225, 1.45], [700e6, 650e6, 800e6], 700e6)
    with pytest.raises(MeasureError):
        blocks.ring_fit([1.0, 1.225, 1.45], [700e6, math.nan, 800e6], 700e6)
    with pytest.raises(MeasureError):
        blocks.ring_fit([1.0, 1.225], [600e6, 700e6], 650e6)
    with pytest.raises(MeasureError):
        blocks.ring_fit([1.0, 1.0, 1.45], [600e6, 610e6, 800e6], 650e6)


def test_choose_band_prefers_middle_of_window():
    vreg = [1.0, 1.225, 1.45]
    scales = [1.4, 1.2, 1.0, 0.8]
    table = [[scale * parabola(v) for v in vreg] for scale in scales]
    target = table[2][1]
    assert blocks.choose_band(table, target) == 2
    assert blocks.choose_band(table[::-1], target) == 1
    with pytest.raises(MeasureError):
        blocks.choose_band(table, 10 * target)


# ------------------------------------------------------------------------------
# Realignment fraction from edges
# ------------------------------------------------------------------------------

def injected_edges(shifts, beta_late, beta_early, ratio=7, locked=0.8e-9, drift=2e-12):
    """Pulses and SOUT edges of a ring that removes beta of each phase error.

    A slow settling of drift per period, common to every run, rides on the phase.
    """
    ring = T_REF / ratio
    pulses = np.array([(k + 0.5) * T_REF + shift for k, shift in enumerate(shifts)])
    moved = [0.0]
    for k in range(1, pulses.size):
        error = moved[-1] - (pulses[k] - pulses[k - 1] - T_REF)
        beta = beta_late if error > 0 else beta_early
        moved.append((1 - beta) * error)
    phases = locked + drift * np.arange(pulses.size) + np.array(moved)
    edges = [pulse + phase + j * ring for pulse, phase in zip(pulses, phases) for j in range(ratio)]
    return pulses, np.array(edges), phases


def stepped_and_plain(shifts, beta_late, beta_early):
    pulses, sout, _ = injected_edges(shifts, beta_late, beta_early)
    ref_pulses, ref_sout, _ = injected_edges([0] * len(shifts), beta_late, beta_early)
    phases = blocks.injected_phases(pulses, sout, T_REF / 7)
    ref_phases = blocks.injected_phases(ref_pulses, ref_sout, T_REF / 7)
    return pulses, phases, ref_pulses, ref_phases


def test_injected_phases_known_answer():
    shifts = [0, 0, 0, 30e-12, 30e-12, 30e-12]
    pulses, sout, phases = injected_edges(shifts, 0.5, 0.5)
    found = blocks.injected_phases(pulses, sout, T_REF / 7)
    assert np.allclose(found[:-1], phases[:-1], atol=1e-15)


def test_realignment_sign_and_size():
    # The reference steps later by 60 ps at pulse 4 (ring early), then back (ring late)
    shifts = [0, 0, 0, 0, 60e-12, 60e-12, 60e-12, 0, 0, 0]
    runs = stepped_and_plain(shifts, beta_late=0.3, beta_early=0.7)
    errors, betas = blocks.realignment(*runs, steps=[4, 7])
    assert errors[0] == pytest.approx(-60e-12, abs=1e-15)
    assert betas[0] == pytest.approx(0.7, abs=1e-6)
    assert errors[1] > 0
    assert betas[1] == pytest.approx(0.3, abs=1e-6)


def test_realignment_uses_the_residual_before_a_step():
    # The second step lands before the ring has relocked from the first
    shifts = [0, 0, 0, 0, 100e-12, 0, 0, 0]
    runs = stepped_and_plain(shifts, beta_late=0.4, beta_early=0.4)
    errors, betas = blocks.realignment(*runs, steps=[4, 5])
    assert errors == pytest.approx([-100e-12, 40e-12], abs=1e-15)
    assert betas == pytest.approx([0.4, 0.4], abs=1e-6)


def test_realignment_rejects_garbled_input():
    shifts = [0, 0, 0, 0, 60e-12, 60e-12]
    pulses, phases, ref_pulses, ref_phases = stepped_and_plain(shifts, 0.5, 0.5)
    with pytest.raises(MeasureError):
        blocks.realignment(pulses, phases[:-1], ref_pulses, ref_phases, steps=[4])
    with pytest.raises(MeasureError):
        blocks.realignment(pulses, phases, ref_pulses, ref_phases, steps=[2])
    broken = phases.copy()
    broken[3] = math.nan
    with pytest.raises(MeasureError):
        blocks.realignment(pulses, broken, ref_pulses, ref_phases, steps=[4])
    with pytest.raises(MeasureError):
        blocks.injected_phases(pulses[::-1], np.sort(pulses), T_REF / 7)


# ------------------------------------------------------------------------------
# Free period of the injected ring
# ------------------------------------------------------------------------------

def shortened_edges(ring, realign, ratio=7, pulses=4):
    """SOUT edges of a locked ring whose E-1 to E0 interval is realign shorter than the rest."""
    starts = [(k + 0.5) * T_REF for k in range(pulses)]
    edges = []
    for pulse in starts:
        e0 = pulse + 0.8e-9
        edges += [e0 - ring + realign] + [e0 + j * ring for j in range(ratio - 1)]
    return np.array(starts), np.array(sorted(edges))


def test_free_periods_known_answer():
    ring = 1.432e-9
    pulses, sout = shortened_edges(ring, 29e-12)
    spans = blocks.free_periods(pulses, sout)
    assert spans[:-1] == pytest.approx([ring] * 3, abs=1e-16)
    assert math.isnan(spans[-1]) or spans[-1] == pytest.approx(ring, abs=1e-16)


def test_free_periods_skip_the_shortened_interval():
    ring = 1.432e-9
    pulses, sout = shortened_edges(ring, 100e-12)
    assert blocks.free_periods(pulses, sout, 2, 4)[0] == pytest.approx(ring, abs=1e-16)
    # Counted from E-1 the realignment would shorten the mean by a fifth of it
    whole = (sout[np.searchsorted(sout, pulses[1]) + 4] - sout[np.searchsorted(sout, pulses[1]) - 1]) / 5
    assert whole == pytest.approx(ring - 20e-12, abs=1e-16)


def test_free_periods_drop_an_edge_past_the_next_pulse():
    ring = 1.432e-9
    pulses, sout = shortened_edges(ring, 0.0, ratio=4)
    spans = blocks.free_periods(pulses, sout)
    assert np.all(np.isnan(spans))


def test_free_periods_reject_garbled_input():
    pulses, sout = shortened_edges(1.432e-9, 0.0)
    with pytest.raises(MeasureError):
        blocks.free_periods(pulses, sout, 4, 2)
    with pytest.raises(MeasureError):
        blocks.free_periods(pulses[::-1], sout)
    with pytest.raises(MeasureError):
        blocks.free_periods(pulses, [math.nan] * 4)


def drifting_edges(ring, lock, beta, realigns, ratio=7):
    """Edges of an injected ring whose E0 sits where a realignment r leaves it, r (1 - 1/beta) from lock."""
    pulses, edges = [], []
    for k, r in enumerate(realigns):
        pulse = (k + 0.5) * T_REF
        e0 = pulse + lock + r * (1 - 1 / beta)
        pulses.append(pulse)
        edges += [e0 - ring - r] + [e0 + j * ring for j in range(ratio - 1)]
    return np.array(pulses), np.array(sorted(edges))


@pytest.mark.parametrize("realigns", [[30e-12, 15e-12, 0.0, -15e-12, -30e-12], [-30e-12, -10e-12, 10e-12, 30e-12, 45e-12]])
def test_zero_realignment_known_answer(realigns):
    ring = 1.43e-9
    pulses, sout = drifting_edges(ring, 1.28e-9, 0.4, realigns)
    spans = blocks.free_periods(pulses, sout)
    zero, slope = blocks.zero_realignment(pulses, sout, spans)
    assert zero == pytest.approx(1.28e-9, abs=1e-15)
    assert slope == pytest.approx(1 - 1 / 0.4, abs=1e-6)


def test_zero_realignment_needs_a_spread():
    pulses, sout = drifting_edges(1.43e-9, 1.28e-9, 0.4, [10e-12] * 5)
    with pytest.raises(MeasureError):
        blocks.zero_realignment(pulses, sout, blocks.free_periods(pulses, sout))
    pulses, sout = drifting_edges(1.43e-9, 1.28e-9, 0.4, [30e-12, 0.0, -30e-12, -40e-12])
    with pytest.raises(MeasureError):
        blocks.zero_realignment(pulses, sout, [math.nan] * 4)
    with pytest.raises(MeasureError):
        blocks.zero_realignment(pulses, sout, [1.43e-9] * 3)


def pwl_points(text):
    values = [float(value) for value in text[len("PWL("):-1].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_tracking_vc1_rises_against_a_slowing_ring():
    bench = blocks.Blocks.__new__(blocks.Blocks)
    bench.presets = {7: {"vc1_settled": 1.1, "in_loop_drift_per_s": -2e4, "fine_gain_mhz_per_v": 175.0}}
    times, levels = pwl_points(bench.tracking_vc1(7, 300e-9))
    ramp = 2e4 * 700e6 / 175e6
    assert np.interp(blocks.INJECTED_RECORD / 2, times, levels) == pytest.approx(1.1, abs=1e-6)
    assert (levels[-1] - levels[0]) / (times[-1] - times[0]) == pytest.approx(ramp, rel=1e-3)
    bench.presets[7]["in_loop_drift_per_s"] = 2e4
    times, levels = pwl_points(bench.tracking_vc1(7, 300e-9))
    assert levels[-1] < levels[0]


def test_tracking_vc1_adds_its_steps():
    bench = blocks.Blocks.__new__(blocks.Blocks)
    bench.presets = {7: {"vc1_settled": 1.1, "in_loop_drift_per_s": 0.0, "fine_gain_mhz_per_v": 175.0}}
    times, levels = pwl_points(bench.tracking_vc1(7, 150e-9, [(30e-9, 0.08)]))
    assert np.interp(20e-9, times, levels) == pytest.approx(1.1, abs=1e-6)
    assert np.interp(100e-9, times, levels) == pytest.approx(1.18, abs=1e-6)
    bench.presets = {7: {"vc1_settled": 1.1, "fine_gain_mhz_per_v": 175.0}}
    assert bench.tracking_vc1(7, 150e-9) == "1.100000"
    times, levels = pwl_points(bench.tracking_vc1(7, 150e-9, [(30e-9, -0.08)]))
    assert levels[-1] == pytest.approx(1.02, abs=1e-6)


# ------------------------------------------------------------------------------
# Lock range decision
# ------------------------------------------------------------------------------

def test_realignment_range_sides():
    errors = np.array([-350e-12, -100e-12, -10e-12, 10e-12, 100e-12, 350e-12])
    betas = np.array([0.30, 0.45, 0.5, 0.6, 0.55, 0.20])
    low, high = blocks.realignment_range(errors, betas, T_REF)
    assert high == pytest.approx(0.30 * 350e-12 / T_REF)
    assert low == pytest.approx(-0.20 * 350e-12 / T_REF)
    low, high = blocks.realignment_range(-errors, betas, T_REF)
    assert high == pytest.approx(0.20 * 350e-12 / T_REF)
    assert low == pytest.approx(-0.30 * 350e-12 / T_REF)
    with pytest.raises(MeasureError):
        blocks.realignment_range(np.abs(errors), betas, T_REF)


def test_realignment_range_leaves_out_a_slip():
    errors = np.array([-100e-12, -10e-12, 10e-12, 100e-12, 150e-12])
    betas = np.array([0.45, 0.5, 0.6, 0.55, 9.7])
    low, high = blocks.realignment_range(errors, betas, T_REF)
    assert low == pytest.approx(-0.55 * 100e-12 / T_REF)
    assert high == pytest.approx(0.45 * 100e-12 / T_REF)
    with pytest.raises(MeasureError):
        blocks.realignment_range(errors[[0, 1, 4]], betas[[0, 1, 4]], T_REF)
    errors[0] = -1.72e-9
    low, high = blocks.realignment_range(errors, betas, T_REF, T_REF / 7)
    assert high == pytest.approx(0.5 * 10e-12 / T_REF)


# ------------------------------------------------------------------------------
# LDO step response
# ------------------------------------------------------------------------------

def test_step_fit_known_answer():
    time = np.linspace(0, 200e-9, 400)
    response = 0.15 * 4e-3 * np.where(time > 5e-9, 1 - np.exp(-(time - 5e-9) / 20e-9), 0)
    gain, tau, delay = blocks.step_fit(time, response, 4e-3)
    assert gain == pytest.approx(0.15, rel=0.02)
    assert tau == pytest.approx(20e-9, rel=0.05)
    assert delay == pytest.approx(5e-9, abs=1e-9)


def test_step_fit_follows_the_step_sign():
    time = np.linspace(0, 200e-9, 400)
    response = 0.15 * 4e-3 * (1 - np.exp(-time / 20e-9))
    gain, _, _ = blocks.step_fit(time, response, -4e-3)
    assert gain == pytest.approx(-0.15, rel=0.02)


def test_step_fit_rejects_garbled_input():
    time = np.linspace(0, 200e-9, 400)
    with pytest.raises(MeasureError):
        blocks.step_fit(time, np.sin(time / 5e-9), 4e-3)
    with pytest.raises(MeasureError):
        blocks.step_fit(time, np.full(time.size, math.nan), 4e-3)
    with pytest.raises(MeasureError):
        blocks.step_fit(time[::-1], np.ones(time.size), 4e-3)
    with pytest.raises(MeasureError):
        blocks.step_fit(time, np.ones(time.size), 0.0)


def test_period_average_removes_ripple():
    period = 1 / 700e6
    time = np.linspace(0, 100e-9, 20001)
    value = 1.2 + 5e-3 * np.sin(2 * np.pi * time / period)
    grid, mean = blocks.period_average(time, value, period)
    assert np.allclose(mean, 1.2, atol=2e-6)
    with pytest.raises(MeasureError):
        blocks.period_average(time[:10], value[:10], period)


# ------------------------------------------------------------------------------
# Accumulator charges
# ------------------------------------------------------------------------------

def pump_wave(up, down, gear_up, gear_down, residual, leak, cap=10e-12, pattern="UUUUDDDDUUDD", first=60e-9):
    """VC of a pump: leak discharges, each pulse lands 0.5 ns after its window edge."""
    stop = first + (len(pattern) - 1) * T_REF + 50e-9
    time = np.linspace(0, stop, 200001)
    charge = -leak * time + 20e-15 * np.clip((time - 40e-9) / 10e-9, 0, 1)
    unbiased = np.zeros_like(time)
    for k, direction in enumerate(pattern):
        gear = k >= len(pattern) - 4
        size = (gear_up if gear else up) if direction == "U" else -(gear_down if gear else down)
        charge += (size + residual) * (time >= first + k * T_REF + 0.5e-9)
        unbiased += 2 * residual * (time >= first + k * T_REF + 0.5e-9)
    return time, 0.9 + charge / cap, 0.9 + unbiased / cap, pattern, first


def test_pump_charges_known_answer():
    time, vc, unbiased, pattern, first = pump_wave(0.9e-15, 0.9e-15, 7.2e-15, 7.2e-15, 0.1e-15, 2e-12)
    found = blocks.pump_charges(time, vc, unbiased, pattern, first, T_REF)
    assert found["cap_f"] == pytest.approx(10e-12, rel=1e-3)
    assert found["step_up_c"] == pytest.approx(1.0e-15, rel=1e-2)
    assert found["step_down_c"] == pytest.approx(0.8e-15, rel=1e-2)
    assert found["residual_c"] == pytest.approx(0.1e-15, rel=2e-2)
    assert found["up_c"] == pytest.approx(0.9e-15, rel=1e-2)
    assert found["down_c"] == pytest.approx(0.9e-15, rel=1e-2)
    assert found["gear_up_c"] == pytest.approx(7.2e-15, rel=1e-2)
    assert found["gear_down_c"] == pytest.approx(7.2e-15, rel=1e-2)
    assert found["leak_a"] == pytest.approx(2e-12, rel=1e-2)
    assert found["unbiased_residual_c"] == pytest.approx(0.2e-15, rel=1e-2)


def test_pump_charges_unequal_steps_both_ways():
    time, vc, unbiased, pattern, first = pump_wave(0.7e-15, 1.1e-15, 6e-15, 9e-15, 0.0, 0.0)
    found = blocks.pump_charges(time, vc, unbiased, pattern, first, T_REF)
    assert found["step_up_c"] == pytest.approx(0.7e-15, rel=1e-2)
    assert found["step_down_c"] == pytest.approx(1.1e-15, rel=1e-2)
    assert found["residual_c"] == pytest.approx(-0.2e-15, rel=2e-2)
    time, vc, unbiased, pattern, first = pump_wave(1.1e-15, 0.7e-15, 9e-15, 6e-15, 0.0, 0.0)
    found = blocks.pump_charges(time, vc, unbiased, pattern, first, T_REF)
    assert found["residual_c"] == pytest.approx(0.2e-15, rel=2e-2)
    assert found["gear_step_up_c"] == pytest.approx(9e-15, rel=1e-2)


def test_pump_charges_swapped_directions_fail():
    time, vc, unbiased, pattern, first = pump_wave(0.8e-15, 1.0e-15, 6.4e-15, 8.0e-15, 0.0, 0.0)
    flipped = pattern.translate(str.maketrans("UD", "DU"))
    with pytest.raises(MeasureError):
        blocks.pump_charges(time, vc, unbiased, flipped, first, T_REF)


def test_pump_charges_rejects_garbled_input():
    time, vc, unbiased, pattern, first = pump_wave(0.8e-15, 1.0e-15, 6.4e-15, 8.0e-15, 0.0, 0.0)
    with pytest.raises(MeasureError):
        blocks.pump_charges(time[:1000], vc[:1000], unbiased[:1000], pattern, first, T_REF)
    broken = vc.copy()
    broken[500] = math.nan
    with pytest.raises(MeasureError):
        blocks.pump_charges(time, broken, unbiased, pattern, first, T_REF)
    with pytest.raises(MeasureError):
        blocks.pump_charges(time, vc, unbiased, "UUXXDDDD", first, T_REF)


# ------------------------------------------------------------------------------
# Tables and fits
# ------------------------------------------------------------------------------

def test_supply_line_replaces_false_points():
    raw = 1.0 + 0.007 * np.arange(64)
    raw[10] = 1.75
    table, false_points = blocks.supply_line(raw)
    assert false_points == 1
    assert table[10] == pytest.approx(1.07, abs=1e-6)
    with pytest.raises(SimulationError):
        blocks.supply_line(1.5 - 0.007 * np.arange(64))


def test_delay_point_and_slope():
    vc2 = [0.5, 0.9, 1.3]
    taus = [3.4e-9, 2.9e-9, 2.6e-9]
    level, slope, inside = blocks.delay_point(vc2, taus, 2.857e-9)
    fit = np.polyfit(vc2, taus, 2)
    assert np.polyval(fit, level) == pytest.approx(2.857e-9, rel=1e-9)
    assert slope < 0 and inside
    with pytest.raises(MeasureError):
        blocks.delay_point(vc2, taus[::-1], 2.857e-9)


def test_slope_line_zero_and_sign():
    vc3 = np.linspace(0.4, 1.4, 10)
    deltas = -2e-12 * (vc3 - 0.9)
    slope, offset, balance, balanced = blocks.slope_line(vc3, deltas)
    assert slope == pytest.approx(-2e-12)
    assert balance == pytest.approx(0.9)
    assert balanced
    _, _, balance, balanced = blocks.slope_line(vc3, 1e-12 + 0.1e-12 * vc3)
    assert not balanced and balance == pytest.approx(0.4)


# ------------------------------------------------------------------------------
# Impulse sensitivity from kicked edges
# ------------------------------------------------------------------------------

def kicked_ring(sensitivity, kicks=12, ring=T_REF / 7):
    spacing = 4 * ring + ring / kicks
    times = 1e-9 + spacing * np.arange(kicks)
    free = 0.2e-9 + ring * np.arange(int((times[-1] + 5 * ring) / ring))
    moved = np.zeros_like(free)
    for kick in times:
        phase = kick - free[free <= kick][-1]
        moved[free > kick + 0.5 * ring] += sensitivity(phase / ring)
    return free, free + moved, times, ring


def test_isf_shifts_known_answer():
    free, kicked, times, ring = kicked_ring(lambda x: -2e-12 * np.sin(2 * np.pi * x))
    phases, shifts, order = blocks.isf_shifts(free, kicked, times, ring)
    assert np.all(np.diff(phases) > 0)
    assert shifts == pytest.approx(-2e-12 * np.sin(2 * np.pi * phases / ring), abs=1e-16)


def test_isf_shifts_keep_their_sign():
    free, kicked, times, ring = kicked_ring(lambda x: 1e-12 + 0 * x)
    _, shifts, _ = blocks.isf_shifts(free, kicked, times, ring)
    assert np.all(shifts == pytest.approx(1e-12))
    _, shifts, _ = blocks.isf_shifts(kicked, free, times, ring)
    assert np.all(shifts < 0)


def test_isf_shifts_reject_a_slipped_ring():
    free, kicked, times, ring = kicked_ring(lambda x: 1e-12 + 0 * x)
    with pytest.raises(MeasureError):
        blocks.isf_shifts(free, kicked[:-3], times, ring)
    with pytest.raises(MeasureError):
        blocks.isf_shifts(free, kicked, times[::-1], ring)


def test_fine_ratio_sets_a_false_point_aside():
    vc1 = np.arange(0.5, 1.3001, 0.01)
    vreg = 1.2 + 0.123 * (vc1 - 0.9)
    vreg[36] = 3.4e-4
    ratio, false_points = blocks.fine_ratio(vc1, vreg, 0.9)
    assert ratio == pytest.approx(0.123, rel=1e-6)
    assert false_points == 1
    with pytest.raises(MeasureError):
        blocks.fine_ratio(vc1, 1.2 - 0.123 * (vc1 - 0.9), 0.9)
    with pytest.raises(MeasureError):
        blocks.fine_ratio(vc1[::-1], vreg[::-1], 0.9)


def test_unbiased_copy_rewires_its_own_nodes():
    line = "XACC2    VDD VSS DER2 P2 GEAR PRESET PRE2 IBIAS VC2             acc ratio={acc2_ratio}"
    copy = blocks.unbiased_copy(line, 2)
    assert copy.split() == ["XACC2R", "VDD", "VSS", "DER2", "P2R", "GEAR", "PRESET", "PRE2", "VSS", "VC2R", "acc",
                            "ratio={acc2_ratio}"]
    with pytest.raises(SimulationError):
        blocks.unbiased_copy(line.replace("IBIAS", "IB2"), 2)


# ------------------------------------------------------------------------------
# Ring runs too short for the slowest bands
# ------------------------------------------------------------------------------

SHORT_LOG = """Error: measure  span  trig(TARG) : out of interval
Warning from checkvalid: vector span is not available or has zero length.
Error: RHS "4 / span" invalid
 meas tran span trig v(N5) val=0.500000 rise=2 targ v(N5) val=0.500000 rise=6 failed!
current0 = 5.0e-05
"""


class FakeSetting:
    def __init__(self, folder):
        self.folder = folder
        self.vdd = 1.71

    def preamble(self, top=False):
        return "* preamble"


class FakeRuns(blocks.Blocks):
    """The ring runs answered from a table: a deck whose stop is shorter than
    a run's need fails as ngspice fails, with the log written first."""

    def __init__(self, folder, needs, failure=SHORT_LOG):
        super().__init__(FakeSetting(folder))
        self.needs, self.failure, self.stops = needs, failure, []

    def simulate(self, name, deck):
        stop = float(re.search(r"^tran 5p (\S+)", deck, re.M)[1])
        runs = re.findall(r"alter vvreg dc = (\S+)", deck)
        self.stops.append((name, stop))
        if any(self.needs[float(vreg)] > stop for vreg in runs):
            (self.folder / f"{name}.log").write_text(self.failure)
            raise SimulationError(f"{name}: a measure failed")
        lines = [f"freq{k} = {1e9 * float(vreg):.6e}\ncurrent{k} = {1e-3 * float(vreg):.6e}" for k, vreg in enumerate(runs)]
        return "\n".join(lines) + "\n"


def test_ring_runs_are_lengthened_only_when_an_edge_is_missing(tmp_path):
    runs = [(0, 1.0), (0, 1.45), (1, 1.0), (1, 1.45)]
    bench = FakeRuns(tmp_path, {1.0: 60e-9, 1.45: 20e-9})
    freq, current = bench.ring_frequencies("bands", runs)
    assert freq == pytest.approx([1e9 * v for _, v in runs])
    assert current == pytest.approx([1e-3 * v for _, v in runs])
    long_runs = sorted(name for name, stop in bench.stops if stop == pytest.approx(blocks.RING_LONG_STOP))
    assert long_runs and all(name.endswith("_long") for name in long_runs)

    quick = FakeRuns(tmp_path, {1.0: 20e-9, 1.45: 20e-9})
    quick.ring_frequencies("bands", runs)
    assert all(stop == pytest.approx(32e-9) for _, stop in quick.stops)


def test_ring_runs_fail_when_the_long_run_is_short_too(tmp_path):
    bench = FakeRuns(tmp_path, {1.0: 200e-9, 1.45: 20e-9})
    with pytest.raises(SimulationError):
        bench.ring_frequencies("bands", [(0, 1.0), (0, 1.45)])


def test_ring_runs_are_not_repeated_after_another_fault(tmp_path):
    bench = FakeRuns(tmp_path, {1.0: 60e-9, 1.45: 20e-9}, failure="doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(SimulationError):
        bench.ring_frequencies("bands", [(0, 1.0)])
    assert len(bench.stops) == 1


def test_too_short_reads_the_log(tmp_path):
    log = tmp_path / "run.log"
    assert not blocks.too_short(log)
    log.write_text(SHORT_LOG)
    assert blocks.too_short(log)
    log.write_text(SHORT_LOG + "doAnalyses: TRAN:  Timestep too small\n")
    assert not blocks.too_short(log)
    log.write_text("meas tran iring avg i(vvreg) from=1e-08 to=3e-08 failed!\n")
    assert not blocks.too_short(log)


# ------------------------------------------------------------------------------
# A slipped cycle in the slope ramp
# ------------------------------------------------------------------------------

def test_held_before_slip_stops_at_the_first_jump():
    period = T_REF / 7
    # PULSE-to-E0 delays of the ramp at ss and -40 C, 700 MHz: the ring slipped at the ninth period
    delays = [1344.9e-12, 1349.3e-12, 1352.7e-12, 1355.1e-12, 1357.9e-12, 1361.1e-12, 1368.0e-12, 1378.1e-12,
              2.0e-12, 14.6e-12, 24.4e-12]
    assert blocks.held_before_slip(delays, period) == 8
    assert blocks.held_before_slip(delays[:8], period) == 8
    # a slip the other way, and a drift of a fifth of a period that is no slip
    assert blocks.held_before_slip([0.2 * period, 0.25 * period, 0.8 * period], period) == 2
    assert blocks.held_before_slip([k * 0.2 * period for k in range(5)], period) == 5


def test_held_before_slip_refuses_garbled_delays():
    with pytest.raises(MeasureError):
        blocks.held_before_slip([1e-9, math.nan, 1e-9], T_REF / 7)
    with pytest.raises(MeasureError):
        blocks.held_before_slip([], T_REF / 7)
