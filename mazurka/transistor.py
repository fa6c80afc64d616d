# ==============================================================================
# transistor.py  whole-loop transistor runs at 700 MHz
# ==============================================================================
"""Two transistor runs of the whole loop with the logic in it, and the model's
settling run between them. run_loop(setting, measurements) returns the figures."""

import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import fixture, measure, spice, supply
from .spice import ROOT, SimulationError

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

RATIO           = 7
T_REF           = 10e-9
T_TARGET        = T_REF / RATIO
VC1_OFFSET      = 20                   # ACC1 steps above the preset
PHASE_STEP      = 100e-12
FIRST_PERIODS   = 11                   # ten periods after the first
STEP_EDGE       = 4                    # first reference edge that carries the step
SECOND_PERIODS  = 7
MEASURED        = 5                    # last periods of the second run
STEPS_A_PERIOD  = 100
TOLERANCES      = "klu reltol=1e-4 abstol=1e-12 vntol=1e-6 xtrtol=7"
DETECTOR_MARGIN = 30e-12               # beyond the BBPD's static offset
IDLE_FRACTION   = 0.3                  # of a step, for a pump whose pulse is gated off
SENSED_RAILS    = (("VREG", "XRING"),) # ring current, drawn from VDD through the LDO

# Logic in the loop
LOGIC_DELAY = 50e-12                   # clock to output of the logic, before its kit driver
LOGIC_EDGE  = 50e-12
DER_LOAD    = "5f"                     # synchroniser input and its route
DRIVER      = "sky130_fd_sc_hd__buf_2"
INPUTS  = ["REFB", "DER1", "DER2", "DER3", "DIV_Q", "POL"]
OUTPUTS = ["LOCK", "CAL_FAIL", "EN", "INJ_EN", "GEAR", "PRESET", "OSC", "SEL", "DIV_EN",
           "B3", "B2", "B1", "B0", "C5", "C4", "C3", "C2", "C1", "C0", "K2", "K1", "K0",
           "EN1", "EN2", "EN3", "BOOT"]
DRIVEN  = ["INJ_EN", "GEAR", "PRESET", "EN1", "EN2", "EN3"]
HELD    = ["EN", "OSC", "SEL", "DIV_EN", "B3", "B2", "B1", "B0", "C5", "C4", "C3", "C2", "C1", "C0", "K2", "K1", "K0"]

RING_START = "low"                     # N1 low, N2 high at t = 0


class LoopError(SimulationError):
    pass


def say(name, number):
    print(f"{name} = {number:.6g}", flush=True)


# ------------------------------------------------------------------------------
# Logic build
# ------------------------------------------------------------------------------

def logic_sources():
    found = sorted(path for path in (ROOT / "rtl").glob("*.sv") if not path.stem.endswith("_tb"))
    if not any(path.name == "ilcm_logic.sv" for path in found):
        raise SimulationError(f"{ROOT / 'rtl' / 'ilcm_logic.sv'} is missing")
    return found


def bringup_writes(presets, manual=1):
    """Register writes of the bring-up override: manual with every loop on, then the codes."""
    from model import registers

    def value(fields):
        data = 0
        for name, setting in fields.items():
            field = registers.FIELDS[name]
            if not registers.is_legal(name, setting):
                raise LoopError(f"{name} = {setting} is not legal")
            data |= setting << field.lsb
        return data

    writes = [(registers.ADDRESSES["ctrl"], value({"enable": 1, "cal_freq": 1, "cal_offset": 1, "cal_slope": 1,
                                                   "gear_override": 0, "manual": manual})),
              (registers.ADDRESSES["man_band"], value({"man_band": presets["band"]})),
              (registers.ADDRESSES["man_vrefc"], value({"man_vrefc": presets["vrefc"]})),
              (registers.ADDRESSES["man_dl"], value({"man_dl": presets["delay_code"]}))]
    return writes


def injection_start(presets):
    """Forces that hold the sequencer in STATE_INJECT with the preset codes until bring-up ends.

    The sequence has no register path into STATE_INJECT, so state, timer and
    codes are forced while the private clock runs and released when REFB takes
    over, after which the sequencer counts INJECT_SETTLE from the first edge.
    Every state the sequencer enters, and every polarity it checks, is written
    to the log as "sequencer: state|polarity VALUE at TIME" in picoseconds.
    """
    sequencer = "core.sequencer"
    held = [("state", f"{sequencer}.STATE_INJECT"), ("timer", "16'd0"), ("band_code", f"4'd{presets['band']}"),
            ("vrefc_code", f"6'd{presets['vrefc']}"), ("dl_value", f"3'd{presets['delay_code']}")]
    forces = [f"force {sequencer}.{name} = {value};" for name, value in held]
    state_line = f'$display("sequencer: state %0d at %0t", {sequencer}.state, $time);'
    checked = (f"!boot && {sequencer}.state == {sequencer}.STATE_INJECT "
               f"&& {sequencer}.timer >= {sequencer}.INJECT_SETTLE")
    monitors = ["fork",
                "    begin",
                "        @(negedge boot);"]
    monitors += [f"        release {sequencer}.{name};" for name, _ in held]
    monitors += [f"        {state_line}",
                 "        forever begin",
                 f"            @({sequencer}.state) {state_line}",
                 "        end",
                 "    end",
                 "    forever begin",
                 "        @(posedge clk);",
                 f"        if ({checked})",
                 f'            $display("sequencer: polarity %0d at %0t", {sequencer}.pol, $time);',
                 "    end",
                 "join_none"]
    return forces, monitors


def build_logic(folder, presets):
    """Compiles the logic with its bring-up writes for d_cosim. Returns the vvp file name.

    presets["logic_start"] of "inject" starts the sequencer in STATE_INJECT
    instead of the tracking override.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["// Generated by mazurka/transistor.py: bring-up writes of this run"]
    if presets.get("logic_start", "tracking") == "inject":
        forces, monitors = injection_start(presets)
        lines += forces
        lines += [f"write(4'd{address}, 8'd{data});" for address, data in bringup_writes(presets, manual=0)]
        lines += monitors
    else:
        lines += [f"write(4'd{address}, 8'd{data});" for address, data in bringup_writes(presets)]
    (folder / "bringup.svh").write_text("\n".join(lines) + "\n")
    target = folder / "loop_logic.vvp"
    command = ["iverilog", "-g2012", "-s", "loop_logic", "-I", str(folder), "-o", str(target),
               str(ROOT / "mazurka" / "loop_logic.sv")] + [str(path) for path in logic_sources()]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("iverilog is not installed") from None
    if done.returncode != 0 or not target.is_file():
        raise SimulationError("the logic does not compile: " + (done.stderr or done.stdout).strip()[:400])
    return target.name


def held_levels(presets):
    """Levels of the logic's outputs that stay put in tracking, 1 meaning VDD."""
    levels = {"EN": 1, "OSC": 0, "SEL": 0, "DIV_EN": 1}
    levels |= fixture.code_bits("B", presets["band"], 4) | fixture.code_bits("C", presets["vrefc"], 6)
    levels |= fixture.code_bits("K", presets["delay_code"], 3)
    return levels


def logic_lines(vvp, vdd, presets):
    """Bridges, d_cosim and the kit drivers between the logic and the analog core.

    The codes and enables that the logic holds in tracking come from DC sources
    at the levels that the logic was told to hold, because the bridges sit at 0
    in the operating point, which would start the bias, LDO and DAC from a state
    with EN low and every code at 0. The logic's own levels are recorded beside
    them and compared after the run.
    """
    digital_in = " ".join(f"d_{name.lower()}" for name in INPUTS)
    digital_out = " ".join(f"q_{name.lower()}" for name in OUTPUTS)
    analog_out = " ".join(f"l_{name.lower()}" for name in OUTPUTS)
    lines = [
        # Equal thresholds, because an unknown state between them reads as a
        # second rising edge in Verilog and clocks the logic twice.
        f".model loop_adc adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1e-12 fall_delay=1e-12)",
        f".model loop_dac dac_bridge(out_low=0 out_high={vdd:.4f} out_undef={vdd / 2:.4f} "
        f"t_rise={LOGIC_EDGE:.3e} t_fall={LOGIC_EDGE:.3e})",
        f'.model loop_cosim d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={LOGIC_DELAY:.3e}',
        f"ALOGICIN [{' '.join(INPUTS)}] [{digital_in}] loop_adc",
        f"ALOGIC [{digital_in}] [{digital_out}] loop_cosim",
        f"ALOGICOUT [{digital_out}] [{analog_out}] loop_dac",
        "VDDLOGIC vddlogic 0 {vdd}",
    ]
    lines += [f"XDRIVE{name} l_{name.lower()} 0 0 vddlogic vddlogic {name} {DRIVER}" for name in DRIVEN]
    lines.append(fixture.levels(held_levels(presets)))
    lines += [f"CLOGIC{name} {name} 0 {DER_LOAD}" for name in ("DER1", "DER2", "DER3")]
    # A top level without its polarity sampler gets POL held at 1, which is
    # right because the runs start in the right injection phase.
    if "POL" not in fixture.top_ports():
        lines.append("VPOL POL 0 {vdd}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Whole-loop deck
# ------------------------------------------------------------------------------

SAVED = ["v(REF_CLK)", "v(CLK_OUT)", "v(xdut.pulse)", "v(xdut.sout)", "v(xdut.svcdl)", "v(DER1)", "v(DER2)", "v(DER3)",
         "v(xdut.vc1)", "v(xdut.vc2)", "v(xdut.vc3)", "v(xdut.vreg)", "i(VDD)", "v(EN1)", "v(EN2)", "v(EN3)",
         "v(GEAR)", "v(INJ_EN)", "v(PRESET)", "v(l_lock)", "v(l_boot)"] + [f"v(l_{name.lower()})" for name in HELD]


def ring_levels(state):
    return [0, 1.2, 0, 1.2] if state == RING_START else [1.2, 0, 1.2, 0]


def loop_deck(setting, folder, name, periods, start, phase_step=0.0, delay=0.0, stop=None, saved=(), top=None):
    """start: presets with the run's own vc1, vc2 and vc3. delay moves every reference edge.
    saved: vectors written beside SAVED. top: a copy of the top level to include in place of the sign-off one."""
    folder = Path(folder).resolve()
    length = periods * T_REF + T_REF / 2
    stop = stop or length
    edges = [T_REF * (k + 0.5) + delay + (phase_step if k >= STEP_EDGE else 0.0) for k in range(periods + 1)]
    vvp = build_logic(folder, start)
    levels = ring_levels(start.get("ring_start", RING_START))
    body = [
        fixture.reference("REF_CLK", edges, length),
        fixture.kit_cells(folder, [fixture.LOAD_CELL, DRIVER]),
        fixture.next_stage("CLK_OUT"),
        logic_lines(vvp, setting.vdd, start),
        "VDD VDD 0 {vdd}",
        "VVSS VSS 0 0",
        f"XDUT {' '.join(fixture.top_ports())} ilcm",
        f".ic v(xdut.vc1)={start['vc1']:.6f} v(xdut.vc2)={start['vc2']:.6f} v(xdut.vc3)={start['vc3']:.6f}",
        ".ic " + " ".join(f"v(xdut.{node})={level:.6f}" for node, level in start["supply_state"].items()),
        ".ic " + " ".join(f"v(xdut.n{k + 1})={level}" for k, level in enumerate(levels)),
        # DIV16's stages start as after a reset. With its keepers each stage is a
        # latch, and the operating point at ff found no state for them.
        ".ic " + " ".join(f"v(xdut.xdiv.o{k})=0" for k in range(1, 5)),
    ]
    table = Path(folder) / f"{name}.txt"
    control = ["set wr_singlescale", "set wr_vecnames", "set noaskquit",
               f"tran 5p {stop:.4e} 0 {T_TARGET / STEPS_A_PERIOD:.3e}",
               f"wrdata {table} {' '.join(SAVED + list(saved))}",
               "rusage all"]
    preamble = setting.preamble(top=top is None)
    if top is not None:
        preamble += f'\n.include "{Path(top).resolve()}"'
    deck = "\n".join([f"* whole loop at {RATIO / T_REF / 1e6:.0f} MHz on transistors with its logic, {name} run",
                      preamble, "\n".join(body), f".options method=trap {TOLERANCES}",
                      ".control", "\n".join(control), "quit", ".endc", ".end"])
    return deck, table


def simulate(setting, folder, name, periods, start, phase_step=0.0, top=None, saved=()):
    """The run, with its reference edges moved so that the first injection finds the ring at its lock phase."""
    delay, cpu = start_delay(setting, folder, start, top)
    deck, table = loop_deck(setting, folder, name, periods, start, phase_step, delay, saved=saved, top=top)
    _, run_cpu = spice.run(deck, name, folder)
    return spice.read_table(table), cpu + run_cpu


def start_delay(setting, folder, start, top=None):
    """Delay of the reference edges that puts E0 of the first injection on the free-running ring's edge.

    The ring starts from its initial condition at an arbitrary phase, and with
    beta near 0.4 a start half a period away would still be 90 ps from lock at
    the step. The same deck is run up to the first pulse, where the ring's free
    edges and the pulse are found, and E0 is placed PULSE to E0 of the presets
    after the pulse.
    """
    stop = T_REF / 2 + 1e-9
    deck, table = loop_deck(setting, folder, "start", 1, start, stop=stop, top=top)
    _, cpu = spice.run(deck, "start", folder)
    wave = spice.read_table(table)
    t = wave["time"]
    pulses = measure.edge_times(t, wave["v(xdut.pulse)"], setting.vdd / 2, "rise")
    sout = measure.edge_times(t, wave["v(xdut.sout)"], setting.vdd / 2, "rise")
    return measure.placing_delay(pulses, sout, T_TARGET, start["pulse_to_e0_s"]), cpu


# ------------------------------------------------------------------------------
# Judgement of a transistor run
# ------------------------------------------------------------------------------

class Edges:
    def __init__(self, wave, vdd):
        t = self.time = wave["time"]
        half = vdd / 2
        self.wave = wave
        self.half = half
        self.reference = measure.edge_times(t, wave["v(ref_clk)"], half, "rise")
        self.output = measure.edge_times(t, wave["v(clk_out)"], half, "rise")
        self.pulses = measure.edge_times(t, wave["v(xdut.pulse)"], half, "rise")
        self.sout = measure.edge_times(t, wave["v(xdut.sout)"], half, "rise")
        self.delayed = measure.edge_times(t, wave["v(xdut.svcdl)"], half, "rise")
        if self.reference.size < 3 or self.output.size < 3 * RATIO:
            raise measure.MeasureError("the run holds too few reference or output edges")

    def after_first(self):
        """Reference edges of every period after the first whose counting window is complete."""
        reference = self.reference[1:]
        return reference[reference < self.output[-1] - 1.5 * T_TARGET]

    def counts(self):
        return measure.counts_per_period(self.after_first(), self.output)

    def offsets(self):
        """Output delay after each reference edge, taken on an edge that its injection has set."""
        reference = self.reference[self.reference < self.output[-1] - 2 * T_TARGET]
        following = self.pulses[np.searchsorted(self.pulses, reference)[:-1]] - reference[:-1]
        return measure.phase_offsets(reference, self.output, earliest=float(np.median(following)))


def check_signs(edges, loops=(("der1", "vc1", "en1", 0), ("der2", "vc2", "en2", 2), ("der3", "vc3", "en3", 1)),
                steps=None):
    """Each DER against its own detector input, and each control against its DER where its pulse is on.

    steps: volts per step of each control, for the check that a gated-off pump
    leaves its control still.
    """
    wave, t, half = edges.wave, edges.time, edges.half
    pulses = edges.pulses[(edges.pulses > edges.reference[0] + 0.5 * T_REF) & (edges.pulses < t[-1] - T_REF)]
    inputs = measure.detector_inputs(pulses, edges.sout, edges.delayed)
    pulses = pulses[:len(inputs)]
    later = pulses + 0.95 * T_REF
    result = {"checked": 0, "detector_wrong": 0, "pump_checked": 0, "pump_wrong": 0, "idle_moved": 0}
    for der, vc, enable, column in loops:
        bits = measure.levels_at(t, wave[f"v({der})"], later, half)
        enabled = measure.levels_at(t, wave[f"v({enable})"], pulses + 0.5 * T_REF, half)
        change = np.interp(later, t, wave[f"v(xdut.{vc})"]) - np.interp(pulses, t, wave[f"v(xdut.{vc})"])
        clear = np.abs(inputs[:, column]) > DETECTOR_MARGIN
        result["checked"] += int(clear.sum())
        result["detector_wrong"] += int(np.sum(bits[clear] != (inputs[clear, column] > 0)))
        on = enabled == 1
        result["pump_checked"] += int(on.sum())
        result["pump_wrong"] += int(np.sum(np.sign(change[on]) != np.where(bits[on] == 1, -1, 1)))
        if steps is not None:
            result["idle_moved"] += int(np.sum(np.abs(change[~on]) > IDLE_FRACTION * steps[vc]))
    return result, inputs, pulses


def check_held(wave, vdd, presets):
    """Outputs of the logic that differ from the levels held on the analog core, after bring-up."""
    t = wave["time"]
    after = t > T_REF / 2
    wrong = []
    for name, level in held_levels(presets).items():
        trace = wave[f"v(l_{name.lower()})"][after]
        if np.any((trace > vdd / 2) != bool(level)):
            wrong.append(name)
    if wrong:
        raise LoopError("the logic does not hold " + ", ".join(wrong) + " at the bring-up codes")


def period_window(edges, last):
    """The last reference periods that the output covers."""
    reference = edges.reference[edges.reference < edges.output[-1] - T_TARGET]
    if reference.size < last + 1:
        raise measure.MeasureError(f"fewer than {last} whole periods in the run")
    return reference[-last - 1], reference[-1]


def judge_first(wave, vdd, steps, phase_step):
    edges = Edges(wave, vdd)
    t = edges.time
    counts = edges.counts()
    offsets = edges.offsets()
    signs, inputs, pulses = check_signs(edges, steps=steps)

    beta, step_error = measure.step_response(offsets, STEP_EDGE, phase_step)

    # Delay-line error from the run's own edges
    tau = inputs[:, 3]
    u = float(np.mean(tau)) - 2 * T_TARGET
    vc2 = float(np.mean(np.interp(pulses, t, wave["v(xdut.vc2)"])))

    window = period_window(edges, MEASURED)
    late = edges.output[(edges.output >= window[0]) & (edges.output < window[1])]
    return {
        "t_periods": int(counts.size),
        "t_count_min": int(counts.min()),
        "t_count_max": int(counts.max()),
        "t_detector_checked": signs["checked"],
        "t_detector_wrong": signs["detector_wrong"],
        "t_pump_checked": signs["pump_checked"],
        "t_pump_wrong": signs["pump_wrong"],
        "t_pump_idle_moved": signs["idle_moved"],
        "t_beta": beta,
        "t_step_error": step_error,
        "t_tau_error_ps": u * 1e12,
        "t_vc2_v": vc2,
        "t_phase_ps": float(np.mean(offsets)) * 1e12,
        "t_frequency_mhz": (late.size - 1) / (late[-1] - late[0]) / 1e6,
        "t_gear_high": int(np.any(wave["v(gear)"][t > 1e-9] > edges.half)),
        "t_inj_low": int(np.any(wave["v(inj_en)"][t > T_REF / 2] < edges.half)),
    }, u, vc2


def judge_second(wave, vdd, steps, sensing=None):
    """Figures of the second run. sensing: the sense sources of its top level, for the power of each block."""
    edges = Edges(wave, vdd)
    t = edges.time
    counts = edges.counts()
    signs, inputs, _ = check_signs(edges, steps=steps)
    window = period_window(edges, MEASURED)
    late = edges.output[(edges.output >= window[0]) & (edges.output < window[1])]
    inside = (t >= window[0]) & (t <= window[1])
    duties = measure.duty_cycles(t[inside], wave["v(clk_out)"][inside], edges.half)
    figures = {
        "s_periods": int(counts.size),
        "s_count_min": int(counts.min()),
        "s_count_max": int(counts.max()),
        "s_detector_checked": signs["checked"],
        "s_detector_wrong": signs["detector_wrong"],
        "s_pump_wrong": signs["pump_wrong"],
        "s_tau_error_ps": (float(np.mean(inputs[:, 3])) - 2 * T_TARGET) * 1e12,
        "s_frequency_mhz": (late.size - 1) / (late[-1] - late[0]) / 1e6,
        "s_vreg_v": float(np.mean(wave["v(xdut.vreg)"][inside])),
        "duty_min_pct": float(duties.min()),
        "duty_max_pct": float(duties.max()),
        "spur_dbc": measure.spur_dbc(late, 1 / T_REF),
    }
    # Power is the specification's at 700 MHz, so it is given only where the
    # loop holds the count.
    if figures["s_count_min"] == figures["s_count_max"] == RATIO:
        figures["power_mw"] = measure.average_power(t, -wave["i(vdd)"], vdd, *window) * 1e3
        if sensing is not None:
            figures |= supply.breakdown(wave, sensing, vdd, *window, figures["power_mw"])
    return figures


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def model_runs(measurements, phase_step, folder):
    """The model's settling run and its agreement run, with parameters from the measurements only."""
    from model import settle
    from model.parameters import Parameters

    parameters = Parameters.from_measurements(measurements)
    settling = settle.settling_run(parameters, RATIO, vc1_offset_steps=VC1_OFFSET)
    agreement = settle.agreement_run(parameters, RATIO, phase_step=phase_step, periods=FIRST_PERIODS,
                                     step_period=STEP_EDGE, vc1_offset_steps=VC1_OFFSET)
    record = settling.record
    table = np.column_stack([np.arange(record["vc1"].size), record["phase_error"], record["vc1"], record["vc2"],
                             record["vc3"], record["der1"], record["der2"], record["der3"], record["gear"]])
    Path(folder).mkdir(parents=True, exist_ok=True)
    np.savetxt(Path(folder) / "settle.txt", table,
               header="settling run of the model (sign detector, block measurements of this corner)\n"
                      "period phase_error_s vc1 vc2 vc3 der1 der2 der3 gear")
    return settling, agreement, settle.step_error_pct


# ------------------------------------------------------------------------------
# The loop bench's transistor part
# ------------------------------------------------------------------------------

def pump_steps(measurements):
    steps = {}
    for loop, vc in (("acc1", "vc1"), ("acc2", "vc2"), ("acc3", "vc3")):
        pump = measurements["pumps"][loop]
        steps[vc] = 0.5 * (pump["up_c"] + pump["down_c"]) / pump["cap_f"]
    return steps


def loop_presets(measurements, presets=None):
    """Presets of the loop bench at 700 MHz, from the blocks' own dict or the measurements."""
    if presets is None:
        entry = measurements.get("modes", {}).get(str(RATIO))
        if not entry:
            raise LoopError(f"the measurements hold no mode {RATIO}")
        presets = {"band": entry["band"], "vrefc": entry["vrefc"], "delay_code": entry["dl_code"],
                   "vc1": entry["vc1_v"], "vc2_coarse": entry["vc2_v"], "vc3": entry["vc3_v"],
                   "tau_slope_ns_per_v": entry["tau_slope_s_per_v"] * 1e9,
                   "ring_start": entry.get("ring_start", RING_START), "supply_state": entry.get("supply_state"),
                   "vc1_settled": entry.get("vc1_settled"), "pulse_to_e0_s": entry.get("pulse_to_e0_s")}
    elif "pulse_to_e0_s" not in presets and "pulse_to_e0_ps" in presets:
        presets = dict(presets, pulse_to_e0_s=presets["pulse_to_e0_ps"] * 1e-12)
    missing = [key for key in ("band", "vrefc", "delay_code", "vc1", "vc2_coarse", "vc3", "tau_slope_ns_per_v",
                               "supply_state", "vc1_settled", "pulse_to_e0_s") if presets.get(key) is None]
    if missing:
        raise LoopError("the presets lack " + ", ".join(missing))
    return presets


def run_loop(setting, measurements, presets=None, phase_step=PHASE_STEP, folder=None):
    folder = Path(folder or setting.folder)
    presets = loop_presets(measurements, presets)
    steps = pump_steps(measurements)
    figures, cpu = {}, {}

    # First transistor run: started in lock, VC1 offset, reference step. The
    # transistor runs start from the settled supply, where the free ring needs
    # vc1_settled, and take the model's VC1 moves from there.
    start = dict(presets, vc1=presets["vc1_settled"] + VC1_OFFSET * steps["vc1"], vc2=presets["vc2_coarse"],
                 vc3=presets["vc3"])
    wave, cpu["first"] = simulate(setting, folder / "first", "first", FIRST_PERIODS, start, phase_step)
    check_held(wave, setting.vdd, start)
    first, u, vc2 = judge_first(wave, setting.vdd, steps, phase_step)
    figures |= first
    count_ok = first["t_count_min"] == first["t_count_max"] == RATIO
    sign_ok = (first["t_detector_checked"] > 0 and first["t_detector_wrong"] == 0 and first["t_pump_wrong"] == 0
               and first["t_pump_idle_moved"] == 0)

    # Settling run and agreement run of the model
    started = time.process_time()
    settling, agreement, error_pct = model_runs(measurements, phase_step, folder / "settle")
    cpu["settle"] = time.process_time() - started
    figures |= {f"settle_{name}": value for name, value in settling.figures().items()}
    figures["m_beta"] = agreement.beta_step
    figures["m_step_error"] = agreement.step_error
    figures["step_error_pct"] = error_pct(agreement.step_error, first["t_step_error"])

    # Second transistor run: from the end of the settling run, VC2 corrected by u
    slope = presets["tau_slope_ns_per_v"] * 1e-9
    second_start = dict(presets, vc1=presets["vc1_settled"] + settling.vc1 - presets["vc1"], vc3=settling.vc3,
                        vc2=vc2 - u / slope)
    figures["s_vc2_start_v"] = second_start["vc2"]

    # The second run includes a copy of the top level with a zero-volt source
    # in series with every VDD pin and the ring's VREG pin, to read their
    # currents. The schematic has no supply wiring resistance, so the circuit
    # is electrically the same.
    top, sensing = supply.write_sensed_top(setting.top, setting.netlist, folder / "second", SENSED_RAILS)
    sensed = list(sensing.pins.values()) + list(sensing.branches.values())
    wave, cpu["second"] = simulate(setting, folder / "second", "second", SECOND_PERIODS, second_start, top=top,
                                   saved=sensed)
    check_held(wave, setting.vdd, second_start)
    figures |= judge_second(wave, setting.vdd, steps, sensing)

    figures["locked"] = int(count_ok and sign_ok and bool(settling.locked))
    figures |= {f"cpu_{part}_s": seconds for part, seconds in cpu.items()}
    return figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    import argparse

    from . import blocks
    from .bench import LOCK_PARTS

    parser = argparse.ArgumentParser(description="whole transistor loop at 700 MHz")
    parser.add_argument("--step", type=float, default=PHASE_STEP, help="reference phase step, seconds")
    arguments = parser.parse_args(argv)
    try:
        setting = spice.Setting()
        measured = blocks.Blocks(setting)
        measurements = measured.run((RATIO,), parts=LOCK_PARTS, supply_state=(RATIO,))
        figures = run_loop(setting, measurements, measured.presets[RATIO], phase_step=arguments.step)
    except (SimulationError, LoopError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    figures |= {f"cpu_{part}_s": seconds for part, seconds in measurements.get("cpu_s", {}).items()}
    for name, number in figures.items():
        say(name, number)
    return 0


if __name__ == "__main__":
    sys.exit(main())
