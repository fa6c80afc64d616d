# ==============================================================================
# measure.py  edge, count, phase, spur and power measurements
# ==============================================================================
"""Measurements on transient waveforms of the transistor benches.

Every function raises MeasureError on input it cannot judge (empty, too short,
not finite, time not increasing), so a broken run never reads as a result.
"""

import math

import numpy as np


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be one-dimensional and of equal length")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase strictly")
    return time, value


def _times(times, least=1, what="edge times"):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < least:
        raise MeasureError(f"{what}: at least {least} needed, {times.size} given")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise MeasureError(f"{what}: not finite or not increasing")
    return times


# ------------------------------------------------------------------------------
# Edges and levels
# ------------------------------------------------------------------------------

def edge_times(time, value, level, edge="rise"):
    """Times where the waveform crosses level, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, value = _waveform(time, value)
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def levels_at(time, value, when, threshold):
    """Logic level (0 or 1) of the waveform at each instant of when."""
    time, value = _waveform(time, value)
    when = _times(when, what="sample instants")
    if when[0] < time[0] or when[-1] > time[-1]:
        raise MeasureError("a sample instant lies outside the waveform")
    return (np.interp(when, time, value) >= threshold).astype(int)


# ------------------------------------------------------------------------------
# Cycle counts and phase
# ------------------------------------------------------------------------------

def counts_per_period(reference, output):
    """Output edges in each reference period [reference[i], reference[i+1])."""
    reference = _times(reference, 2, "reference edges")
    output = _times(output, 1, "output edges")
    return np.diff(np.searchsorted(output, reference, side="left"))


def phase_offsets(reference, output):
    """Delay from each reference edge to the first output edge after it."""
    reference = _times(reference, 1, "reference edges")
    output = _times(output, 1, "output edges")
    index = np.searchsorted(output, reference, side="right")
    if index[-1] >= output.size:
        raise MeasureError("the last reference edge has no output edge after it")
    return output[index] - reference


def settled(offsets, window, tolerance):
    """True when the last window of phase offsets moved by less than tolerance.

    The mean of the last window is compared with that of the window before it,
    and the spread within the last window must be under tolerance too.
    """
    offsets = np.asarray(offsets, dtype=float)
    if window < 2 or offsets.size < 2 * window:
        raise MeasureError(f"settling needs two windows of {window} offsets, {offsets.size} given")
    if not np.all(np.isfinite(offsets)):
        raise MeasureError("a phase offset is not finite")
    last, before = offsets[-window:], offsets[-2 * window:-window]
    drift = abs(last.mean() - before.mean())
    spread = last.max() - last.min()
    return bool(drift < tolerance and spread < tolerance), float(drift), float(spread)


def first_settled(offsets, window, tolerance):
    """Index of the first period from which the offsets stay within tolerance."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < window:
        raise MeasureError("fewer offsets than one window")
    final = offsets[-window:].mean()
    outside = np.nonzero(np.abs(offsets - final) >= tolerance)[0]
    return 0 if outside.size == 0 else int(outside[-1] + 1)


def ones_fraction(bits):
    bits = np.asarray(bits)
    if bits.size == 0:
        raise MeasureError("no samples")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("samples must be 0 or 1")
    return float(bits.mean())


# ------------------------------------------------------------------------------
# Reference spur
# ------------------------------------------------------------------------------

def spur_dbc(output, reference_frequency, harmonics=3):
    """Worst reference spur, in dBc, from output edge times.

    The edge times are fitted with a straight line (the carrier) plus sine and
    cosine terms at each harmonic of the reference. A timing tone of amplitude
    A at the carrier f0 is a phase tone of 2*pi*f0*A radians, whose sidebands
    each hold (pi*f0*A)^2 of the carrier power.
    """
    output = _times(output, 8, "output edges")
    if not (reference_frequency > 0 and math.isfinite(reference_frequency)):
        raise MeasureError("the reference frequency must be positive")
    span = output[-1] - output[0]
    if span * reference_frequency < 2:
        raise MeasureError("spur needs at least two reference periods of edges")
    index = np.arange(output.size, dtype=float)
    period = np.polyfit(index, output, 1)[0]
    carrier = 1.0 / period
    t = output - output[0]
    columns = [np.ones_like(t), index]
    for k in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * k * reference_frequency * t), np.sin(2 * np.pi * k * reference_frequency * t)]
    basis = np.column_stack(columns)
    fit, *_ = np.linalg.lstsq(basis, output, rcond=None)
    amplitudes = [math.hypot(fit[2 * k], fit[2 * k + 1]) for k in range(1, harmonics + 1)]
    worst = max(amplitudes)
    if worst == 0:
        return -math.inf
    return 20 * math.log10(math.pi * carrier * worst)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def average_power(time, current, voltage, start, stop):
    """Mean of voltage * current drawn over [start, stop], by the trapezoid rule.

    current is the current delivered by the supply (positive when it supplies).
    """
    time, current = _waveform(time, current)
    if not (stop > start):
        raise MeasureError("the power window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the power window lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(voltage * np.trapezoid(i, t) / (stop - start))


# ------------------------------------------------------------------------------
# Lock rule of the transistor loop
# ------------------------------------------------------------------------------

def lock_rule(counts, der1, der2, offsets, ratio, window=64, tolerance=2e-12, low=0.25, high=0.75):
    """Lock over the last two windows of reference periods.

    Every period holds exactly ratio output cycles, DER1 and DER2 are each
    between low and high ones in each window, and the output phase against
    the reference has settled (see settled).
    """
    counts = np.asarray(counts)
    der1, der2 = np.asarray(der1), np.asarray(der2)
    offsets = np.asarray(offsets, dtype=float)
    span = 2 * window
    if min(counts.size, der1.size, der2.size, offsets.size) < span:
        raise MeasureError(f"the lock rule needs {span} periods of every record")
    if ratio < 1:
        raise MeasureError("the ratio must be a positive count")
    windows = [slice(-span, -window), slice(-window, None)]
    count_ok = bool(np.all(counts[-span:] == ratio))
    ders_ok = all(low <= ones_fraction(bits[part]) <= high for bits in (der1, der2) for part in windows)
    phase_ok = settled(offsets, window, tolerance)[0]
    return count_ok and ders_ok and phase_ok


def first_lock(counts, der1, der2, offsets, ratio, window=64, **rule):
    """First period at whose end the lock rule holds over the two windows before it, or None."""
    length = min(len(counts), len(der1), len(der2), len(offsets))
    for end in range(2 * window, length + 1):
        if lock_rule(counts[:end], der1[:end], der2[:end], offsets[:end], ratio, window, **rule):
            return end
    return None


# ------------------------------------------------------------------------------
# Detector inputs of the calibrator, from edge times
# ------------------------------------------------------------------------------

def detector_inputs(pulses, sout, delayed):
    """x1, x3, x2 and tau of each injected period.

    E0 is the first SOUT edge after each pulse and E-1 the one before it. The
    comparison at Ek uses the delayed edge nearest to Ek, and x = Ek minus that
    edge, so x > 0 where the delayed edge came first (PD = 1). tau is measured
    from E(k-2) to that delayed edge. Returned as columns x1, x3, x2, tau2
    (tau at the E4 comparison).
    """
    pulses = _times(pulses, 1, "pulses")
    sout = _times(sout, 6, "SOUT edges")
    delayed = _times(delayed, 1, "delayed edges")
    rows = []
    for pulse in pulses:
        first = np.searchsorted(sout, pulse, side="right")
        if first < 1 or first + 4 >= sout.size:
            continue
        e = {k: sout[first + k] for k in range(-1, 5)}
        period = (e[4] - e[0]) / 4

        def compare(k):
            nearest = delayed[np.argmin(np.abs(delayed - e[k]))]
            if abs(nearest - e[k]) > period / 2:
                raise MeasureError(f"no delayed edge within half a period of E{k} at {e[k]:.4e} s")
            return e[k] - nearest, nearest - e[k - 2]

        x1, _ = compare(1)
        x3, _ = compare(2)
        x2, tau = compare(4)
        rows.append((x1, x3, x2, tau))
    if not rows:
        raise MeasureError("no injected period has edges E-1 to E4")
    return np.array(rows)
