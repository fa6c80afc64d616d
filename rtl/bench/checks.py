# ==============================================================================
# checks.py  judges of the logic bench on a period trace
# ==============================================================================
import dataclasses

import numpy as np

from .trace import T_REF, unknown_names

TAU_TOLERANCE = 0.05       # of 2T while LOCK is asserted
BAND_SLACK_HZ = 12.5e6     # two counts of the 256-period band count


@dataclasses.dataclass
class Check:
    name:   str
    passed: bool
    detail: str = ""


class CheckError(Exception):
    pass


def _binary(signal, name):
    values = np.asarray(signal)
    if values.ndim != 1:
        raise CheckError(f"{name} is not one value a period")
    if values.size and not np.isin(values, (0, 1)).all():
        raise CheckError(f"{name} holds values other than 0 and 1")
    return values.astype(int)


def _period(start, length, name):
    if start is None or not 0 <= int(start) <= length:
        raise CheckError(f"{name} period {start} lies outside a trace of {length} periods")
    return int(start)


# ------------------------------------------------------------------------------
# Edges and stretches
# ------------------------------------------------------------------------------

def first_high(signal, start=0):
    """Index of the first period at or after start where the signal is 1, or None."""
    values = _binary(signal, "signal")
    start = _period(start, len(values), "start")
    hits = np.flatnonzero(values[start:])
    return int(start + hits[0]) if hits.size else None


def first_low(signal, start=0):
    values = _binary(signal, "signal")
    return first_high(1 - values, start)


def stretches(mask):
    """Half-open (start, end) runs of ones."""
    values = _binary(mask, "mask")
    padded = np.concatenate(([0], values, [0]))
    change = np.flatnonzero(np.diff(padded))
    return list(zip(change[0::2].tolist(), change[1::2].tolist()))


# ------------------------------------------------------------------------------
# Lock timing
# ------------------------------------------------------------------------------

def lock_within(lock, start, limit, name="lock_within"):
    """LOCK must rise within limit periods of start; returns the check and the delay in periods."""
    values = _binary(lock, "lock")
    start = _period(start, len(values), "start")
    if limit <= 0:
        raise CheckError("the lock limit must be a positive count of periods")
    rise = first_high(values, start)
    if rise is None:
        return Check(name, False, f"LOCK never rose in {len(values) - start} periods after period {start}"), None
    delay = rise - start
    if delay > limit:
        return Check(name, False, f"LOCK rose {delay} periods after period {start}, limit {limit}"), delay
    return Check(name, True, f"LOCK rose {delay} periods after period {start}"), delay


def periods_to_us(periods):
    return periods * T_REF * 1e6


def held_high(signal, start, end, name):
    """The signal must stay 1 from start up to end (half-open)."""
    values = _binary(signal, name)
    start = _period(start, len(values), "start")
    end = _period(end, len(values), "end")
    low = first_low(values[:end], start) if start < end else None
    if low is not None:
        return Check(f"{name}_held", False, f"{name} fell at period {low} while it must hold from {start} to {end}")
    return Check(f"{name}_held", True)


def never_high(signal, start, end, name):
    values = _binary(signal, name)
    start = _period(start, len(values), "start")
    end = _period(end, len(values), "end")
    high = first_high(values[:end], start) if start < end else None
    if high is not None:
        return Check(f"no_{name}", False, f"{name} high at period {high}")
    return Check(f"no_{name}", True)


# ------------------------------------------------------------------------------
# Outputs and plant state while locked
# ------------------------------------------------------------------------------

def no_unknowns(unknown, start=0):
    values = np.asarray(unknown)
    bad = np.flatnonzero(values[start:]) + start
    if bad.size:
        first = int(bad[0])
        names = ", ".join(unknown_names(int(values[first])))
        return Check("no_unknowns", False, f"{bad.size} periods with x or z, first at {first} on {names}")
    return Check("no_unknowns", True)


def tau_while_locked(lock, tau, mode, tolerance=TAU_TOLERANCE):
    """While LOCK is asserted the delay line must sit at 2T, never at T or 3T."""
    values = _binary(lock, "lock")
    tau = np.asarray(tau, dtype=float)
    mode = np.asarray(mode, dtype=float)
    if tau.shape != values.shape or mode.shape != values.shape:
        raise CheckError("lock, tau and mode differ in length")
    if not np.isfinite(tau[values == 1]).all():
        raise CheckError("tau is not finite while LOCK is asserted")
    error = tau / (2 * T_REF / mode) - 1
    bad = np.flatnonzero((values == 1) & (np.abs(error) > tolerance))
    if bad.size:
        first = int(bad[0])
        return Check("tau_at_2t", False, f"LOCK with tau at {1 + error[first]:.2f} x 2T at period {first}, "
                                         f"{bad.size} periods outside {tolerance:.0%}")
    return Check("tau_at_2t", True)


def polarity_while_locked(lock, pol):
    values = _binary(lock, "lock")
    bad = np.flatnonzero((values == 1) & (_binary(pol, "pol") == 0))
    if bad.size:
        return Check("lock_right_phase", False, f"LOCK with the injection half a period away at period {int(bad[0])}")
    return Check("lock_right_phase", True)


# ------------------------------------------------------------------------------
# Pulse gating
# ------------------------------------------------------------------------------

def gating_errors(enable, tracking, ratio):
    """Inside each tracking stretch the enable must be high exactly one period in every ratio."""
    enable = _binary(enable, "enable")
    tracking = _binary(tracking, "tracking")
    if enable.shape != tracking.shape:
        raise CheckError("enable and tracking differ in length")
    if int(ratio) != ratio or ratio < 1:
        raise CheckError(f"gating ratio {ratio} is not a positive count")
    errors = []
    for start, end in stretches(tracking):
        pulses = np.flatnonzero(enable[start:end]) + start
        if end - start >= ratio and not pulses.size:
            errors.append(f"no pulse in periods {start} to {end - 1}")
            continue
        if not pulses.size:
            continue
        if pulses[0] - start >= ratio:
            errors.append(f"first pulse {pulses[0] - start} periods into the stretch at {start}")
        if end - 1 - pulses[-1] >= ratio:
            errors.append(f"last pulse {end - 1 - pulses[-1]} periods before the stretch end at {end}")
        gaps = np.diff(pulses)
        for index in np.flatnonzero(gaps != ratio):
            errors.append(f"pulses {gaps[index]} periods apart at {pulses[index]}, ratio {ratio}")
    return errors


def gating(enable, tracking, ratio, name):
    errors = gating_errors(enable, tracking, ratio)
    if errors:
        return Check(f"gating_{name}", False, f"{len(errors)} errors, first: {errors[0]}")
    return Check(f"gating_{name}", True)


def always_high(signal, mask, name):
    """The signal must be high in every period of the mask."""
    signal = _binary(signal, name)
    bad = np.flatnonzero((_binary(mask, "mask") == 1) & (signal == 0))
    if bad.size:
        return Check(name, False, f"low in {bad.size} periods, first at {int(bad[0])}")
    return Check(name, True)


# ------------------------------------------------------------------------------
# Codes at the ends of band search and FLL
# ------------------------------------------------------------------------------

def band_choice(chosen, frequencies, target, slack=BAND_SLACK_HZ):
    """The band must be the plant's nearest, or within slack of as near."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or not np.isfinite(frequencies).all() or not 0 <= chosen < frequencies.size:
        raise CheckError(f"band {chosen} against a table of {frequencies.size} bands")
    errors = np.abs(frequencies - target)
    best = int(np.argmin(errors))
    passed = errors[chosen] <= errors[best] + slack
    return Check("band_code", bool(passed),
                 f"band {chosen} at {frequencies[chosen] / 1e6:.1f} MHz, plant's best {best} "
                 f"at {frequencies[best] / 1e6:.1f} MHz for {target / 1e6:.0f} MHz")


def vrefc_choice(chosen, frequencies, target, tolerance=1):
    """The VREFC code must lie within tolerance codes of the plant's nearest."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or not np.isfinite(frequencies).all() or not 0 <= chosen < frequencies.size:
        raise CheckError(f"VREFC {chosen} against a table of {frequencies.size} codes")
    best = int(np.argmin(np.abs(frequencies - target)))
    passed = abs(chosen - best) <= tolerance
    return Check("vrefc_code", bool(passed),
                 f"VREFC {chosen} at {frequencies[chosen] / 1e6:.1f} MHz, plant's best {best} "
                 f"at {frequencies[best] / 1e6:.1f} MHz")


# ------------------------------------------------------------------------------
# Ring frequency while locked
# ------------------------------------------------------------------------------

def frequency_while_locked(lock, ring_hz, mode):
    """While LOCK is asserted the ring must count 4N +-1 in a 64-period window."""
    values = _binary(lock, "lock")
    ring_hz = np.asarray(ring_hz, dtype=float)
    mode = np.asarray(mode, dtype=float)
    if ring_hz.shape != values.shape or mode.shape != values.shape:
        raise CheckError("lock, ring_hz and mode differ in length")
    counts = ring_hz * 64 * T_REF / 16
    bad = np.flatnonzero((values == 1) & ~(np.abs(counts - 4 * mode) <= 1))
    if bad.size:
        first = int(bad[0])
        return Check("lock_frequency", False, f"LOCK with the ring at {ring_hz[first] / 1e6:.1f} MHz "
                                              f"({counts[first]:.1f} counts) at period {first}")
    return Check("lock_frequency", True)


# ------------------------------------------------------------------------------
# Sequencer state order
# ------------------------------------------------------------------------------

# Forward moves of the sequence. Any calibrating state may also restart at band
# search or power-up, stop in fail, or turn off.
FORWARD = {
    "off":      {"power_up"},
    "power_up": {"trim"},
    "trim":     {"band"},
    "band":     {"reach", "fll"},
    "reach":    {"fll"},
    "fll":      {"offset"},
    "offset":   {"inject"},
    "inject":   {"drop", "acquire"},
    "drop":     {"inject"},
    "acquire":  {"track"},
    "track":    {"retune", "reoffset"},
    "retune":   {"track"},
    "reoffset": {"track"},
    "fail":     set(),
}
RESTARTS = {"band", "power_up", "fail", "off"}
COLD_START = ("power_up", "trim", "band", "fll", "offset", "inject", "acquire", "track")


def transitions(states):
    """Consecutive distinct states as (period, from, to)."""
    states = list(states)
    return [(index, states[index - 1], states[index])
            for index in range(1, len(states)) if states[index] != states[index - 1]]


def state_order_errors(states):
    errors = []
    for period, before, after in transitions(states):
        if before not in FORWARD or after not in FORWARD:
            errors.append(f"state {before if before not in FORWARD else after} at period {period}")
            continue
        restart = after in RESTARTS and before not in ("off",)
        if after not in FORWARD[before] and not restart:
            errors.append(f"{before} to {after} at period {period}")
        if before == "fail" and after != "power_up" and after != "off":
            errors.append(f"fail left for {after} at period {period}")
    return errors


def state_order(states, start=0):
    errors = state_order_errors(list(states)[start:])
    if errors:
        return Check("state_order", False, f"{len(errors)} wrong moves, first: {errors[0]}")
    return Check("state_order", True)


def visits_in_order(states, sequence, start, end):
    """The states must pass through sequence, in its order, between start and end."""
    visited = [after for _, _, after in transitions(list(states)[start:end])]
    if end > start:
        visited.insert(0, list(states)[start])
    visited = [state for index, state in enumerate(visited) if state not in visited[:index]]
    position = 0
    for state in visited:
        if position < len(sequence) and state == sequence[position]:
            position += 1
    if position < len(sequence):
        return Check("cold_start_order", False, f"{sequence[position]} missing from {' '.join(visited)}")
    return Check("cold_start_order", True)


def erode(mask, periods=1):
    """Drops periods at both ends of every stretch, to absorb a readback delay."""
    values = _binary(mask, "mask").copy()
    for start, end in stretches(values):
        values[start:min(end, start + periods)] = 0
        values[max(start, end - periods):end] = 0
    return values


# ------------------------------------------------------------------------------
# Lock rule
# ------------------------------------------------------------------------------

LOCK_WINDOW     = 64
BALANCE_LIMITS  = (0.2, 0.8)    # ones of DER1 and DER2 before LOCK, looser than the logic's 25 to 75 %
READBACK_SLACK  = 2             # periods of synchroniser and readback delay


def lock_rule_errors(lock, tracking, der1, der2):
    """Every rise of LOCK must follow two windows of tracking with DER1 and DER2 balanced."""
    lock = _binary(lock, "lock")
    tracking = _binary(tracking, "tracking")
    der1 = _binary(der1, "der1")
    der2 = _binary(der2, "der2")
    if not lock.shape == tracking.shape == der1.shape == der2.shape:
        raise CheckError("lock, tracking and the detector samples differ in length")
    errors = []
    span = 2 * LOCK_WINDOW
    for rise, _ in stretches(lock):
        if rise < span:
            errors.append(f"LOCK at period {rise}, sooner than two windows")
            continue
        if not tracking[rise - span + READBACK_SLACK:rise - READBACK_SLACK].all():
            errors.append(f"LOCK at period {rise} without two windows of tracking before it")
        for name, samples in (("DER1", der1), ("DER2", der2)):
            ones = samples[rise - span:rise].mean()
            if not BALANCE_LIMITS[0] <= ones <= BALANCE_LIMITS[1]:
                errors.append(f"LOCK at period {rise} with {name} {ones:.0%} ones over two windows")
    return errors


def lock_rule(lock, tracking, der1, der2):
    errors = lock_rule_errors(lock, tracking, der1, der2)
    if errors:
        return Check("lock_rule", False, f"{len(errors)} errors, first: {errors[0]}")
    return Check("lock_rule", True)
