# ==============================================================================
# test_logic_bench.py  known answers for the logic bench's judges
# ==============================================================================
import types

import numpy as np
import pytest

from rtl.bench import checks, harness, trace
from rtl.bench.checks import CheckError
from rtl.bench.trace import T_REF, Trace, TraceError


def pattern(length, ones):
    values = np.zeros(length, dtype=int)
    values[list(ones)] = 1
    return values


def step(length, at):
    values = np.zeros(length, dtype=int)
    values[at:] = 1
    return values


# ------------------------------------------------------------------------------
# Lock timing
# ------------------------------------------------------------------------------

def test_lock_time_counts_periods_from_the_start():
    result, delay = checks.lock_within(step(400, 250), start=100, limit=200)
    assert result.passed and delay == 150
    assert checks.periods_to_us(delay) == pytest.approx(1.5)


def test_lock_past_its_limit_fails():
    result, delay = checks.lock_within(step(400, 350), start=100, limit=200)
    assert not result.passed and delay == 250


def test_lock_that_never_rises_fails():
    result, delay = checks.lock_within(np.zeros(400, dtype=int), start=100, limit=200)
    assert not result.passed and delay is None


def test_lock_before_the_start_is_not_counted():
    lock = pattern(400, range(10, 20)) | step(400, 300)
    _, delay = checks.lock_within(lock, start=100, limit=500)
    assert delay == 200


def test_lock_judge_refuses_garbled_input():
    with pytest.raises(CheckError):
        checks.lock_within([0, 1, 2], start=0, limit=10)
    with pytest.raises(CheckError):
        checks.lock_within(step(10, 5), start=20, limit=10)
    with pytest.raises(CheckError):
        checks.lock_within(step(10, 5), start=None, limit=10)
    with pytest.raises(CheckError):
        checks.lock_within(step(10, 5), start=0, limit=0)


def test_held_high_catches_a_one_period_drop():
    lock = step(100, 10)
    assert checks.held_high(lock, 10, 100, "lock").passed
    lock[60] = 0
    assert not checks.held_high(lock, 10, 100, "lock").passed
    assert checks.held_high(lock, 10, 60, "lock").passed


# ------------------------------------------------------------------------------
# Pulse gating
# ------------------------------------------------------------------------------

def test_gating_known_answer():
    tracking = pattern(100, range(20, 100))
    enable = pattern(100, range(23, 100, 16))
    assert checks.gating_errors(enable, tracking, 16) == []


def test_gating_at_twice_or_half_the_ratio_fails():
    tracking = pattern(200, range(20, 200))
    enable = pattern(200, range(23, 200, 16))
    assert checks.gating_errors(enable, tracking, 8)
    assert checks.gating_errors(enable, tracking, 32)


def test_gating_catches_one_late_pulse_and_a_wide_pulse():
    tracking = pattern(100, range(20, 100))
    late = pattern(100, [23, 39, 56, 71, 87])
    assert len(checks.gating_errors(late, tracking, 16)) == 2
    wide = pattern(100, [23, 39, 40, 55, 71, 87])
    assert checks.gating_errors(wide, tracking, 16)


def test_gating_needs_a_pulse_in_every_stretch_longer_than_the_ratio():
    tracking = pattern(100, range(10, 40)) | pattern(100, range(60, 100))
    enable = pattern(100, [12, 28])
    errors = checks.gating_errors(enable, tracking, 16)
    assert len(errors) == 1 and "no pulse" in errors[0]


def test_gating_ignores_pulses_outside_tracking():
    tracking = pattern(100, range(50, 100))
    enable = np.ones(100, dtype=int)
    enable[50:] = pattern(50, range(0, 50, 4))
    assert checks.gating_errors(enable, tracking, 4) == []


def test_gating_refuses_garbled_input():
    with pytest.raises(CheckError):
        checks.gating_errors([0, 1, 2], [1, 1, 1], 2)
    with pytest.raises(CheckError):
        checks.gating_errors([0, 1], [1, 1, 1], 2)
    with pytest.raises(CheckError):
        checks.gating_errors([0, 1, 0], [1, 1, 1], 0)


def test_always_high_in_acquisition():
    mask = pattern(20, range(5, 15))
    assert checks.always_high(pattern(20, range(5, 15)), mask, "en2").passed
    assert not checks.always_high(pattern(20, range(5, 14)), mask, "en2").passed


# ------------------------------------------------------------------------------
# Delay line and ring while locked
# ------------------------------------------------------------------------------

def test_tau_at_t_or_3t_while_locked_fails():
    mode = np.full(10, 7)
    period = T_REF / 7
    lock = step(10, 5)
    assert checks.tau_while_locked(lock, np.full(10, 2 * period), mode).passed
    assert not checks.tau_while_locked(lock, np.full(10, 3 * period), mode).passed
    assert not checks.tau_while_locked(lock, np.full(10, 1 * period), mode).passed
    assert not checks.tau_while_locked(lock, np.full(10, 2.12 * period), mode).passed


def test_tau_at_3t_before_lock_passes():
    period = T_REF / 5
    tau = np.full(10, 3 * period)
    tau[5:] = 2 * period
    assert checks.tau_while_locked(step(10, 5), tau, np.full(10, 5)).passed


def test_tau_judge_refuses_a_missing_value_while_locked():
    tau = np.full(10, 2 * T_REF / 7)
    tau[7] = np.nan
    with pytest.raises(CheckError):
        checks.tau_while_locked(step(10, 5), tau, np.full(10, 7))


def test_ring_frequency_while_locked_uses_the_lock_count():
    lock = step(10, 5)
    mode = np.full(10, 7)
    assert checks.frequency_while_locked(lock, np.full(10, 700e6), mode).passed
    assert checks.frequency_while_locked(lock, np.full(10, 720e6), mode).passed     # 28.8 counts
    assert not checks.frequency_while_locked(lock, np.full(10, 740e6), mode).passed
    assert not checks.frequency_while_locked(lock, np.full(10, 600e6), mode).passed


def test_polarity_while_locked():
    assert checks.polarity_while_locked(step(10, 5), step(10, 3)).passed
    assert not checks.polarity_while_locked(step(10, 5), step(10, 6)).passed


# ------------------------------------------------------------------------------
# Codes against the plant's own best
# ------------------------------------------------------------------------------

BANDS = np.array([1169, 1074, 994, 924, 862, 808, 760, 718, 679, 644, 613, 584, 557, 533, 511, 490]) * 1e6


def test_band_choice_known_answer_and_an_inverted_search():
    assert checks.band_choice(7, BANDS, 700e6).passed
    assert checks.band_choice(8, BANDS, 700e6).passed          # 21 MHz off against 18 MHz
    assert not checks.band_choice(6, BANDS, 700e6).passed
    assert not checks.band_choice(0, BANDS, 700e6).passed
    assert not checks.band_choice(15, BANDS, 700e6).passed


def test_band_choice_in_both_orders():
    rising = BANDS[::-1]
    assert checks.band_choice(8, rising, 700e6).passed
    assert not checks.band_choice(15, rising, 700e6).passed
    assert checks.band_choice(14, BANDS, 500e6).passed
    assert not checks.band_choice(14, rising, 500e6).passed


def test_vrefc_choice_allows_one_code():
    codes = 490e6 + 8.5e6 * np.arange(64)
    assert checks.vrefc_choice(24, codes, 700e6).passed
    assert checks.vrefc_choice(25, codes, 700e6).passed
    assert not checks.vrefc_choice(27, codes, 700e6).passed
    assert not checks.vrefc_choice(0, codes, 700e6).passed


def test_code_judges_refuse_garbled_tables():
    with pytest.raises(CheckError):
        checks.band_choice(16, BANDS, 700e6)
    with pytest.raises(CheckError):
        checks.band_choice(3, [1e9, np.nan, 5e8], 700e6)
    with pytest.raises(CheckError):
        checks.vrefc_choice(0, [], 700e6)


# ------------------------------------------------------------------------------
# Sequencer states
# ------------------------------------------------------------------------------

COLD = ["off", "power_up", "trim", "band", "fll", "offset", "inject", "acquire", "track"]


def test_cold_start_is_in_order():
    names = [name for name in COLD for _ in range(3)]
    assert checks.state_order(names).passed
    assert checks.visits_in_order(names, checks.COLD_START, 0, len(names)).passed


def test_state_skips_and_backward_moves_fail():
    assert not checks.state_order(["power_up", "trim", "fll"]).passed
    assert not checks.state_order(["band", "fll", "trim"]).passed
    assert not checks.state_order(["band", "track"]).passed
    assert not checks.state_order(["fail", "band"]).passed
    assert not checks.state_order(["track", "code 15"]).passed


def test_restarts_and_polarity_retry_pass():
    names = COLD + ["retune", "track", "band", "fll", "offset", "inject", "drop", "inject", "acquire", "track",
                    "power_up", "trim", "band", "reach", "fail"]
    assert checks.state_order(names).passed


def test_offset_reacquisition_only_from_and_back_to_tracking():
    assert checks.state_order(COLD + ["reoffset", "track", "reoffset", "track", "retune", "track"]).passed
    assert checks.state_order(COLD + ["reoffset", "band"]).passed
    assert not checks.state_order(["acquire", "reoffset"]).passed
    assert not checks.state_order(COLD + ["reoffset", "retune"]).passed
    assert not checks.state_order(["offset", "reoffset"]).passed


def test_visits_in_order_names_the_missing_state():
    names = ["power_up", "trim", "band", "fll", "inject", "acquire", "track"]
    result = checks.visits_in_order(names, checks.COLD_START, 0, len(names))
    assert not result.passed and "offset" in result.detail


def test_erode_trims_both_ends():
    assert list(checks.erode([0, 1, 1, 1, 1, 0, 1, 1])) == [0, 0, 1, 1, 0, 0, 0, 0]


# ------------------------------------------------------------------------------
# Output vector and trace
# ------------------------------------------------------------------------------

def vector(**fields):
    bits = ""
    for name, width in reversed(trace.OUTPUT_FIELDS):
        value = fields.get(name, 0)
        bits += value if isinstance(value, str) else format(value, f"0{width}b")
    return bits


def test_output_vector_fields():
    values, unknown = trace.split_outputs(vector(band=9, vrefc=33, dl_code=5, lock=1, en2=1, reg_rdata=0xA5))
    assert (values["band"], values["vrefc"], values["dl_code"]) == (9, 33, 5)
    assert values["lock"] == 1 and values["en2"] == 1 and values["en3"] == 0 and values["cal_fail"] == 0
    assert values["reg_rdata"] == 0xA5 and unknown == 0


def test_unknown_bits_are_flagged_by_field():
    _, unknown = trace.split_outputs(vector(vrefc="0x0000", lock="z"))
    assert trace.unknown_names(unknown) == ["lock", "vrefc"]


def test_output_vector_of_the_wrong_width_fails():
    with pytest.raises(TraceError):
        trace.split_outputs("0" * (trace.OUTPUT_WIDTH - 1))


def test_unknowns_after_reset_fail():
    unknown = np.zeros(10, dtype=int)
    unknown[0] = 1
    assert checks.no_unknowns(unknown, 1).passed
    unknown[6] = 1 << 11
    result = checks.no_unknowns(unknown, 1)
    assert not result.passed and "lock" in result.detail


def test_trace_round_trip_and_garbled_files(tmp_path):
    recorder = trace.Recorder()
    for period in range(5):
        recorder.add({name: period for name in trace.COLUMNS})
    recorder.mark("release", 2)
    recorder.trace().save(tmp_path)
    loaded = Trace.load(tmp_path)
    assert list(loaded["lock"]) == [0, 1, 2, 3, 4] and loaded.marker("release") == 2
    with pytest.raises(TraceError):
        loaded.marker("disturbance")

    (tmp_path / "markers.json").write_text("{release")
    with pytest.raises(TraceError):
        Trace.load(tmp_path)
    with pytest.raises(TraceError):
        Trace.load(tmp_path / "missing")
    columns = {name: [0, 1] for name in trace.COLUMNS}
    del columns["tau_s"]
    with pytest.raises(TraceError):
        Trace(columns)


# ------------------------------------------------------------------------------
# Plant events written into the harness
# ------------------------------------------------------------------------------

def fake_bench(mode=7):
    signals = types.SimpleNamespace(stimulus=types.SimpleNamespace(value=0))
    return harness.Bench(signals, plant=None, mode=mode, seed=1)


def slots(word):
    return [(word >> (16 * k)) & 0xFFFF for k in range(14)]


def observation(edges=(), der1=0, der2=0, der3=0, pol=1):
    return types.SimpleNamespace(der1=der1, der2=der2, der3=der3, pol=pol, div_edges=tuple(edges))


def test_detector_events_follow_the_ring_edges():
    bench = fake_bench(mode=5)
    bench._schedule(observation(der1=1, der3=1), {"inj_en": 1}, 0)
    word = slots(bench.dut.stimulus.value)
    assert word[1] & 0xF == 0b1101
    der1, der2, der3, pol = word[2:6]
    ring = 2000
    assert abs(der1 - (840 + 1.5 * ring)) <= 200
    assert abs(der3 - (840 + 2.5 * ring)) <= 200
    assert abs(der2 - (840 + 4.5 * ring)) <= 200
    assert der1 < der3 < der2


def test_div_edges_become_rises_with_falls_between():
    bench = fake_bench()
    bench.cleared = True
    bench._schedule(observation(edges=(1e-9, 6e-9)), {"inj_en": 1}, 0)
    word = slots(bench.dut.stimulus.value)
    count = word[1] >> 4 & 0xF
    levels = [word[1] >> (8 + k) & 1 for k in range(count)]
    times = [word[6 + k] for k in range(count)]
    rises = [time for time, level in zip(times, levels) if level]
    falls = [time for time, level in zip(times, levels) if not level]
    assert rises == [1000 - harness.WAKE_PS, 6000 - harness.WAKE_PS]
    assert rises[0] < falls[0] < rises[1] < falls[1]
    assert times == sorted(times)


def test_the_first_period_drives_div_q_low():
    bench = fake_bench()
    bench._schedule(observation(), {"inj_en": 0}, 0)
    word = slots(bench.dut.stimulus.value)
    assert word[1] >> 4 & 0xF == 1 and word[1] >> 8 & 1 == 0 and word[6] == 1
    bench._schedule(observation(), {"inj_en": 0}, 10000)
    assert slots(bench.dut.stimulus.value)[1] >> 4 & 0xF == 0


def test_a_faster_divider_never_loses_a_rise():
    bench = fake_bench()
    bench._schedule(observation(edges=(1e-9,)), {"inj_en": 1}, 0)
    bench._schedule(observation(edges=(2e-9,)), {"inj_en": 1}, 60000)
    bench._schedule(observation(edges=(3e-9,)), {"inj_en": 1}, 70000)
    word = slots(bench.dut.stimulus.value)
    count = word[1] >> 4 & 0xF
    events = sorted((word[6 + k], word[1] >> (8 + k) & 1) for k in range(count))
    rise = [time for time, level in events if level][0]
    assert any(level == 0 and time < rise for time, level in events)


def test_too_many_div_events_fail():
    bench = fake_bench()
    with pytest.raises(harness.HarnessError):
        bench._schedule(observation(edges=tuple(k * 1e-9 for k in range(5))), {"inj_en": 1}, 0)


# ------------------------------------------------------------------------------
# Case judges on small traces
# ------------------------------------------------------------------------------

def small_trace(length, markers=None, **columns):
    values = {name: np.zeros(length, dtype=float if name in trace.PLANT_FLOATS else int) for name in trace.COLUMNS}
    for name, column in columns.items():
        values[name] = np.asarray(column)
    return Trace(values, {"reset": 0, "release": 2, **(markers or {})})


def test_states_from_the_read_port_hold_over_register_writes():
    from model import registers
    from rtl.bench import cases
    codes = [registers.STATES[name] for name in ("off", "power_up", "trim", "trim", "band", "band")]
    codes[3] = 0xA5
    writes = [0, 0, 1, 0, 0, 0]
    names = cases.states(small_trace(6, reg_rdata=codes, reg_we=writes))
    assert names == ["off", "power_up", "power_up", "power_up", "band", "band"]


def test_lock_after_a_disturbance_is_not_judged_until_it_falls():
    from rtl.bench import cases
    lock = step(20, 5)
    lock[12:15] = 0
    judged = cases.judged_lock(small_trace(20, {"disturbance": 9}, lock=lock))
    assert list(np.flatnonzero(judged)) == [5, 6, 7, 8] + list(range(15, 20))


def test_failed_calibration_leaves_the_ring_running_free():
    from rtl.bench import cases
    cal_fail = step(30, 10)
    running = np.ones(30, dtype=int)
    found, delay = cases.calibration_failed(small_trace(30, cal_fail=cal_fail, en=running), limit=20)
    assert delay == 8 and all(check.passed for check in found)

    injection = pattern(30, range(20, 25))
    found, _ = cases.calibration_failed(small_trace(30, cal_fail=cal_fail, en=running, inj_en=injection), limit=20)
    assert [check.name for check in found if not check.passed] == ["no_injection_after_cal_fail"]

    found, delay = cases.calibration_failed(small_trace(30, cal_fail=cal_fail, en=running), limit=5)
    assert delay == 8 and not found[0].passed


# ------------------------------------------------------------------------------
# Lock rule
# ------------------------------------------------------------------------------

def balanced(length, seed=3):
    return np.random.default_rng(seed).integers(0, 2, length)


def test_lock_after_two_balanced_windows_passes():
    lock = step(400, 300)
    tracking = step(400, 150)
    assert checks.lock_rule_errors(lock, tracking, balanced(400, 1), balanced(400, 2)) == []


def test_lock_too_soon_after_tracking_starts_fails():
    lock = step(400, 300)
    tracking = step(400, 250)
    errors = checks.lock_rule_errors(lock, tracking, balanced(400, 1), balanced(400, 2))
    assert len(errors) == 1 and "tracking" in errors[0]


def test_lock_with_a_one_sided_detector_fails_either_way():
    lock = step(400, 300)
    tracking = step(400, 100)
    ones = np.ones(400, dtype=int)
    assert "DER1" in checks.lock_rule_errors(lock, tracking, ones, balanced(400))[0]
    assert "DER2" in checks.lock_rule_errors(lock, tracking, balanced(400), 1 - ones)[0]
