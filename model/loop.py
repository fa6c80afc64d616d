# ==============================================================================
# loop.py  linear analysis of the three coupled loops
# ==============================================================================
"""Linear loop per reference period, in z, with the BBPD gain K_BB = sqrt(2/pi)/sigma.

The small-signal plant is the plant module's edge equations about lock
(mazurka-clock architecture, section 1), with the phase error e as a state:

    e(z)  = (N dT + delta) / (z - 1 + beta)          r = -beta e
    x1    = dT (1 + 1/z) + r + delta - u             E-1 ran at the last period's dT
    x2    = 2 dT - u
    x3    = 2 dT + delta - u
    dT    = -K_T,fine L(z) V1                         L: regulator, mean over a period
    u     = tau_slope V2,     delta = delta_slope V3

Each accumulator integrates its DER, V(z) = -a x / (z - 1), with
a = K_BB dV / M, so the next period sees the step (one period of latency).
"""

import dataclasses
import math

import numpy as np
from scipy import optimize

from .parameters import T_REF
from .registers import FIELDS

F_REF = 1 / T_REF
BANDWIDTH_LIMITS_HZ = (0.5e6, 2e6)
BANDWIDTH_AIM_HZ = 1e6
OFFSET_RATIO_AIM = 15
SLOPE_RATIO_AIM = 150
LEAST_CHARGE_C = 0.5e-15


def gating():
    """M2 and M3 at their register reset values."""
    return (FIELDS["m2"].reset * FIELDS["m2"].scale, FIELDS["m3"].reset * FIELDS["m3"].scale)


def k_bb(sigma_s):
    return math.sqrt(2 / math.pi) / sigma_s


class LoopError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Small-signal plant of one mode
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Linear:
    ratio:       int
    beta:        float
    kt_fine:     float      # s per volt of VC1
    tau_slope:   float      # s per volt of VC2
    delta_slope: float      # s per volt of VC3
    a:           tuple      # a1, a2, a3: volts per second of detector input, per period
    regulator:   object     # Regulator, or None for an ideal supply

    @classmethod
    def from_parameters(cls, parameters, ratio, sigma_s=None, step1_v=None, gating_ratios=None):
        mode = parameters.modes[ratio]
        sigma = parameters.sigma_bbpd_s(ratio)[0] if sigma_s is None else sigma_s
        m2, m3 = gating() if gating_ratios is None else gating_ratios
        steps = [parameters.pumps[name].step_v for name in ("acc1", "acc2", "acc3")]
        if step1_v is not None:
            steps[0] = step1_v
        gain = k_bb(sigma)
        return cls(ratio=ratio, beta=mode.beta_at(0.0), kt_fine=mode.kt_fine_s_per_v,
                   tau_slope=mode.tau_slope_s_per_v, delta_slope=mode.delta_slope_s_per_v,
                   a=(gain * steps[0], gain * steps[1] / m2, gain * steps[2] / m3),
                   regulator=parameters.regulator)

    def supply(self, z):
        """Mean VREG response over a period to a VC1 step held from the period's start."""
        z = np.atleast_1d(z)
        if self.regulator is None or not self.regulator.poles:
            return np.ones_like(z)
        ad, bd, cm, dm = self.regulator_sampled
        resolvent = z[:, None, None] * np.eye(ad.shape[0]) - ad
        states = np.linalg.solve(resolvent, np.broadcast_to(bd, (z.size, bd.size))[..., None])[..., 0]
        return states @ cm + dm

    def __post_init__(self):
        self.regulator_sampled = self.regulator.sampled(T_REF) if self.regulator is not None else None

    def plant(self, z):
        """P[k, i, j]: detector input x_i per volt of V_j at each z."""
        z = np.atleast_1d(np.asarray(z, dtype=complex))
        n, beta = self.ratio, self.beta
        d_t = -self.kt_fine * self.supply(z)
        injection = beta / (z - 1 + beta)
        d1 = (1 + 1 / z) - n * injection
        e1 = 1 - injection
        p = np.zeros((z.size, 3, 3), dtype=complex)
        p[:, 0, 0] = d1 * d_t
        p[:, 1, 0] = 2 * d_t
        p[:, 2, 0] = 2 * d_t
        p[:, :, 1] = -self.tau_slope
        p[:, 0, 2] = e1 * self.delta_slope
        p[:, 2, 2] = self.delta_slope
        return p

    def controller(self, z):
        z = np.atleast_1d(np.asarray(z, dtype=complex))
        return np.stack([-a / (z - 1) for a in self.a], axis=1)

    def return_ratio(self, loop, z, closed=(0, 1, 2)):
        """Loop gain of one loop (0 frequency, 1 offset, 2 slope), the others in `closed` working."""
        p, c = self.plant(z), self.controller(z)
        others = [j for j in closed if j != loop]
        direct = p[:, loop, loop]
        if others:
            c_o = c[:, others][:, :, None] * np.eye(len(others))
            p_oo = p[:, others][:, :, others]
            p_oi = p[:, others, loop]
            p_io = p[:, loop, others]
            v_o = np.linalg.solve(np.eye(len(others)) - c_o @ p_oo, (c_o @ p_oi[..., None]))[..., 0]
            direct = direct + np.sum(p_io * v_o, axis=1)
        return -c[:, loop] * direct


# ------------------------------------------------------------------------------
# Crossover and margin
# ------------------------------------------------------------------------------

def crossover(linear, loop, closed=(0, 1, 2), low_hz=10.0, high_hz=None):
    """Unity-gain frequency (Hz) and phase margin (degrees) of one loop."""
    high_hz = 0.49 * F_REF if high_hz is None else high_hz
    frequencies = np.logspace(math.log10(low_hz), math.log10(high_hz), 1200)
    z = np.exp(2j * math.pi * frequencies * T_REF)
    ratio = linear.return_ratio(loop, z, closed)
    magnitude = np.abs(ratio)
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    if phase[0] < -180 or phase[0] > 0:
        raise LoopError(f"loop {loop + 1} has positive feedback (phase {phase[0]:.0f} deg at {low_hz:g} Hz)")
    if magnitude[0] < 1:
        raise LoopError(f"loop {loop + 1} has a gain under one at {low_hz:g} Hz")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise LoopError(f"loop {loop + 1} keeps a gain over one up to {high_hz:g} Hz")
    k = below[0]

    def gap(log_f):
        zk = np.exp(2j * math.pi * 10 ** log_f * T_REF)
        return math.log(abs(linear.return_ratio(loop, zk, closed)[0]))

    log_f = optimize.brentq(gap, math.log10(frequencies[k - 1]), math.log10(frequencies[k]), xtol=1e-9)
    f_c = 10 ** log_f
    angle = np.interp(log_f, np.log10(frequencies), phase)
    return f_c, 180.0 + angle


def stable(linear, closed=(0, 1, 2)):
    """True when every root of the closed loops lies inside the unit circle (argument principle)."""
    theta = np.linspace(-math.pi, math.pi, 8001)[1:]
    z = 1.0001 * np.exp(1j * theta)
    p, c = linear.plant(z), linear.controller(z)
    index = list(closed)
    c_i = c[:, index][:, :, None] * np.eye(len(index))
    values = np.linalg.det(np.eye(len(index)) - c_i @ p[:, index][:, :, index])
    turns = np.sum(np.diff(np.unwrap(np.angle(np.append(values, values[0]))))) / (2 * math.pi)
    # every controller pole at z = 1 and the injection pole are inside the contour
    return abs(round(turns)) == 0 and np.all(np.isfinite(values))


# ------------------------------------------------------------------------------
# Figures of one mode
# ------------------------------------------------------------------------------

def figures(parameters, ratio, sigma_s=None, step1_v=None, gating_ratios=None):
    """bw_mhz, pm_deg, offset_ratio, slope_ratio; a figure that cannot be formed is left out with its reason.

    reasons["closed_loop"], where present, says that the figures describe an
    unstable frequency loop.
    """
    linear = Linear.from_parameters(parameters, ratio, sigma_s, step1_v, gating_ratios)
    result, reasons = {}, {}
    if not parameters.regulator.measured:
        reasons["bw_mhz"] = reasons["pm_deg"] = "the measurements hold no VC1-to-VREG step of the LDO (DR-23)"
        return result, reasons
    try:
        f1, margin = crossover(linear, 0, closed=(0,))
        if not stable(linear, (0,)):
            # An unstable loop that reads a negative margin is judged on it; a
            # positive reading would contradict the root count, so nothing is given.
            if margin >= 0:
                raise LoopError(f"the closed frequency loop has a root outside the unit circle (margin read {margin:.0f} deg)")
            reasons["closed_loop"] = (f"the closed frequency loop has a root outside the unit circle, so bw_mhz is its "
                                      f"crossover and pm_deg the negative margin read there")
        result["bw_mhz"] = f1 / 1e6
        result["pm_deg"] = margin
    except LoopError as error:
        reasons["bw_mhz"] = reasons["pm_deg"] = str(error)
        return result, reasons
    for loop, name in ((1, "offset_ratio"), (2, "slope_ratio")):
        try:
            f_k, _ = crossover(linear, loop, closed=(0, 1, 2) if loop == 2 else (0, 1), low_hz=1e-3)
            result[name] = f1 / f_k
        except LoopError as error:
            reasons[name] = str(error)
    return result, reasons


# ------------------------------------------------------------------------------
# Sizing of the frequency step (DR-21)
# ------------------------------------------------------------------------------

def step_for_bandwidth(parameters, ratio, aim_hz=BANDWIDTH_AIM_HZ, sigma_s=None):
    """ACC1 step (volts on VC1) that puts the frequency loop at aim_hz."""
    def error(log_step):
        linear = Linear.from_parameters(parameters, ratio, sigma_s, step1_v=10 ** log_step)
        return math.log(crossover(linear, 0, closed=(0,))[0] / aim_hz)
    return 10 ** optimize.brentq(error, -7, -2, xtol=1e-6)


def sizing(parameters, sigma_s=None):
    """Per mode: the step for 1 MHz, and the bandwidth of the present step."""
    pump = parameters.pumps["acc1"]
    charge = 0.5 * (pump.up_c + pump.down_c)
    rows = {}
    for ratio in sorted(parameters.modes):
        step = step_for_bandwidth(parameters, ratio, sigma_s=sigma_s)
        low = step_for_bandwidth(parameters, ratio, BANDWIDTH_LIMITS_HZ[0], sigma_s)
        high = step_for_bandwidth(parameters, ratio, BANDWIDTH_LIMITS_HZ[1], sigma_s)
        present = figures(parameters, ratio, sigma_s)[0]
        rows[ratio] = {
            "step_uv":           step * 1e6,
            "step_range_uv":     (low * 1e6, high * 1e6),
            "c1_pf":             charge / step * 1e12,
            "fine_ratio":        parameters.fine_ratio * step / pump.step_v,
            "charge_fc":         step * pump.cap_f * 1e15,
            "charge_ok":         step * pump.cap_f >= LEAST_CHARGE_C,
            "present_step_uv":   pump.step_v * 1e6,
            "present_bw_mhz":    present.get("bw_mhz", math.nan),
        }
    return rows


def common_step(rows):
    """One ACC1 step for every mode: the geometric middle of the steps that give 0.5 and 2 MHz."""
    low = max(row["step_range_uv"][0] for row in rows.values())
    high = min(row["step_range_uv"][1] for row in rows.values())
    if low >= high:
        return math.nan, (low, high)
    return math.sqrt(low * high), (low, high)


def gating_for_ratios(parameters, ratio, sigma_s=None, step1_v=None):
    """Least M2 and M3 for f1/f2 >= 15 and f1/f3 >= 150, on the coupled loops."""
    m2 = next((m for m in range(1, 257) if figures(parameters, ratio, sigma_s, step1_v, (m, 1))[0]
               .get("offset_ratio", 0) >= OFFSET_RATIO_AIM), None)
    if m2 is None:
        return None, None
    m3 = next((m for m in range(8, 2041, 8) if figures(parameters, ratio, sigma_s, step1_v, (m2, m))[0]
               .get("slope_ratio", 0) >= SLOPE_RATIO_AIM), None)
    return m2, m3
