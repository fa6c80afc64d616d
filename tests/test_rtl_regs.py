# ==============================================================================
# test_rtl_regs.py  register port of ilcm_logic in Icarus
# ==============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from model import registers

ROOT      = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tests" / "cases" / "rtl_regs_tb.sv"
ERROR     = 1 << registers.FIELDS["error"].lsb


@pytest.fixture(scope="module")
def reads(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    folder = tmp_path_factory.mktemp("regs")
    image = folder / "regs.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(TESTBENCH)]
                   + [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))], check=True)
    log = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True, timeout=120).stdout
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", log, re.MULTILINE)}


def state(value):
    return registers.extract("state", value)


def test_reset_values_read_back(reads):
    assert reads["reset_ctrl"] == registers.reset_data("ctrl")
    assert reads["reset_mode"] == 7
    assert reads["reset_m2"] == registers.reset("m2")
    assert reads["reset_m3"] == 32
    assert reads["reset_der2_window"] == 100
    assert reads["reset_status"] == 0


def test_illegal_mode_is_rejected_without_restart(reads):
    assert state(reads["state_before"]) == registers.STATES["trim"]
    assert reads["mode_after_4"] == 7
    assert reads["status_after_4"] & ERROR
    assert state(reads["state_after_4"]) == registers.STATES["trim"]
    assert reads["status_cleared"] & ERROR == 0


def test_legal_mode_restarts_at_power_up(reads):
    assert reads["mode_after_5"] == 5
    assert state(reads["state_after_5"]) == registers.STATES["power_up"]
    assert reads["status_after_5"] & ERROR == 0


def test_zero_ratios_are_rejected(reads):
    assert reads["m2_after_0"] == registers.reset("m2")
    assert reads["m2_after_64"] == 64
    assert reads["m3_after_0"] == 32
    assert reads["m3_after_128"] == 128
    assert reads["der2_window_after_0"] == 100
    assert reads["status_after_zeros"] & ERROR


def test_gear_override_three_is_rejected_whole(reads):
    assert reads["ctrl_after_gear_3"] == registers.reset_data("ctrl")
    assert reads["status_after_gear_3"] & ERROR


def test_read_only_write_sets_error(reads):
    assert reads["status_after_read_only"] & ERROR
    assert reads["status_end"] & ERROR == 0


def test_manual_override_drives_the_written_codes(reads):
    assert state(reads["state_manual"]) == registers.STATES["manual"]
    assert (reads["manual_band"], reads["manual_vrefc"], reads["manual_dl_code"]) == (3, 21, 5)
    assert reads["manual_inj_en"] == 1
    assert reads["manual_preset"] == 0
    assert reads["manual_en1"] == 1


def test_disable_turns_the_core_off(reads):
    assert state(reads["state_disabled"]) == registers.STATES["off"]
    assert reads["disabled_en"] == 0
    assert reads["disabled_inj_en"] == 0
