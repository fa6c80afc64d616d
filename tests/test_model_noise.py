# ==============================================================================
# test_model_noise.py  known answers of the jitter estimate
# ==============================================================================
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import loop, noise
from model.parameters import T_REF, MeasurementError, Parameters
from model.plot_noise import main as plot_main

CASE = Path(__file__).parent / "cases" / "measurements_tt.json"
RING = {"ring_phase_noise": {"offset_hz": 1e6, "dbc_hz": -95.0},
        "sources": {"vreg_v2_hz": 4e-16, "vc1_v2_hz": 2.5e-15, "line_sigma_s": 0.3e-12, "pd_sigma_s": 0.2e-12,
                    "pulse_sigma_s": 0.1e-12}}


def with_noise(entry):
    data = json.loads(CASE.read_text())
    data["noise"] = entry
    return Parameters.from_measurements(data)


def test_ring_constant_from_phase_noise():
    c, corner = noise.ring_constant(RING, 700e6)
    assert corner == 0
    # L(f) = f0^2 c / f^2
    assert 10 * math.log10(700e6 ** 2 * c / 1e6 ** 2) == pytest.approx(-95.0, abs=1e-9)


def test_ring_constant_from_isf_kicks():
    time = np.linspace(0, 1.4e-9, 40, endpoint=False)
    shift = np.where(np.arange(40) % 2 == 0, 2e12, -2e12)     # |h| = 2 ps per fC everywhere
    entry = {"ring_isf": {"time_s": time.tolist(), "shift_s_per_c": shift.tolist(), "nodes": 5},
             "sources": {"ring_white_a2_hz": 1e-23}}
    c, _ = noise.ring_constant(entry, 700e6)
    assert c == pytest.approx(5 * 0.5 * 1e-23 * 4e24, rel=1e-9)


def test_noise_at_each_bias_point_weights_the_isf():
    time = np.linspace(0, 1.4e-9, 40, endpoint=False)
    shift = np.where(np.arange(40) < 20, 2e12, 0.0)
    density = np.where(np.arange(40) < 20, 0.0, 1e-23)
    entry = {"ring_isf": {"time_s": time.tolist(), "shift_s_per_c": shift.tolist()},
             "sources": {"ring_white_a2_hz": density.tolist()}}
    # noise only where the ring is insensitive
    assert noise.ring_constant(entry, 700e6)[0] == 0.0
    entry["sources"]["ring_white_a2_hz"] = density[::-1].tolist()
    assert noise.ring_constant(entry, 700e6)[0] == pytest.approx(5 * 0.5 * 1e-23 * 4e24 / 2, rel=1e-9)
    entry["sources"]["ring_white_a2_hz"] = [1e-23] * 39
    with pytest.raises(MeasurementError, match="per ISF kick"):
        noise.ring_constant(entry, 700e6)


def test_bbpd_sigma_adds_ring_line_and_detector():
    sigma, missing = noise.sigma_bbpd(RING, 7, 700e6)
    c, _ = noise.ring_constant(RING, 700e6)
    assert sigma == pytest.approx(math.sqrt(2 * T_REF / 7 * c + 0.3e-12 ** 2 + 0.2e-12 ** 2), rel=1e-9)
    assert missing == []
    assert noise.sigma_bbpd({}, 7, 700e6) == (None, ["ring noise"])


def test_injection_filters_the_ring_and_passes_the_reference():
    linear = loop.Linear.from_parameters(with_noise(RING), 7, sigma_s=1.0)   # frequency loop all but open
    low, high = 1e3, 0.5 / T_REF
    gains = noise.transfers(linear, np.array([low, high]), 2.4e-9, 1e-6)
    beta = linear.beta
    assert abs(gains["ring"][0]) == pytest.approx((1 - beta) / beta, rel=0.01)
    assert abs(gains["reference"][0]) == pytest.approx(1.0, rel=0.01)
    assert abs(gains["reference"][1]) == pytest.approx(beta / (2 - beta), rel=0.01)


def test_jitter_is_the_sum_of_its_sources():
    found = noise.estimate(with_noise(RING), 7)
    assert found.total_jitter_s == pytest.approx(math.sqrt(sum(v ** 2 for v in found.jitter_s.values())))
    assert set(found.jitter_s) == {"ring", "reference", "dither", "pulse", "vreg", "vc1"}
    assert 0.1e-12 < found.total_jitter_s < 20e-12
    assert found.missing == []


def test_flicker_raises_the_ring_part():
    time = np.linspace(0, 1.4e-9, 40, endpoint=False)
    entry = {"ring_isf": {"time_s": time.tolist(), "shift_s_per_c": [1e12] * 40},
             "sources": {"ring_white_a2_hz": 1e-23}}
    plain = noise.estimate(with_noise(entry), 7).jitter_s["ring"]
    entry["sources"]["ring_flicker_corner_hz"] = 1e6
    flicker = noise.estimate(with_noise(entry), 7).jitter_s["ring"]
    assert flicker > 1.05 * plain


def test_no_ring_noise_gives_no_jitter(tmp_path):
    parameters = Parameters.load(CASE)
    with pytest.raises(MeasurementError, match="no ring noise"):
        noise.estimate(parameters, 7)
    assert plot_main([str(CASE), str(tmp_path / "plot.png")]) == 1
    assert not (tmp_path / "plot.png").exists()


def test_garbled_isf_fails():
    entry = {"ring_isf": {"time_s": [0, 1e-10], "shift_s_per_c": [1e12]}, "sources": {"ring_white_a2_hz": 1e-23}}
    with pytest.raises(MeasurementError, match="ring_isf"):
        noise.ring_constant(entry, 700e6)


def test_plot_is_written(tmp_path):
    data = json.loads(CASE.read_text())
    data["noise"] = RING
    source = tmp_path / "measurements.json"
    source.write_text(json.dumps(data))
    assert plot_main([str(source), str(tmp_path / "plot.png")]) == 0
    assert (tmp_path / "plot.png").stat().st_size > 1000
