# ==============================================================================
# plant.py  ring, delay line, detector and pumps per reference period
# ==============================================================================
"""Phase-domain plant of the clock multiplier, one reference period a call.

The edge and detector equations are those of the architecture (mazurka-clock
architecture, section 1). With T* = T_REF/N, T = T* + dT the ring period,
u = tau - 2T*, r the realignment of the injected edge E0 and delta the slope
shift after it, the detector inputs are the edge intervals less tau:

    x1 = (E1 - E-1) - tau = 2dT + r + delta - u     DER1, frequency loop
    x3 = (E2 - E0)  - tau = 2dT + delta - u         DER3, slope loop
    x2 = (E4 - E2)  - tau = 2dT - u                 DER2, offset loop

The phase error e of the free-running edge against its lock point is a state,
and the injection realigns by r = -beta(e) e (DR-14), so lock gives
r = -N dT - delta and x1 = -(N-2) dT - u (DR-2).
"""

import dataclasses
import math

import numpy as np
from scipy import special

from .parameters import T_REF, Parameters

LAWS = ("sign", "erf")
DIVIDE = 16
HISTORY = 16
VREG_MARGIN = 0.25


@dataclasses.dataclass
class Controls:
    en:      int = 0
    inj_en:  int = 0
    gear:    int = 0
    preset:  int = 0
    band:    int = 0
    vrefc:   int = 0
    dl_code: int = 0
    osc:     int = 0
    sel:     int = 0
    div_en:  int = 0
    en1:     int = 0
    en2:     int = 0
    en3:     int = 0

    def check(self):
        limits = {"band": 15, "vrefc": 63, "dl_code": 7}
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            high = limits.get(field.name, 1)
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= high:
                raise ValueError(f"control {field.name} = {value!r} is not an integer 0 to {high}")


@dataclasses.dataclass(frozen=True)
class Observation:
    der1:          int
    der2:          int
    der3:          int
    pol:           int
    div_edges:     tuple
    ring_hz:       float
    tau_s:         float
    vc1:           float
    vc2:           float
    vc3:           float
    phase_error_s: float
    x1:            float = math.nan
    x2:            float = math.nan
    x3:            float = math.nan
    r:             float = 0.0
    delta:         float = 0.0
    vreg:          float = math.nan
    cycles:        int = 0


class Plant:
    def __init__(self, parameters, mode, law="erf", seed=1, band_scale=1.0, drift_per_s=0.0, tau_scale=1.0,
                 start_inverted=False, sigma_s=None, start_phase_s=0.0):
        if not isinstance(parameters, Parameters):
            raise TypeError("parameters must be model.parameters.Parameters")
        if mode not in parameters.modes:
            raise ValueError(f"mode {mode!r} is not one of {sorted(parameters.modes)}")
        if law not in LAWS:
            raise ValueError(f"law {law!r} is not one of {LAWS}")
        self.parameters = parameters
        self.mode = parameters.modes[mode]
        self.ratio = mode
        self.law = law
        self.random = np.random.default_rng(seed)
        self.band_scale = band_scale
        self.drift_per_s = drift_per_s
        self.tau_scale = tau_scale
        self.inverted = bool(start_inverted)
        self.sigma = parameters.sigma_bbpd_s(mode)[0] if sigma_s is None else sigma_s

        # Accumulators start at their presets, as after power-up
        self.vc = list(parameters.pre_v)
        self.regulator = parameters.regulator.sampled(T_REF)
        self.regulator_state = None

        self.index = 0
        self.reference_shift = 0.0
        self.start_phase = start_phase_s
        self.next_edge = None
        self.history = []
        self.line_next_edge = None
        self.divider = 0
        self.carried = []
        self.carried_delayed = []
        self.injecting_before = False

    # --------------------------------------------------------------------------
    # Settings of a run
    # --------------------------------------------------------------------------

    def shift_reference(self, seconds):
        """Moves every later reference edge by seconds (a reference phase step)."""
        self.reference_shift += seconds

    def set_voltages(self, vc1=None, vc2=None, vc3=None):
        for k, value in enumerate((vc1, vc2, vc3)):
            if value is not None:
                self.vc[k] = float(value)

    @property
    def time(self):
        return self.index * T_REF

    # --------------------------------------------------------------------------
    # Ring supply and period
    # --------------------------------------------------------------------------

    def vreg_target(self, controls):
        return self.parameters.vreg_running(self.ratio, controls.vrefc, self.vc[0])

    def supply(self, controls):
        """Mean VREG over this period through the fitted regulator response (DR-23)."""
        ad, bd, cm, dm = self.regulator
        target = self.vreg_target(controls)
        if self.regulator_state is None:
            self.regulator_state = np.linalg.solve(np.eye(ad.shape[0]) - ad, bd) * target
        vreg = float(cm @ self.regulator_state + dm * target)
        self.regulator_state = ad @ self.regulator_state + bd * target
        return vreg

    def ring_period(self, controls, vreg):
        # The band table is only extrapolated a little past its VREG points,
        # because a quadratic fit turns over well outside them.
        window = self.parameters.band_vreg_v
        vreg = min(max(vreg, window[0] - VREG_MARGIN), window[-1] + VREG_MARGIN)
        frequency = self.parameters.ring_hz(controls.band, vreg) * self.band_scale
        frequency *= 1 + self.drift_per_s * self.time
        if frequency <= 0:
            raise ValueError(f"ring frequency {frequency:.3g} Hz at VREG {vreg:.3f} V")
        return 1.0 / frequency

    def tau(self, controls):
        return self.parameters.tau_s(controls.dl_code, self.vc[1]) * self.tau_scale

    # --------------------------------------------------------------------------
    # Injection
    # --------------------------------------------------------------------------

    def realign(self, e):
        """r = -beta(e) e, held inside the lock range where one was measured."""
        r = -self.mode.beta_at(e) * e
        if self.mode.lock_range:
            low, high = self.mode.lock_range
            r = min(max(r, low * T_REF), high * T_REF)
        return r

    # --------------------------------------------------------------------------
    # Detector
    # --------------------------------------------------------------------------

    def decide(self, x):
        if self.law == "sign":
            return int(x > 0)
        ones = 0.5 * (1.0 + special.erf(x / (math.sqrt(2.0) * self.sigma)))
        return int(self.random.random() < ones)

    # --------------------------------------------------------------------------
    # One reference period
    # --------------------------------------------------------------------------

    def period(self, controls):
        controls.check()
        start, stop = self.time, self.time + T_REF
        mode = self.mode
        running = bool(controls.en)
        injecting = running and bool(controls.inj_en)

        # A dropped injection comes back in the right phase
        if self.injecting_before and not injecting:
            self.inverted = False
        self.injecting_before = injecting

        if controls.preset:
            self.vc = list(self.parameters.pre_v)
        vreg = self.supply(controls)
        period = self.ring_period(controls, vreg)
        tau = self.tau(controls)
        delta = mode.delta_at(self.vc[2]) if injecting else 0.0

        if not running:
            self.next_edge = None
            self.line_next_edge = None
            self.divider = 0
            self.carried = []
            self.index += 1
            return Observation(0, 0, 0, 0, (), 1 / period, tau, *self.vc, math.nan, vreg=vreg)

        # Lock point of E0 after this period's PULSE
        pulse_to_e0 = max(mode.pulse_to_e0_s, 0.5 * period)
        lock = start + self.reference_shift + pulse_to_e0
        right = lock
        if injecting and self.inverted:
            lock += 0.5 * period

        # Free-running edges up to the one nearest the lock point
        if self.next_edge is None:
            self.next_edge = lock + self.start_phase
            self.history = [self.next_edge - k * period for k in range(HISTORY, 0, -1)]
        # A ring slower than N times the reference carries edges past the lock
        # point. They are taken back and placed again from E0, to avoid edges
        # running ahead of time while injection is off.
        ring_edges = [t for t in self.carried if t < lock - 0.5 * period]
        later = len(self.carried) - len(ring_edges)
        if later:
            self.next_edge = self.carried[len(ring_edges)]
            self.history = self.history[:-later]
        while self.next_edge < lock - 0.5 * period:
            ring_edges.append(self.next_edge)
            self.history.append(self.next_edge)
            self.next_edge += period

        # Realignment with the phase error as a state
        e = self.next_edge - lock
        r = self.realign(e) if injecting else 0.0
        e0 = self.next_edge + r
        e1 = e0 + period + delta
        edges = [e0, e1] + [e1 + k * period for k in range(1, 4)]
        first = len(self.history)
        self.history += edges
        ring_edges += edges
        self.next_edge = edges[-1] + period
        while self.next_edge < stop:
            ring_edges.append(self.next_edge)
            self.history.append(self.next_edge)
            self.next_edge += period

        # Detector inputs and samples
        # The BBPD sees the delayed copy of the edge m periods back, m = round(tau / T),
        # so a line left near 3T locks the offset loop at 3T (DR-4).
        m = min(max(1, round(tau / period)), HISTORY // 2)
        x1 = (self.history[first + 1] - self.history[first + 1 - m]) - tau
        x3 = (self.history[first + 2] - self.history[first + 2 - m]) - tau
        x2 = (self.history[first + 4] - self.history[first + 4 - m]) - tau
        self.history = self.history[-HISTORY:]
        der1, der2, der3 = self.decide(x1), self.decide(x2), self.decide(x3)

        # SOUT polarity at a delayed PULSE
        offset = (e0 - right + 0.5 * period) % period - 0.5 * period
        pol = int(abs(offset) < 0.25 * period)

        # Pumps, after their samples
        pumps = self.parameters.pumps
        if not controls.preset:
            for k, (name, enable, der) in enumerate((("acc1", controls.en1, der1), ("acc2", controls.en2, der2),
                                                     ("acc3", controls.en3, der3))):
                if enable:
                    self.vc[k] += pumps[name].pulse_v(der, controls.gear)
                self.vc[k] += pumps[name].leak_v(T_REF)
                self.vc[k] = min(max(self.vc[k], 0.0), self.parameters.vdd)

        # Prescaler
        inside = [t for t in ring_edges if t < stop]
        self.carried = [t for t in ring_edges if t >= stop]
        div_edges = self.prescale(controls, inside, tau, start, stop)
        cycles = len(inside)

        self.index += 1
        return Observation(der1, der2, der3, pol, div_edges, 1 / period, tau, *self.vc, e,
                           x1=x1, x2=x2, x3=x3, r=r, delta=delta, vreg=vreg, cycles=cycles)

    def prescale(self, controls, ring_edges, tau, start, stop):
        if not controls.div_en:
            self.divider = 0
            self.carried_delayed = []
            return ()
        if controls.sel:
            if controls.osc:
                # The delay line closed into an inverting ring runs at 2 tau
                if self.line_next_edge is None:
                    self.line_next_edge = start + tau
                inputs = []
                while self.line_next_edge < stop:
                    inputs.append(self.line_next_edge)
                    self.line_next_edge += 2 * tau
            else:
                delayed = self.carried_delayed + [t + tau for t in ring_edges]
                inputs = [t for t in delayed if t < stop]
                self.carried_delayed = [t for t in delayed if t >= stop]
        else:
            inputs = ring_edges
        if not controls.osc:
            self.line_next_edge = None
        if controls.osc or not controls.sel:
            self.carried_delayed = []

        rises = []
        for t in inputs:
            self.divider += 1
            if self.divider == DIVIDE:
                self.divider = 0
                rises.append(max(t - start, 0.0))
        return tuple(rises)
