# ==============================================================================
# blocks.py  block measurements at one corner for the model
# ==============================================================================
import contextlib
import math
import os
import re
import threading
from concurrent import futures

import numpy as np

from . import fixture, spice
from .measure import MeasureError, _times, edge_times, placing_delay, settled_level
from .spice import SimulationError

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

T_REF          = 10e-9
MODES          = (5, 6, 7)
VREG_POINTS    = (1.00, 1.225, 1.45)      # bottom, middle and top of the VREG window
VREG_MIDDLE    = 1.225
RING_LONG_STOP = 80e-9                     # holds six rising edges of N5 down to about 75 MHz
VC2_GRID       = (0.5, 0.9, 1.3)
VC2_MIDDLE     = 0.9
STEPS_A_PERIOD = 100
TOLERANCES     = "klu reltol=1e-4 abstol=1e-12 vntol=1e-6 xtrtol=7"
PUMP_OPTIONS   = "klu reltol=3e-5 abstol=1e-12 vntol=1e-6"
RING_START         = "low"                # ring state at t = 0: N1 low, N2 high
RIGHT_PHASE        = 0.5                  # least PULSE-to-E0 delay of the right lock point, in ring periods
RIGHT_TARGET       = 0.75                 # PULSE-to-E0 delay at which the first pulse meets the free ring

SLOPE_SPAN     = (0.4, 1.4)
SLOPE_PERIODS  = 16
SLOPE_LOCK     = 4
BETA_ERRORS    = (10e-12, 30e-12, 60e-12, 100e-12, 200e-12, 350e-12)
BETA_LOCK      = 5                        # periods to lock before the first step
BETA_SPACING   = 2                        # periods from one step to the next
LDO_STEP_V     = 4e-3
LDO_SETTLE     = 60e-9
LDO_RECORD     = 200e-9
PUMP_PULSES    = "UUUUDDDD"               # tracking gear, then "UUDD" in the acquisition gear
PUMP_CAL_A     = 2e-6
PUMP_CAL_S     = 10e-9
PUMP_START     = 60e-9
DELAY_STOP     = 19e-9
WINDOWS        = {"W1": 0.0, "W2": 2e-9, "W4": 4e-9}   # staggered as E1, E2 and E4 are

NOISE_KICKS    = 30
NOISE_CHARGE   = 1e-15                    # coulombs a kick, a few percent of the N1 swing
NOISE_SENSE    = 10.0                     # ohms, noiseless, from N1 to its forced level

# Block measurements that do not depend on each other run side by side, each
# ngspice run on one thread; this many at once within one bench.
JOBS = 4

PARTS = ("bands", "vrefc", "presets", "ldo", "delay", "pumps", "slope", "beta", "range", "noise")

SETTLE_VC1_STEP = 0.06   # V, the second VC1 of the settled secant
INJECTED_RECORD = 110e-9   # as long as the first transistor run
SUPPLY   = ["XBIAS", "XDAC", "XLDO"]
FREE_RUN = ["XBIAS", "XDAC", "XLDO", "XRING", "XBANK", "XSHIFT"]
INJECTED = ["XREFBUF", "XPULSE", "XRING", "XBANK", "XSHIFT", "XOUT"]
PUMPS    = ["XBIAS", "XPULSES", "XACC1", "XACC2", "XACC3"]
INVERTER = "sky130_fd_sc_hd__inv_2"


def target(mode):
    return mode / T_REF


# ------------------------------------------------------------------------------
# Figures from waveforms and tables
# ------------------------------------------------------------------------------

def _finite(values, what, least=1):
    values = np.asarray(values, dtype=float)
    if values.size < least or not np.all(np.isfinite(values)):
        raise MeasureError(f"{what}: {least} finite values needed")
    return values


def ring_fit(vreg, freq, goal):
    """VREG for goal from a parabola through three points, with df/dVREG there.

    Returns (vreg, df/dVREG in Hz/V, K_T in s/V as the period's fall per volt).
    """
    vreg = _finite(vreg, "VREG points", 3)
    freq = _finite(freq, "frequencies", 3)
    if vreg.size != 3 or freq.size != 3:
        raise MeasureError("K_T needs exactly three VREG points")
    order = np.argsort(vreg)
    vreg, freq = vreg[order], freq[order]
    if np.any(np.diff(vreg) <= 0):
        raise MeasureError("the VREG points must differ")
    if np.any(np.diff(freq) <= 0) or np.any(freq <= 0):
        raise MeasureError("the ring does not speed up with VREG")
    curve = np.polyfit(vreg, freq, 2)
    roots = [root.real for root in np.roots(curve - np.array([0, 0, goal]))
             if abs(root.imag) < 1e-9 and np.polyval(np.polyder(curve), root.real) > 0]
    if not roots:
        raise MeasureError(f"no VREG gives {goal:.4g} Hz on this parabola")
    level = min(roots, key=lambda root: abs(root - vreg[1]))
    slope = float(np.polyval(np.polyder(curve), level))
    return float(level), slope, slope / goal ** 2


def choose_band(table, goal, vreg=VREG_POINTS, middle=VREG_MIDDLE):
    """Band whose VREG for goal lies nearest the middle of the window, inside it."""
    table = np.asarray(table, dtype=float)
    best, best_distance = None, math.inf
    for band, freq in enumerate(table):
        try:
            level, _, _ = ring_fit(vreg, freq, goal)
        except MeasureError:
            continue
        if min(vreg) <= level <= max(vreg) and abs(level - middle) < best_distance:
            best, best_distance = band, abs(level - middle)
    if best is None:
        raise MeasureError(f"no band reaches {goal / 1e6:.1f} MHz inside the VREG window")
    return best


def period_average(time, value, period):
    """Mean of value over the ring period before each instant, on a uniform grid of that period / 10."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.size < 3 or time.shape != value.shape or not np.all(np.isfinite(value)) or np.any(np.diff(time) <= 0):
        raise MeasureError("the waveform is garbled")
    if not period > 0 or time[-1] - time[0] < 2 * period:
        raise MeasureError("the waveform is shorter than two averaging periods")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    grid = np.arange(time[0] + period, time[-1], period / 10)
    return grid, (np.interp(grid, time, area) - np.interp(grid - period, time, area)) / period


def step_fit(time, response, step):
    """Single-pole fit with dead time of a step response: (gain, tau, delay).

    response(t) = gain * step * (1 - exp(-(t - delay) / tau)) after delay,
    time counted from the step.
    """
    time = _finite(time, "time", 8)
    response = _finite(response, "response", 8)
    if time.shape != response.shape or np.any(np.diff(time) <= 0):
        raise MeasureError("time and response must be of equal length, time increasing")
    if not (step != 0 and math.isfinite(step)):
        raise MeasureError("the step must be finite and non-zero")
    span = time[-1]
    best = None
    for delay in np.linspace(0, span / 4, 41):
        for tau in np.geomspace(span / 2000, span / 2, 160):
            shape = np.where(time > delay, 1 - np.exp(-(time - delay) / tau), 0.0) * step
            norm = float(shape @ shape)
            if norm == 0:
                continue
            gain = float(shape @ response) / norm
            residual = float(np.sum((response - gain * shape) ** 2))
            if best is None or residual < best[0]:
                best = (residual, gain, tau, delay)
    if best is None:
        raise MeasureError("no step response fits")
    residual, gain, tau, delay = best
    scale = float(np.sum(response ** 2))
    if scale == 0 or residual > 0.25 * scale:
        raise MeasureError("the response does not look like a step response")
    return gain, float(tau), float(delay)


def injected_phases(pulses, sout, ring_period, first=1, last=4):
    """Phase of SOUT after each pulse: mean of E_j - pulse - j * ring_period over j = first..last.

    E0 is the first SOUT rising edge after the pulse. Pulses without edge E_last
    before the next pulse are dropped (returned as NaN).
    """
    pulses = _times(pulses, 2, "pulses")
    sout = _times(sout, last + 2, "SOUT edges")
    phases = np.full(pulses.size, math.nan)
    for k, pulse in enumerate(pulses):
        index = np.searchsorted(sout, pulse, side="right")
        if index + last >= sout.size:
            continue
        if k + 1 < pulses.size and sout[index + last] >= pulses[k + 1]:
            continue
        phases[k] = np.mean([sout[index + j] - pulse - j * ring_period for j in range(first, last + 1)])
    return phases


def free_periods(pulses, sout, first=2, last=4):
    """Mean ring period from E_first to E_last after each pulse, NaN where
    E_last is missing or falls after the next pulse. E0 is the first SOUT
    rising edge after the pulse."""
    pulses = _times(pulses, 1, "pulses")
    sout = _times(sout, 2, "SOUT edges")
    if not 0 <= first < last:
        raise MeasureError(f"edges E{first} to E{last} do not span a period")
    spans = np.full(pulses.size, math.nan)
    for k, pulse in enumerate(pulses):
        index = np.searchsorted(sout, pulse, side="right")
        if index + last >= sout.size or (k + 1 < pulses.size and sout[index + last] >= pulses[k + 1]):
            continue
        spans[k] = (sout[index + last] - sout[index + first]) / (last - first)
    return spans


def zero_realignment(pulses, sout, spans):
    """PULSE to E0 of a ring that the injection does not move, and the
    slope of PULSE to E0 against the realignment.

    The realignment at each pulse is the E-1 to E0 interval less the free
    period in spans (one a pulse, NaN where missing). A ring that drifts
    through the run crosses zero realignment, and the line through
    (realignment, PULSE to E0) gives the lock point there.
    """
    pulses = _times(pulses, 3, "pulses")
    sout = _times(sout, 3, "SOUT edges")
    spans = np.asarray(spans, dtype=float)
    if spans.shape != pulses.shape:
        raise MeasureError("one free period per pulse is needed")
    points = []
    for pulse, span in zip(pulses, spans):
        index = np.searchsorted(sout, pulse, side="right")
        if 1 <= index < sout.size and math.isfinite(span):
            points.append((sout[index] - sout[index - 1] - span, sout[index] - pulse))
    points = np.array(points)
    if points.shape[0] < 3 or np.ptp(points[:, 0]) < 2e-12:
        raise MeasureError("the realignment must span at least 2 ps over three pulses")
    slope, zero = np.polyfit(points[:, 0], points[:, 1], 1)
    return float(zero), float(slope)


def realignment(pulses, phases, ref_pulses, ref_phases, steps):
    """Realignment fraction at each stepped pulse, against a run without steps.

    phases[k] is the ring phase after pulse k in the stepped run and
    ref_phases[k] the same in a run without steps, so the ring's own slow
    settling cancels in D = phases - ref_phases. The error before pulse k is
    what the stepped ring would show had it run on without injection:
    e = D[k-1] - ((pulses[k] - pulses[k-1]) - (ref_pulses[k] - ref_pulses[k-1])),
    and beta = 1 - D[k] / e. e > 0 is a late ring. A step that the residual of
    the one before it has cancelled (|e| under 2 ps) is left out. Returns
    (errors, betas).
    """
    pulses = _times(pulses, 3, "pulses")
    ref_pulses = _times(ref_pulses, 3, "reference-run pulses")
    phases, ref_phases = np.asarray(phases, dtype=float), np.asarray(ref_phases, dtype=float)
    if not (phases.shape == pulses.shape == ref_phases.shape == ref_pulses.shape):
        raise MeasureError("both runs need one phase per pulse and the same pulses")
    moved = phases - ref_phases
    errors, betas = [], []
    for k in steps:
        if k < 1 or k >= pulses.size or not (math.isfinite(moved[k]) and math.isfinite(moved[k - 1])):
            raise MeasureError(f"pulse {k} has no measured phase before and after it")
        error = moved[k - 1] - ((pulses[k] - pulses[k - 1]) - (ref_pulses[k] - ref_pulses[k - 1]))
        if abs(error) < 2e-12:
            continue
        errors.append(float(error))
        betas.append(float(1 - moved[k] / error))
    if not errors:
        raise MeasureError("no stepped pulse carries a phase error")
    return np.array(errors), np.array(betas)


def isf_shifts(free, kicked, kicks, ring_period):
    """Phase and timing shift of each charge kick from the N1 edges of two runs.

    free and kicked are the rising N1 edges of the same ring without and with
    the kicks. The shift after kick k is the mean edge displacement between
    1.5 and 3.8 ring periods after it, less the one before it. Returns the
    kick phases after the last free edge (sorted) with their shifts.
    """
    free = _times(free, 4, "free-running edges")
    kicked = _times(kicked, 4, "kicked edges")
    kicks = _times(kicks, 2, "kick times")
    if abs(kicked.size - free.size) > 1:
        raise MeasureError("the kicked ring gained or lost a cycle")
    size = min(free.size, kicked.size)
    free, moved = free[:size], kicked[:size] - free[:size]
    settled, phases = [], []
    for kick in kicks:
        inside = (free > kick + 1.5 * ring_period) & (free < kick + 3.8 * ring_period)
        before = free[free <= kick]
        if inside.sum() < 1 or before.size == 0:
            raise MeasureError(f"no settled edge after the kick at {kick:.4e} s")
        settled.append(float(np.mean(moved[inside])))
        phases.append(float(kick - before[-1]))
    shifts = np.diff(np.concatenate(([0.0], settled)))
    phases = np.array(phases)
    if np.any(phases < 0) or np.any(phases > 1.5 * ring_period):
        raise MeasureError("a kick fell outside its ring period")
    order = np.argsort(phases)
    return phases[order], shifts[order], order


def realignment_range(errors, betas, t_ref, ring_period=math.inf):
    """Relative ring offsets (low, high) that the largest measured realignment can hold.

    A fast ring arrives early (e < 0) and needs r = -beta e = t_ref * offset each
    period, so the high side comes from the early errors and the low side from
    the late ones. Both are bounds from the errors measured. A fraction above
    one, or an error of half a ring period or more, is a step across which the
    ring slipped a cycle, and is left out.
    """
    errors, betas = _finite(errors, "errors", 2), _finite(betas, "betas", 2)
    if errors.shape != betas.shape:
        raise MeasureError("one realignment fraction per error is needed")
    held = (betas <= 1) & (np.abs(errors) < ring_period / 2)
    errors, betas = errors[held], betas[held]
    if not (np.any(errors < 0) and np.any(errors > 0)):
        raise MeasureError("the realignment curve needs errors of both signs")
    early, late = errors < 0, errors > 0
    high = float(np.max(-betas[early] * errors[early])) / t_ref
    low = -float(np.max(betas[late] * errors[late])) / t_ref
    return low, high


def supply_line(raw):
    """VREG against VREFC code, with operating points off the line replaced by it.

    Successive DC solutions of the LDO can land on its second stable state near
    VDD, so points more than 20 mV from a robust line are set aside.
    """
    raw = np.asarray(raw, dtype=float)
    codes = np.arange(raw.size)
    valid = np.isfinite(raw)
    slopes = np.diff(raw)[np.isfinite(np.diff(raw))]
    if valid.sum() < 2 or slopes.size == 0:
        raise SimulationError("the VREFC table holds no usable point")
    slope = float(np.median(slopes))
    line = np.array([slope, float(np.median(raw[valid] - slope * codes[valid]))])
    for _ in range(3):
        valid = np.isfinite(raw) & (np.abs(raw - np.polyval(line, codes)) < 0.02)
        if valid.sum() < raw.size // 2:
            raise SimulationError(f"only {valid.sum()} of {raw.size} VREFC codes give a regulated VREG")
        line = np.polyfit(codes[valid], raw[valid], 1)
    if line[0] <= 0:
        raise SimulationError("VREG does not rise with the VREFC code")
    table = np.where(valid, raw, np.polyval(line, codes))
    return table, int((~valid).sum())


def fine_ratio(vc1, vreg, pre1, span=0.06):
    """dVREG/dVC1 of the DC sweep within span of PRE1, and the points set aside.

    A DC point of the sweep can land on the LDO's other stable state, so
    points more than 5 mV off a line through the median step are left out.
    """
    vc1, vreg = _finite(vc1, "VC1 sweep", 5), _finite(vreg, "VREG sweep", 5)
    if vc1.shape != vreg.shape or np.any(np.diff(vc1) <= 0):
        raise MeasureError("the VC1 sweep is garbled")
    near = np.abs(vc1 - pre1) <= span + 1e-9
    x, y = vc1[near], vreg[near]
    if x.size < 5:
        raise MeasureError("the VC1 sweep holds too few points near PRE1")
    slope = float(np.median(np.diff(y) / np.diff(x)))
    offset = float(np.median(y - slope * x))
    valid = np.abs(y - (slope * x + offset)) < 5e-3
    if valid.sum() < 5:
        raise MeasureError("the VC1 sweep holds too few regulated points near PRE1")
    ratio = float(np.polyfit(x[valid], y[valid], 1)[0])
    if not 0 < ratio < 1:
        raise MeasureError(f"fine ratio {ratio:.4g} is outside 0 to 1")
    return ratio, int((~valid).sum())


def delay_point(vc2, taus, goal, span=(0.3, 1.5), middle=VC2_MIDDLE):
    """VC2 where tau meets goal on a parabola through the grid, and dtau/dVC2 there."""
    vc2 = _finite(vc2, "VC2 grid", 3)
    taus = _finite(taus, "delays", 3)
    fit = np.polyfit(vc2, taus, 2)
    roots = [root.real for root in np.roots(fit - np.array([0, 0, goal])) if abs(root.imag) < 1e-9 and span[0] <= root.real <= span[1]]
    level = min(roots, key=lambda root: abs(root - middle)) if roots else float(vc2[int(np.argmin(np.abs(taus - goal)))])
    slope = float(np.polyval(np.polyder(fit), level))
    if slope >= 0:
        raise MeasureError("the delay line does not shorten with VC2")
    return float(level), slope, bool(roots)


def held_before_slip(delays, ring_period):
    """Count of leading periods that hold one lock point: the first PULSE-to-E0
    delay that moves by more than a quarter ring period from the one before it
    is a slipped cycle, and it and every later period are left out."""
    delays = _finite(delays, "PULSE to E0", 1)
    jumps = np.flatnonzero(np.abs(np.diff(delays)) > 0.25 * ring_period)
    return int(jumps[0]) + 1 if jumps.size else int(delays.size)


def slope_line(vc3, deltas, span=SLOPE_SPAN):
    """Straight line of delta against VC3 and its zero: (slope, offset, vc3 balance, balanced)."""
    vc3 = _finite(vc3, "VC3", 5)
    deltas = _finite(deltas, "delta", 5)
    line = np.polyfit(vc3, deltas, 1)
    zero = -line[1] / line[0] if line[0] != 0 else math.nan
    balanced = bool(span[0] <= zero <= span[1])
    balance = float(zero) if balanced else float(vc3[np.argmin(np.abs(deltas))])
    return float(line[0]), float(line[1]), balance, balanced


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

class Blocks:
    def __init__(self, setting):
        self.setting = setting
        self.folder = setting.folder
        self.vdd = setting.vdd
        self.cpu = {}
        self.local = threading.local()
        self.lock = threading.Lock()
        self.runs = threading.BoundedSemaphore(JOBS)
        self.found = {}
        self.presets = {}
        self.phase_misses = []
        self.slips = []
        self.failures = []

    @property
    def part(self):
        return getattr(self.local, "part", "other")

    @contextlib.contextmanager
    def timing(self, part):
        """CPU time of the runs made inside, counted to part (in this thread)."""
        before, self.local.part = self.part, part
        with self.lock:
            self.cpu.setdefault(part, 0.0)
        try:
            yield
        finally:
            self.local.part = before

    def timed(self, part, step, *arguments):
        with self.timing(part):
            return step(*arguments)

    def each_group(self, deck, runs):
        """deck(group, index) over runs cut into JOBS decks made side by side; the results in the order of runs."""
        size = math.ceil(len(runs) / JOBS)
        groups = [runs[start:start + size] for start in range(0, len(runs), size)]
        part = self.part
        with futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
            jobs = [pool.submit(self.timed, part, deck, group, index) for index, group in enumerate(groups)]
            return [result for job in jobs for result in job.result()]

    # --------------------------------------------------------------------------
    # Decks
    # --------------------------------------------------------------------------

    def deck(self, title, body, control, tolerances=TOLERANCES, top=False):
        return "\n".join([f"* {title}", self.setting.preamble(top=top), "VDD VDD 0 {vdd}", body,
                          f".options method=trap {tolerances}", ".control", control, "quit", ".endc", ".end"])

    def simulate(self, name, deck):
        # Parts in parallel each start their own groups, so the limit is held here
        with self.runs:
            log, cpu = spice.run(deck, name, self.folder)
        with self.lock:
            self.cpu[self.part] = self.cpu.get(self.part, 0.0) + cpu
        return log

    def kit_cell(self, cell):
        if not fixture.KIT_CELLS.is_file():
            raise SimulationError(f"{fixture.KIT_CELLS} is missing")
        match = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends", fixture.KIT_CELLS.read_text())
        if not match:
            raise SimulationError(f"{fixture.KIT_CELLS} has no {cell}")
        path = self.folder / f"{cell}.spice"
        path.write_text(match[0] + "\n")
        return f'.include "{path}"'

    def ring_start(self, prefix="", state=None):
        state = state or self.presets.get("ring_start", RING_START)
        levels = [0, 1.2, 0, 1.2] if state == RING_START else [1.2, 0, 1.2, 0]
        return ".ic " + " ".join(f"v({prefix}n{k + 1})={level}" for k, level in enumerate(levels))

    def ring_deck(self, runs, stop=32e-9):
        """Free-running ring on a VREG source, injection off. runs: [(band, vreg)]."""
        fixed = {"VSS": 0, "INJ_EN": 0, "PULSE": 0, "VC3": 0.9}
        body = [fixture.flat(["XRING", "XBANK", "XSHIFT"]), fixture.levels(fixed), "VVREG VREG 0 1.2",
                "VB0 B0 0 0", "VB1 B1 0 0", "VB2 B2 0 0", "VB3 B3 0 0", self.ring_start(state=RING_START)]
        control = ["set noaskquit"]
        for index, (band, vreg) in enumerate(runs):
            bits = fixture.code_bits("B", band, 4)
            control += [f"alter v{bit.lower()} dc = {self.vdd * state}" for bit, state in bits.items()]
            control += [f"alter vvreg dc = {vreg:.6f}",
                        f"tran 5p {stop:.4e} 0 {T_REF / 7 / 50:.3e}",
                        f"meas tran span trig v(N5) val={vreg / 2:.6f} rise=2 targ v(N5) val={vreg / 2:.6f} rise=6",
                        f"meas tran iring avg i(vvreg) from={stop / 3:.4e} to={stop:.4e}",
                        f"let freq{index} = 4 / span", f"print freq{index}",
                        f"let current{index} = -iring", f"print current{index}"]
        return self.deck("free-running ring on a source", "\n".join(body), "\n".join(control))

    def ring_frequencies(self, name, runs, stop=32e-9, long_stop=RING_LONG_STOP):
        """(frequencies, currents) of runs. A deck in which a run gives no sixth
        rising edge of N5 within stop (the slowest bands at VREG 1.0 V on slow,
        cold silicon) is run again with every run lasting long_stop."""
        def deck(group, part):
            try:
                log = self.simulate(f"{name}_{part}", self.ring_deck(group, stop))
            except SimulationError:
                if not too_short(self.folder / f"{name}_{part}.log"):
                    raise
                log = self.simulate(f"{name}_{part}_long", self.ring_deck(group, long_stop))
            found = spice.values(log)
            missing = [index for index in range(len(group)) if f"freq{index}" not in found or f"current{index}" not in found]
            if missing:
                raise SimulationError(f"{name}_{part}: runs {missing} gave no frequency")
            return [(found[f"freq{index}"], found[f"current{index}"]) for index in range(len(group))]

        pairs = self.each_group(deck, runs)
        return [freq for freq, _ in pairs], [current for _, current in pairs]

    def supply_deck(self, code, current, vreg):
        """Bias, VREFC DAC and LDO into the ring's mean current, on DC."""
        fixed = {"VSS": 0, "EN": 1} | fixture.code_bits("C", code, 6)
        table = self.folder / "vc1_sweep.txt"
        body = [fixture.flat(["XBIAS", "XDAC", "XLDO"]), fixture.levels(fixed), "VVC1 VC1 0 0.9",
                f"RRING VREG 0 {vreg / current:.1f}", f".nodeset v(VREG)={vreg:.4f}"]
        # Each operating point's plot goes once printed, because ngspice slows with every plot it keeps
        control = ["set noaskquit", "set wr_singlescale", "set wr_vecnames", "op",
                   "let pre1v = v(PRE1)", "let pre2v = v(PRE2)", "let pre3v = v(PRE3)", "print pre1v pre2v pre3v", "destroy all"]
        for next_code in range(64):
            bits = fixture.code_bits("C", next_code, 6)
            control += [f"alter v{bit.lower()} dc = {self.vdd * state}" for bit, state in bits.items()]
            control += ["op", f"let vreg{next_code} = v(VREG)", f"print vreg{next_code}", "destroy all"]
        bits = fixture.code_bits("C", code, 6)
        control += [f"alter v{bit.lower()} dc = {self.vdd * state}" for bit, state in bits.items()]
        control += ["dc vvc1 0.5 1.3 0.01", f"wrdata {table} v(VREG)"]
        return self.deck("ring supply, DC", "\n".join(body), "\n".join(control))

    def free_run_body(self, vreg, vc1="0.9"):
        fixed = {"VSS": 0, "EN": 1, "INJ_EN": 0, "PULSE": 0, "VC3": 0.9}
        body = [fixture.flat(FREE_RUN), fixture.levels(fixed), f"VVC1 VC1 0 {vc1}",
                f".nodeset v(VREG)={vreg:.4f}", self.ring_start(state=RING_START)]
        body += [f"V{bit.upper()} {bit} 0 0" for bit in ("B0", "B1", "B2", "B3", "C0", "C1", "C2", "C3", "C4", "C5")]
        return body

    def code_alters(self, band, code):
        bits = fixture.code_bits("B", band, 4) | fixture.code_bits("C", code, 6)
        return [f"alter v{bit.lower()} dc = {self.vdd * state}" for bit, state in bits.items()]

    def free_run_deck(self, runs, stop=100e-9, vreg=1.2):
        """Free-running ring on its LDO, injection off. runs: [(band, vrefc, vc1)]."""
        control = ["set noaskquit"]
        for index, (band, code, vc1) in enumerate(runs):
            control += self.code_alters(band, code)
            control += [f"alter vvc1 dc = {vc1:.6f}",
                        f"tran 5p {stop:.4e} 0 {T_REF / 7 / 50:.3e}",
                        f"meas tran period trig v(N5) val=0.6 td={stop * 0.5:.4e} rise=1 targ v(N5) val=0.6 td={stop * 0.5:.4e} rise=21",
                        f"let freq{index} = 20 / period",
                        f"print freq{index}"]
        return self.deck("free-running ring on its LDO", "\n".join(self.free_run_body(vreg)), "\n".join(control))

    def frequencies(self, name, runs, vreg=1.2):
        def deck(group, part):
            found = spice.values(self.simulate(f"{name}_{part}", self.free_run_deck(group, vreg=vreg)))
            missing = [index for index in range(len(group)) if f"freq{index}" not in found]
            if missing:
                raise SimulationError(f"{name}_{part}: runs {missing} gave no frequency")
            return [found[f"freq{index}"] for index in range(len(group))]

        return self.each_group(deck, runs)

    # --------------------------------------------------------------------------
    # Ring bands
    # --------------------------------------------------------------------------

    def measure_bands(self):
        runs = [(band, level) for band in range(16) for level in VREG_POINTS]
        freq, current = self.ring_frequencies("bands", runs)
        size = len(VREG_POINTS)
        self.found["bands"] = {"vreg_v": list(VREG_POINTS),
                               "freq_hz": [freq[band * size:(band + 1) * size] for band in range(16)],
                               "current_a": [current[band * size:(band + 1) * size] for band in range(16)]}
        return self.found["bands"]

    def ring_current(self, band, vreg):
        bands = self.found["bands"]
        return float(np.polyval(np.polyfit(bands["vreg_v"], bands["current_a"][band], 2), vreg))

    # --------------------------------------------------------------------------
    # VREFC table and fine ratio
    # --------------------------------------------------------------------------

    def measure_vrefc(self, mode=7):
        bands = self.found["bands"]
        band = choose_band(bands["freq_hz"], target(mode))
        vreg, _, _ = ring_fit(bands["vreg_v"], bands["freq_hz"][band], target(mode))
        current = self.ring_current(band, vreg)
        found = spice.values(self.simulate("supply_codes", self.supply_deck(32, current, vreg)))
        raw = np.array([found.get(f"vreg{code}", math.nan) for code in range(64)])
        table, false_points = supply_line(raw)
        pre = [found.get(f"pre{k}v", math.nan) for k in (1, 2, 3)]
        if not all(map(math.isfinite, pre)):
            raise SimulationError("the bias gave no PRE1 to PRE3")
        sweep = self.read_sweep()
        ratio, sweep_false = fine_ratio(sweep[:, 0], sweep[:, 1], pre[0])
        self.found["vrefc"] = {"vreg_v": [float(v) for v in table], "false_points": false_points + sweep_false, "load_a": current}
        self.found["fine_ratio"] = ratio
        self.found["pre_v"] = [float(v) for v in pre]

    def read_sweep(self):
        path = self.folder / "vc1_sweep.txt"
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
        try:
            data = np.loadtxt(path, skiprows=1, ndmin=2)
        except ValueError as error:
            raise SimulationError(f"{path}: {error}") from None
        if data.shape[0] < 5 or data.shape[1] < 2 or not np.all(np.isfinite(data)):
            raise SimulationError(f"{path} is garbled")
        return data[:, :2]

    # --------------------------------------------------------------------------
    # Presets per mode: band, VREG, VREFC, VC1
    # --------------------------------------------------------------------------

    def find_frequency_presets(self, modes):
        bands, table = self.found["bands"], np.array(self.found["vrefc"]["vreg_v"])
        pre1 = self.found["pre_v"][0]
        presets = {}
        for mode in modes:
            band = choose_band(bands["freq_hz"], target(mode))
            vreg, slope, _ = ring_fit(bands["vreg_v"], bands["freq_hz"][band], target(mode))
            presets[mode] = {"band": band, "vreg": vreg, "slope": slope,
                             "band_mhz": [round(f[1] / 1e6, 1) for f in bands["freq_hz"]]}

        # VREG for the target by secant steps on the ring alone
        for attempt in range(2):
            runs = [(presets[mode]["band"], presets[mode]["vreg"]) for mode in modes]
            checks, currents = self.ring_frequencies(f"vreg_check{attempt}", runs, stop=60e-9)
            for mode, check, current in zip(modes, checks, currents):
                p = presets[mode]
                p["vreg"] += (target(mode) - check) / p["slope"]
                p["ring_ua"] = current * 1e6
        for mode in modes:
            p = presets[mode]
            p["kt_ps_per_v"] = 1e12 * p["slope"] / target(mode) ** 2
            p["vrefc_dc"] = int(np.argmin(np.abs(table - p["vreg"])))
            p["pre1"] = pre1

        # The running ring draws its current in edges, so VREG sits off its DC
        # value. A VC1 pair on the whole free-running ring at the DC code gives
        # that offset and the fine gain, and the code is moved to take it up.
        runs = [(presets[mode]["band"], presets[mode]["vrefc_dc"], pre1 + side) for mode in modes for side in (-0.04, 0.04)]
        pairs = self.frequencies("vc1_pair", runs)
        for index, mode in enumerate(modes):
            p = presets[mode]
            low, high = pairs[2 * index], pairs[2 * index + 1]
            gain = (high - low) / 0.08
            if gain <= 0:
                raise SimulationError(f"mode {mode}: the ring does not speed up with VC1")
            error = ((low + high) / 2 - target(mode)) / p["slope"]
            p["vrefc"] = int(np.argmin(np.abs(table + error - p["vreg"])))
            p["vreg_dynamic_mv"] = error * 1e3
            p["fine_gain_mhz_per_v"] = gain / 1e6
            moved = (table[p["vrefc"]] - table[p["vrefc_dc"]]) * p["slope"]
            p["vc1"] = pre1 + (target(mode) - (low + high) / 2 - moved) / gain

        # One secant step on VC1 at the final code. The code moves VREG under
        # the running ring by less than its DC table says, so the first check
        # can be 5 % off; the second gives the frequency that goes with VC1.
        # Where the step is 20 mV or more, the two checks also give the fine
        # gain at the final code in place of the one at the DC code.
        for attempt in range(2):
            runs = [(presets[mode]["band"], presets[mode]["vrefc"], presets[mode]["vc1"]) for mode in modes]
            for mode, check in zip(modes, self.frequencies(f"vc1_check{attempt}", runs)):
                p = presets[mode]
                if attempt == 0:
                    p["first_check"] = (p["vc1"], check)
                    p["vc1"] += (target(mode) - check) / (p["fine_gain_mhz_per_v"] * 1e6)
                else:
                    moved = p["vc1"] - p["first_check"][0]
                    if abs(moved) >= 0.02 and (check - p["first_check"][1]) / moved > 0:
                        p["fine_gain_mhz_per_v"] = (check - p["first_check"][1]) / moved / 1e6
                    p.pop("first_check")
                p["free_run_mhz"] = check / 1e6
        for mode in modes:
            presets[mode].pop("slope")
            self.presets.setdefault(mode, {}).update(presets[mode])

    def supply_state(self, mode, settle=100e-9):
        """Settled node voltages of bias, VREFC DAC and LDO with the ring
        running, and the VC1 that puts the settled free ring on the target.

        A whole-loop run that starts from a DC point with the ring held still
        leaves the LDO's pass device nearly off, and VREG sags for longer than
        the run. Under the running ring the LDO's source node then creeps with
        a time constant of about half a microsecond, which the presets do not
        wait for, so VREG keeps falling through a transistor run and the free
        ring runs slow. Each node is sampled three times 100 ns apart and taken
        to its settled level, the ring is run again from there, and VC1 is
        found by a secant between two such settled runs. The injected ring
        then sets the final VC1 (injected_supply).
        """
        p = self.presets[mode]
        nodes = self.supply_nodes(mode)
        trials = [p["vc1"], p["vc1"] + SETTLE_VC1_STEP]

        def settle_run(vc1, part):
            state = self.state_after(f"supply_creep{mode}_{part}", mode, nodes, vc1, None, (1e-7, 2e-7, 3e-7))
            levels = {node: settled_level(*samples) for node, samples in state.items()}
            frequency, after = self.state_after(f"supply_settled{mode}_{part}", mode, nodes, vc1, levels, (settle,),
                                                frequency=True)
            return frequency, {node: samples[0] for node, samples in after.items()}

        part = self.part
        with futures.ThreadPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(self.timed, part, settle_run, vc1, index) for index, vc1 in enumerate(trials)]
            (low_f, low_state), (high_f, high_state) = [job.result() for job in jobs]
        if not high_f > low_f:
            raise SimulationError(f"mode {mode}: the settled ring does not speed up with VC1")
        share = (target(mode) - low_f) / (high_f - low_f)
        vc1 = trials[0] + share * (trials[1] - trials[0])
        p["free_settled_vc1"] = vc1
        p["settled_gain_mhz_per_v"] = (high_f - low_f) / SETTLE_VC1_STEP / 1e6
        p["supply_state"] = {node: low_state[node] + share * (high_state[node] - low_state[node]) for node in nodes}
        p["vc1_settled"] = vc1

    def injected_supply(self, mode):
        """VC1 that puts the ring between injections on the target through a
        whole-loop run started from the settled state, and that ring's drift.

        The pulse and the slope paths draw current from VREG, so the state
        settled under the free ring sags again once injection starts (2.8 mV
        in the 110 ns of the whole-loop run at ss). The sag relaxes with the
        time constant of the LDO's degenerated pairs, near 0.5 us, and no
        single mode of a 300 ns injected run extrapolates it to rest. So the
        free ring's settled state is kept, and the injected ring is run from
        it at the slope balance for as long as the first transistor run. Its
        free period is read from E2 to E4 after each pulse, as DER2 reads it,
        and VC3 must be the balance, because at ss the slope window still acts
        between E2 and E4 (2.3 ps of period between VC3 0.9 V and 0.83 V). VC1
        is moved by the fine gain of the first 100 ns to put the middle of the
        run on the target, and the drift is kept for the model.
        """
        p = self.presets[mode]
        vc1, start = p["free_settled_vc1"], p["supply_state"]
        stop = INJECTED_RECORD
        edges = [T_REF * (k + 0.5) for k in range(round(stop / T_REF) + 1)]
        wave, pulses, sout, _ = self.locked_run(mode, f"supply_injected{mode}", stop, edges, f"{vc1:.6f}", f"{p['vc3']:.6f}",
                                                supply=start, samples=[("vreg", stop - 0.1e-9)])
        spans = free_periods(pulses, sout)
        kept = np.isfinite(spans) & (pulses > 2 * T_REF)
        if kept.sum() < 4:
            raise SimulationError(f"mode {mode}: the injected ring gave {kept.sum()} free periods after its start")
        line = np.polyfit(pulses[kept] - stop / 2, spans[kept], 1)
        middle, first = 1 / line[1], 1 / (line[1] - line[0] * stop / 2)
        gain = p["fine_gain_mhz_per_v"] * 1e6
        moved = (target(mode) - middle) / gain
        p["vc1_settled"] = vc1 + moved
        p["settled_mhz"] = middle / 1e6
        p["in_loop_hz"] = first + gain * moved
        p["in_loop_drift_per_s"] = -line[0] / line[1]
        p["injected_sag_mv"] = (start["vreg"] - wave["samples"][0]) * 1e3

        # The loop's first pulse is placed this far before a free edge, and
        # the model counts the phase error from it, so it must be the point
        # where the injection leaves the ring alone. The slope run's median
        # lies where its own ring needed correcting (27 ps earlier at ss).
        later = pulses > 1.5 * T_REF
        try:
            zero, _ = zero_realignment(pulses[later], sout, spans[later])
        except MeasureError as error:
            raise SimulationError(f"mode {mode}, lock point of the injected ring: {error}") from None
        p["pulse_to_e0_slope_ps"] = p["pulse_to_e0_ps"]
        p["pulse_to_e0_ps"] = zero * 1e12

    def tracking_vc1(self, mode, stop, steps=()):
        """PWL of VC1 that holds the injected ring on the target through a run
        of length stop from the settled supply, as ACC1 holds it in the loop.

        VC1 rises against the measured drift at the fine gain of the first
        100 ns, through the settled VC1 at the middle of the injected supply
        run. steps: (time, volts) added from that time on.
        """
        p = self.presets[mode]
        if "in_loop_drift_per_s" not in p and not steps:
            return f"{p['vc1_settled']:.6f}"
        ramp = -p.get("in_loop_drift_per_s", 0.0) * target(mode) / (p["fine_gain_mhz_per_v"] * 1e6)

        def level(moment):
            return p["vc1_settled"] + ramp * (moment - INJECTED_RECORD / 2) + sum(size for at, size in steps if moment >= at)

        moments = sorted({0.0, stop} | {at for at, _ in steps} | {at - 0.2e-9 for at, _ in steps})
        return "PWL(" + " ".join(f"{moment:.4e} {level(moment):.6f}" for moment in moments) + ")"

    def supply_nodes(self, mode):
        p = self.presets[mode]
        deck = self.free_run_deck([(p["band"], p["vrefc"], p["vc1"])], vreg=p["vreg"])
        log = self.simulate(f"supply_nodes{mode}", deck.split("\ntran ")[0] + "\nop\nprint all\nquit\n.endc\n.end\n")
        nodes = []
        for name in re.findall(r"(?m)^(\S+)\s+=\s+[-+]?\d\.\d+e[-+]\d+\s*$", log):
            node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
            if re.match(r"(xbias|xdac|xldo)\.|(vreg|vrefc|pre1|pre2|pre3|ibias)$", node, re.I) and "#" not in node:
                nodes.append(node.lower())
        if "vreg" not in nodes or "vrefc" not in nodes:
            raise SimulationError("the supply operating point gave no VREG or VREFC")
        return nodes

    def state_after(self, name, mode, nodes, vc1, start, times, frequency=False):
        """Node voltages at each of times on the free ring at vc1, started from
        the DC point or from start. With frequency, also the ring's frequency
        over the 40 ns before the first time."""
        p = self.presets[mode]
        deck = self.free_run_deck([(p["band"], p["vrefc"], vc1)], vreg=p["vreg"])
        head, _ = deck.split("\ntran ", 1)
        if start is not None:
            levels = " ".join(f"v({node})={level:.6f}" for node, level in start.items())
            head = head.replace("\n.control", f"\n.ic {levels}\n.control", 1)
        tran = f"tran 5p {times[-1]:.4e} 0 {T_REF / mode / 50:.3e}"
        # The settled ring can run several percent slow, so at 500 MHz the 40 ns
        # window holds fewer than 20 of its cycles.
        cycles = min(20, int(0.8 * 40e-9 * target(mode)))
        measures, prints = [], []
        for k, node in enumerate(nodes):
            for j, moment in enumerate(times):
                measures.append(f"meas tran node{k}_{j} find v({node}) at={moment:.4e}")
                prints.append(f"print node{k}_{j}")
        if frequency:
            measures.append(f"meas tran period trig v(N5) val=0.6 td={times[0] - 40e-9:.4e} rise=1 "
                            f"targ v(N5) val=0.6 td={times[0] - 40e-9:.4e} rise={cycles + 1}")
            prints.append("print period")
        log = self.simulate(name, head + "\n" + tran + "\n" + "\n".join(measures + prints) + "\nquit\n.endc\n.end\n")
        found = spice.values(log)
        missing = [node for k, node in enumerate(nodes) for j in range(len(times)) if f"node{k}_{j}" not in found]
        if missing:
            raise SimulationError(f"{name}: the running supply gave no value for {', '.join(missing[:3])}")
        state = {node: [found[f"node{k}_{j}"] for j in range(len(times))] for k, node in enumerate(nodes)}
        if not frequency:
            return state
        if not found.get("period", 0) > 0:
            raise SimulationError(f"{name}: the free ring gave no period")
        return cycles / found["period"], state

    # --------------------------------------------------------------------------
    # LDO: VC1 step response under the running ring
    # --------------------------------------------------------------------------

    def measure_ldo(self, mode=7):
        """VC1 step under the free ring, from the settled supply where it was measured."""
        p = self.presets[mode]
        vc1 = p.get("vc1_settled", p["vc1"])
        stop = LDO_SETTLE + LDO_RECORD
        tables = [self.folder / "ldo_flat.txt", self.folder / "ldo_step.txt"]
        hold = f"PWL(0 {vc1:.6f} {stop:.4e} {vc1:.6f})"
        control = ["set noaskquit", "set wr_singlescale", "set wr_vecnames"] + self.code_alters(p["band"], p["vrefc"])
        for table, step in zip(tables, (0.0, LDO_STEP_V)):
            level = vc1 + step
            control += [f"alter @vvc1[pwl] = [ 0 {vc1:.6f} {LDO_SETTLE:.4e} {vc1:.6f} {LDO_SETTLE + 50e-12:.4e} {level:.6f} {stop:.4e} {level:.6f} ]",
                        f"tran 5p {stop:.4e} 0 {T_REF / mode / 50:.3e}",
                        f"wrdata {table} v(VREG)"]
        body = self.free_run_body(p["vreg"], hold)
        if "supply_state" in p:
            body.append(".ic " + " ".join(f"v({node})={level:.6f}" for node, level in p["supply_state"].items()))
        deck = self.deck("VC1 step response of the LDO under the running ring", "\n".join(body), "\n".join(control))
        self.simulate("ldo_step", deck)
        period = T_REF / mode
        waves = [spice.read_table(table) for table in tables]
        grid_flat, flat = period_average(waves[0]["time"], waves[0]["v(vreg)"], period)
        grid_step, stepped = period_average(waves[1]["time"], waves[1]["v(vreg)"], period)
        grid = grid_flat[(grid_flat >= LDO_SETTLE - 10e-9) & (grid_flat <= grid_step[-1])]
        response = np.interp(grid, grid_step, stepped) - np.interp(grid, grid_flat, flat)
        time_s = grid - LDO_SETTLE
        after = time_s >= 0
        gain, tau, delay = step_fit(time_s[after], response[after], LDO_STEP_V)
        settled = float(np.mean(response[time_s >= time_s[-1] - 20e-9])) / LDO_STEP_V
        self.found["ldo"] = {"time_s": [float(t) for t in time_s[after]], "vreg_v": [float(v) for v in response[after]],
                             "step_v": LDO_STEP_V, "mode": mode, "averaged_s": period,
                             "fit": {"gain": gain, "tau_s": tau, "delay_s": delay, "settled_gain": settled}}

    # --------------------------------------------------------------------------
    # Delay line
    # --------------------------------------------------------------------------

    def delay_deck(self, runs, stop=DELAY_STOP):
        """The delay line on its own loads and its reference, driven by SOUT-like edges. runs: [(code, vc2)].

        The second rising edge is measured, 2 to 9 ps closer to the settled
        delay than the first. VC2 is set by alter between runs, because the
        line's bias takes tens of nanoseconds to follow a step of VC2.
        """
        fixed = {"VSS": 0, "EN": 1, "OSC": 0, "SEL": 0, "DIV_EN": 0}
        body = [fixture.flat(["XBIAS", "XVCDL", "XBBPD", "XDIV"]), fixture.levels(fixed),
                "VK0 K0 0 0", "VK1 K1 0 0", "VK2 K2 0 0", "VVC2 VC2 0 0.9",
                "VSRC src 0 PULSE(0 {vdd} 1n 60p 60p 4.94n 10n)", "RSRC src SOUT 200"]
        control = ["set noaskquit"]
        for index, (code, vc2) in enumerate(runs):
            bits = fixture.code_bits("K", code, 3)
            control += [f"alter v{bit.lower()} dc = {self.vdd * state}" for bit, state in bits.items()]
            control += [f"alter vvc2 dc = {vc2}", f"tran 5p {stop:.4e} 0 20p",
                        f"meas tran tau trig v(SOUT) val={self.vdd / 2} rise=2 targ v(SVCDL) val={self.vdd / 2} rise=2",
                        f"let tau{index} = tau", f"print tau{index}"]
        # gmin stepping can leave the line's bias on a false operating point
        return self.deck("delay line", "\n".join(body), "\n".join(control), TOLERANCES + " gminsteps=0")

    def measure_delay(self):
        def deck(group, part):
            found = spice.values(self.simulate(f"delay_{part}", self.delay_deck(group)))
            return [found.get(f"tau{index}", math.nan) for index in range(len(group))]

        runs = [(code, vc2) for code in range(8) for vc2 in VC2_GRID]
        taus = self.each_group(deck, runs)
        if not all(map(math.isfinite, taus)):
            raise SimulationError("delay: a run gave no delay")
        size = len(VC2_GRID)
        self.found["delay"] = {"vc2_v": list(VC2_GRID), "tau_s": [taus[code * size:(code + 1) * size] for code in range(8)]}

    def find_delay_code(self, modes):
        delay = self.found["delay"]
        middle = delay["vc2_v"].index(VC2_MIDDLE)
        for mode in modes:
            goal = 2 / target(mode)
            code = int(np.argmin([abs(row[middle] - goal) for row in delay["tau_s"]]))
            vc2, slope, inside = delay_point(delay["vc2_v"], delay["tau_s"][code], goal)
            self.presets.setdefault(mode, {}).update(
                delay_code=code, delay_ns=[round(row[middle] * 1e9, 4) for row in delay["tau_s"]],
                vc2_coarse=vc2, vc2_inside=inside, tau_slope_ns_per_v=slope * 1e9)

    # --------------------------------------------------------------------------
    # Accumulators
    # --------------------------------------------------------------------------

    def pump_deck(self, start=None, unbiased=True, stop=None):
        """The three accumulators with their pulse generator and bias, as in the top level.

        Windows and DER come from PWL sources through kit inverters. With
        unbiased, a second pulse generator drives a copy of each pump whose bias
        input is grounded, which gives the charge that a pulse moves with no
        pump current. A 2 uA, 10 ns charge from an ideal source calibrates each
        capacitance. stop ends the run early, for a reading of the first pulses.

        start: (bias nodes, VC1 to VC3) of the loop's operating point, from
        which the run starts with PRESET low. Without it, PRESET takes every
        control to its preset level in the first 5 ns.
        """
        pattern = PUMP_PULSES + "UUDD"
        gear_on = PUMP_START + len(PUMP_PULSES) * T_REF - T_REF / 2
        last = PUMP_START + (len(pattern) - 1) * T_REF + max(WINDOWS.values())
        gear_off = last + 12e-9
        stop = last + 50e-9 if stop is None else stop
        edge = 50e-12
        fixed = {"VSS": 0, "EN": 1, "EN1": 1, "EN2": 1, "EN3": 1}
        elements = fixture.top_elements()
        body = [fixture.flat(PUMPS), fixture.levels(fixed), self.kit_cell(INVERTER)]
        if unbiased:
            body.append("XPULSESR VDD VSS IBIAS W1 W2 W4 EN1 EN2 EN3 P1R P2R P3R accpulse")
        for name, shift in WINDOWS.items():
            points = ["0 {vdd}"]
            for k in range(len(pattern)):
                fall = PUMP_START + k * T_REF + shift
                points += [f"{fall - 700e-12:.4e} {{vdd}}", f"{fall - 700e-12 + edge:.4e} 0",
                           f"{fall - edge:.4e} 0", f"{fall:.4e} {{vdd}}"]
            body += [f"V{name}IN {name.lower()}in 0 PWL({' '.join(points)})",
                     f"X{name}DRV {name.lower()}in VSS VSS VDD VDD {name} {INVERTER}"]

        # DER = 1 pulls VC down; the inverter flips the source
        source = lambda direction: "{vdd}" if direction == "U" else "0"
        points = [f"0 {source(pattern[0])}"]
        for k in range(1, len(pattern)):
            at = PUMP_START + k * T_REF - 4e-9
            points += [f"{at:.4e} {source(pattern[k - 1])}", f"{at + edge:.4e} {source(pattern[k])}"]
        for k in (1, 2, 3):
            body += [f"VDER{k}IN der{k}in 0 PWL({' '.join(points)})",
                     f"XDER{k}DRV der{k}in VSS VSS VDD VDD DER{k} {INVERTER}"]
        body.append(f"VGEAR GEAR 0 PWL(0 0 {gear_on:.4e} 0 {gear_on + edge:.4e} {{vdd}} {gear_off:.4e} {{vdd}} {gear_off + edge:.4e} 0)")
        if start is None:
            body.append(f"VPRESET PRESET 0 PWL(0 {{vdd}} 5n {{vdd}} {5e-9 + edge:.4e} 0)")
        else:
            bias, controls = start
            levels = dict(bias) | {f"vc{k}": level for k, level in enumerate(controls, 1)}
            levels |= {f"vc{k}r": level for k, level in enumerate(controls, 1)}
            body += ["VPRESET PRESET 0 0", ".ic " + " ".join(f"v({node})={level:.6f}" for node, level in levels.items())]
        for k in (1, 2, 3):
            body.append(f"ICAL{k} 0 VC{k} PWL(0 0 40n 0 {40e-9 + edge:.4e} {PUMP_CAL_A} {40e-9 + PUMP_CAL_S:.4e} {PUMP_CAL_A} {40e-9 + PUMP_CAL_S + edge:.4e} 0)")
            if unbiased:
                body.append(unbiased_copy(elements[f"XACC{k}"], k))
        table = self.folder / "pumps.txt"
        columns = "v(VC1) v(VC2) v(VC3)" + (" v(VC1R) v(VC2R) v(VC3R)" if unbiased else "")
        control = ["set noaskquit", "set wr_singlescale", "set wr_vecnames",
                   f"tran 1p {stop:.4e} 0 100p",
                   f"wrdata {table} {columns}"]
        return self.deck("accumulator charge per pulse", "\n".join(body), "\n".join(control), PUMP_OPTIONS), pattern, stop

    def measure_pumps(self):
        """Pump steps at the loop mode's operating point: VC1 at its settled
        level, VC2 at the delay line's coarse point, VC3 at its preset, and
        the bias from the settled supply."""
        start = None
        mode = max(self.presets)
        p = self.presets[mode]
        if "supply_state" in p:
            bias = {node: level for node, level in p["supply_state"].items() if re.match(r"xbias\.|(ibias|pre[123])$", node)}
            start = (bias, (p["vc1_settled"], p["vc2_coarse"], self.found["pre_v"][2]))
        deck, pattern, stop = self.pump_deck(start)
        self.simulate("pumps", deck)
        wave = spice.read_table(self.folder / "pumps.txt")
        self.found["pumps"] = {f"acc{k}": pump_charges(wave["time"], wave[f"v(vc{k})"], wave[f"v(vc{k}r)"], pattern,
                                                       PUMP_START + WINDOWS[window], T_REF)
                               for k, window in ((1, "W1"), (2, "W4"), (3, "W2"))}

    # --------------------------------------------------------------------------
    # Injected ring: slope, realignment and lock range
    # --------------------------------------------------------------------------

    def injected_deck(self, mode, title, stop, edges, vc1, vc3, table, state=None, length=None, supply=None, samples=()):
        """The injected ring on its own LDO, bias and DAC, whose nodes start
        from a settled supply state (supply, by default the mode's).

        vc1 and vc3 are source values or PWL. length: end of the reference's
        waveform where the run stops before its edges do. samples: (node,
        time) pairs printed as sample0, sample1, ...
        """
        p = self.presets[mode]
        supply = p.get("supply_state") if supply is None else supply
        if not supply:
            raise SimulationError(f"mode {mode}: the injected ring needs the settled supply state first")
        fixed = {"VSS": 0, "EN": 1, "INJ_EN": 1} | fixture.code_bits("B", p["band"], 4) | fixture.code_bits("C", p["vrefc"], 6)
        # Only SOUT is measured, so the customer's clkbuf_16 at CLK_OUT is
        # replaced by its pin capacitance (7.4 fF, kit Liberty at tt) beside the
        # 150 fF route. The cell itself took 40 % of the run.
        body = [fixture.flat(SUPPLY + INJECTED), fixture.levels(fixed),
                fixture.reference("REF_CLK", edges, max(stop, length or 0.0)),
                "CROUTE CLK_OUT 0 150f", "CLOADPIN CLK_OUT 0 7.4f",
                f"VVC1 VC1 0 {vc1}", f"VVC3 VC3 0 {vc3}", self.ring_start(state=state),
                ".ic " + " ".join(f"v({node})={level:.6f}" for node, level in supply.items())]
        control = ["set wr_singlescale", "set wr_vecnames", "set noaskquit",
                   f"tran 5p {stop:.4e} 0 {T_REF / mode / STEPS_A_PERIOD:.3e}",
                   f"wrdata {table} v(PULSE) v(SOUT) v(VC3) v(VREG)"]
        for index, (node, moment) in enumerate(samples):
            control += [f"meas tran sample{index} find v({node}) at={moment:.4e}", f"print sample{index}"]
        return self.deck(title, "\n".join(body), "\n".join(control))

    def injected_run(self, mode, name, stop, edges, vc1, vc3, state=None, delay=0.0, supply=None, samples=()):
        """delay moves every reference edge. The samples, where asked for, are
        returned in wave["samples"]."""
        table = self.folder / f"{name}.txt"
        edges = [edge + delay for edge in edges]
        log = self.simulate(name, self.injected_deck(mode, name.replace("_", " "), stop, edges, vc1, vc3, table, state,
                                                     supply=supply, samples=samples))
        wave = spice.read_table(table)
        if samples:
            found = spice.values(log)
            missing = [node for index, (node, _) in enumerate(samples) if f"sample{index}" not in found]
            if missing:
                raise SimulationError(f"{name}: no value for {', '.join(missing[:3])}")
            wave["samples"] = [found[f"sample{index}"] for index in range(len(samples))]
        t = wave["time"]
        pulses = edge_times(t, wave["v(pulse)"], self.vdd / 2, "rise")
        sout = edge_times(t, wave["v(sout)"], self.vdd / 2, "rise")
        return wave, pulses, sout

    def start_delay(self, mode, name, vc1, vc3, state, supply=None):
        """Delay of the reference edges that meets the free ring at the right lock point.

        The N1-N2 switch has two stable points, and the wrong one can draw the
        ring from more than half a ring period: at tt, 700 MHz, starts whose
        first pulse met the ring 0.17 and 0.53 ring periods before E0 both went
        to 0.33, while a start at 0.97 went to 0.77. So neither a flipped start
        nor a reference moved by half a period is sure to land right. The deck
        is run up to the first pulse, where the free ring's edges and the pulse
        are found, and the edges are moved so that the first pulse comes
        RIGHT_TARGET ring periods before a free edge of SOUT.
        """
        period = 1 / target(mode)
        stop = T_REF / 2 + 0.1 * period + 0.5e-9
        table = self.folder / f"{name}_start.txt"
        deck = self.injected_deck(mode, f"{name} start", stop, [T_REF / 2], vc1, vc3, table, state, length=2 * T_REF,
                                  supply=supply)
        self.simulate(f"{name}_start", deck)
        wave = spice.read_table(table)
        t = wave["time"]
        pulses = edge_times(t, wave["v(pulse)"], self.vdd / 2, "rise")
        sout = edge_times(t, wave["v(sout)"], self.vdd / 2, "rise")
        try:
            return placing_delay(pulses, sout, period, RIGHT_TARGET * period)
        except MeasureError as error:
            raise SimulationError(f"{name}, start run: {error}") from None

    def locked_run(self, mode, name, stop, edges, vc1, vc3, start=None, judged=slice(2, None), supply=None, samples=()):
        """An injected run that must lock with E0 more than RIGHT_PHASE ring periods after PULSE.

        start is (ring state, reference delay). Without it, the delay is found
        by start_delay, and where the ring still locks on the wrong point the
        run is repeated with the reference moved by half a ring period, as the
        logic's retry meets the ring at another phase. The lock point is judged
        over the pulses in judged. Returns the wave, pulses, SOUT edges and the
        start used.
        """
        p = self.presets[mode]
        if start is not None:
            starts = [start]
        else:
            state = p.get("ring_start", RING_START)
            delay = self.start_delay(mode, name, vc1, vc3, state, supply)
            starts = [(state, delay), (state, (delay + 0.5 / target(mode)) % (1 / target(mode)))]
        runs = []
        for index, (state, delay) in enumerate(starts):
            wave, pulses, sout = self.injected_run(mode, f"{name}_{state}{'_half' if index else ''}", stop, edges,
                                                   vc1, vc3, state, delay, supply, samples)
            first = [sout[sout > pulse][0] - pulse for pulse in pulses[judged] if np.any(sout > pulse)]
            if not first:
                continue
            if np.median(first) > RIGHT_PHASE / target(mode):
                return wave, pulses, sout, (state, delay)
            runs.append((float(np.median(first)), wave, pulses, sout, (state, delay)))
        if not runs:
            raise SimulationError(f"{name}: the injected ring gave no SOUT edge after PULSE")
        # Neither start reached the right phase: the later lock point is kept and reported
        late = max(runs, key=lambda run: run[0])
        self.phase_misses.append((mode, name, late[0] * target(mode)))
        return late[1], late[2], late[3], late[4]

    def find_slope_balance(self, mode):
        """Ramps VC3 under injection and fits delta = (E2 - E0) - (E4 - E2) against it.

        The ring is locked at the ramp's low end for SLOPE_LOCK periods on the
        right lock point (locked_run), then VC3 ramps over SLOPE_SPAN.
        """
        p = self.presets[mode]
        start, stop = SLOPE_LOCK * T_REF, SLOPE_PERIODS * T_REF
        edges = [T_REF * (k + 0.5) for k in range(SLOPE_PERIODS + 1)]
        ramp = f"PWL(0 {SLOPE_SPAN[0]} {start:.4e} {SLOPE_SPAN[0]} {stop:.4e} {SLOPE_SPAN[1]})"
        wave, pulses, sout, (state, _) = self.locked_run(mode, f"slope{mode}", stop, edges, f"{p['vc1_settled']:.6f}", ramp)
        pulses = pulses[(pulses > start) & (pulses < stop - T_REF)]
        if pulses.size < 5:
            raise SimulationError(f"slope, mode {mode}: too few pulses")
        t = wave["time"]
        first, deltas, vc3 = [], [], []
        for pulse in pulses:
            after = sout[sout > pulse][:5]
            if after.size == 5:
                first.append(after[0] - pulse)
                deltas.append((after[2] - after[0]) - (after[4] - after[2]))
                vc3.append(np.interp(pulse, t, wave["v(vc3)"]))
        # A ring that slips a cycle during the ramp (a lock range narrower than
        # the ramp's pull) is fitted on the periods before the slip, and the
        # slip is reported.
        held = held_before_slip(first, T_REF / mode)
        if held < len(first):
            self.slips.append((mode, f"slope{mode}", vc3[held], held))
        first, deltas, vc3 = first[:held], deltas[:held], vc3[:held]
        p["pulse_to_e0_ps"] = float(np.median(first)) * 1e12
        p["ring_start"] = state
        slope, offset, balance, balanced = slope_line(vc3, deltas)
        p.update(vc3=balance, vc3_balanced=balanced, delta_fit_ps=[slope * 1e12, offset * 1e12],
                 delta_span_ps=[round(min(deltas) * 1e12, 3), round(max(deltas) * 1e12, 3)])

    def measure_beta(self, mode):
        """Realignment fraction against phase error on the locked ring.

        The reference is stepped by +e and back by -e for each error, so each
        size is seen with both signs. The injected ring settles over ten or
        more periods from its start, so every phase is taken against a second
        run without steps, and each step lands before the ring has relocked
        from the one before.
        """
        p = self.presets[mode]
        shifts, steps = [], []
        offset, k = 0.0, BETA_LOCK
        for error in BETA_ERRORS:
            for size in (error, -error):
                offset += size
                steps.append(k)
                shifts += [offset] * BETA_SPACING
                k += BETA_SPACING
        periods = BETA_LOCK + len(shifts) + 1
        stop = (periods + 0.5) * T_REF + 0.2e-9
        edges = [T_REF * (k + 0.5) + (shifts[k - BETA_LOCK] if BETA_LOCK <= k < BETA_LOCK + len(shifts) else 0.0)
                 for k in range(periods + 1)]
        plain = [T_REF * (k + 0.5) for k in range(periods + 1)]
        vc1, vc3 = self.tracking_vc1(mode, stop), f"{p['vc3']:.6f}"
        _, ref_pulses, ref_sout, start = self.locked_run(mode, f"beta{mode}_ref", stop, plain, vc1, vc3)
        _, pulses, sout, _ = self.locked_run(mode, f"beta{mode}", stop, edges, vc1, vc3, start=start)
        if pulses.size < periods or ref_pulses.size < periods:
            raise SimulationError(f"beta, mode {mode}: {min(pulses.size, ref_pulses.size)} pulses of {periods}")
        pulses, ref_pulses = pulses[:periods], ref_pulses[:periods]
        phases = injected_phases(pulses, sout, T_REF / mode)
        ref_phases = injected_phases(ref_pulses, ref_sout, T_REF / mode)
        errors, betas = realignment(pulses, phases, ref_pulses, ref_phases, steps)
        # Beyond about an eighth of a ring period the pulse can push the ring
        # away from lock (beta <= 0). The model's curve keeps the points that
        # realign, and the whole curve is kept beside it.
        order = np.argsort(errors)
        errors, betas = errors[order], betas[order]
        inside = (betas > 0) & (betas <= 1)
        p["beta"] = {"error_s": [float(e) for e in errors[inside]], "beta": [float(b) for b in betas[inside]],
                     "sign": "error > 0 is a late ring"}
        p["beta_wide"] = {"error_s": [float(e) for e in errors], "beta": [float(b) for b in betas]}

    def measure_lock_range(self, mode):
        """Lock range from the realignment curve: the largest realignment of the
        beta run bounds the offset that the ring can hold. The hold itself is
        the injection bench's row."""
        p = self.presets[mode]
        low, high = realignment_range(p["beta_wide"]["error_s"], p["beta_wide"]["beta"], T_REF, T_REF / mode)
        p["lock_range"] = [low, high]

    # --------------------------------------------------------------------------
    # Ring noise: ISF kicks and .noise at the cycle's bias points
    # --------------------------------------------------------------------------

    def measure_noise(self, mode=7):
        p = self.presets[mode]
        self.found["noise"] = self.ring_noise(mode, p["band"], p["vreg"], p["vc3"])

    def ring_noise(self, mode, band, vreg, vc3, count=NOISE_KICKS):
        """Impulse sensitivity of the free ring at a band and VREG, and the noise current at N1.

        count charge kicks into N1 are spaced four ring periods and a count-th
        apart, so that they walk once through the cycle. Each kick's bias point
        (N1 to N5 of the run without kicks) is then frozen, and .noise gives the
        current that the devices on N1 put into a noiseless sense resistor.
        """
        ring = T_REF / mode
        spacing = 4 * ring + ring / count
        kicks = [5e-9 + k * spacing for k in range(count)]
        stop = kicks[-1] + 4.5 * ring
        current = NOISE_CHARGE / 15e-12
        points = ["0 0"]
        for kick in kicks:
            points += [f"{kick:.6e} 0", f"{kick + 5e-12:.6e} {current:.6e}", f"{kick + 15e-12:.6e} {current:.6e}", f"{kick + 20e-12:.6e} 0"]
        fixed = {"VSS": 0, "INJ_EN": 0, "PULSE": 0, "VC3": vc3} | fixture.code_bits("B", band, 4)
        body = [fixture.flat(["XRING", "XBANK", "XSHIFT"]), fixture.levels(fixed), f"VVREG VREG 0 {vreg:.6f}",
                "IKICK 0 N1 PWL(0 0 1 0)", self.ring_start(state=RING_START)]
        tables = [self.folder / "isf_free.txt", self.folder / "isf_kicked.txt"]
        control = ["set noaskquit", "set wr_singlescale", "set wr_vecnames",
                   f"tran 1p {stop:.4e} 0 {ring / 200:.3e}", f"wrdata {tables[0]} v(N1) v(N2) v(N3) v(N4) v(N5)",
                   f"alter @ikick[pwl] = [ {' '.join(points)} ]",
                   f"tran 1p {stop:.4e} 0 {ring / 200:.3e}", f"wrdata {tables[1]} v(N1)"]
        self.simulate("isf", self.deck("impulse sensitivity of the free ring", "\n".join(body), "\n".join(control)))
        free, kicked = (spice.read_table(table) for table in tables)
        level = vreg / 2
        phases, shifts, order = isf_shifts(edge_times(free["time"], free["v(n1)"], level), edge_times(kicked["time"], kicked["v(n1)"], level),
                                           kicks, ring)

        # Noise current at N1 at each kick's bias point, white at 100 MHz and at 1 MHz for the flicker corner
        bias = [[float(np.interp(kick, free["time"], free[f"v(n{node})"])) for node in range(1, 6)] for kick in np.array(kicks)[order]]
        body = [fixture.flat(["XRING", "XBANK", "XSHIFT"]), fixture.levels(fixed), f"VVREG VREG 0 DC {vreg:.6f} AC 1",
                f"RSENSE N1 N1F {NOISE_SENSE} noisy=0", "VF1 N1F 0 0", "VF2 N2 0 0", "VF3 N3 0 0", "VF4 N4 0 0", "VF5 N5 0 0"]
        # Each analysis's figures are kept in const and its plots dropped,
        # because ngspice slows with every plot it keeps.
        control = ["set noaskquit"]
        for k, levels in enumerate(bias):
            control += [f"alter vf{node + 1} dc = {level:.6f}" for node, level in enumerate(levels)]
            control += ["noise v(N1) vvreg dec 1 1e6 1e8", "setplot const",
                        f"let white{k} = noise1.onoise_spectrum[2]", f"let flicker{k} = noise1.onoise_spectrum[0]", "destroy all"]
        # Printed after the last analysis, because the solver's notes on
        # stderr can otherwise split a printed line in the log.
        control += [f"print white{k} flicker{k}" for k in range(len(bias))]
        # KLU breaks .noise, so this deck keeps the default solver
        found = spice.values(self.simulate("ring_noise", self.deck("noise current at N1 over the cycle", "\n".join(body), "\n".join(control),
                                                                  "reltol=1e-4 abstol=1e-12 vntol=1e-6")))
        white = np.array([found.get(f"white{k}", math.nan) for k in range(len(bias))]) ** 2 / NOISE_SENSE ** 2
        flicker = np.array([found.get(f"flicker{k}", math.nan) for k in range(len(bias))]) ** 2 / NOISE_SENSE ** 2
        if not (np.all(np.isfinite(white)) and np.all(np.isfinite(flicker))) or np.any(white <= 0):
            raise SimulationError("a bias point gave no noise current at N1")
        weight = (shifts / NOISE_CHARGE) ** 2
        corner = max(0.0, 1e6 * (float(np.sum(flicker * weight) / np.sum(white * weight)) - 1))
        return {
            "ring_isf": {"time_s": [float(v) for v in phases], "shift_s_per_c": [float(v) for v in shifts / NOISE_CHARGE],
                         "nodes": 5, "mode": mode, "charge_c": NOISE_CHARGE},
            "sources": {"ring_white_a2_hz": [float(v) for v in white], "ring_flicker_corner_hz": corner,
                        "ring_1mhz_a2_hz": [float(v) for v in flicker]},
            "missing": "delay-line and detector noise (line_sigma_s, pd_sigma_s), LDO and reference noise are not measured",
            "estimate": "ISF from charge kicks and device noise from .noise at frozen bias points; an estimate",
        }

    # --------------------------------------------------------------------------
    # Whole corner
    # --------------------------------------------------------------------------

    def run(self, modes=MODES, parts=PARTS, supply_state=MODES):
        """Every part at this corner. Parts that need none of each other's
        results run side by side, JOBS ngspice runs at a time: the delay line
        beside the bands, presets and settled supply of each mode; then the
        slope balance and injected supply of each mode and the pumps; then the
        realignment and lock range of each mode, the LDO and the ring noise.
        Every injected run starts from its mode's settled supply."""
        def wanted(part):
            return part in parts

        with futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
            line = pool.submit(self.timed, "delay", self.measure_delay)
            self.timed("bands", self.measure_bands)
            self.timed("vrefc", self.measure_vrefc, max(modes))
            with self.timing("presets"):
                self.find_frequency_presets(modes)
            settling = [pool.submit(self.timed, "supply", self.supply_state, mode) for mode in supply_state]
            for job in settling:
                job.result()
            line.result()
            self.timed("delay", self.find_delay_code, modes)

            first = [pool.submit(self.slope_and_supply, mode) for mode in modes]
            if wanted("pumps"):
                first.append(pool.submit(self.timed, "pumps", self.measure_pumps))
            for job in first:
                job.result()

            second = [pool.submit(self.injected_parts, mode, wanted) for mode in modes]
            if wanted("ldo"):
                second.append(pool.submit(self.timed, "ldo", self.measure_ldo, max(modes)))
            if wanted("noise"):
                second.append(pool.submit(self.timed, "noise", self.deferred, "ring noise", self.measure_noise, max(modes)))
            for job in second:
                job.result()
        return self.measurements(modes)

    def slope_and_supply(self, mode):
        """Slope balance on the free ring's settled supply, then the VC1 of the injected ring at that balance."""
        self.timed("slope", self.find_slope_balance, mode)
        if "free_settled_vc1" in self.presets[mode]:
            self.timed("supply", self.injected_supply, mode)

    def injected_parts(self, mode, wanted):
        """Realignment and lock range of one mode, on its slope balance."""
        if wanted("beta"):
            self.timed("beta", self.measure_beta, mode)
        # The lock range and the noise feed no other part, so a failure there
        # is recorded and the bench goes on; it still exits non-zero.
        if wanted("range"):
            self.timed("range", self.deferred, f"lock range at N = {mode}", self.measure_lock_range, mode)

    def deferred(self, what, step, *arguments):
        try:
            step(*arguments)
        except (SimulationError, MeasureError) as error:
            self.failures.append(f"{what}: {error}")

    def measurements(self, modes):
        f = self.found
        result = {"corner": self.setting.corner, "vdd": self.vdd, "temp": corner_temperature(self.setting)}
        for key in ("bands", "vrefc", "fine_ratio", "pre_v", "ldo", "delay", "pumps"):
            if key in f:
                result[key] = f[key]
        result["modes"] = {str(mode): mode_entry(self.presets[mode]) for mode in modes}
        result["noise"] = f.get("noise", {"missing": "ring ISF and .noise at the cycle's bias points are not measured in this run"})
        result["cpu_s"] = {part: round(seconds, 1) for part, seconds in self.cpu.items()}
        if self.failures:
            result["failures"] = list(self.failures)
        if self.phase_misses:
            result["phase_misses"] = [{"mode": mode, "run": name, "pulse_to_e0_periods": round(lag, 3)}
                                      for mode, name, lag in self.phase_misses]
        if self.slips:
            result["slips"] = [{"mode": mode, "run": name, "vc3_v": round(float(level), 4), "periods_held": held}
                               for mode, name, level, held in self.slips]
        return result


# ------------------------------------------------------------------------------
# Accumulator charges from the pump waveform
# ------------------------------------------------------------------------------

def too_short(log_path):
    """True when every fault of a ring run's log is a period measure that found
    too few edges of N5 ('out of interval') and what follows from it."""
    if not log_path.is_file():
        return False
    log = log_path.read_text(errors="replace")
    problems = spice.check_log(log)
    return "out of interval" in log and all(
        "out of interval" in line or re.search(r"\bspan\b|\bfreq\d+\b", line) for line in problems)


def pump_charges(time, vc, vc_unbiased, pattern, first, period, cal_charge=PUMP_CAL_A * PUMP_CAL_S):
    """Charge per pulse of one accumulator from its VC waveform.

    first is the window edge of the first pulse, and VC is sampled 1.5 ns
    before each pulse and after the last. pattern holds 'U' and 'D', its last
    four in the acquisition gear, of which the first also carries the gear's
    own switching and is left out. The capacitance comes from the calibration
    charge between 40 and 50 ns. Leakage, positive where it discharges VC, is
    the drift over 15 to 35 ns in the tracking gear before any pulse. The
    drift 3 to 11 ns after the last pulse, with the gear still on, is given
    apart (gear_drift_a), because it holds the pump's settling as well.

    The residual is the part of a step common to up and down pulses, so that a
    pulse moves up_c + residual_c up or down_c - residual_c down. A pump with
    its bias input grounded (vc_unbiased) also floats its current-source nodes,
    whose charge then lands on VC, so its steps are given apart as an upper
    bound and do not enter the model's steps.
    """
    time = _times(time, 8, "time")
    vc, vc_unbiased = np.asarray(vc, dtype=float), np.asarray(vc_unbiased, dtype=float)
    if vc.shape != time.shape or vc_unbiased.shape != time.shape or not (np.all(np.isfinite(vc)) and np.all(np.isfinite(vc_unbiased))):
        raise MeasureError("the pump waveform is garbled")
    if set(pattern) - {"U", "D"} or len(pattern) < 8:
        raise MeasureError("the pulse pattern must hold U and D")
    last = first + (len(pattern) - 1) * period
    if time[-1] < last + 48e-9 or time[0] > 15e-9:
        raise MeasureError("the pump waveform does not span the run")

    def at(wave, when):
        return float(np.interp(when, time, wave))

    def leak(start, stop):
        return -cap * (at(vc, stop) - at(vc, start)) / (stop - start)

    drift = (at(vc, 35e-9) - at(vc, 15e-9)) / 20e-9
    cap = cal_charge / (at(vc, 55e-9) - at(vc, 35e-9) - drift * 20e-9)
    if not 0 < cap < 1e-9:
        raise MeasureError(f"capacitance {cap:.3g} F is not plausible")
    leak = -cap * drift
    gear_drift = -cap * (at(vc, last + 11e-9) - at(vc, last + 3e-9)) / 8e-9
    samples = [first + k * period - 1.5e-9 for k in range(len(pattern) + 1)]
    gear = len(pattern) - 4
    steps = np.diff([at(vc, s) for s in samples]) * cap + leak * period
    unbiased = np.diff([at(vc_unbiased, s) for s in samples]) * cap

    up = [steps[k] for k in range(gear) if pattern[k] == "U"]
    down = [-steps[k] for k in range(gear) if pattern[k] == "D"]
    gear_up = [steps[k] for k in range(gear + 1, len(pattern)) if pattern[k] == "U"]
    gear_down = [-steps[k] for k in range(gear + 1, len(pattern)) if pattern[k] == "D"]
    if not (up and down and gear_up and gear_down):
        raise MeasureError("the pattern needs up and down pulses in both gears")
    if min(up + down + gear_up + gear_down) <= 0:
        raise MeasureError("a pulse moved VC the wrong way")
    step_up, step_down = float(np.mean(up)), float(np.mean(down))
    residual = (step_up - step_down) / 2
    return {"up_c": step_up - residual, "down_c": step_down + residual,
            "gear_up_c": float(np.mean(gear_up)) - residual, "gear_down_c": float(np.mean(gear_down)) + residual,
            "residual_c": residual, "leak_a": leak, "cap_f": float(cap),
            "step_up_c": step_up, "step_down_c": step_down,
            "gear_step_up_c": float(np.mean(gear_up)), "gear_step_down_c": float(np.mean(gear_down)),
            "gear_drift_a": gear_drift, "unbiased_residual_c": float(np.mean(unbiased[:gear])),
            "up_spread_c": float(np.ptp(up)), "down_spread_c": float(np.ptp(down))}


def unbiased_copy(line, k):
    """The top level's line of ACC k with its own pulse, output and a grounded bias input."""
    tokens = line.split()
    nodes = {f"P{k}": f"P{k}R", "IBIAS": "VSS", f"VC{k}": f"VC{k}R"}
    if tokens[0].upper() != f"XACC{k}" or not set(nodes) <= {token.upper() for token in tokens}:
        raise SimulationError(f"the top level's XACC{k} does not connect P{k}, IBIAS and VC{k}")
    return " ".join([f"XACC{k}R"] + [nodes.get(token.upper(), token) for token in tokens[1:]])


# ------------------------------------------------------------------------------
# Output records
# ------------------------------------------------------------------------------

def corner_temperature(setting):
    if os.environ.get("SIGNOFF_TEMP"):
        return float(os.environ["SIGNOFF_TEMP"])
    match = re.search(r"(?m)^\.temp\s+(\S+)", setting.header.read_text())
    if not match:
        raise SimulationError(f"{setting.header} gives no temperature")
    return float(match[1])


def mode_entry(p):
    """The mode's record. Where the settled supply was measured, vc1_v is
    the settled VC1 and free_run_hz the ring between injections at the
    start of a run from that state, with the free run of the first 100 ns
    from the DC point kept beside them."""
    settled = "in_loop_hz" in p
    free_run = p["in_loop_hz"] / 1e6 if settled else p["free_run_mhz"]
    entry = {
        "band": p["band"], "vrefc": p["vrefc"], "vreg_v": p["vreg"], "vc1_v": p["vc1_settled"] if settled else p["vc1"],
        "fine_gain_hz_per_v": p["fine_gain_mhz_per_v"] * 1e6, "kt_s_per_v": p["kt_ps_per_v"] * 1e-12,
        "free_run_hz": free_run * 1e6, "dl_code": p["delay_code"], "vc2_v": p["vc2_coarse"],
        "tau_slope_s_per_v": p["tau_slope_ns_per_v"] * 1e-9, "vc3_v": p["vc3"],
        "delta_slope_s_per_v": p["delta_fit_ps"][0] * 1e-12,
        "delta_s": p["delta_fit_ps"][0] * 1e-12 * p["vc3"] + p["delta_fit_ps"][1] * 1e-12,
        "vc3_balanced": p["vc3_balanced"], "ring_start": p["ring_start"], "pulse_to_e0_s": p["pulse_to_e0_ps"] * 1e-12,
    }
    if settled:
        entry |= {"vc1_unsettled_v": p["vc1"], "free_run_unsettled_hz": p["free_run_mhz"] * 1e6,
                  "settled_gain_hz_per_v": p["settled_gain_mhz_per_v"] * 1e6}
    if "pulse_to_e0_slope_ps" in p:
        entry["pulse_to_e0_slope_s"] = p["pulse_to_e0_slope_ps"] * 1e-12
    for key in ("beta", "beta_wide", "lock_range", "supply_state", "vc1_settled", "settled_mhz",
                "free_settled_vc1", "in_loop_drift_per_s", "injected_sag_mv"):
        if key in p:
            entry[key] = p[key]
    return entry


def measure(setting, modes=MODES, parts=PARTS, supply_state=None):
    """The measurements of one corner, as the model reads them, every mode on its settled supply."""
    return Blocks(setting).run(modes, parts, modes if supply_state is None else supply_state)


def presets(setting, mode=7):
    """Presets of the whole transistor loop at one mode, with the keys of the loop bench."""
    blocks = Blocks(setting)
    blocks.run((mode,), parts=("presets",), supply_state=(mode,))
    result = dict(blocks.presets[mode])
    result["cpu_s"] = sum(blocks.cpu.values())
    return result
