# ==============================================================================
# test_model_bench.py  lock runner output as the model bench reads it
# ==============================================================================
import json

import pytest

from mazurka import bench
from mazurka.bench import read_lock
from mazurka.spice import SimulationError


def test_lock_time_is_read():
    assert read_lock(0, "note: cold start\nlock_us = 58.45\n", "") == (58.45, "")


def test_a_run_without_lock_gives_its_length_as_a_lower_bound():
    out = ("failed lock_within: LOCK never rose in 40004 periods after period 8\n"
           "LOCK did not rise within 400 us of reset release\n")
    lock_us, note = read_lock(1, out, "")
    assert lock_us == 400.0
    assert "lower bound" in note


def test_a_crash_gives_no_figure():
    lock_us, reason = read_lock(1, "lock run failed: vvp exited with 2\n", "")
    assert lock_us is None and "exit 1" in reason
    lock_us, _ = read_lock(1, "lock run failed: x\nLOCK did not rise within 400 us of reset release\n", "")
    assert lock_us is None


def test_garbled_output_gives_no_figure():
    assert read_lock(0, "lock_us = 58.45\nlock_us = 60.1\n", "")[0] is None
    assert read_lock(0, "", "")[0] is None
    assert read_lock(1, "lock_us = 58.45\n", "")[0] is None
    assert read_lock(0, "lock_us = 58.45\nLOCK did not rise within 400 us of reset release\n", "")[0] is None



# ------------------------------------------------------------------------------
# Export of a run's measurements into a test case
# ------------------------------------------------------------------------------

def test_export_names_the_corner_supply_and_temperature(tmp_path):
    source, destination = tmp_path / "measurements.json", tmp_path / "case.json"
    source.write_text(json.dumps({"corner": "ss", "vdd": 1.71, "temp": -40.0, "fine_ratio": 0.12}))
    bench.export(source, destination, "ss")
    written = json.loads(destination.read_text())
    assert "at corner ss, 1.71 V, -40 C" in written["generated_by"]
    assert written["fine_ratio"] == 0.12 and written["temp"] == -40.0


def test_export_refuses_another_corner_or_a_missing_temperature(tmp_path):
    source, destination = tmp_path / "measurements.json", tmp_path / "case.json"
    source.write_text(json.dumps({"corner": "ss", "vdd": 1.71, "temp": -40.0}))
    with pytest.raises(SimulationError):
        bench.export(source, destination, "tt")
    source.write_text(json.dumps({"corner": "ss", "vdd": 1.71}))
    with pytest.raises(SimulationError):
        bench.export(source, destination, "ss")
    assert not destination.exists()
