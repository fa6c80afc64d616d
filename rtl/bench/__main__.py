# ==============================================================================
# __main__.py  logic bench with every case and the reset test
# ==============================================================================
import argparse
import sys
from pathlib import Path

from . import cases, simulate
from .simulate import CaseCrash, SimulatorMissing


def report(result, case):
    failed = result.failures
    signal, reference = case.event
    line = f"case {case.name}: {len(failed)} of {len(result.checks)} checks failed"
    if result.time_us is not None:
        line += f", {signal} {result.time_us:.2f} us after {reference}"
    print(line)
    for check in failed:
        print(f"  failed {check.name}: {check.detail}")
    if result.time_us is not None:
        print(f"case_{case.name}_us = {result.time_us:.2f}")


def reset_unknowns():
    from rtl import reset
    return int(reset.count_unknowns())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rtl.bench", description="Self-checking logic bench.")
    parser.add_argument("--folder", type=Path, default=simulate.default_folder())
    parser.add_argument("--case", action="append", choices=[case.name for case in cases.CASES],
                        help="run only this case (repeatable)")
    options = parser.parse_args(argv)
    selected = [case for case in cases.CASES if not options.case or case.name in options.case]

    try:
        simulate.check_simulator()
    except SimulatorMissing as error:
        print(f"logic bench cannot run: {error}")
        return 2

    status = 0
    try:
        unknowns = reset_unknowns()
    except Exception as error:       # any failure of the reset test voids the bench
        print(f"reset test could not run: {error!r}")
        unknowns, status = None, 1

    try:
        runner = simulate.build(options.folder, simulate.sources())
    except (CaseCrash, FileNotFoundError) as error:
        print(f"logic bench cannot run: {error}")
        return 1

    try:
        outcomes = simulate.run_cases(runner, selected, options.folder)
    except CaseCrash as error:
        print(f"logic bench cannot run: {error}")
        return 1

    results, crashed = [], []
    for case, outcome in zip(selected, outcomes):
        if isinstance(outcome, CaseCrash):
            print(f"case {case.name}: crashed: {outcome}")
            crashed.append(case.name)
            continue
        results.append(outcome)
        report(outcome, case)

    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    print(f"cases = {len(results)}")
    print(f"failures = {sum(len(result.failures) for result in results)}")
    if crashed:
        print("crashed cases: " + ", ".join(crashed))
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
