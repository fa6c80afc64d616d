# ==============================================================================
# scripts.py  stimulus sequences of the logic bench cases
# ==============================================================================
from model import registers
from model.plant import Plant

from .cases import (SHORT_HOLD, DRIFT_HOLD, FREQUENCY_STEP, HOLD, LOSS_AT, LOSS_LIMIT, MODE_AFTER,
                    RELEASE_WAIT, RUN_LIMIT, register_address, register_data)


def locked(row):
    return row["lock"] == 1


def unlocked(row):
    return row["lock"] == 0


def make_plant(parameters, spec, mode, seed_offset=0):
    return Plant(parameters, mode, law="erf", seed=spec["seed"] + seed_offset, **spec["plant"])


async def until_lock(bench, hold=HOLD):
    if await bench.run_until(locked, RUN_LIMIT) is not None:
        await bench.run(hold)
        return True
    return False


def write_field(bench, field, value):
    bench.write(register_address(field), register_data(field, value))


async def start(bench, spec):
    """Reset, then the mode when it is not the reset mode.

    The writes wait for the synchronised release inside the logic, which
    would otherwise drop them.
    """
    await bench.reset()
    if spec["mode"] != registers.reset("mode"):
        await bench.run(RELEASE_WAIT)
        write_field(bench, "mode", spec["mode"])


# ------------------------------------------------------------------------------
# Cold start and its variants
# ------------------------------------------------------------------------------

async def cold_start(bench, spec, parameters):
    await start(bench, spec)
    await until_lock(bench)


async def cold_start_short(bench, spec, parameters):
    await start(bench, spec)
    await until_lock(bench, hold=SHORT_HOLD)


async def calibration_fails(bench, spec, parameters):
    await start(bench, spec)
    await bench.run_until(lambda row: row["cal_fail"] == 1, spec["settings"]["limit"])
    await bench.run(HOLD)


async def gating_ratios(bench, spec, parameters):
    await start(bench, spec)
    await bench.run(RELEASE_WAIT)
    settings = spec["settings"]
    write_field(bench, "m2", settings["m2_field"])
    write_field(bench, "m3", settings["m3_field"])
    await until_lock(bench)


async def unsteady_ring(bench, spec, parameters):
    """Steps the ring up or down each time the loops start acquiring, so no attempt locks."""
    await start(bench, spec)
    acquire = registers.STATES["acquire"]
    direction, acquiring = 1, False
    for _ in range(spec["settings"]["limit"]):
        row = await bench.step()
        if row["cal_fail"]:
            break
        now = registers.extract("state", row["reg_rdata"]) == acquire
        if now and not acquiring:
            bench.plant.band_scale *= (1 + FREQUENCY_STEP) ** direction
            direction = -direction
        acquiring = now
    await bench.run(HOLD)


# ------------------------------------------------------------------------------
# Events while locked
# ------------------------------------------------------------------------------

async def drift(bench, spec, parameters):
    await start(bench, spec)
    if await bench.run_until(locked, RUN_LIMIT) is None:
        return

    # Start the drift from the present frequency, so the ring does not jump
    plant = bench.plant
    rate = spec["settings"]["drift_per_s"]
    plant.band_scale /= 1 + rate * plant.time
    plant.drift_per_s = rate
    bench.mark("drift")
    await bench.run(DRIFT_HOLD)


async def loss_of_lock(bench, spec, parameters):
    await start(bench, spec)
    release = bench.period_index
    if await bench.run_until(locked, RUN_LIMIT) is None:
        return
    await bench.run(max(0, release + LOSS_AT - bench.period_index))
    bench.plant.band_scale *= 1 + FREQUENCY_STEP
    bench.mark("disturbance")
    if await bench.run_until(unlocked, LOSS_LIMIT) is None:
        return
    await until_lock(bench)


async def mode_change(bench, spec, parameters):
    await start(bench, spec)
    if await bench.run_until(locked, RUN_LIMIT) is None:
        return
    await bench.run(MODE_AFTER)
    mode = spec["settings"]["new_mode"]
    write_field(bench, "mode", mode)
    await bench.step()
    bench.change_mode(mode, make_plant(parameters, spec, mode, seed_offset=1))
    bench.mark("mode_write")
    if await bench.run_until(unlocked, LOSS_LIMIT) is None:
        return
    await until_lock(bench)
