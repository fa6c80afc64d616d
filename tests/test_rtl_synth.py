# ==============================================================================
# test_rtl_synth.py  Yosys synthesis of ilcm_logic against its RTL
# ==============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "rtl" / "tb" / "reset_tb.sv"
CYCLES    = 6000


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


@pytest.fixture(scope="module")
def synthesis(tmp_path_factory):
    folder = tmp_path_factory.mktemp("synth")
    netlist = folder / "ilcm_logic.v"
    sources = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    script = (f"read_slang {sources} --top ilcm_logic; synth -top ilcm_logic; check -assert; stat; "
              f"write_verilog -noattr {netlist}")
    result = subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True, timeout=600, cwd=folder)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    return result.stdout, netlist


def trace(folder, name, files):
    image = folder / f"{name}.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-s", "reset_tb", "-o", str(image), str(TESTBENCH)] + files,
                   check=True, capture_output=True)
    log = subprocess.run([tool("vvp"), "-n", str(image), "+level=2", "+trace", f"+check={CYCLES}"],
                         check=True, capture_output=True, text=True, timeout=300).stdout
    return [line for line in log.splitlines() if line.startswith("trace ")]


def test_synthesis_has_no_latch(synthesis):
    log, _ = synthesis
    statistics = log[log.rindex("=== ilcm_logic ==="):]
    cells = {name: int(count) for count, name in re.findall(r"^\s+(\d+)\s+(\$_\w+)", statistics, re.MULTILINE)}
    assert cells, "no cell statistics in the Yosys log"
    assert not [name for name in cells if "LATCH" in name.upper()]
    assert sum(count for name, count in cells.items() if "DFF" in name) > 100


def test_netlist_follows_the_rtl(synthesis, tmp_path):
    _, netlist = synthesis
    library = Path(subprocess.run([tool("yosys-config"), "--datdir"], capture_output=True, text=True,
                                  check=True).stdout.strip()) / "simcells.v"
    design = trace(tmp_path, "rtl", [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))])
    gates = trace(tmp_path, "gates", [str(netlist), str(library)])
    assert len(design) == CYCLES
    assert gates == design
    assert len(set(line.split()[3] for line in design)) > 3


def test_verilator_lint_is_clean():
    sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "ilcm_logic"] + sources,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr[-3000:]
    assert "%Warning" not in result.stderr
