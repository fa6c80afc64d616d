# ==============================================================================
# test_rtl_reset.py  reset test, clean and with a planted bug
# ==============================================================================
import shutil
import subprocess
from pathlib import Path

import pytest

from rtl import reset
from rtl.reset import ResetTestError

ROOT  = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "cases" / "reset_uninitialised.patch"


def copy_rtl(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl", ignore=shutil.ignore_patterns("bench", "__pycache__"))
    return tmp_path / "rtl"


def test_design_has_no_unknown_output():
    assert reset.count_unknowns() == 0


def test_planted_uninitialised_register_is_counted(tmp_path):
    assert PATCH.read_text().startswith("Deliberate test bug")
    folder = copy_rtl(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, check=True, capture_output=True)
    names = reset.unknown_outputs(folder)
    assert "band" in names
    assert reset.count_unknowns(folder) > 0


def test_missing_testbench_fails(tmp_path):
    folder = copy_rtl(tmp_path)
    (folder / "tb" / "reset_tb.sv").unlink()
    with pytest.raises(ResetTestError):
        reset.count_unknowns(folder)


def test_broken_source_fails(tmp_path):
    folder = copy_rtl(tmp_path)
    (folder / "ilcm_logic.sv").write_text("module ilcm_logic (\n")
    with pytest.raises(ResetTestError):
        reset.count_unknowns(folder)


def test_missing_simulator_fails(monkeypatch):
    monkeypatch.setattr(reset.shutil, "which", lambda name: None)
    with pytest.raises(ResetTestError):
        reset.count_unknowns()


@pytest.mark.parametrize("log", [
    "",
    "unknown band\n",
    "reset_check level = 0 cycles = 10 outputs = 16\n",
    "reset_check level = 1 cycles = 2000 outputs = 16\n",
])
def test_garbled_log_fails(log):
    with pytest.raises(ResetTestError):
        reset.parse(log, 0)


def test_log_names_unknown_outputs():
    log = "unknown band\nunknown en2\nreset_check level = 2 cycles = 2000 outputs = 16\n"
    assert reset.parse(log, 2) == {"band", "en2"}
