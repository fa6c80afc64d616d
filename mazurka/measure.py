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

def mean_output_phase(reference, output):
    """Mean delay of the output edges after the reference edge before them,
    folded into one output period (circular mean), and that period."""
    reference = _times(reference, 2, "reference edges")
    output = _times(output, 3, "output edges")
    inside = output[(output >= reference[0]) & (output < reference[-1])]
    if inside.size < 2:
        raise MeasureError("fewer than two output edges between the reference edges")
    period = float(np.median(np.diff(output)))
    before = reference[np.searchsorted(reference, inside, side="right") - 1]
    angle = 2 * np.pi * (inside - before) / period
    mean = math.atan2(float(np.mean(np.sin(angle))), float(np.mean(np.cos(angle))))
    return (mean / (2 * np.pi)) % 1.0 * period, period


def counts_per_period(reference, output):
    """Output edges in each reference period.

    A period is counted between boundaries placed half an output period away
    from the mean output phase, not at the reference edges themselves, so an
    output edge that sits on a reference edge and wanders across it by a few
    picoseconds is still counted once.
    """
    reference = _times(reference, 2, "reference edges")
    output = _times(output, 3, "output edges")
    phase, period = mean_output_phase(reference, output)
    boundaries = reference + (phase + 0.5 * period) % period
    if output[-1] < boundaries[-1]:
        raise MeasureError("the output edges end before the last counting boundary")
    return np.diff(np.searchsorted(output, boundaries, side="left"))


def duty_cycles(time, value, level):
    """Duty cycle of every whole cycle, rising edge to rising edge, in percent."""
    rises = edge_times(time, value, level, "rise")
    falls = edge_times(time, value, level, "fall")
    if rises.size < 2 or falls.size < 1:
        raise MeasureError("a duty cycle needs two rising edges and a falling edge between them")
    duties = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the cycle from {start:.4e} s")
        duties.append(100 * (inside[0] - start) / (stop - start))
    return np.array(duties)


def step_response(offsets, step_index, step):
    """Realignment fraction of the first injection after a reference phase step,
    and the integrated normalised phase error after it.

    offsets are the output delays after each reference edge, taken on edges that
    the injection has set, and step_index is the first edge that carries the
    step. The error left after each injection is the delay before the step
    minus the delay since, divided by the step, as the model's agreement run
    takes it. Summed over the record, a loop that removes the fraction beta at
    every injection gives (1 - beta) / beta less its untaken tail.
    """
    offsets = np.asarray(offsets, dtype=float)
    if not (1 <= step_index < offsets.size):
        raise MeasureError("the step must fall inside the record, after its first edge")
    if not np.all(np.isfinite(offsets)):
        raise MeasureError("a phase offset is not finite")
    if step == 0 or not math.isfinite(step):
        raise MeasureError("the step must be finite and not zero")
    remaining = (offsets[step_index - 1] - offsets[step_index:]) / step
    return 1 - float(remaining[0]), float(np.sum(remaining))


def phase_offsets(reference, output, earliest=0.0):
    """Delay from each reference edge to the output edge at the mean output phase.

    The edge is taken within half an output period of the mean phase, so the
    delay does not jump by a period when an edge sits on the reference edge,
    and no earlier than earliest after the reference edge, so that it is an
    edge that the injection at this reference edge has already set.
    """
    phase, period = mean_output_phase(reference, output)
    reference = np.asarray(reference, dtype=float)
    output = np.asarray(output, dtype=float)
    centre = earliest + 0.5 * period + (phase - earliest - 0.5 * period) % period
    index = np.searchsorted(output, reference + centre - 0.5 * period, side="left")
    if index[-1] >= output.size:
        raise MeasureError("the last reference edge has no output edge after it")
    return output[index] - reference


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


def placing_delay(pulses, sout, ring_period, lag):
    """Delay of every reference edge that puts the first pulse lag before a free SOUT edge.

    pulses and sout are the rising edges of a run that stops just past its
    first pulse. The free ring's edges are those before the pulse plus a tenth
    of ring_period (the nominal period, used only for that bound); their last
    two or three give the free period, and the delay is taken modulo it.
    """
    pulses = _times(pulses, 1, "pulses")
    sout = _times(sout, 0, "SOUT edges")
    if not (ring_period > 0 and lag >= 0):
        raise MeasureError(f"ring period {ring_period} and lag {lag} must be positive")
    free = sout[sout < pulses[0] + 0.1 * ring_period]
    if free.size < 2:
        raise MeasureError(f"{free.size} free ring edges before the first pulse, at least 2 needed")
    period = float(np.mean(np.diff(free[-3:])))
    return float((free[-1] - pulses[0] - lag) % period)



# ------------------------------------------------------------------------------
# Settled level of a slow node
# ------------------------------------------------------------------------------

SETTLE_RATIO_MAX = 0.99   # steps shrinking by less than this are taken as a mode of a hundred spacings


def settled_level(first, second, third):
    """Level that three samples at equal spacing approach, for one
    exponential mode (Aitken's extrapolation). Where the steps do not shrink
    with one sign, or are under 1 uV, the last sample is returned as it is.
    The ratio of the steps is taken as at most SETTLE_RATIO_MAX, a time
    constant of about a hundred spacings: a ramp, or a mode that the samples'
    last digits cannot tell from one, moves by at most 99 of its last steps,
    not without bound. The slowest node that is meant to be extrapolated, the
    regulator's source node, has a ratio of up to 0.97 at ss."""
    samples = np.array([first, second, third], dtype=float)
    if not np.all(np.isfinite(samples)):
        raise MeasureError("settled level: the samples are not finite")
    early, late = samples[1] - samples[0], samples[2] - samples[1]
    if abs(early) < 1e-6 or early * late <= 0 or abs(late) >= abs(early):
        return float(samples[2])
    ratio = min(late / early, SETTLE_RATIO_MAX)
    return float(samples[2] + late * ratio / (1 - ratio))
