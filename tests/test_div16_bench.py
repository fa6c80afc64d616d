# ==============================================================================
# test_div16_bench.py  edge counts of the prescaler bench
# ==============================================================================
import re
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def run_bench(tmp_path, divider):
    """benches/div16.sp with a stand-in divider in place of the kit's models and the circuit."""
    deck = (ROOT / "benches/div16.sp").read_text()
    deck = re.sub(r"(?m)^\.lib .*$", "", deck)
    deck = re.sub(r"(?m)^\.include circuits/div16\.spice$", f".include {CASES / divider}", deck)
    (tmp_path / "div16.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "div16.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", run.stdout):
        figures.setdefault(name, []).append(float(value))
    return run, figures


def test_ideal_divider_reads_sixteen_in_every_period(tmp_path):
    run, figures = run_bench(tmp_path, "div16_by16.spice")
    assert run.returncode == 0, run.stdout[-2000:]
    assert figures["span_ratio"] == [16.0] * 15
    assert figures["div_ratio"] == [16.0]


def test_divider_by_eight_reads_eight(tmp_path):
    run, figures = run_bench(tmp_path, "div16_by8.spice")
    assert run.returncode == 0, run.stdout[-2000:]
    assert figures["span_ratio"] == [8.0] * 15


def test_output_that_stops_fails_the_run(tmp_path):
    run, figures = run_bench(tmp_path, "div16_stops.spice")
    assert run.returncode != 0
    assert "error: no divided output in span case 0" in run.stdout
    assert "span_ratio" not in figures
