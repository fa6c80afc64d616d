# ==============================================================================
# test_rtl_search.py  successive approximation of ilcm_search in Icarus
# ==============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tests" / "cases" / "rtl_search_tb.sv"


def search(tmp_path, counts, bits, falling, target):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    table = tmp_path / "counts.hex"
    table.write_text("\n".join(f"{count:x}" for count in counts) + "\n")
    image = tmp_path / "search.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(TESTBENCH), str(ROOT / "rtl" / "ilcm_search.sv")],
                   check=True)
    log = subprocess.run(["vvp", "-n", str(image), f"+table={table}", f"+bits={bits}",
                          f"+falling={int(falling)}", f"+target={target}"],
                         check=True, capture_output=True, text=True).stdout
    values = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", log, re.MULTILINE)}
    values["codes"] = [int(code) for code in re.findall(r"^trial code = (\d+)", log, re.MULTILINE)]
    return values


# Band-like table: the count falls by 8 a code
FALLING = [200 - 8 * code for code in range(16)] + [0] * 48


@pytest.mark.parametrize("target, expected", [(130, 9), (134, 8)])
def test_falling_search_ends_on_the_nearer_code(tmp_path, target, expected):
    result = search(tmp_path, FALLING, 4, True, target)
    assert result["trials"] == 4
    assert result["codes"][0] == 8
    assert result["final_code"] == expected
    assert result["final_count"] == FALLING[expected]


def test_tie_keeps_the_code_on_the_kept_side(tmp_path):
    result = search(tmp_path, FALLING, 4, True, 132)
    assert result["final_code"] == 8
    assert result["final_keep"] == 1


def test_target_slower_than_every_code_ends_on_zero(tmp_path):
    result = search(tmp_path, FALLING, 4, True, 300)
    assert result["final_code"] == 0
    assert result["final_keep"] == 0


def test_target_faster_than_every_code_ends_on_fifteen(tmp_path):
    result = search(tmp_path, FALLING, 4, True, 10)
    assert result["final_code"] == 15
    assert result["final_keep"] == 1


def test_rising_six_bit_search(tmp_path):
    rising = [100 + 4 * code for code in range(64)]
    result = search(tmp_path, rising, 6, False, 201)
    assert result["trials"] == 6
    assert result["codes"][:2] == [32, 16]
    assert result["final_code"] == 25
    result = search(tmp_path, rising, 6, False, 203)
    assert result["final_code"] == 26


def test_swapped_direction_misses(tmp_path):
    result = search(tmp_path, FALLING, 4, False, 130)
    assert result["final_code"] not in (8, 9)


def test_three_bit_trim(tmp_path):
    # delay-line ring at N = 7: count 8 N = 56 on the 512 scale
    counts = [80, 72, 64, 57, 51, 46, 42, 38] + [0] * 56
    result = search(tmp_path, counts, 3, True, 56)
    assert result["trials"] == 3
    assert result["final_code"] == 3
