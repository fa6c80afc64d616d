# ==============================================================================
# test_bringup.py  bring-up library on a register stand-in and on the RTL
# ==============================================================================
import ctypes
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from model import registers
from rtl.bench import bringup, cases, checks, simulate
from rtl.bench.cases import Case
from sw import ilcm

ROOT = Path(__file__).resolve().parent.parent

ADDRESS = registers.ADDRESSES
STATES  = registers.STATES
ENABLE  = registers.insert("enable", 0, 1)
ERROR   = registers.insert("error", 0, 1)

POWER_UP_WRITES = [(ADDRESS["ctrl"], 0), (ADDRESS["status"], ERROR), (ADDRESS["m2"], registers.reset("m2")),
                   (ADDRESS["m3"], registers.reset("m3")),
                   (ADDRESS["der2_window"], registers.reset("der2_window"))]


@pytest.fixture(scope="session")
def library():
    assert shutil.which("gcc"), "gcc is not installed, so the bring-up library cannot be built"
    subprocess.run(["make", "--no-print-directory", "-C", str(ROOT / "sw")], check=True)
    return ilcm.load()


# ------------------------------------------------------------------------------
# Register stand-in
# ------------------------------------------------------------------------------

class RegisterFile:
    """Register values with the state following enable, recording every access."""

    def __init__(self, state="track", follow_enable=True, **fields):
        self.values = {address: 0 for address in range(1 << registers.ADDRESS_BITS)}
        for name, address in ADDRESS.items():
            self.values[address] = registers.reset_data(name)
        self.values[ADDRESS["state"]] = STATES[state]
        for name, value in fields.items():
            address = registers.FIELDS[name].address
            self.values[address] = registers.insert(name, self.values[address], value)
        self.follow_enable = follow_enable
        self.accesses = []
        self.on_read = None

    def read(self, address):
        self.accesses.append(("read", address))
        value = self.values[address]
        if self.on_read:
            self.on_read(self, address)
        return value

    def write(self, address, value):
        self.accesses.append(("write", address, value))
        if address == ADDRESS["status"]:
            if value & ERROR:
                self.values[address] &= ~ERROR
            return
        self.values[address] = value
        if address == ADDRESS["ctrl"] and self.follow_enable:
            self.values[ADDRESS["state"]] = STATES["power_up" if value & ENABLE else "off"]

    @property
    def writes(self):
        return [(access[1], access[2]) for access in self.accesses if access[0] == "write"]

    def reads_of(self, name):
        return sum(1 for kind, address, *_ in self.accesses if kind == "read" and address == ADDRESS[name])


def device(library, registers_file):
    return ilcm.Multiplier(registers_file.read, registers_file.write, library)


# ------------------------------------------------------------------------------
# Library and its generated tables
# ------------------------------------------------------------------------------

def test_missing_library_fails(tmp_path):
    with pytest.raises(ilcm.LibraryMissing):
        ilcm.load(tmp_path / "libilcm.so")


def test_structures_match_the_library(library):
    assert library.ilcm_handle_size() == ctypes.sizeof(ilcm.Handle)
    assert library.ilcm_status_size() == ctypes.sizeof(ilcm.StatusStruct)


def test_state_names_follow_the_register_map(library):
    for name, value in STATES.items():
        assert ilcm.state_name(library, value) == name
    assert ilcm.state_name(library, max(STATES.values()) + 1) is None
    assert ilcm.state_name(library, 255) is None


def test_every_error_code_has_its_own_text(library):
    texts = [ilcm.error_text(library, code) for code in [ilcm.OK] + sorted(ilcm.ERRORS)]
    assert len(set(texts)) == len(texts)
    assert ilcm.error_text(library, -11) == "unknown error code"
    assert "unknown error code" not in texts


# ------------------------------------------------------------------------------
# Register sequences
# ------------------------------------------------------------------------------

def test_power_up_turns_off_then_sets_the_ratios(library):
    port = RegisterFile("track")
    device(library, port).power_up(4)
    assert port.accesses[0] == ("read", ADDRESS["state"])
    assert port.writes == POWER_UP_WRITES
    assert port.values[ADDRESS["state"]] == STATES["off"]


@pytest.mark.parametrize("mode", ilcm.MODES)
def test_calibration_writes_the_mode_before_enable(library, mode):
    port = RegisterFile("off")
    device(library, port).enable_calibration(mode)
    assert port.writes == [(ADDRESS["mode"], mode), (ADDRESS["ctrl"], 0x0F)]


def test_calibration_sets_only_the_chosen_loops(library):
    port = RegisterFile("off")
    multiplier = device(library, port)
    multiplier.enable_calibration(5, ilcm.LOOP_FREQUENCY)
    multiplier.enable_calibration(6, ilcm.LOOP_SLOPE)
    multiplier.enable_calibration(7, 0)
    assert [value for address, value in port.writes if address == ADDRESS["ctrl"]] == [0x03, 0x09, 0x01]


def test_status_fields_known_answer(library):
    port = RegisterFile("track", lock=1, slope_settled=1, attempts=2, injection=1, polarity=1, band=9, dl_code=3,
                        vrefc=34, count_low=0x02, count_high=0x1, window=3, der1_ones=39, der2_ones=46)
    status = device(library, port).status()
    assert (status.lock, status.cal_fail, status.slope_settled, status.attempts, status.unreachable) == (1, 0, 1, 2, 0)
    assert (status.state_name, status.injection, status.acquisition, status.polarity) == ("track", 1, 0, 1)
    assert (status.band, status.dl_code, status.vrefc) == (9, 3, 34)
    assert (status.count, status.window) == (0x102, 3)
    assert (status.der1_ones, status.der2_ones) == (39, 46)
    assert port.writes == []


def test_a_count_that_moves_between_its_reads_is_read_again(library):
    port = RegisterFile("track", count_low=0xFF, count_high=0x0, window=1)

    def window_ends(registers_file, address):
        if address == ADDRESS["count_low"] and registers_file.on_read:
            registers_file.values[ADDRESS["count_low"]] = 0x00
            registers_file.values[ADDRESS["count_high"]] = registers.insert("window", 0x1, 1)
            registers_file.on_read = None

    port.on_read = window_ends
    assert device(library, port).status().count == 0x100


def test_lock_is_taken_at_the_poll_that_sees_it(library):
    port = RegisterFile("acquire")

    def lock_after_seventh(registers_file, address):
        if address == ADDRESS["status"] and registers_file.reads_of("status") == 7:
            registers_file.values[address] |= registers.insert("lock", 0, 1)
            registers_file.values[ADDRESS["state"]] = STATES["track"]

    port.on_read = lock_after_seventh
    status = device(library, port).wait_lock(100)
    assert (status.lock, status.polls, status.state_name) == (1, 8, "track")
    assert port.writes == []


# ------------------------------------------------------------------------------
# Failed calibration
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("attempts, unreachable", [(3, 0), (0, 1)])
def test_cal_fail_reports_state_and_attempts(library, attempts, unreachable):
    port = RegisterFile("fail", cal_fail=1, attempts=attempts, unreachable=unreachable)
    multiplier = device(library, port)
    for call in (multiplier.wait_lock, multiplier.band_search):
        with pytest.raises(ilcm.CalibrationFailed) as caught:
            call(10)
        status = caught.value.status
        assert (status.state_name, status.cal_fail, status.lock) == ("fail", 1, 0)
        assert (status.attempts, status.unreachable, status.polls) == (attempts, unreachable, 1)
    assert port.writes == []


@pytest.mark.parametrize("state", ["offset", "inject", "acquire", "reoffset", "track", "retune"])
def test_band_search_ends_once_the_codes_are_set(library, state):
    port = RegisterFile(state, band=11, vrefc=20, dl_code=5)
    status = device(library, port).band_search(10)
    assert (status.band, status.vrefc, status.dl_code, status.polls) == (11, 20, 5, 1)


@pytest.mark.parametrize("state", ["off", "manual"])
def test_band_search_without_a_running_sequence_fails(library, state):
    with pytest.raises(ilcm.SequenceDisabled):
        device(library, RegisterFile(state)).band_search(10)
    with pytest.raises(ilcm.SequenceDisabled):
        device(library, RegisterFile(state)).wait_lock(10)


# ------------------------------------------------------------------------------
# Bad calls
# ------------------------------------------------------------------------------

def test_null_callback_leaves_the_handle_unchanged(library):
    port = RegisterFile()
    for read, write in ((ilcm.READ(), ilcm.WRITE(lambda *_: 0)), (ilcm.READ(lambda *_: 0), ilcm.WRITE())):
        handle = ilcm.Handle()
        before = bytes(handle)
        assert library.ilcm_init(ctypes.byref(handle), read, write, None) == ilcm.ERR_ARGUMENT
        assert bytes(handle) == before
    with pytest.raises(ilcm.ArgumentError):
        ilcm.Multiplier(None, port.write, library)
    with pytest.raises(ilcm.ArgumentError):
        ilcm.Multiplier(port.read, None, library)
    assert port.accesses == []


def test_null_or_unset_handle_is_refused(library):
    status = ilcm.StatusStruct()
    for handle, code in ((None, ilcm.ERR_ARGUMENT), (ctypes.byref(ilcm.Handle()), ilcm.ERR_HANDLE)):
        assert library.ilcm_power_up(handle, 4) == code
        assert library.ilcm_enable_calibration(handle, 7, ilcm.LOOPS_ALL) == code
        assert library.ilcm_band_search(handle, 4, ctypes.byref(status)) == code
        assert library.ilcm_wait_lock(handle, 4, ctypes.byref(status)) == code
        assert library.ilcm_read_status(handle, ctypes.byref(status)) == code
    assert library.ilcm_init(None, ilcm.READ(lambda *_: 0), ilcm.WRITE(lambda *_: 0), None) == ilcm.ERR_ARGUMENT
    assert bytes(status) == bytes(ilcm.StatusStruct())


@pytest.mark.parametrize("mode", [0, 4, 8, 500, 700, -1])
def test_unknown_mode_touches_no_register(library, mode):
    port = RegisterFile("off")
    with pytest.raises(ilcm.ModeError):
        device(library, port).enable_calibration(mode)
    assert port.accesses == []


def test_unknown_loop_bit_and_zero_bounds_touch_no_register(library):
    port = RegisterFile("track")
    multiplier = device(library, port)
    with pytest.raises(ilcm.ArgumentError):
        multiplier.enable_calibration(7, 0x8)
    for call in (multiplier.power_up, multiplier.band_search, multiplier.wait_lock):
        with pytest.raises(ilcm.ArgumentError):
            call(0)
    assert port.accesses == []


def test_port_that_never_answers_writes_nothing(library):
    def no_answer(address):
        raise OSError("no answer on the register port")

    port = RegisterFile("track")
    multiplier = ilcm.Multiplier(no_answer, port.write, library)
    for call in (multiplier.power_up, multiplier.band_search, multiplier.wait_lock):
        with pytest.raises(ilcm.BusError) as caught:
            call(4)
        assert isinstance(caught.value.__cause__, OSError)
    with pytest.raises(ilcm.BusError):
        multiplier.status()
    assert port.accesses == []


def test_failed_write_ends_the_call_at_once(library):
    port = RegisterFile("track")

    def write(address, value):
        port.write(address, value)
        if address == ADDRESS["m2"]:
            raise OSError("write not acknowledged")

    multiplier = ilcm.Multiplier(port.read, write, library)
    with pytest.raises(ilcm.BusError):
        multiplier.power_up(4)
    assert port.writes == POWER_UP_WRITES[:3]
    assert port.accesses[-1] == ("write", ADDRESS["m2"], registers.reset("m2"))


def test_poll_bound_in_power_up_writes_nothing_more(library):
    port = RegisterFile("track", follow_enable=False)
    with pytest.raises(ilcm.PollBoundReached):
        device(library, port).power_up(5)
    assert port.writes == POWER_UP_WRITES[:1]
    assert port.accesses[-1] == ("read", ADDRESS["state"])
    assert port.reads_of("state") == 1 + 5


def test_poll_bound_in_lock_polling(library):
    port = RegisterFile("acquire")
    with pytest.raises(ilcm.PollBoundReached) as caught:
        device(library, port).wait_lock(50)
    status = caught.value.status
    assert (status.polls, status.lock, status.state_name) == (50, 0, "acquire")
    assert port.reads_of("status") == 50 + 1
    assert port.writes == []


def test_garbled_reads_fail(library):
    port = RegisterFile("track")
    port.values[ADDRESS["state"]] = 0x0F
    with pytest.raises(ilcm.DataError):
        device(library, port).power_up(4)
    assert port.writes == []

    port = RegisterFile("acquire")
    port.values[ADDRESS["status"]] = 0x80
    with pytest.raises(ilcm.DataError):
        device(library, port).wait_lock(4)

    for value in (300, -1, None, 7.0):
        with pytest.raises(ilcm.BusError):
            ilcm.Multiplier(lambda address, value=value: value, port.write, library).status()


def test_rejected_write_fails(library):
    port = RegisterFile("off")

    def rejecting(address, value):
        port.write(address, value)
        port.values[ADDRESS["status"]] |= ERROR

    with pytest.raises(ilcm.WriteRejected):
        ilcm.Multiplier(port.read, rejecting, library).enable_calibration(7)


def test_write_that_does_not_hold_fails(library):
    port = RegisterFile("track", m3=4)

    def forgetful(address, value):
        if address != ADDRESS["m3"]:
            port.write(address, value)

    with pytest.raises(ilcm.VerifyError):
        ilcm.Multiplier(port.read, forgetful, library).power_up(4)


# ------------------------------------------------------------------------------
# Library against the RTL closed around the model
# ------------------------------------------------------------------------------

THREE_TRIES_POLLS = cases.ATTEMPTS * cases.ATTEMPT_LIMIT + cases.LOCK_LIMIT
SIMULATED = (
    Case("bringup_500",         5, "bringup", None, cases.RELEASE),
    Case("bringup_600",         6, "bringup", None, cases.RELEASE),
    Case("bringup_700",         7, "bringup", None, cases.RELEASE),
    Case("bringup_no_band",     7, "bringup", None, cases.RELEASE, cases.no_band_reaches),
    Case("bringup_three_tries", 7, "bringup", None, cases.RELEASE,
         extra={"unsteady": True, "lock_polls": THREE_TRIES_POLLS}),
)
READ_LAG = 1      # periods from the LOCK output to the status register on the read port


@pytest.fixture(scope="module")
def simulated(library, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bringup")
    runner = simulate.build(folder, simulate.sources())
    specs = [simulate.prepare(case, folder)[0] for case in SIMULATED]
    traces = simulate.simulate(runner, specs, folder, test_module="rtl.bench.bringup")
    runs = {}
    for spec in specs:
        trace = traces[spec["name"]]
        if isinstance(trace, Exception):
            raise trace
        result = json.loads((Path(spec["folder"]) / bringup.RESULT).read_text())
        runs[spec["name"]] = (result, trace)
    return runs


def outcomes(result):
    return {outcome["call"]: outcome for outcome in result["calls"]}


def library_writes(result):
    return [(address, value) for kind, address, value, _ in result["accesses"] if kind == "write"]


def first_high(column, start, name):
    period = checks.first_high(column, start)
    assert period is not None, f"{name} never rose after period {start}"
    return period


def first_lock_read(result, start):
    lock = registers.insert("lock", 0, 1)
    for kind, address, value, period in result["accesses"]:
        if kind == "read" and address == ADDRESS["status"] and value & lock and period >= start:
            return period - 1
    return None


@pytest.mark.parametrize("mode", ilcm.MODES)
def test_each_mode_reaches_lock(simulated, mode):
    result, trace = simulated[f"bringup_{100 * mode}"]
    calls = outcomes(result)
    assert [outcome["result"] for outcome in result["calls"]] == ["ok"] * 5
    assert library_writes(result) == POWER_UP_WRITES + [(ADDRESS["mode"], mode), (ADDRESS["ctrl"], 0x0F)]

    # Band search against the codes driven to the plant
    searched = calls["band_search"]["status"]
    end = calls["band_search"]["end"] - 1
    assert searched["state_name"] in ("offset", "inject", "acquire")
    assert (searched["band"], searched["vrefc"], searched["dl_code"]) == \
        (trace["band"][end], trace["vrefc"][end], trace["dl_code"][end])

    # Lock as the library saw it and as the trace has it
    enable = calls["enable_calibration"]["end"]
    locked = calls["wait_lock"]["status"]
    assert (locked["lock"], locked["cal_fail"], locked["state_name"], locked["attempts"]) == (1, 0, "track", 0)
    assert locked["window"] == 1 and abs(locked["count"] - 4 * mode) <= 1
    rise = first_high(trace["lock"], enable, "LOCK")
    assert rise - enable <= cases.LOCK_LIMIT
    assert first_lock_read(result, enable) == rise + READ_LAG
    assert trace["lock"][rise:].all()
    assert calls["status"]["status"]["lock"] == 1
    print(f"bringup_{100 * mode}: band {searched['band']}, VREFC {searched['vrefc']}, delay-line code "
          f"{searched['dl_code']}, LOCK {rise - enable} periods after enable "
          f"({rise - trace.marker('release')} after reset release), {locked['polls']} lock polls")


def test_target_outside_every_band_reports_cal_fail(simulated):
    result, trace = simulated["bringup_no_band"]
    calls = outcomes(result)
    assert [outcome["result"] for outcome in result["calls"]] == \
        ["ok", "ok", "CalibrationFailed", "CalibrationFailed", "ok"]
    assert library_writes(result) == POWER_UP_WRITES + [(ADDRESS["mode"], 7), (ADDRESS["ctrl"], 0x0F)]
    for name in ("band_search", "wait_lock", "status"):
        status = calls[name]["status"]
        assert (status["state_name"], status["cal_fail"], status["lock"]) == ("fail", 1, 0)
        assert (status["unreachable"], status["attempts"]) == (1, 0)
    enable = calls["enable_calibration"]["end"]
    assert not trace["lock"].any()
    fail = first_high(trace["cal_fail"], enable, "CAL_FAIL")
    assert calls["band_search"]["end"] > fail
    print(f"bringup_no_band: CAL_FAIL {fail - enable} periods after enable, state "
          f"{calls['band_search']['status']['state_name']}, attempts {calls['band_search']['status']['attempts']}, "
          f"unreachable {calls['band_search']['status']['unreachable']}")


def test_three_failed_attempts_report_cal_fail(simulated):
    result, trace = simulated["bringup_three_tries"]
    calls = outcomes(result)
    assert [outcome["result"] for outcome in result["calls"]] == \
        ["ok", "ok", "ok", "CalibrationFailed", "ok"]
    assert library_writes(result) == POWER_UP_WRITES + [(ADDRESS["mode"], 7), (ADDRESS["ctrl"], 0x0F)]
    for name in ("wait_lock", "status"):
        status = calls[name]["status"]
        assert (status["state_name"], status["cal_fail"], status["lock"]) == ("fail", 1, 0)
        assert (status["unreachable"], status["attempts"]) == (0, cases.ATTEMPTS)
    enable = calls["enable_calibration"]["end"]
    assert not trace["lock"].any()
    fail = first_high(trace["cal_fail"], enable, "CAL_FAIL")
    assert cases.ATTEMPTS * cases.ATTEMPT_LIMIT <= fail - enable <= THREE_TRIES_POLLS
    print(f"bringup_three_tries: CAL_FAIL {fail - enable} periods after enable, state "
          f"{calls['wait_lock']['status']['state_name']}, attempts {calls['wait_lock']['status']['attempts']}, "
          f"unreachable {calls['wait_lock']['status']['unreachable']}, {calls['wait_lock']['status']['polls']} polls")
