# ==============================================================================
# settle.py  settling and agreement runs of the sign-detector model
# ==============================================================================
"""Sign-detector runs of the plant, with every parameter from the measurements (DR-18)."""

import dataclasses
import math

import numpy as np

from .loop import gating
from .parameters import T_REF
from .plant import Controls, Plant

WINDOW = 64
ATTEMPT_PERIODS = 15000            # 150 us attempt timer
DER_ONES = (0.25, 0.75)
REOFFSET_WAIT = 4                  # periods before a change of DER2 ends the offset reacquisition


def presets(parameters, ratio, vc1_offset_steps=0):
    """Controls and VC1..VC3 at the mode's presets, VC1 moved by whole ACC1 steps."""
    mode = parameters.modes[ratio]
    controls = Controls(en=1, inj_en=1, band=mode.band, vrefc=mode.vrefc, dl_code=mode.dl_code, div_en=1, en1=1)
    voltages = (mode.vc1_v + vc1_offset_steps * parameters.pumps["acc1"].step_v, mode.vc2_v, mode.vc3_v)
    return controls, voltages


def balanced(der):
    low, high = DER_ONES
    return low <= np.mean(der) <= high


def lock_window(counts, der1, der2, ratio):
    """LOCK rule over one window: DIV16 count 4N +-1, DER1 and DER2 each 25 to 75 percent ones."""
    return abs(sum(counts) - 4 * ratio) <= 1 and balanced(der1) and balanced(der2)


# ------------------------------------------------------------------------------
# Settling run
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Settling:
    ratio:        int
    locked:       bool
    lock_period:  int          # periods after injection-on at which LOCK rises, -1 if never
    gear_periods: int          # periods in the acquisition gear
    vc1:          float
    vc2:          float
    vc3:          float
    u_s:          float        # delay-line error tau - 2T* at the end
    d_t_s:        float        # ring period error at the end
    record:       dict         # per-period arrays

    def figures(self):
        last = slice(-2 * WINDOW, None)
        found = {
            "locked":       int(self.locked),
            "lock_period":  self.lock_period,
            "gear_periods": self.gear_periods,
            "vc1_v":        self.vc1,
            "vc2_v":        self.vc2,
            "vc3_v":        self.vc3,
            "u_ps":         self.u_s * 1e12,
            "dt_ps":        self.d_t_s * 1e12,
            "der1_ones":    float(np.mean(self.record["der1"][last])),
            "der2_ones":    float(np.mean(self.record["der2"][last])),
            "der3_ones":    float(np.mean(self.record["der3"][last])),
        }
        if self.locked:
            found["lock_us"] = self.lock_period * T_REF * 1e6
        return found


def settling_run(parameters, ratio, vc1_offset_steps=0, start_phase_s=None, gating_ratios=None,
                 limit_periods=ATTEMPT_PERIODS, law="sign", seed=1, **case):
    m2, m3 = gating() if gating_ratios is None else gating_ratios
    target = T_REF / ratio
    start_phase = 0.2 * target if start_phase_s is None else start_phase_s
    plant = Plant(parameters, ratio, law=law, seed=seed, start_phase_s=start_phase, **case)
    controls, voltages = presets(parameters, ratio, vc1_offset_steps)
    plant.set_voltages(*voltages)

    names = ("der1", "der2", "der3", "vc1", "vc2", "vc3", "phase_error", "cycles", "count", "gear")
    record = {name: [] for name in names}
    first = None
    changed = [False, False]
    tracking_start = None
    reoffset = None                # (first period, DER2 side) while ACC2 alone is in the acquisition gear
    passed = 0
    lock_period = -1
    window = []

    for k in range(limit_periods):
        # Acquisition gear ungated, tracking gear gated by M2 and M3; in the
        # offset reacquisition ACC2 alone, in the acquisition gear
        tracking = tracking_start is not None
        since = k - tracking_start if tracking else 0
        if reoffset is not None:
            controls.gear, controls.en1, controls.en2, controls.en3 = 1, 0, 1, 0
        else:
            controls.gear = 0 if tracking else 1
            controls.en1 = 1
            controls.en2 = int(not tracking or since % m2 == 0)
            controls.en3 = int(not tracking or since % m3 == 0)
        seen = plant.period(controls)

        for name, value in (("der1", seen.der1), ("der2", seen.der2), ("der3", seen.der3), ("vc1", seen.vc1),
                            ("vc2", seen.vc2), ("vc3", seen.vc3), ("phase_error", seen.phase_error_s),
                            ("cycles", seen.cycles), ("count", len(seen.div_edges)), ("gear", controls.gear)):
            record[name].append(value)

        if first is None:
            first = (seen.der1, seen.der2)
        changed = [changed[0] or seen.der1 != first[0], changed[1] or seen.der2 != first[1]]
        if not tracking:
            if all(changed):
                tracking_start = k + 1
            continue

        # Offset reacquisition until DER2 leaves the side of its last window
        if reoffset is not None:
            if k - reoffset[0] >= REOFFSET_WAIT and seen.der2 != reoffset[1]:
                reoffset = None
            continue

        # LOCK over two consecutive 64-period windows of tracking. Before it, a
        # window with DER1 balanced and DER2 on one side starts the offset
        # reacquisition, as the sequencer does.
        window.append((len(seen.div_edges), seen.der1, seen.der2))
        if len(window) == WINDOW:
            counts, der1, der2 = zip(*window)
            good = lock_window(counts, der1, der2, ratio)
            passed = passed + 1 if good else 0
            window = []
            if passed >= 2:
                lock_period = k + 1
                break
            if balanced(der1) and not balanced(der2):
                reoffset = (k + 1, int(np.mean(der2) > DER_ONES[1]))

    record = {name: np.array(values) for name, values in record.items()}
    tau = plant.tau(controls)
    period = plant.ring_period(controls, plant.vreg_target(controls))
    return Settling(ratio=ratio, locked=lock_period > 0, lock_period=lock_period,
                    gear_periods=tracking_start if tracking_start is not None else len(record["gear"]),
                    vc1=plant.vc[0], vc2=plant.vc[1], vc3=plant.vc[2], u_s=tau - 2 * target,
                    d_t_s=period - target, record=record)


# ------------------------------------------------------------------------------
# Agreement run
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Agreement:
    step_error:     float       # integrated normalised phase error after the step
    beta_step:      float       # realignment fraction of the first injection after the step
    offsets_s:      np.ndarray  # E0 after each reference edge, less its lock delay
    vc1_v:          np.ndarray  # VC1 at the end of each period
    der1:           np.ndarray

    def figures(self):
        """dvc1_mv is the VC1 change from the third period to the last, as the transistor run takes it."""
        return {"step_error": self.step_error, "beta_step": self.beta_step,
                "dvc1_mv": float(self.vc1_v[-1] - self.vc1_v[2]) * 1e3,
                "der1_ones": float(np.mean(self.der1))}


def agreement_run(parameters, ratio, phase_step=100e-12, periods=11, step_period=4, vc1_offset_steps=20,
                  start_phase_s=0.0, gating_ratios=None):
    """Tracking gear from the presets, a reference step at edge step_period, periods long.

    The integrated error is sum((offset[step - 1] - offset[k]) / step) over
    k >= step, as the transistor run takes it from its own output edges. The
    ring drifts as the injected ring of the block measurements did from the
    same supply state, because the transistor run starts from that state and
    its LDO is still creeping.
    """
    if not 1 <= step_period < periods:
        raise ValueError("the step must fall inside the run, after its first period")
    if phase_step == 0:
        raise ValueError("the phase step must not be zero")
    m2, m3 = gating() if gating_ratios is None else gating_ratios
    plant = Plant(parameters, ratio, law="sign", start_phase_s=start_phase_s,
                  drift_per_s=parameters.modes[ratio].drift_per_s)
    controls, voltages = presets(parameters, ratio, vc1_offset_steps)
    plant.set_voltages(*voltages)

    offsets, vc1, der1 = [], [], []
    for k in range(periods):
        if k == step_period:
            plant.shift_reference(phase_step)
        controls.en2 = int(k % m2 == 0)
        controls.en3 = int(k % m3 == 0)
        seen = plant.period(controls)
        offsets.append(seen.phase_error_s + seen.r)
        vc1.append(seen.vc1)
        der1.append(seen.der1)
    offsets = np.array(offsets)
    remaining = (offsets[step_period - 1] - offsets[step_period:]) / phase_step
    return Agreement(step_error=float(np.sum(remaining)), beta_step=1 - float(remaining[0]), offsets_s=offsets,
                     vc1_v=np.array(vc1), der1=np.array(der1))


def step_error_pct(model, transistor):
    """loop.step_error_pct: model against transistors on the integrated step error."""
    if not (math.isfinite(model) and math.isfinite(transistor)) or transistor == 0:
        raise ValueError(f"step errors must be finite and the transistor one not zero: {model!r}, {transistor!r}")
    return 100 * abs(model - transistor) / abs(transistor)
