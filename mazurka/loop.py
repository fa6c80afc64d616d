# ==============================================================================
# loop.py  closed-loop transistor bench at 700 MHz
# ==============================================================================
"""Presets on transistors, a short whole-loop transistor run and a settling run.

Run by the sign-off tool as the command of bench loop, which sets
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR. Prints 'name = number'.
"""

import json
import math
import re
import sys

import numpy as np

from . import fixture, measure, settle, spice
from .spice import SimulationError

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

RATIO          = 7
T_REF          = 10e-9
F_TARGET       = RATIO / T_REF
STEP_VC1       = 0.9e-15 / 10e-12      # designed ACC1 step, volts
VC1_OFFSET     = 20                    # steps
PHASE_STEP     = 100e-12               # reference phase step, seconds
PERIODS        = 250                   # settling run
STEP_PERIOD    = 3
WINDOW         = 64
SHORT_PERIODS  = 11                    # transistor run: ten periods after the first
SHORT_STEP     = 4
STEPS_A_PERIOD = 100
TOLERANCES     = "klu reltol=1e-4 abstol=1e-12 vntol=1e-6 xtrtol=7"
PHASE_SETTLED  = 2e-12                 # settled: drift and spread of the output phase under this
DETECTOR_MARGIN    = 30e-12            # beyond the BBPD's static offset
RING_START         = "low"             # ring state at t = 0: N1 low, N2 high
RING_START_FLIPPED = "high"

FREE_RUN = ["XBIAS", "XDAC", "XLDO", "XRING", "XBANK", "XSHIFT"]
SLOPE = ["XREFBUF", "XPULSE", "XRING", "XBANK", "XSHIFT", "XOUT"]


def say(name, number):
    print(f"{name} = {number:.6g}", flush=True)


class Loop:
    def __init__(self, setting):
        self.setting = setting
        self.folder = setting.folder
        self.vdd = setting.vdd
        self.cpu = 0.0
        self.presets = {}

    # --------------------------------------------------------------------------
    # Decks
    # --------------------------------------------------------------------------

    def deck(self, title, body, control, tolerances=TOLERANCES):
        return "\n".join([f"* {title}", self.setting.preamble(top=False), "VDD VDD 0 {vdd}", body,
                          f".options method=trap {tolerances}", ".control", control, "quit", ".endc", ".end"])

    def simulate(self, name, deck):
        log, cpu = spice.run(deck, name, self.folder)
        self.cpu += cpu
        return log

    def ring_deck(self, runs, stop=40e-9):
        """Free-running ring on a VREG source, injection off. runs: [(band, vreg)]."""
        fixed = {"VSS": 0, "INJ_EN": 0, "PULSE": 0, "VC3": 0.9}
        body = [fixture.flat(["XRING", "XBANK", "XSHIFT"]), fixture.levels(fixed), "VVREG VREG 0 1.2",
                "VB0 B0 0 0", "VB1 B1 0 0", "VB2 B2 0 0", "VB3 B3 0 0",
                ".ic v(N1)=0 v(N2)=1.2 v(N3)=0 v(N4)=1.2"]
        cycles = max(6, int(stop * 225e6) - 3)
        control = ["set noaskquit"]
        for index, (band, vreg) in enumerate(runs):
            bits = fixture.code_bits("B", band, 4)
            control += [f"alter v{bit.lower()} dc = {self.vdd * state}" for bit, state in bits.items()]
            control += [f"alter vvreg dc = {vreg:.6f}",
                        f"tran 5p {stop:.4e} 0 {1 / F_TARGET / 50:.3e}",
                        f"meas tran span trig v(N5) val={vreg / 2:.6f} rise=3 targ v(N5) val={vreg / 2:.6f} rise={3 + cycles}",
                        f"meas tran iring avg i(vvreg) from={stop / 3:.4e} to={stop:.4e}",
                        f"let freq{index} = {cycles} / span", f"print freq{index}",
                        f"let current{index} = -iring", f"print current{index}"]
        return self.deck("free-running ring on a source", "\n".join(body), "\n".join(control))

    def ring_frequencies(self, name, runs, stop=40e-9):
        found = spice.values(self.simulate(name, self.ring_deck(runs, stop)))
        missing = [index for index in range(len(runs)) if f"freq{index}" not in found or f"current{index}" not in found]
        if missing:
            raise SimulationError(f"{name}: runs {missing} gave no frequency")
        return [found[f"freq{index}"] for index in range(len(runs))], [found[f"current{index}"] for index in range(len(runs))]

    def supply_deck(self, code, current, vc1_sweep=None):
        """Bias, VREFC DAC and LDO into the ring's mean current. DC only."""
        fixed = {"VSS": 0, "EN": 1} | fixture.code_bits("C", code, 6)
        body = [fixture.flat(["XBIAS", "XDAC", "XLDO"]), fixture.levels(fixed), "VVC1 VC1 0 0.9",
                f"RRING VREG 0 {self.presets.get('vreg', 1.2) / current:.1f}", f".nodeset v(VREG)={self.presets.get('vreg', 1.2):.4f}"]
        control = ["set noaskquit", "set wr_singlescale", "set wr_vecnames", "op", "let pre1v = v(PRE1)", "print pre1v"]
        if vc1_sweep:
            control += [f"dc vvc1 {vc1_sweep[0]:.4f} {vc1_sweep[1]:.4f} 0.002",
                        f"wrdata {self.folder / 'vc1_sweep.txt'} v(VREG)"]
        else:
            for next_code in range(64):
                bits = fixture.code_bits("C", next_code, 6)
                control += [f"alter v{bit.lower()} dc = {self.vdd * state}" for bit, state in bits.items()]
                control += ["op", f"let vreg{next_code} = v(VREG)", f"print vreg{next_code}"]
        return self.deck("ring supply, DC", "\n".join(body), "\n".join(control))

    def free_run_deck(self, runs, stop=100e-9):
        """Free-running ring on its LDO, injection off. runs: [(band, vrefc, vc1)]."""
        fixed = {"VSS": 0, "EN": 1, "INJ_EN": 0, "PULSE": 0, "VC3": 0.9}
        body = [fixture.flat(FREE_RUN), fixture.levels(fixed), "VVC1 VC1 0 0.9",
                f".nodeset v(VREG)={self.presets.get('vreg', 1.2):.4f}",
                ".ic v(N1)=0 v(N2)=1.2 v(N3)=0 v(N4)=1.2"]
        body += [f"V{bit.upper()} {bit} 0 0" for bit in ("B0", "B1", "B2", "B3", "C0", "C1", "C2", "C3", "C4", "C5")]
        control = ["set noaskquit"]
        for index, (band, code, vc1) in enumerate(runs):
            bits = fixture.code_bits("B", band, 4) | fixture.code_bits("C", code, 6)
            control += [f"alter v{bit.lower()} dc = {self.vdd * state}" for bit, state in bits.items()]
            control += [f"alter vvc1 dc = {vc1:.6f}",
                        f"tran 5p {stop:.4e} 0 {1 / F_TARGET / 50:.3e}",
                        f"meas tran period trig v(N5) val=0.6 td={stop * 0.5:.4e} rise=1 targ v(N5) val=0.6 td={stop * 0.5:.4e} rise=26",
                        f"let freq{index} = 25 / period",
                        f"print freq{index}"]
        return self.deck("free-running ring on its LDO", "\n".join(body), "\n".join(control))

    # --------------------------------------------------------------------------
    # Presets: band, VREG, VREFC, VC1
    # --------------------------------------------------------------------------

    def find_frequency_presets(self):
        middle = 1.225
        bands, _ = self.ring_frequencies("bands", [(band, middle) for band in range(16)])
        band = int(np.argmin([abs(f - F_TARGET) for f in bands]))
        self.presets.update(band=band, band_mhz=[round(f / 1e6, 1) for f in bands])

        # VREG for the target by secant steps on the ring alone
        levels = [middle - 0.05, middle + 0.05]
        found, _ = self.ring_frequencies("vreg_pair", [(band, level) for level in levels])
        vreg = levels[0] + (F_TARGET - found[0]) * (levels[1] - levels[0]) / (found[1] - found[0])
        for attempt in range(2):
            (check,), (current,) = self.ring_frequencies(f"vreg_check{attempt}", [(band, vreg)], stop=60e-9)
            slope = (found[1] - found[0]) / (levels[1] - levels[0])
            vreg += (F_TARGET - check) / slope
        self.presets.update(vreg=vreg, ring_ua=current * 1e6, kt_ps_per_v=1e12 * slope / F_TARGET ** 2)

        # VREFC code nearest that VREG on DC, into the ring's mean current
        found = spice.values(self.simulate("supply_codes", self.supply_deck(32, current)))
        raw = np.array([found.get(f"vreg{code}", math.nan) for code in range(64)])
        table, false_points = self.supply_line(raw)
        pre1 = found.get("pre1v", math.nan)
        code = int(np.argmin(np.abs(table - vreg)))
        self.presets.update(supply_false_points=false_points)
        self.presets.update(pre1=pre1, vrefc_dc=code)

        # The running ring draws its current in edges, so VREG sits off its DC
        # value. One run on the whole free-running ring corrects the code.
        per_volt = slope
        (free,) = self.frequencies("vrefc_check", [(band, code, pre1)])
        error = (free - F_TARGET) / per_volt
        code = int(np.argmin(np.abs(table + error - vreg)))
        self.presets.update(vrefc=code, vreg_dynamic_mv=error * 1e3)

        # VC1 by secant steps on the whole free-running ring
        points = list(zip([pre1 - 0.04, pre1 + 0.04], self.frequencies("vc1_pair", [(band, code, pre1 - 0.04), (band, code, pre1 + 0.04)])))
        gain = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])
        if gain <= 0:
            raise SimulationError("the ring does not speed up with VC1")
        vc1 = points[0][0] + (F_TARGET - points[0][1]) / gain
        (check,) = self.frequencies("vc1_check", [(band, code, vc1)])
        vc1 += (F_TARGET - check) / gain
        self.presets.update(vc1=vc1, fine_gain_mhz_per_v=gain / 1e6, free_run_mhz=check / 1e6)
        self.presets["supply_state"] = self.supply_state(band, code, vc1)

    def supply_state(self, band, code, vc1, settle=100e-9):
        """Node voltages of bias, VREFC DAC and LDO with the ring running.

        The whole loop starts from a DC point with the ring held still, where
        the LDO's pass device carries almost nothing. Its gate then takes
        longer than the run to reach the running ring's current, and VREG
        sags by 100 mV meanwhile. The loop is therefore started from the
        state these blocks reach under the free-running ring.
        """
        deck = self.free_run_deck([(band, code, vc1)]).replace(".options method=trap ", ".options method=trap gminsteps=0 ", 1)
        log = self.simulate("supply_nodes", deck.split("\ntran ")[0] + "\nop\nprint all\nquit\n.endc\n.end\n")
        nodes = []
        for name in re.findall(r"(?m)^(\S+)\s+=\s+[-+]?\d\.\d+e[-+]\d+\s*$", log):
            node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
            if re.match(r"(xbias|xdac|xldo)\.|(vreg|vrefc|pre1|pre2|pre3|ibias)$", node, re.I) and "#" not in node:
                nodes.append(node.lower())
        if "vreg" not in nodes or "vrefc" not in nodes:
            raise SimulationError("the supply operating point gave no VREG or VREFC")
        measures = [f"meas tran node{k} find v({node}) at={settle:.4e}" for k, node in enumerate(nodes)]
        prints = [f"print node{k}" for k in range(len(nodes))]
        head, tail = deck.split("\ntran ", 1)
        tran = f"tran 5p {settle:.4e} 0 {1 / F_TARGET / 50:.3e}"
        log = self.simulate("supply_state", head + "\n" + tran + "\n" + "\n".join(measures + prints) + "\nquit\n.endc\n.end\n")
        found = spice.values(log)
        missing = [node for k, node in enumerate(nodes) if f"node{k}" not in found]
        if missing:
            raise SimulationError(f"the running supply gave no value for {', '.join(missing[:3])}")
        return {node: found[f"node{k}"] for k, node in enumerate(nodes)}

    @staticmethod
    def supply_line(raw):
        """VREG against code, with operating points off the line replaced by it.

        Successive DC solutions of the LDO can land on its second stable state
        near VDD, so points more than 20 mV from a robust line are set aside.
        """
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

    def frequencies(self, name, runs):
        found = spice.values(self.simulate(name, self.free_run_deck(runs)))
        missing = [index for index in range(len(runs)) if f"freq{index}" not in found]
        if missing:
            raise SimulationError(f"{name}: runs {missing} gave no frequency")
        return [found[f"freq{index}"] for index in range(len(runs))]

    # --------------------------------------------------------------------------
    # Presets: delay-line code
    # --------------------------------------------------------------------------

    def delay_deck(self, runs):
        """The delay line on its own loads, driven by SOUT-like edges. runs: [(code, vc2)]."""
        fixed = {"VSS": 0, "OSC": 0, "SEL": 0, "DIV_EN": 0}
        body = [fixture.flat(["XVCDL", "XBBPD", "XDIV"]), fixture.levels(fixed),
                "VK0 K0 0 0", "VK1 K1 0 0", "VK2 K2 0 0", "VVC2 VC2 0 0.9",
                "VSRC src 0 PULSE(0 {vdd} 1n 60p 60p 4.94n 10n)", "RSRC src SOUT 200"]
        control = ["set noaskquit"]
        for index, (code, vc2) in enumerate(runs):
            bits = fixture.code_bits("K", code, 3)
            control += [f"alter v{bit.lower()} dc = {self.vdd * state}" for bit, state in bits.items()]
            control += [f"alter vvc2 dc = {vc2}", "tran 5p 40n 0 20p",
                        f"meas tran tau trig v(SOUT) val={self.vdd / 2} rise=3 targ v(SVCDL) val={self.vdd / 2} rise=3",
                        f"let tau{index} = tau", f"print tau{index}"]
        # gmin stepping can leave the line's bias on a false operating point
        return self.deck("delay line", "\n".join(body), "\n".join(control), TOLERANCES + " gminsteps=0")

    def delays(self, name, runs):
        found = spice.values(self.simulate(name, self.delay_deck(runs)))
        taus = [found.get(f"tau{index}", math.nan) for index in range(len(runs))]
        if not all(map(math.isfinite, taus)):
            raise SimulationError(f"{name}: a run gave no delay")
        return taus

    def find_delay_code(self):
        target = 2 / F_TARGET
        taus = self.delays("delay_codes", [(code, 0.9) for code in range(8)])
        code = int(np.argmin([abs(tau - target) for tau in taus]))
        levels = [0.6, 0.9, 1.2]
        curve = self.delays("delay_vc2", [(code, vc2) for vc2 in levels])
        fit = np.polyfit(levels, curve, 2)
        roots = [root.real for root in np.roots(fit - np.array([0, 0, target])) if abs(root.imag) < 1e-9 and 0.3 <= root.real <= 1.5]
        vc2 = min(roots, key=lambda root: abs(root - 0.9)) if roots else levels[int(np.argmin([abs(tau - target) for tau in curve]))]
        slope = float(np.polyval(np.polyder(fit), vc2))
        if slope >= 0:
            raise SimulationError("the delay line does not shorten with VC2")
        self.presets.update(delay_code=code, delay_ns=[round(t * 1e9, 4) for t in taus], vc2_coarse=float(vc2),
                            tau_slope_ns_per_v=slope * 1e9)

    # --------------------------------------------------------------------------
    # Presets: VC3 balance on the injected ring
    # --------------------------------------------------------------------------

    def find_slope_balance(self, vc3_span=(0.4, 1.4), periods=30):
        """Ramps VC3 under injection and finds where delta = (E2 - E0) - (E4 - E2) is zero.

        The N1-N2 switch has a second stable point half a ring period away. The
        logic is to sample SOUT's polarity after injection and retry when it is
        wrong; here the ring's starting state is flipped and the run repeated.
        """
        for start_state in (RING_START, RING_START_FLIPPED):
            self.presets["ring_start"] = start_state
            wave, pulses, sout = self.slope_run(vc3_span, periods)
            first = np.array([sout[sout > pulse][0] - pulse for pulse in pulses])
            self.presets["pulse_to_e0_ps"] = float(np.median(first)) * 1e12
            if np.median(first) > 0.3 / F_TARGET:
                break
        else:
            raise SimulationError("the injected ring locks with E0 under 0.3 ring periods after PULSE from both starting states")
        self.slope_fit(wave, pulses, sout, vc3_span)

    def slope_run(self, vc3_span, periods):
        fixed = {"VSS": 0, "INJ_EN": 1} | fixture.code_bits("B", self.presets["band"], 4)
        start, stop = 6 * T_REF, periods * T_REF
        edges = [T_REF * (k + 0.5) for k in range(periods + 1)]
        body = [fixture.flat(SLOPE), fixture.levels(fixed), fixture.reference("REF_CLK", edges, stop),
                fixture.load_cell(self.folder), fixture.next_stage("CLK_OUT"),
                f"VVREG VREG 0 {self.presets['vreg']:.6f}",
                f"VVC3 VC3 0 PWL(0 {vc3_span[0]} {start:.4e} {vc3_span[0]} {stop:.4e} {vc3_span[1]})",
                self.ring_start("")]
        table = self.folder / "slope.txt"
        control = ["set wr_singlescale", "set wr_vecnames", "set noaskquit",
                   f"tran 5p {stop:.4e} 0 {1 / F_TARGET / STEPS_A_PERIOD:.3e}",
                   f"wrdata {table} v(PULSE) v(SOUT) v(VC3)"]
        self.simulate("slope", self.deck("slope shift against VC3", "\n".join(body), "\n".join(control)))
        wave = spice.read_table(table)
        t = wave["time"]
        pulses = measure.edge_times(t, wave["v(pulse)"], self.vdd / 2, "rise")
        sout = measure.edge_times(t, wave["v(sout)"], self.vdd / 2, "rise")
        pulses = pulses[(pulses > start) & (pulses < stop - T_REF)]
        return wave, pulses, sout

    def ring_start(self, prefix):
        levels = [0, 1.2, 0, 1.2] if self.presets.get("ring_start", RING_START) == RING_START else [1.2, 0, 1.2, 0]
        return ".ic " + " ".join(f"v({prefix}n{k + 1})={level}" for k, level in enumerate(levels))

    def slope_fit(self, wave, pulses, sout, vc3_span):
        t = wave["time"]
        deltas, vc3 = [], []
        for pulse in pulses:
            after = sout[sout > pulse][:5]
            if after.size == 5:
                deltas.append((after[2] - after[0]) - (after[4] - after[2]))
                vc3.append(np.interp(pulse, t, wave["v(vc3)"]))
        if len(deltas) < 5:
            raise SimulationError("the slope run gave too few injected periods")
        deltas, vc3 = np.array(deltas), np.array(vc3)
        line = np.polyfit(vc3, deltas * 1e12, 1)
        zero = -line[1] / line[0] if line[0] != 0 else math.nan
        balanced = bool(vc3_span[0] <= zero <= vc3_span[1])
        vc3_balance = float(zero) if balanced else float(vc3[np.argmin(np.abs(deltas))])
        self.presets.update(vc3=vc3_balance, vc3_balanced=balanced, delta_fit_ps=[float(line[0]), float(line[1])],
                            delta_span_ps=[round(float(deltas.min()) * 1e12, 3), round(float(deltas.max()) * 1e12, 3)])

    # --------------------------------------------------------------------------
    # Transistor run: the whole loop, started in lock
    # --------------------------------------------------------------------------

    def run_transistors(self, phase_step=PHASE_STEP, name="loop"):
        p = self.presets
        self.phase_step = phase_step
        bits = fixture.code_bits("B", p["band"], 4) | fixture.code_bits("C", p["vrefc"], 6) | fixture.code_bits("K", p["delay_code"], 3)
        fixed = {"EN": 1, "INJ_EN": 1, "GEAR": 0, "PRESET": 0, "OSC": 0, "SEL": 0, "DIV_EN": 1,
                 "EN1": 1, "EN2": 1, "EN3": 1} | bits
        stop = SHORT_PERIODS * T_REF + T_REF / 2
        edges = [T_REF * (k + 0.5) + (phase_step if k >= SHORT_STEP else 0) for k in range(SHORT_PERIODS + 1)]
        body = [fixture.levels(fixed), fixture.reference("REF_CLK", edges, stop),
                fixture.load_cell(self.folder), fixture.next_stage("CLK_OUT"),
                "VDD VDD 0 {vdd}", "VVSS VSS 0 0",
                f"XDUT {' '.join(fixture.top_ports())} ilcm",
                f".ic v(xdut.vc1)={p['vc1'] + VC1_OFFSET * STEP_VC1:.6f} v(xdut.vc2)={p['vc2_coarse']:.6f} v(xdut.vc3)={p['vc3']:.6f}",
                ".ic " + " ".join(f"v(xdut.{node})={level:.6f}" for node, level in p["supply_state"].items()),
                self.ring_start("xdut.")]
        table = self.folder / f"{name}.txt"
        control = ["set wr_singlescale", "set wr_vecnames", "set noaskquit",
                   f"tran 5p {stop:.4e} 0 {1 / F_TARGET / STEPS_A_PERIOD:.3e}",
                   f"wrdata {table} v(REF_CLK) v(CLK_OUT) v(xdut.pulse) v(xdut.sout) v(xdut.svcdl) v(DER1) v(DER2) v(DER3) v(xdut.vc1) v(xdut.vc2) v(xdut.vc3) v(xdut.vreg) i(VDD)",
                   "rusage all"]
        deck = "\n".join([f"* whole loop at {F_TARGET / 1e6:.0f} MHz on transistors", self.setting.preamble(top=True), "\n".join(body),
                          f".options method=trap {TOLERANCES}", ".control", "\n".join(control), "quit", ".endc", ".end"])
        started = self.cpu
        self.simulate(name, deck)
        return self.judge_transistors(spice.read_table(table), self.cpu - started)

    def judge_transistors(self, wave, cpu):
        t = wave["time"]
        half = self.vdd / 2
        reference = measure.edge_times(t, wave["v(ref_clk)"], half, "rise")
        output = measure.edge_times(t, wave["v(clk_out)"], half, "rise")
        reference = reference[reference < output[-1] - T_REF / 2]
        counts = measure.counts_per_period(reference, output)
        offsets = measure.phase_offsets(reference, output)
        settled = slice(2, None)

        # Realignment after the reference step, from the output phase
        # The first injection after a step of s leaves (1 - beta) s of it.
        before = offsets[SHORT_STEP - 1]
        errors = offsets[SHORT_STEP:] - before
        beta = 1 + float(errors[0]) / self.phase_step
        if 1 < beta < 1.1:
            beta = 1.0

        # Each DER against its own detector input, and each control against its DER
        pulses = measure.edge_times(t, wave["v(xdut.pulse)"], half, "rise")
        pulses = pulses[(pulses > reference[1]) & (pulses < t[-1] - T_REF)]
        sout = measure.edge_times(t, wave["v(xdut.sout)"], half, "rise")
        delayed = measure.edge_times(t, wave["v(xdut.svcdl)"], half, "rise")
        checked = wrong_detector = wrong_pump = 0
        try:
            inputs = measure.detector_inputs(pulses, sout, delayed)
        except measure.MeasureError as error:
            print(f"transistor run: detector inputs not measured: {error}", file=sys.stderr)
            inputs = np.full((1, 4), math.nan)
        later = pulses + 0.95 * T_REF
        if np.all(np.isfinite(inputs)):
            for column, name, vc in ((0, "der1", "vc1"), (2, "der2", "vc2"), (1, "der3", "vc3")):
                bits = measure.levels_at(t, wave[f"v({name})"], later[:len(inputs)], half)
                before_vc = np.interp(pulses[:len(inputs)], t, wave[f"v(xdut.{vc})"])
                after_vc = np.interp(later[:len(inputs)], t, wave[f"v(xdut.{vc})"])
                clear = np.abs(inputs[:, column]) > DETECTOR_MARGIN
                wrong_detector += int(np.sum(bits[clear] != (inputs[clear, column] > 0)))
                wrong_pump += int(np.sum(np.sign(after_vc - before_vc) != np.where(bits == 1, -1, 1)))
                checked += int(clear.sum())

        vc1 = np.interp(reference, t, wave["v(xdut.vc1)"])
        der1 = measure.levels_at(t, wave["v(der1)"], later, half)
        window = (reference[-6], reference[-1])
        late = output[(output >= window[0]) & (output < window[1])]
        frequency = (late.size - 1) / (late[-1] - late[0])
        vreg = float(np.mean(wave["v(xdut.vreg)"][(t >= window[0]) & (t <= window[1])]))
        self.short = {"beta": beta, "lock_offset": float(np.mean(offsets[-3:])),
                      "tau": float(np.mean(inputs[:, 3])), "vc2": float(np.mean(np.interp(pulses, t, wave["v(xdut.vc2)"])))}
        figures = {
            "t_count_min": int(counts[settled].min()),
            "t_count_max": int(counts[settled].max()),
            "t_detector_checked": checked,
            "t_detector_wrong": wrong_detector,
            "t_pump_wrong": wrong_pump,
            "t_der1_ones": measure.ones_fraction(der1),
            "t_dvc1_mv": float(vc1[-1] - vc1[2]) * 1e3,
            "t_beta": beta,
            "t_phase_error_ps": float(errors[-1]) * 1e12,
            "t_tau_error_ps": (self.short["tau"] - 2 / F_TARGET) * 1e12,
            "t_frequency_mhz": frequency / 1e6,
            "t_vreg_v": vreg,
            "cpu_s": cpu,
        }
        # Power is the specification's at 700 MHz, so it is given only where the
        # loop holds the count.
        if figures["t_count_min"] == figures["t_count_max"] == RATIO:
            figures["power_mw"] = measure.average_power(t, -wave["i(vdd)"], self.vdd, *window) * 1e3
            figures["spur_dbc"] = measure.spur_dbc(late, 1 / T_REF)
        return figures

    # --------------------------------------------------------------------------
    # Settling run: behavioural loop fitted to this corner's transistors
    # --------------------------------------------------------------------------

    def fit(self):
        p, short = self.presets, self.short
        step = STEP_VC1
        beta = short["beta"] if 0 < short["beta"] <= 1 else math.nan
        if not math.isfinite(beta):
            raise SimulationError("the transistor run gave no realignment fraction after the reference step")
        return settle.Fit(ratio=RATIO, t_ref=T_REF, f0=p["free_run_mhz"] * 1e6, kf=p["fine_gain_mhz_per_v"] * 1e6,
                          vc1_0=p["vc1"], beta=beta, tau_slope=p["tau_slope_ns_per_v"] * 1e-9,
                          vc2_0=short["vc2"] + (2 / F_TARGET - short["tau"]) / (p["tau_slope_ns_per_v"] * 1e-9),
                          delta_0=p["delta_fit_ps"][1] * 1e-12, delta_slope=p["delta_fit_ps"][0] * 1e-12,
                          step_up=step, step_down=step, lock_offset=short["lock_offset"])

    def run_settling(self, phase_step=PHASE_STEP):
        p = self.presets
        fit = self.fit()
        reference, edges, ders, controls = settle.run(fit, p["vc1"] + VC1_OFFSET * fit.step_up, fit.vc2_0, p["vc3"],
                                                      PERIODS + 1, phase_step, STEP_PERIOD)
        counts = measure.counts_per_period(reference, edges)
        offsets = measure.phase_offsets(reference[:-1], edges)
        np.savetxt(self.folder / "settle.txt", np.column_stack([reference[:-1], offsets, ders[1:], controls[1:]]),
                   header="reference offset der1 der2 der3 vc1 vc2 vc3")
        ders = ders[1:]
        locked = measure.lock_rule(counts, ders[:, 0], ders[:, 1], offsets, RATIO, WINDOW, PHASE_SETTLED)
        first = measure.first_lock(counts, ders[:, 0], ders[:, 1], offsets, RATIO, WINDOW, tolerance=PHASE_SETTLED)
        last = slice(-2 * WINDOW, None)
        window = (reference[-31], reference[-1])
        return {
            "settle_locked": int(locked),
            "lock_period": first if first is not None else -1,
            "der1_ones": measure.ones_fraction(ders[last, 0]),
            "der2_ones": measure.ones_fraction(ders[last, 1]),
            "der3_ones": measure.ones_fraction(ders[last, 2]),
            "dvc2_mv": float(controls[-1, 1] - fit.vc2_0) * 1e3,
            "dvc3_mv": float(controls[-1, 2] - p["vc3"]) * 1e3,
            "settle_spur_dbc": measure.spur_dbc(edges[(edges >= window[0]) & (edges < window[1])], 1 / T_REF),
        }


def main(phase_step=PHASE_STEP):
    try:
        setting = spice.Setting()
        loop = Loop(setting)
        loop.find_frequency_presets()
        loop.find_delay_code()
        loop.find_slope_balance()
        (setting.folder / "presets.json").write_text(json.dumps(loop.presets, indent=1))
        short = loop.run_transistors(phase_step)
        count_ok = short["t_count_min"] == short["t_count_max"] == RATIO
        settling = loop.run_settling(phase_step) if count_ok else {"settle_locked": 0}
    except (SimulationError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    # Two-run method: the settling run locks, and the transistor run started in
    # lock keeps the count and corrects VC1 with the right sign.
    sign_ok = short["t_detector_checked"] > 0 and short["t_detector_wrong"] == 0 and short["t_pump_wrong"] == 0
    result = {"locked": int(bool(settling["settle_locked"]) and count_ok and sign_ok)}
    result |= settling | short
    result["preset_cpu_s"] = loop.cpu - short["cpu_s"]
    for name, number in result.items():
        say(name, number)
    return 0


if __name__ == "__main__":
    sys.exit(main())
