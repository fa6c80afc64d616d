# ==============================================================================
# test_model_report.py  model rows as the model bench prints them
# ==============================================================================
import json
from pathlib import Path

import model
from model.__main__ import main
from model.parameters import Parameters

CASE = Path(__file__).parent / "cases" / "measurements_tt.json"
RING = {"ring_phase_noise": {"offset_hz": 1e6, "dbc_hz": -95.0}}


def test_one_line_per_mode_and_reasons_for_the_rest():
    found = model.figures(Parameters.load(CASE))
    lines = found.lines()
    for name in ("bw_mhz", "pm_deg", "offset_ratio"):
        assert sum(line.startswith(f"model.{name} = ") for line in lines) == 3
    assert not any(line.startswith("model.slope_ratio =") for line in lines)
    assert not any(line.startswith("model.jitter_ps =") for line in lines)
    assert (7, "jitter_ps") in found.reasons and (5, "slope_ratio") in found.reasons
    assert any("sigma taken as 1 ps" in line for line in lines)


def test_jitter_is_printed_at_700_mhz_only_where_noise_was_measured():
    data = json.loads(CASE.read_text())
    data["noise"] = RING
    found = model.figures(Parameters.from_measurements(data))
    assert "jitter_ps" in found[7] and "jitter_ps" not in found[5]
    assert any("estimate" in note for note in found.notes)


def test_command_fails_on_a_garbled_file(tmp_path, capsys):
    broken = tmp_path / "measurements.json"
    broken.write_text("{\"bands\": ")
    assert main([str(broken)]) == 1
    assert "not JSON" in capsys.readouterr().err
    assert main([str(CASE)]) == 0
    assert "model.bw_mhz = " in capsys.readouterr().out
