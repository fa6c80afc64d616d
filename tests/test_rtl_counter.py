# ==============================================================================
# test_rtl_counter.py  DIV16 count crossing of ilcm_counter in Icarus
# ==============================================================================
import re
import shutil
import subprocess
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tests" / "cases" / "rtl_counter_tb.sv"


def windows(tmp_path, length, halves_ps):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    image = tmp_path / "counter.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(TESTBENCH),
                    str(ROOT / "rtl" / "ilcm_counter.sv"), str(ROOT / "rtl" / "ilcm_sync.sv")], check=True)
    arguments = [f"+half{index}={half}" for index, half in enumerate(halves_ps)]
    log = subprocess.run(["vvp", "-n", str(image), f"+length={length}"] + arguments,
                         check=True, capture_output=True, text=True, timeout=120).stdout
    found = re.findall(r"^window (\d) count = (\d+) stalled = (\d)$", log, re.MULTILINE)
    assert len(found) == 4, log
    return [(int(count), int(stalled)) for _, count, stalled in found]


def expected(length, half_ps):
    return length * 10000 / (2 * half_ps)


def test_counts_of_three_rates_and_a_stopped_divider(tmp_path):
    halves = [11429, 0, 16000, 57143]     # 700 MHz, stopped, 500 MHz, delay-line ring
    result = windows(tmp_path, 256, halves)
    for (count, stalled), half in zip(result, halves):
        if half == 0:
            assert (count, stalled) == (0, 1)
        else:
            assert stalled == 0
            assert abs(count - expected(256, half)) <= 1


def test_lock_window_reads_four_n(tmp_path):
    halves = [11429, 13333, 16000, 11429]  # N = 7, 6, 5, 7
    result = windows(tmp_path, 64, halves)
    assert [count for count, _ in result] == [28, 24, 20, 28]


def test_fine_window_tells_a_small_error(tmp_path):
    result = windows(tmp_path, 512, [11429, 11300, 11429, 11600])
    counts = [count for count, _ in result]
    assert abs(counts[0] - 224) <= 1
    assert counts[1] > counts[0] + 1
    assert counts[3] < counts[2] - 1
