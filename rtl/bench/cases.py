# ==============================================================================
# cases.py  scenarios of the logic bench and their judges
# ==============================================================================
import dataclasses
from pathlib import Path

import numpy as np

from model import registers
from model.plant import Controls, Plant

from . import checks
from .checks import Check
from .trace import T_REF

ROOT = Path(__file__).resolve().parents[2]
MEASUREMENTS_TT = ROOT / "tests" / "cases" / "measurements_tt.json"
MEASUREMENTS_FF = ROOT / "tests" / "cases" / "measurements_ff.json"
MEASUREMENTS_SS_COLD = ROOT / "tests" / "cases" / "measurements_ss_cold.json"

# ------------------------------------------------------------------------------
# Bounds, all in reference periods
# ------------------------------------------------------------------------------

LOCK_LIMIT      = 20000    # 200 us from reset release or restart
ATTEMPT_LIMIT   = 15000    # attempt timer, from the start of band search
ATTEMPTS        = 3        # failed attempts before CAL_FAIL
RUN_LIMIT       = 40000    # longest wait for an event before a case gives up
HOLD            = 2048     # periods kept after LOCK to judge it held and gated
SHORT_HOLD      = 128      # the same for the lock-time run
RELEASE_WAIT    = 4        # periods from reset release to the first register write
LOSS_AT         = 40000    # disturbance of the loss-of-lock case, from release
LOSS_LIMIT      = 5000     # LOCK must fall this soon after the disturbance
MODE_AFTER      = 1000     # periods locked before the mode write
DRIFT_HOLD      = 30000    # periods locked under drift
PROBE_PERIODS   = 40       # plant periods a probe point, for the regulator to settle

# ------------------------------------------------------------------------------
# Plant and register settings of the cases
# ------------------------------------------------------------------------------

MID_VREFC       = 32
FREQUENCY_STEP  = 0.15     # relative ring step of the loss-of-lock case
REACH_MARGIN    = 0.98     # slowest band's low end over 500 MHz, ff stand-in
UNREACHABLE     = 0.85     # fastest code over the target, no-band case
LINE_SHORT      = 0.8      # longest line at either VC2 rail over 2T, short-line case
DRIFT_OVER_SLEW = 1.5      # drift over the tracking slew of ACC1
FINE_STEP_V     = 0.05     # VC1 step of the fine-gain probe
PRESET_TAU      = 2.6      # delay line at reset, in ring periods
GATING_M2       = 4        # field values written in the gating case
GATING_M3       = 4


def target_hz(mode):
    return mode / T_REF


# ------------------------------------------------------------------------------
# Plant probes
# ------------------------------------------------------------------------------

class Probe:
    """Reads the plant's own frequencies and delays with the loops held at their presets."""

    def __init__(self, parameters, mode, keywords):
        self.parameters = parameters
        self.mode = mode
        self.keywords = dict(keywords)
        self.cache = {}

    def _observe(self, **settings):
        controls = dict(en=1, inj_en=0, gear=0, preset=1, band=registers.reset("man_band"),
                        vrefc=registers.reset("man_vrefc"), dl_code=registers.reset("man_dl"),
                        osc=0, sel=0, div_en=0, en1=0, en2=0, en3=0)
        controls.update(settings)
        plant = Plant(self.parameters, self.mode, law="sign", seed=1, **self.keywords)
        for _ in range(PROBE_PERIODS):
            observation = plant.period(Controls(**controls))
        return observation

    def fine_gain(self, band, vrefc):
        """Ring frequency per volt of VC1 about its preset."""
        plant = Plant(self.parameters, self.mode, law="sign", seed=1, **self.keywords)
        settings = dict(en=1, band=band, vrefc=vrefc, dl_code=registers.reset("dl_code"))
        plant.period(Controls(preset=1, **settings))
        start = plant.parameters.pre_v[0]
        frequencies = []
        for vc1 in (start, start + FINE_STEP_V):
            plant.set_voltages(vc1=vc1)
            for _ in range(PROBE_PERIODS):
                observation = plant.period(Controls(**settings))
            frequencies.append(observation.ring_hz)
        return (frequencies[1] - frequencies[0]) / FINE_STEP_V

    def ring_hz(self, band, vrefc):
        if (band, vrefc) not in self.cache:
            self.cache[band, vrefc] = float(self._observe(band=band, vrefc=vrefc).ring_hz)
        return self.cache[band, vrefc]

    def tau_s(self, dl_code):
        return float(self._observe(dl_code=dl_code, osc=1, sel=1, div_en=1).tau_s)

    def longest_tau_s(self):
        """Longest delay of the line at either rail of VC2."""
        longest = 0.0
        for vc2 in (0.0, self.parameters.vdd):
            plant = Plant(self.parameters, self.mode, law="sign", seed=1, **self.keywords)
            plant.set_voltages(vc2=vc2)
            for code in range(8):
                controls = Controls(en=1, dl_code=code, osc=1, sel=1, div_en=1)
                longest = max(longest, plant.period(controls).tau_s)
        return longest

    def bands(self, vrefc):
        return np.array([self.ring_hz(band, vrefc) for band in range(16)])

    def codes(self, band):
        return np.array([self.ring_hz(band, vrefc) for vrefc in range(64)])

    def delays(self):
        return np.array([self.tau_s(code) for code in range(8)])


# ------------------------------------------------------------------------------
# Register view
# ------------------------------------------------------------------------------

def register_address(field):
    return registers.FIELDS[field].address


def register_data(field, value):
    """Register data with one field set and every other field at its reset value."""
    return registers.insert(field, registers.reset_data(registers.FIELDS[field].register), value)


def ratio(field):
    return registers.scaled_reset(field)


STATE_NAMES = {value: name for name, value in registers.STATES.items()}


def states(trace):
    """State names per period from the state register held on the read port.

    Periods around a register write read another register, so they keep the
    state read before the write.
    """
    data = trace["reg_rdata"].astype(int)
    writing = trace["reg_we"].astype(int)
    names = []
    for period, value in enumerate(data):
        if writing[period] or (period and writing[period - 1]):
            names.append(names[-1] if names else "off")
        else:
            names.append(STATE_NAMES.get(registers.extract("state", int(value)), f"code {value & 15}"))
    return names


# ------------------------------------------------------------------------------
# Checks shared by every case
# ------------------------------------------------------------------------------

def in_state(names, *wanted):
    """Mask of periods in the given states, less one period at each end for the readback delay."""
    return checks.erode(np.array([name in wanted for name in names], dtype=int))


def judged_lock(trace):
    """LOCK less the periods from a disturbance or mode write until LOCK first falls.

    The logic can only see a change of the plant through its next windows, so
    LOCK may stay up for a while after it; how soon it must fall is a check of
    its own.
    """
    lock = trace["lock"].astype(int).copy()
    for name in ("disturbance", "mode_write"):
        if name in trace.markers:
            start = trace.marker(name)
            fall = checks.first_low(lock, start)
            lock[start:fall if fall is not None else len(lock)] = 0
    return lock


def common(trace, spec, names):
    release = trace.marker("release")
    lock = judged_lock(trace)
    found = [
        checks.no_unknowns(trace["unknown"], trace.marker("reset")),
        checks.state_order(names, release),
        checks.tau_while_locked(lock, trace["tau_s"], trace["mode"]),
        checks.polarity_while_locked(lock, trace["pol"]),
        checks.frequency_while_locked(lock, trace["ring_hz"], trace["mode"]),
        checks.lock_rule(trace["lock"], np.isin(names, ("track", "retune")).astype(int), trace["der1"], trace["der2"]),
    ]

    # Pump enables by state
    injection = trace["inj_en"].astype(int)
    gear = trace["gear"].astype(int)
    tracking = in_state(names, "track") & injection & (1 - gear)
    acquiring = in_state(names, "acquire")
    reacquiring = in_state(names, "reoffset")
    settings = spec["settings"]
    found += [
        checks.gating(trace["en2"], tracking, settings.get("m2", ratio("m2")), "en2"),
        checks.gating(trace["en3"], tracking, settings.get("m3", ratio("m3")), "en3"),
        checks.always_high(trace["en1"], in_state(names, "acquire", "track", "retune"), "en1_every_period"),
        checks.always_high(trace["en2"], acquiring | in_state(names, "offset", "reoffset"), "en2_ungated"),
        checks.always_high(trace["en3"], acquiring, "en3_ungated"),
        checks.always_high(gear, acquiring | in_state(names, "offset", "retune", "reoffset"), "gear_in_acquisition"),
        checks.always_high(injection, reacquiring, "injection_in_reoffset"),
        checks.always_high(1 - trace["en1"].astype(int), reacquiring, "en1_held_in_reoffset"),
        checks.always_high(1 - trace["en3"].astype(int), reacquiring, "en3_held_in_reoffset"),
    ]
    if not settings.get("expect_cal_fail"):
        found.append(checks.never_high(trace["cal_fail"], 0, len(trace), "cal_fail"))
    return found


# ------------------------------------------------------------------------------
# Plant set-up of the cases
# ------------------------------------------------------------------------------

def plain(parameters, mode):
    return {}


def no_band_reaches(parameters, mode):
    """Puts the fastest band at its highest VREFC code below the target."""
    probe = Probe(parameters, mode, {})
    fastest = max(probe.ring_hz(band, 63) for band in range(16))
    return {"band_scale": UNREACHABLE * target_hz(mode) / fastest}


def slow_end_of_slowest_band(parameters, mode):
    """Stands in for the ff band table: the target sits at the bottom of the slowest band."""
    probe = Probe(parameters, mode, {})
    slowest = min(range(16), key=lambda band: probe.ring_hz(band, MID_VREFC))
    return {"band_scale": REACH_MARGIN * target_hz(mode) / probe.ring_hz(slowest, 0)}


def line_at_preset(parameters, mode):
    """Delay line at PRESET_TAU ring periods with the code it has at reset."""
    tau = Probe(parameters, mode, {}).tau_s(registers.reset("dl_code"))
    return {"tau_scale": PRESET_TAU * T_REF / mode / tau}


def trim_one_count_off(parameters, mode):
    """Shortens the line so that its longest code still counts 4N + 1 in the trim window."""
    longest = Probe(parameters, mode, {}).delays().max()
    return {"tau_scale": trim_count(longest) / (4 * mode + 1)}


def line_out_of_reach(parameters, mode):
    """Shortens the line so that no code and no VC2 reaches 2T."""
    longest = Probe(parameters, mode, {}).longest_tau_s()
    return {"tau_scale": LINE_SHORT * 2 * T_REF / mode / longest}


def trim_count(tau):
    """Counts of DIV16 on the line closed into a ring, in a 256-period window."""
    return 256 * T_REF / (16 * 2 * tau)


def inverted_start(parameters, mode):
    return {"start_inverted": True}


def drift_after_lock(parameters, mode):
    """Drift just faster than ACC1 alone can follow, applied by the script once locked.

    A slower drift reaches coarse tracking only when VC1 reaches its rail, far
    beyond the length of a bench run.
    """
    probe = Probe(parameters, mode, {})
    band = int(np.argmin(np.abs(probe.bands(MID_VREFC) - target_hz(mode))))
    vrefc = int(np.argmin(np.abs(probe.codes(band) - target_hz(mode))))
    slew = parameters.pumps["acc1"].step_v * probe.fine_gain(band, vrefc) / target_hz(mode)
    return {"drift_per_s": DRIFT_OVER_SLEW * slew / T_REF}


def ff_measurements():
    return MEASUREMENTS_FF if MEASUREMENTS_FF.exists() else None


def ss_cold_measurements():
    """The model bench's blocks at ss, 1.71 V and -40 C, where the delay line
    reaches 2T at 700 MHz only at its least gain."""
    return MEASUREMENTS_SS_COLD


def ff_keywords(parameters, mode):
    return {} if MEASUREMENTS_FF.exists() else slow_end_of_slowest_band(parameters, mode)


# ------------------------------------------------------------------------------
# Judges
# ------------------------------------------------------------------------------

def first_state(names, state, start=0):
    for period in range(start, len(names)):
        if names[period] == state:
            return period
    return None


def cold_start_checks(trace, spec, names, probe, check_codes=True):
    """Order of the first sequence and its codes against the plant's own best."""
    release = trace.marker("release")
    first_lock = checks.first_high(trace["lock"], release)
    end = first_lock if first_lock is not None else len(trace)
    found = [checks.visits_in_order(names, checks.COLD_START, release, end + 1)]
    offset = first_state(names, "offset", release)
    band_end = first_state(names, "fll", release)
    if not check_codes:
        return found
    if offset is None or band_end is None:
        found.append(Check("search_codes", False, "the sequence never reached the FLL and offset acquisition"))
        return found
    band = int(trace["band"][offset])
    search_vrefc = int(trace["vrefc"][first_state(names, "band", release) + 2])
    found.append(checks.band_choice(band, probe.bands(search_vrefc), target_hz(spec["mode"])))
    found.append(checks.vrefc_choice(int(trace["vrefc"][offset]), probe.codes(band), target_hz(spec["mode"])))
    return found


def lock_case(trace, spec, probe, names, check_codes=True):
    release = trace.marker("release")
    result, delay = checks.lock_within(trace["lock"], release, LOCK_LIMIT)
    found = [result] + cold_start_checks(trace, spec, names, probe, check_codes)
    if delay is not None:
        found.append(checks.held_high(trace["lock"], release + delay, len(trace), "lock"))
    return found, delay


def judge_lock(trace, spec, probe, names):
    return lock_case(trace, spec, probe, names)


def calibration_failed(trace, limit):
    """CAL_FAIL within limit, never LOCK, and the ring left running free."""
    release = trace.marker("release")
    failed, delay = checks.lock_within(trace["cal_fail"], release, limit, "cal_fail_within")
    found = [failed, checks.never_high(trace["lock"], 0, len(trace), "lock")]
    if delay is not None:
        start = release + delay
        found += [
            checks.held_high(trace["cal_fail"], start, len(trace), "cal_fail"),
            checks.held_high(trace["en"], start + 1, len(trace), "ring_running"),
            checks.never_high(trace["inj_en"], start + 1, len(trace), "injection_after_cal_fail"),
        ]
    return found, delay


def judge_no_band(trace, spec, probe, names):
    return calibration_failed(trace, LOCK_LIMIT)


def judge_short_line(trace, spec, probe, names):
    return calibration_failed(trace, spec["settings"]["limit"])


def judge_attempts(trace, spec, probe, names):
    found, delay = calibration_failed(trace, spec["settings"]["limit"])
    release = trace.marker("release")
    end = release + delay if delay is not None else len(trace)
    searches = sum(1 for _, _, after in checks.transitions(names[release:end]) if after == "band")
    found.append(Check("attempts", searches == ATTEMPTS, f"{searches} band searches before CAL_FAIL"))
    return found, delay


def judge_loss(trace, spec, probe, names):
    release = trace.marker("release")
    first, delay = checks.lock_within(trace["lock"], release, LOCK_LIMIT)
    found = [first]
    if "disturbance" not in trace.markers:
        found.append(Check("disturbance", False, "the case never reached its disturbance"))
        return found, None
    disturbance = trace.marker("disturbance")
    if delay is not None:
        found.append(checks.held_high(trace["lock"], release + delay, disturbance, "lock"))
    lost, _ = checks.lock_within(1 - trace["lock"], disturbance, LOSS_LIMIT, "loss_detected")
    found.append(lost)
    restart = first_state(names, "band", disturbance)
    if restart is None:
        found.append(Check("restart", False, "no band search after the disturbance"))
        return found, None
    relock, again = checks.lock_within(trace["lock"], restart, LOCK_LIMIT, "relock_within")
    found.append(relock)
    return found, again


def judge_mode_change(trace, spec, probe, names):
    release = trace.marker("release")
    first, _ = checks.lock_within(trace["lock"], release, LOCK_LIMIT)
    found = [first]
    if "mode_write" not in trace.markers:
        found.append(Check("mode_write", False, "the case never reached its mode write"))
        return found, None
    write = trace.marker("mode_write")
    lost, _ = checks.lock_within(1 - trace["lock"], write, LOSS_LIMIT, "lock_dropped")
    relock, again = checks.lock_within(trace["lock"], write + 1, LOCK_LIMIT, "relock_within")
    found += [lost, relock]
    return found, again


def judge_preset(trace, spec, probe, names):
    found, delay = lock_case(trace, spec, probe, names, check_codes=False)
    release = trace.marker("release")
    code = int(trace["dl_code"][release])
    ratio = trace["tau_s"][release] * spec["mode"] / T_REF
    found.append(Check("line_preset", code == registers.reset("dl_code") and abs(ratio - PRESET_TAU) < 0.05,
                       f"line at {ratio:.2f} T with code {code} at reset release"))
    return found, delay


def judge_reach(trace, spec, probe, names):
    found, delay = lock_case(trace, spec, probe, names)
    reach = first_state(names, "reach", trace.marker("release"))
    found.append(Check("reach_test", reach is not None,
                       "reach test run" if reach is not None else "band search never ran its reach test"))
    return found, delay


def judge_drift(trace, spec, probe, names):
    found, delay = lock_case(trace, spec, probe, names, check_codes=False)
    if delay is None:
        return found, None
    start = trace.marker("release") + delay
    vrefc = trace["vrefc"].astype(int)
    lock = trace["lock"].astype(int)
    steps = np.flatnonzero(np.diff(vrefc[start:])) + start + 1
    steps = steps[(lock[steps] == 1) & (lock[steps - 1] == 1)]
    found.append(Check("coarse_tracking", steps.size > 0, f"{steps.size} VREFC steps while locked"))
    sizes = np.abs(vrefc[steps] - vrefc[steps - 1])
    found.append(Check("vrefc_single_steps", bool((sizes == 1).all()),
                       f"VREFC moved by {sizes.max() if sizes.size else 0} codes at most"))
    late = [int(step) for step in steps if not trace["gear"][step:step + 3].any()]
    found.append(Check("retune_gear", not late,
                       f"no acquisition gear after the VREFC step at period {late[0]}" if late else ""))

    # A step must move the ring against the side that DER1 has been on
    wrong = []
    for step in steps:
        codes = probe.codes(int(trace["band"][step]))
        rising = codes[-1] > codes[0]
        fast = trace["der1"][max(0, step - 64):step].mean() > 0.5
        slower = (vrefc[step] < vrefc[step - 1]) == rising
        if fast != slower:
            wrong.append(int(step))
    found.append(Check("vrefc_direction", not wrong,
                       f"{len(wrong)} of {steps.size} VREFC steps toward DER1's side, first at period {wrong[0]}"
                       if wrong else f"{steps.size} VREFC steps against DER1's side"))
    return found, delay


def judge_inverted(trace, spec, probe, names):
    found, delay = lock_case(trace, spec, probe, names)
    release = trace.marker("release")
    end = release + delay if delay is not None else len(trace)
    rises = len([start for start, _ in checks.stretches(trace["inj_en"][release:end])])
    found.append(Check("polarity_retry", rises >= 2, f"injection enabled {rises} times before LOCK"))
    return found, delay


def judge_trim(trace, spec, probe, names):
    found, delay = lock_case(trace, spec, probe, names)
    release = trace.marker("release")
    band = first_state(names, "band", release)
    if band is None:
        found.append(Check("trim_one_count", False, "band search never started"))
        return found, delay
    count = trim_count(probe.tau_s(int(trace["dl_code"][band + 1])))
    found.append(Check("trim_one_count", abs(count - 4 * spec["mode"]) >= 0.8,
                       f"trimmed line counts {count:.2f} against {4 * spec['mode']}"))
    timer, _ = checks.lock_within(trace["lock"], band, ATTEMPT_LIMIT, "lock_in_attempt")
    found.append(timer)
    return found, delay


# ------------------------------------------------------------------------------
# Case table
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Case:
    name:         str
    mode:         int
    script:       str
    judge:        object
    event:        tuple            # signal and the point its time counts from
    keywords:     object = plain   # plant case keywords
    measurements: object = None    # parameter file other than tt
    settings:     object = plain   # values the script or judge needs
    extra:        dict = dataclasses.field(default_factory=dict)

    def spec(self, parameters, measurements, folder, seed=1):
        settings = dict(self.settings(parameters, self.mode))
        settings.update(self.extra)
        return {"name": self.name, "mode": self.mode, "script": self.script, "seed": seed,
                "measurements": str(measurements), "folder": str(folder),
                "plant": self.keywords(parameters, self.mode), "settings": settings}


RELEASE = ("LOCK", "reset release")

CASES = (
    Case("lock_500",     5, "cold_start",         judge_lock,        RELEASE),
    Case("lock_600",     6, "cold_start",         judge_lock,        RELEASE),
    Case("lock_700",     7, "cold_start",         judge_lock,        RELEASE),
    Case("no_band",      7, "calibration_fails",  judge_no_band,     ("CAL_FAIL", "reset release"),
         no_band_reaches, extra={"expect_cal_fail": True, "limit": RUN_LIMIT}),
    Case("short_line",   7, "calibration_fails",  judge_short_line,  ("CAL_FAIL", "reset release"),
         line_out_of_reach, extra={"expect_cal_fail": True, "limit": ATTEMPTS * ATTEMPT_LIMIT + LOCK_LIMIT}),
    Case("three_tries",  7, "unsteady_ring",      judge_attempts,    ("CAL_FAIL", "reset release"),
         extra={"expect_cal_fail": True, "limit": ATTEMPTS * ATTEMPT_LIMIT + LOCK_LIMIT}),
    Case("loss_of_lock", 7, "loss_of_lock",       judge_loss,        ("LOCK", "the restart")),
    Case("mode_7_to_5",  7, "mode_change",        judge_mode_change, ("LOCK", "the mode write"),
         extra={"new_mode": 5}),
    Case("line_2p6t",    7, "cold_start",         judge_preset,      RELEASE, line_at_preset),
    Case("ff_bands_500", 5, "cold_start",         judge_reach,       RELEASE, ff_keywords, ff_measurements),
    Case("drift",        7, "drift",              judge_drift,       RELEASE, settings=drift_after_lock),
    Case("inverted",     7, "cold_start",         judge_inverted,    RELEASE, inverted_start),
    Case("trim_off_500", 5, "cold_start",         judge_trim,        RELEASE, trim_one_count_off),
    Case("ss_cold_700",  7, "cold_start",         judge_lock,        RELEASE, measurements=ss_cold_measurements),
    Case("gating",       6, "gating_ratios",      judge_lock,        RELEASE,
         extra={"m2_field": GATING_M2, "m3_field": GATING_M3,
                "m2": GATING_M2 * registers.FIELDS["m2"].scale, "m3": GATING_M3 * registers.FIELDS["m3"].scale}),
)


def case_named(name):
    for case in CASES:
        if case.name == name:
            return case
    raise KeyError(f"no logic bench case {name}")
