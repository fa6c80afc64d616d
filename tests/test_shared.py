"""Block measurements shared by the model and loop benches of a corner (mazurka/shared.py)."""
import multiprocessing
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from mazurka import shared
from mazurka.spice import SimulationError


def setting(folder, netlist="* The cells of bench model\nR1 a 0 1k\n"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(".temp 27\n.param vdd=1.8\n")
    (folder / "cells.spice").write_text(netlist)
    (folder / "top.spice").write_text(".subckt ilcm A\n.ends\n")
    (folder / "kit.spice").write_text(".subckt inv A Y\n.ends\n")
    return SimpleNamespace(header=folder / "header.spice", netlist=folder / "cells.spice", top=folder / "top.spice",
                           folder=folder)


ENV = {"SIGNOFF_CORNER": "tt"}


def test_key_ignores_the_netlist_comments_and_follows_its_devices(tmp_path):
    model = setting(tmp_path / "model")
    loop = setting(tmp_path / "loop", "* The cells of bench loop\nR1 a 0 1k\n")
    other = setting(tmp_path / "other", "* The cells of bench model\nR1 a 0 2k\n")
    kit = tmp_path / "model" / "kit.spice"
    assert shared.key(model, kit, ENV) == shared.key(loop, kit, ENV)
    assert shared.key(model, kit, ENV) != shared.key(other, kit, ENV)
    assert shared.key(model, kit, ENV) != shared.key(model, kit, {"SIGNOFF_CORNER": "ss"})


def test_key_differs_in_a_copy_of_the_project(tmp_path):
    model = setting(tmp_path / "model")
    kit = tmp_path / "model" / "kit.spice"
    copy = tmp_path / "copy"
    for folder in shared.SOURCES:
        (copy / folder).mkdir(parents=True)
        for path in (shared.ROOT / folder).glob("*.py"):
            (copy / folder / path.name).write_text(path.read_text())
    assert shared.key(model, kit, ENV) != shared.key(model, kit, ENV, root=copy)


def test_second_bench_reads_what_the_first_made(tmp_path):
    calls = []

    def measure():
        calls.append(1)
        return {"modes": {"7": {"band": (3, 4)}}}

    first = setting(tmp_path / "model")
    second = setting(tmp_path / "loop", "* The cells of bench loop\nR1 a 0 1k\n")
    kit = tmp_path / "model" / "kit.spice"
    data, made = shared.measurements(first, measure, kit, tmp_path / "store", ENV)
    assert made and data == {"modes": {"7": {"band": [3, 4]}}}
    again, made = shared.measurements(second, measure, kit, tmp_path / "store", ENV)
    assert not made and again == data and len(calls) == 1


def test_changed_input_is_measured_again(tmp_path):
    values = iter([{"x": 1}, {"x": 2}])
    first = setting(tmp_path / "a")
    other = setting(tmp_path / "b", "R1 a 0 2k\n")
    kit = tmp_path / "a" / "kit.spice"
    assert shared.measurements(first, lambda: next(values), kit, tmp_path / "store", ENV) == ({"x": 1}, True)
    assert shared.measurements(other, lambda: next(values), kit, tmp_path / "store", ENV) == ({"x": 2}, True)


def test_failure_reaches_the_waiting_bench_once(tmp_path):
    def broken():
        raise SimulationError("bands_0: timestep too small")

    first = setting(tmp_path / "model")
    kit = tmp_path / "model" / "kit.spice"
    with pytest.raises(SimulationError, match="timestep too small"):
        shared.measurements(first, broken, kit, tmp_path / "store", ENV)
    with pytest.raises(SimulationError, match="failed in the bench that made them.*timestep too small"):
        shared.measurements(first, lambda: {"x": 1}, kit, tmp_path / "store", ENV)
    assert shared.measurements(first, lambda: {"x": 1}, kit, tmp_path / "store", ENV) == ({"x": 1}, True)


def test_garbled_record_fails(tmp_path):
    first = setting(tmp_path / "model")
    kit = tmp_path / "model" / "kit.spice"
    name = shared.key(first, kit, ENV)[:24]
    (tmp_path / "store").mkdir()
    (tmp_path / "store" / f"{name}.json").write_text('{"data": ')
    with pytest.raises(SimulationError, match="cannot be read"):
        shared.measurements(first, lambda: {"x": 1}, kit, tmp_path / "store", ENV)
    (tmp_path / "store" / f"{name}.json").write_text('{"other": 1}')
    with pytest.raises(SimulationError, match="neither"):
        shared.measurements(first, lambda: {"x": 1}, kit, tmp_path / "store", ENV)


def _slow_measure(folder, store, queue):
    def measure():
        time.sleep(1.0)
        return {"made_by": str(folder)}
    queue.put(shared.measurements(setting(folder), measure, Path(folder) / "kit.spice", store, ENV))


def test_two_benches_started_together_measure_once(tmp_path):
    queue = multiprocessing.get_context("fork").Queue()
    runs = [multiprocessing.get_context("fork").Process(target=_slow_measure, args=(tmp_path / name, tmp_path / "store", queue))
            for name in ("model", "loop")]
    for run in runs:
        run.start()
    results = [queue.get(timeout=30) for _ in runs]
    for run in runs:
        run.join(timeout=30)
    assert sorted(made for _, made in results) == [False, True]
    assert results[0][0] == results[1][0]
