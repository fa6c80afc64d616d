# ==============================================================================
# test_loop.py  preset arithmetic of the loop bench
# ==============================================================================
import numpy as np
import pytest

from mazurka.loop import Loop
from mazurka.spice import SimulationError


def line(codes=64):
    return 1.0 + 0.45 / 63 * np.arange(codes)


def test_supply_line_keeps_a_clean_table():
    table, false_points = Loop.supply_line(line())
    assert false_points == 0
    assert np.allclose(table, line())


def test_supply_line_replaces_latched_and_negative_points():
    raw = line()
    raw[5], raw[40] = 1.784, -0.988
    table, false_points = Loop.supply_line(raw)
    assert false_points == 2
    assert table[5] == pytest.approx(line()[5], abs=1e-6)
    assert table[40] == pytest.approx(line()[40], abs=1e-6)


def test_supply_line_fails_on_a_broken_table():
    raw = line()
    raw[::2] = 1.784
    raw[1::4] = np.nan
    with pytest.raises(SimulationError):
        Loop.supply_line(raw)
    with pytest.raises(SimulationError):
        Loop.supply_line(line()[::-1])
