# ==============================================================================
# reset.py  reset test of the reference-domain logic in Icarus
# ==============================================================================
import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

RTL          = Path(__file__).resolve().parent
TESTBENCH    = Path("tb") / "reset_tb.sv"
LEVELS       = (0, 1, 2)
CHECK_CYCLES = 2000
OUTPUTS      = 16
TIMEOUT_S    = 300

SUMMARY = re.compile(r"^reset_check level = (\d+) cycles = (\d+) outputs = (\d+)$")
UNKNOWN = re.compile(r"^unknown (\w+)$")


class ResetTestError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ResetTestError(f"{name} is not installed")
    return path


def sources(folder):
    folder = Path(folder)
    design = sorted(folder.glob("*.sv"))
    testbench = folder / TESTBENCH
    if not design:
        raise ResetTestError(f"no SystemVerilog sources in {folder}")
    if not testbench.is_file():
        raise ResetTestError(f"{testbench} is missing")
    return [testbench] + design


def run(command, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise ResetTestError(f"{what} timed out after {TIMEOUT_S} s") from error
    if result.returncode != 0:
        raise ResetTestError(f"{what} failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    return result.stdout


def parse(text, level):
    """Names of the unknown outputs in one run's log; the summary line must close it."""
    names = set()
    summary = None
    for line in text.splitlines():
        line = line.strip()
        found = UNKNOWN.match(line)
        if found:
            names.add(found.group(1))
            continue
        found = SUMMARY.match(line)
        if found:
            summary = tuple(int(value) for value in found.groups())
    if summary is None:
        raise ResetTestError(f"level {level}: the testbench printed no summary")
    if summary != (level, CHECK_CYCLES, OUTPUTS):
        raise ResetTestError(f"level {level}: summary {summary} does not match the run")
    return names


def unknown_outputs(folder=RTL, work=None):
    """Outputs of ilcm_logic that were x or z at any checked cycle after reset."""
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    files = [str(path) for path in sources(folder)]

    with tempfile.TemporaryDirectory(dir=work) as scratch:
        image = Path(scratch) / "reset_tb.vvp"
        run([iverilog, "-g2012", "-s", "reset_tb", "-o", str(image)] + files, "iverilog")
        names = set()
        for level in LEVELS:
            log = run([vvp, "-n", str(image), f"+level={level}", f"+check={CHECK_CYCLES}"], f"vvp level {level}")
            names |= parse(log, level)
    return sorted(names)


def count_unknowns(folder=RTL, work=None):
    return len(unknown_outputs(folder, work))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reset test of ilcm_logic in Icarus.")
    parser.add_argument("--rtl", default=str(RTL), help="folder with the SystemVerilog sources")
    args = parser.parse_args(argv)
    try:
        names = unknown_outputs(args.rtl)
    except ResetTestError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in names:
        print(f"unknown output: {name}")
    print(f"reset_unknowns = {len(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
