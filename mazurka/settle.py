# ==============================================================================
# settle.py  behavioural settling run of the calibrated loop
# ==============================================================================
"""Edge-level behavioural loop, fitted to the transistor benches of a corner.

The ring is a period that follows VC1, realigned at each injection by the
fraction beta. The detector compares edge intervals with the delay line's tau
exactly as the transistor BBPD does, with no noise. It serves as the settling
run of the two-run method, next to the short run on transistors.
"""

import dataclasses

import numpy as np


@dataclasses.dataclass
class Fit:
    ratio:      int      # ring periods per reference period
    t_ref:      float    # s
    f0:         float    # free-running frequency at vc1_0, Hz
    kf:         float    # Hz per volt of VC1
    vc1_0:      float    # V
    beta:       float    # realignment fraction per injection
    tau_slope:  float    # s per volt of VC2
    vc2_0:      float    # V, where tau equals two target periods
    delta_0:    float    # s, slope shift at vc3 = 0
    delta_slope: float   # s per volt of VC3
    step_up:    float    # V per pulse, DER = 0
    step_down:  float    # V per pulse, DER = 1
    lock_offset: float   # s, E0 after the reference edge when realignment is zero
    vc_low:     float = 0.4
    vc_high:    float = 1.4


def run(fit, vc1, vc2, vc3, periods, phase_step=0.0, step_period=3):
    """Returns reference edges, SOUT rising edges, DER bits and controls per period."""
    target = fit.t_ref / fit.ratio
    reference, edges, ders, controls = [], [], [], []
    last = -0.5 * fit.t_ref + fit.lock_offset + (fit.ratio - 1) * target
    for period in range(periods):
        ref = (period + 0.5) * fit.t_ref + (phase_step if period >= step_period else 0.0)
        ring = 1.0 / (fit.f0 + fit.kf * (vc1 - fit.vc1_0))
        tau = 2 * target + fit.tau_slope * (vc2 - fit.vc2_0)
        delta = fit.delta_0 + fit.delta_slope * vc3

        free = last + ring
        lock = ref + fit.lock_offset
        e0 = free + fit.beta * (lock - free)
        e1 = e0 + ring + delta
        period_edges = [e0] + [e1 + k * ring for k in range(fit.ratio - 1)]

        der1 = int((e1 - last) > tau)
        der3 = int((period_edges[2] - e0) > tau)
        der2 = int((period_edges[4] - period_edges[2]) > tau)

        vc1 += -fit.step_down if der1 else fit.step_up
        vc2 += -fit.step_down if der2 else fit.step_up
        vc3 += -fit.step_down if der3 else fit.step_up
        vc1, vc2, vc3 = (min(max(v, fit.vc_low), fit.vc_high) for v in (vc1, vc2, vc3))

        reference.append(ref)
        edges.extend(period_edges)
        ders.append((der1, der2, der3))
        controls.append((vc1, vc2, vc3))
        last = period_edges[-1]
    return np.array(reference), np.array(edges), np.array(ders), np.array(controls)
