# ==============================================================================
# bench.py  model and loop command benches
# ==============================================================================
import argparse
import json
import re
import subprocess
import sys
import time
from pathlib import Path

from . import blocks, fixture, shared, spice, timingnoise
from .measure import MeasureError
from .spice import SimulationError

LOCK_PARTS  = ("bands", "vrefc", "presets", "delay", "pumps", "slope", "beta")   # mazurka.transistor alone
LOCK_LIMIT  = 1800                  # seconds of one RTL lock run before it counts as failed
MODE_ROWS   = ("bw_mhz", "pm_deg", "offset_ratio", "slope_ratio")


def say(name, number):
    print(f"{name} = {number:.6g}", flush=True)


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------

def block_figures(data):
    """Figures of the block measurements worth a line of their own, one per mode where per mode."""
    rows = []
    bands = data["bands"]
    rows += [("band0_mid_mhz", bands["freq_hz"][0][1] / 1e6), ("band15_mid_mhz", bands["freq_hz"][15][1] / 1e6)]
    rows += [("vrefc_low_v", data["vrefc"]["vreg_v"][0]), ("vrefc_high_v", data["vrefc"]["vreg_v"][-1]),
             ("fine_ratio_dc", data["fine_ratio"])]
    if "ldo" in data:
        fit = data["ldo"]["fit"]
        rows += [("ldo_step_gain", fit["settled_gain"]), ("ldo_tau_ns", fit["tau_s"] * 1e9), ("ldo_delay_ns", fit["delay_s"] * 1e9)]
    delay = data["delay"]["tau_s"]
    rows += [("delay_min_ns", min(min(row) for row in delay) * 1e9), ("delay_max_ns", max(max(row) for row in delay) * 1e9)]
    for name, pump in data.get("pumps", {}).items():
        rows += [(f"{name}_up_fc", pump["step_up_c"] * 1e15), (f"{name}_down_fc", pump["step_down_c"] * 1e15),
                 (f"{name}_gear_ratio", (pump["gear_up_c"] + pump["gear_down_c"]) / (pump["up_c"] + pump["down_c"])),
                 (f"{name}_residual_fc", pump["residual_c"] * 1e15), (f"{name}_leak_pa", pump["leak_a"] * 1e12),
                 (f"{name}_cap_pf", pump["cap_f"] * 1e12)]
    modes = data["modes"]
    per_mode = [("band", lambda m: m["band"]), ("vrefc", lambda m: m["vrefc"]), ("free_run_mhz", lambda m: m["free_run_hz"] / 1e6),
                ("kt_ps_per_v", lambda m: m["kt_s_per_v"] * 1e12), ("fine_gain_mhz_per_v", lambda m: m["fine_gain_hz_per_v"] / 1e6),
                ("dl_code", lambda m: m["dl_code"]), ("vc2_v", lambda m: m["vc2_v"]), ("vc3_v", lambda m: m["vc3_v"]),
                ("delta_slope_ps_per_v", lambda m: m["delta_slope_s_per_v"] * 1e12), ("delta_ps", lambda m: m["delta_s"] * 1e12)]
    if all("in_loop_drift_per_s" in m for m in modes.values()):
        per_mode += [("vc1_v", lambda m: m["vc1_v"]), ("drift_pct_per_us", lambda m: m["in_loop_drift_per_s"] * 1e-4),
                     ("injected_sag_mv", lambda m: m["injected_sag_mv"])]
    if all("beta" in m for m in modes.values()):
        per_mode += [("beta_min", lambda m: min(m["beta"]["beta"])), ("beta_max", lambda m: max(m["beta"]["beta"]))]
    if all("lock_range" in m for m in modes.values()):
        per_mode += [("lock_range_low", lambda m: -m["lock_range"][0]), ("lock_range_high", lambda m: m["lock_range"][1])]
    for name, value in per_mode:
        rows += [(name, value(modes[mode])) for mode in sorted(modes, key=int)]
    return rows


# ------------------------------------------------------------------------------
# Model rows and lock time
# ------------------------------------------------------------------------------

def model_lines(data):
    from model.parameters import MeasurementError, Parameters
    from model.report import figures

    try:
        found = figures(Parameters.from_measurements(data))
    except MeasurementError as error:
        raise SimulationError(f"the model does not take these measurements: {error}") from None
    return found.lines(prefix="")


def lock_time(path, mode, folder):
    """lock_us of the RTL closed around this corner's model, or None with the reason."""
    command = [sys.executable, "-m", "rtl.bench.lock", "--measurements", str(path), "--mode", str(mode), "--folder", str(folder)]
    try:
        done = subprocess.run(command, cwd=spice.ROOT, capture_output=True, text=True, timeout=LOCK_LIMIT)
    except subprocess.TimeoutExpired:
        return None, f"no result within {LOCK_LIMIT} s"
    return read_lock(done.returncode, done.stdout, done.stderr)


def read_lock(code, out, err):
    """(lock_us, note) from the lock runner's exit code and output.

    A run that ends without LOCK has a lock time longer than the run, so the
    run's length is given as a lower bound with a note, and the row judges it.
    A crash or an unread output gives None with the reason.
    """
    found = re.findall(r"(?m)^lock_us\s*=\s*([-+0-9.eE]+)\s*$", out)
    bound = re.findall(r"(?m)^LOCK did not rise within ([0-9.]+) us of reset release\s*$", out)
    if code == 0 and len(found) == 1 and not bound:
        return float(found[0]), ""
    if code != 0 and not found and len(bound) == 1 and "lock run failed" not in out:
        return float(bound[0]), f"LOCK did not rise within the run, so lock_us is the run's length, a lower bound"
    tail = (out + err).strip().splitlines()[-3:]
    return None, f"exit {code}: " + " | ".join(tail)


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def corner_measurements(setting):
    """Every block measurement of the corner with the timing noise, made here
    or taken from the other bench of the corner (shared.py)."""
    def measure():
        data = blocks.measure(setting)
        timingnoise.add_to(setting, data)
        return data

    data, made_here = shared.measurements(setting, measure, fixture.KIT_CELLS)
    if made_here:
        print("note: block measurements made by this bench", flush=True)
    else:
        print("note: block measurements taken from the other bench of this corner, which made them with the "
              "same inputs; their CPU seconds are that bench's", flush=True)
    return data, made_here


def run_model(setting):
    data, _ = corner_measurements(setting)
    path = setting.folder / "measurements.json"
    path.write_text(json.dumps(data, indent=1))
    for name, value in block_figures(data):
        say(name, value)

    failed = list(data.get("failures", []))
    for miss in data.get("phase_misses", []):
        print(f"note: N = {miss['mode']}, {miss['run']}: E0 came {miss['pulse_to_e0_periods']} ring periods after PULSE "
              f"from the placed start and from its half-period retry, so the later lock point was used", flush=True)
    for slip in data.get("slips", []):
        print(f"note: N = {slip['mode']}, {slip['run']}: the injected ring slipped a cycle at VC3 = {slip['vc3_v']} V, "
              f"so its line is fitted on the {slip['periods_held']} periods before the slip", flush=True)
    started = time.process_time()
    lines = model_lines(data)
    for line in lines:
        print(line, flush=True)
    model_cpu = time.process_time() - started

    # A row of the specification holds in each mode, so a mode that the model
    # gives no figure for fails the bench instead of leaving the row to the others.
    for name in MODE_ROWS:
        given = sum(1 for line in lines if re.match(rf"{name}\s*=", line))
        if given != len(blocks.MODES):
            reasons = [line[len("note: "):] for line in lines if line.startswith(f"note: {name} not given")]
            failed.append(f"{name} given in {given} of {len(blocks.MODES)} modes" + (": " + "; ".join(reasons) if reasons else ""))
    if "noise" in data and "ring_isf" in data["noise"] and not any(re.match(r"jitter_ps\s*=", line) for line in lines):
        failed.append("jitter_ps not given although the ring noise was measured")

    lock_cpu = 0.0
    for mode in blocks.MODES:
        before = _child_cpu()
        lock_us, reason = lock_time(path, mode, setting.folder / f"lock{mode}")
        lock_cpu += _child_cpu() - before
        if lock_us is None:
            failed.append(f"lock time at N = {mode} not measured: {reason}")
        else:
            if reason:
                print(f"note: N = {mode}: {reason}", flush=True)
            say("lock_us", lock_us)

    for part, seconds in data["cpu_s"].items():
        say(f"cpu_{part}_s", seconds)
    say("cpu_model_s", model_cpu)
    say("cpu_lock_s", lock_cpu)
    say("cpu_blocks_s", sum(data["cpu_s"].values()))
    for reason in failed:
        print(f"model bench: {reason}", file=sys.stderr)
    return 1 if failed else 0


def run_loop(setting):
    from . import transistor

    # The 700 MHz presets, the pump steps and the model's parameters come from
    # the corner's whole set of block measurements, the model bench's own.
    data, made_here = corner_measurements(setting)
    (setting.folder / "measurements.json").write_text(json.dumps(data, indent=1))
    if made_here:
        for part, seconds in data["cpu_s"].items():
            say(f"cpu_{part}_s", seconds)
    # Parts that fail without stopping the measurements (lock range, ring and
    # timing noise) feed the model bench's rows only, which fails on them.
    for reason in data.get("failures", []):
        print(f"note: not read by this bench: {reason}", flush=True)
    for name, value in transistor.run_loop(setting, data).items():
        say(name, value)
    return 0


def export(source, destination, corner):
    """Copies a model bench's measurements.json into a test case, saying where it came from."""
    data = json.loads(source.read_text())
    if data.get("corner") != corner:
        raise SimulationError(f"{source} holds corner {data.get('corner')!r}, not {corner!r}")
    if not all(isinstance(data.get(name), (int, float)) for name in ("vdd", "temp")):
        raise SimulationError(f"{source} gives no supply or temperature")
    generated = {"generated_by": f"generated by the model bench (python3 -m mazurka.bench model) at corner {corner}, "
                                 f"{data.get('vdd')} V, {data.get('temp'):g} C, schematic with the drawn ring extracted, "
                                 f"and copied by python3 -m mazurka.bench export"}
    destination.write_text(json.dumps(generated | data, indent=1) + "\n")


def _child_cpu():
    import os

    times = os.times()
    return times.children_user + times.children_system


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mazurka.bench", description="Model and loop command benches.")
    parser.add_argument("bench", choices=("model", "loop", "export"))
    parser.add_argument("files", nargs="*", type=Path, help="export: measurements.json of a run, then the test case to write")
    parser.add_argument("--corner", default="tt", help="export: the corner the run must hold")
    arguments = parser.parse_args(argv)
    if arguments.bench == "export":
        if len(arguments.files) != 2:
            parser.error("export takes the run's measurements.json and the file to write")
        try:
            export(*arguments.files, arguments.corner)
        except (OSError, ValueError, SimulationError) as error:
            print(f"export failed: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        setting = spice.Setting()
        return run_model(setting) if arguments.bench == "model" else run_loop(setting)
    except (SimulationError, MeasureError) as error:
        print(f"{arguments.bench} bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
