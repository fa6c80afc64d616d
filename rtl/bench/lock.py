# ==============================================================================
# lock.py  lock time of the logic around one corner's model
# ==============================================================================
import argparse
import sys
from pathlib import Path

from . import cases, checks, simulate
from .cases import Case
from .simulate import CaseCrash, SimulatorMissing


def judge_cold(trace, spec, probe, names):
    release = trace.marker("release")
    result, delay = checks.lock_within(trace["lock"], release, cases.RUN_LIMIT)
    found = [result] + cases.cold_start_checks(trace, spec, names, probe)
    if delay is not None:
        found.append(checks.held_high(trace["lock"], release + delay, len(trace), "lock"))
    return found, delay


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rtl.bench.lock",
                                     description="Cold start of the logic around the model; prints lock_us.")
    parser.add_argument("--measurements", type=Path, required=True, help="block measurements of one corner (JSON)")
    parser.add_argument("--mode", type=int, required=True, choices=(5, 6, 7))
    parser.add_argument("--folder", type=Path, required=True)
    options = parser.parse_args(argv)
    if not options.measurements.is_file():
        print(f"no measurements file {options.measurements}")
        return 1

    case = Case(f"cold_{options.mode}", options.mode, "cold_start_short", judge_cold, cases.RELEASE)
    try:
        runner = simulate.build(options.folder, simulate.sources())
        [result] = simulate.run_cases(runner, [case], options.folder, default_measurements=options.measurements)
    except (SimulatorMissing, CaseCrash, FileNotFoundError) as error:
        print(f"lock run failed: {error}")
        return 1
    if isinstance(result, CaseCrash):
        print(f"lock run failed: {result}")
        return 1

    for check in result.failures:
        print(f"failed {check.name}: {check.detail}")
    if result.time_us is None:
        print(f"LOCK did not rise within {checks.periods_to_us(cases.RUN_LIMIT):.0f} us of reset release")
        return 1
    print(f"lock_us = {result.time_us:.2f}")
    return 1 if result.failures else 0


if __name__ == "__main__":
    sys.exit(main())
