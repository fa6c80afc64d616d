# ==============================================================================
# test_ringnoise.py  known answers for the ring noise measurements
# ==============================================================================
import math

import numpy as np
import pytest

from mazurka import ringnoise
from mazurka.measure import MeasureError, edge_times
from mazurka.spice import SimulationError

PERIOD = 10e-9 / 7
CHARGE = 2e-15


def sensitivity(phase):
    """Edge shift of one positive kick against its phase: late on one half, early on the other."""
    return 3e-12 * np.sin(2 * np.pi * phase / PERIOD) + 0.5e-12


def ring_edges(shift=sensitivity, even=0.4e-12, drift=0.0, points_per_period=400, swing=1.2):
    """Rising edges of a ring node, unkicked and kicked, with the kick instants and signs.

    Each kick moves the ring by sign * shift(phase) + even, and the period
    grows by the fraction drift over 500 ns, as a settling ring's does.
    """
    stop = 480e-9
    time = np.arange(0, stop, PERIOD / points_per_period)

    def cycles(at):
        return (at - drift * at ** 2 / (2 * 500e-9)) / PERIOD

    quiet = edge_times(time, swing / 2 * (1 + np.sin(2 * np.pi * cycles(time))), swing / 2, "rise")
    instants, signs = ringnoise.kick_instants(quiet)
    jumps, total = [], 0.0
    for at, sign in zip(instants, signs):
        before = np.searchsorted(quiet, at - total) - 1
        phase = (at - total - quiet[before]) / (quiet[before + 1] - quiet[before]) * PERIOD
        jumps.append(sign * shift(phase) + even)
        total += jumps[-1]
    delay = np.zeros_like(time)
    for at, jump in zip(instants, np.cumsum(jumps)):
        delay[time >= at] = jump
    kicked = edge_times(time, swing / 2 * (1 + np.sin(2 * np.pi * cycles(time - delay))), swing / 2, "rise")
    return kicked, quiet, instants, signs


# ------------------------------------------------------------------------------
# Kick shifts and ISF
# ------------------------------------------------------------------------------

def test_edges_give_back_their_shifts():
    edges, quiet, instants, signs = ring_edges()
    phases, shifts, period = ringnoise.kick_shifts(edges, quiet, instants)
    assert period == pytest.approx(PERIOD, rel=1e-3, abs=0)
    assert np.allclose(shifts, signs * sensitivity(phases) + 0.4e-12, atol=0.02e-12)


def test_isf_is_shift_per_charge_in_phase_order():
    edges, quiet, instants, signs = ring_edges()
    phases, shifts, period = ringnoise.kick_shifts(edges, quiet, instants)
    times, per_charge = ringnoise.isf_samples(phases, shifts, signs, CHARGE, period)
    assert times.size == ringnoise.KICK_PHASES
    assert np.all(np.diff(times) > 0)
    assert np.allclose(per_charge * CHARGE, sensitivity(times), atol=0.02e-12)
    assert np.max(per_charge) == pytest.approx(3.5e-12 / CHARGE, rel=0.02, abs=0)
    assert np.min(per_charge) == pytest.approx(-2.5e-12 / CHARGE, rel=0.02, abs=0)


@pytest.mark.parametrize("drift", [-0.002, 0.002])
def test_drifting_ring_keeps_even_phases_and_its_isf(drift):
    edges, quiet, instants, signs = ring_edges(drift=drift, even=0.0)
    phases, shifts, period = ringnoise.kick_shifts(edges, quiet, instants)
    paired, per_charge = ringnoise.isf_samples(phases, shifts, signs, CHARGE, period)
    gaps = np.diff(np.concatenate((paired, [paired[0] + period])))
    assert np.allclose(gaps, period / ringnoise.KICK_PHASES, rtol=0.05, atol=0)
    assert np.allclose(per_charge * CHARGE, sensitivity(paired / period * PERIOD), atol=0.02e-12)


def test_resample_puts_samples_on_even_phases():
    phases = np.sort(np.random.default_rng(1).uniform(0, PERIOD, 40))
    grid, values = ringnoise.resample(phases, sensitivity(phases), PERIOD, 24)
    assert np.allclose(np.diff(grid), PERIOD / 24, rtol=1e-12, atol=0)
    assert np.allclose(values, sensitivity(grid), atol=0.15e-12)
    assert not np.allclose(values, -sensitivity(grid), atol=0.15e-12)
    with pytest.raises(MeasureError):
        ringnoise.resample(phases, sensitivity(phases)[:-1], PERIOD, 24)
    with pytest.raises(MeasureError):
        ringnoise.resample(phases + PERIOD, sensitivity(phases), PERIOD, 24)


def test_late_ring_reads_positive():
    for sign in (1, -1):
        edges, quiet, instants, signs = ring_edges(shift=lambda phase: sign * 2e-12, even=0.0)
        phases, shifts, period = ringnoise.kick_shifts(edges, quiet, instants)
        assert np.allclose(shifts, sign * 2e-12 * signs, atol=0.02e-12)
        _, per_charge = ringnoise.isf_samples(phases, shifts, signs, CHARGE, period)
        assert np.allclose(per_charge, sign * 1e3, rtol=0.01, atol=0)


def test_kick_phase_is_measured_from_the_edge_before():
    quiet = np.arange(60) * PERIOD + 0.2e-9
    kick = quiet[20] + 0.3 * PERIOD
    phases, shifts, _ = ringnoise.kick_shifts(quiet, quiet, [kick])
    assert phases[0] == pytest.approx(0.3 * PERIOD, abs=1e-15)
    assert shifts[0] == pytest.approx(0.0, abs=1e-16)
    late = np.where(quiet > kick, quiet + 1e-12, quiet)
    phases, shifts, _ = ringnoise.kick_shifts(late, quiet, [kick])
    assert shifts[0] == pytest.approx(1e-12, abs=1e-16)


def test_missing_edge_fails():
    edges, quiet, instants, _ = ring_edges()
    with pytest.raises(MeasureError):
        ringnoise.kick_shifts(np.delete(edges, 40), quiet, instants)


def test_garbled_edges_fail():
    edges, quiet, instants, _ = ring_edges()
    broken = edges.copy()
    broken[30] = math.nan
    with pytest.raises(MeasureError):
        ringnoise.kick_shifts(broken, quiet, instants)
    with pytest.raises(MeasureError):
        ringnoise.kick_shifts(edges[:5], quiet, instants)
    with pytest.raises(MeasureError):
        ringnoise.kick_shifts(edges, quiet, [edges[-1] + 1e-9])
    with pytest.raises(MeasureError):
        ringnoise.kick_instants(quiet[:100])


def test_isf_needs_pairs_over_the_whole_period():
    signs = np.tile([1.0, -1.0], 24)
    shifts = signs * 1e-12
    phases = np.repeat(np.linspace(0, PERIOD / 2, 24, endpoint=False), 2)
    with pytest.raises(MeasureError):
        ringnoise.isf_samples(phases, shifts, signs, CHARGE, PERIOD)
    phases = np.repeat(np.linspace(0, PERIOD, 24, endpoint=False), 2)
    assert ringnoise.isf_samples(phases, shifts, signs, CHARGE, PERIOD)[0].size == 24
    with pytest.raises(MeasureError):
        ringnoise.isf_samples(phases, shifts, -signs, CHARGE, PERIOD)
    with pytest.raises(MeasureError):
        ringnoise.isf_samples(phases, shifts, signs, 0.0, PERIOD)
    with pytest.raises(MeasureError):
        ringnoise.isf_samples(phases[:10], shifts[:10], signs[:10], CHARGE, PERIOD)
    apart = phases.copy()
    apart[1::2] = (apart[1::2] + PERIOD / 3) % PERIOD
    with pytest.raises(MeasureError):
        ringnoise.isf_samples(apart, shifts, signs, CHARGE, PERIOD)


# ------------------------------------------------------------------------------
# Noise densities
# ------------------------------------------------------------------------------

def test_white_level_is_what_flicker_leaves():
    frequency = np.geomspace(100, 1e9, 29)
    flicker = 4e-24 * 2e6 / frequency
    level = ringnoise.white_level(frequency, 4e-24 + flicker, flicker)
    assert level == pytest.approx(4e-24, rel=1e-9, abs=0)
    assert ringnoise.white_level(frequency, np.full(29, 1e-23), np.zeros(29)) == pytest.approx(1e-23, rel=1e-9, abs=0)


@pytest.mark.parametrize("garble", ["nan", "negative", "short", "backwards", "rising"])
def test_white_level_rejects_garbled_tables(garble):
    frequency = np.geomspace(100, 1e9, 29)
    total, flicker = np.full(29, 4e-24), np.zeros(29)
    if garble == "nan":
        total[24] = math.nan
    elif garble == "negative":
        total[26] = -1e-24
    elif garble == "short":
        frequency, total, flicker = frequency[:3], total[:3], flicker[:3]
    elif garble == "backwards":
        frequency = frequency[::-1]
    elif garble == "rising":
        total = 1e-30 * frequency
    with pytest.raises(MeasureError):
        ringnoise.white_level(frequency, total, flicker)


def test_flicker_coefficient():
    frequency = np.geomspace(100, 1e9, 29)
    assert ringnoise.flicker_coefficient(frequency, 3e-21 / frequency) == pytest.approx(3e-21, rel=1e-9, abs=0)
    assert ringnoise.flicker_coefficient(frequency, 6e-21 / frequency) == pytest.approx(6e-21, rel=1e-9, abs=0)
    assert ringnoise.flicker_coefficient(frequency, np.zeros(29)) == 0.0
    with pytest.raises(MeasureError):
        ringnoise.flicker_coefficient(frequency, -3e-21 / frequency)
    with pytest.raises(MeasureError):
        ringnoise.flicker_coefficient(frequency[:2], 3e-21 / frequency[:2])


def test_band_average():
    frequency = np.geomspace(100, 1e9, 29)
    assert ringnoise.band_average(frequency, np.full(29, 3e-15)) == pytest.approx(3e-15, rel=1e-6, abs=0)
    low, high = ringnoise.JITTER_BAND
    expected = 1e-9 * math.log(high / low) / (high - low)
    assert ringnoise.band_average(frequency, 1e-9 / frequency) == pytest.approx(expected, rel=1e-3, abs=0)
    with pytest.raises(MeasureError):
        ringnoise.band_average(frequency[10:], np.full(19, 3e-15))


def test_noise_sources_split_by_device():
    frequency = np.geomspace(100, 1e9, 29)
    thermal = np.full(29, 2e-24)
    flicker = 2e-24 * 1e6 / frequency
    nfet, pfet = "onoise.m.xring.xn5.mnfet", "onoise.m.xring.xp5.mpfet"
    columns = {"frequency": frequency, "onoise_spectrum": np.sqrt(2 * thermal + flicker),
               nfet: np.sqrt(thermal + flicker), nfet + ".id": np.sqrt(thermal), nfet + ".1overf": np.sqrt(flicker),
               pfet: np.sqrt(thermal), pfet + ".id": np.sqrt(thermal), pfet + ".1overf": np.zeros(29),
               "onoise_r.xshift.xr1.rend1": np.zeros(29), "onoise_r.xshift.xr1.rend1_1overf": np.zeros(29),
               "onoise_r.xshift.xr1.rend1_thermal": np.zeros(29)}
    total, flickers = ringnoise.noise_sources(columns)
    assert np.allclose(total, 2 * thermal + flicker, rtol=1e-9, atol=0)
    assert set(flickers) == {nfet, pfet, "onoise_r.xshift.xr1.rend1"}
    assert np.allclose(flickers[nfet], flicker, rtol=1e-9, atol=0)
    assert np.allclose(flickers[pfet], 0.0, atol=1e-40)
    columns["onoise_spectrum"] = np.sqrt(4 * thermal + flicker)
    with pytest.raises(MeasureError):
        ringnoise.noise_sources(columns)
    del columns["onoise_spectrum"]
    with pytest.raises(MeasureError):
        ringnoise.noise_sources(columns)


def test_phase_corner_from_isf_and_sources():
    phase = np.linspace(0, 1, 40, endpoint=False)
    shift = np.sin(2 * np.pi * phase)
    white = np.full(40, 1.0)
    # one source on the whole cycle cancels; sources on opposite halves add
    assert ringnoise.phase_corner(shift, white, {"both": np.full(40, 1e6)}) == pytest.approx(0.0, abs=1e-6)
    rising, falling = np.where(shift > 0, 1e6, 0.0), np.where(shift < 0, 1e6, 0.0)
    half = np.mean(np.abs(shift) * 1e3 * (shift > 0))
    expected = 2 * half ** 2 / np.mean(shift ** 2)
    assert ringnoise.phase_corner(shift, white, {"n": rising, "p": falling}) == pytest.approx(expected, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        ringnoise.phase_corner(shift, white[:10], {})
    with pytest.raises(MeasureError):
        ringnoise.phase_corner(shift, white, {"n": -rising})


def test_missing_or_ragged_noise_table_fails(tmp_path):
    with pytest.raises(SimulationError):
        ringnoise._read_columns(tmp_path / "bias_noise0.txt")
    ragged = tmp_path / "bias_noise1.txt"
    ragged.write_text("frequency onoise_spectrum\n1e3 1e-12\n1e4\n")
    with pytest.raises(SimulationError):
        ringnoise._read_columns(ragged)
