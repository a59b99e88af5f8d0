# ---------------------------------------------------------------------------
# test_frontend_post.py  latency figures of the front-end bench
# ---------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from boltsense.measure import MeasurementError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "frontend_post.py"
SPEC = importlib.util.spec_from_file_location("frontend_post", BENCH)
frontend_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(frontend_post)
phase_delay = frontend_post.phase_delay

SWEEP = np.logspace(3, 10, 7 * 40 + 1)


def poles(*frequencies, gain=-160e3):
    response = np.full(len(SWEEP), gain, dtype=complex)
    for pole in frequencies:
        response /= 1 + 1j * SWEEP / pole
    return response


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_one_pole_at_5_mhz():
    expected = math.atan(5 / 18) / (2 * math.pi * 5e6)
    assert phase_delay(SWEEP, poles(18e6), 5e6) == pytest.approx(expected, rel=2e-3)


def test_pure_delay():
    linear = np.linspace(1e5, 1e8, 4001)
    response = 2e5 * np.exp(-2j * math.pi * linear * 12e-9)
    assert phase_delay(linear, response, 5e6) == pytest.approx(12e-9, rel=1e-6)


def test_sign_of_the_gain_does_not_matter():
    inverting = phase_delay(SWEEP, poles(18e6, 90e6), 5e6)
    following = phase_delay(SWEEP, -poles(18e6, 90e6), 5e6)
    assert inverting == pytest.approx(following, rel=1e-9)
    assert inverting > 0


def test_slower_pole_gives_longer_delay():
    assert phase_delay(SWEEP, poles(9e6), 5e6) > phase_delay(SWEEP, poles(18e6), 5e6)


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def test_bad_inputs_fail():
    with pytest.raises(MeasurementError):
        phase_delay(SWEEP, poles(18e6), 20e9)
    with pytest.raises(MeasurementError):
        phase_delay(SWEEP[::-1], poles(18e6)[::-1], 5e6)
    with pytest.raises(MeasurementError):
        phase_delay(SWEEP, np.where(SWEEP > 1e6, np.nan, poles(18e6)), 5e6)
    with pytest.raises(MeasurementError):
        phase_delay(SWEEP, poles(18e6)[:-1], 5e6)
    with pytest.raises(MeasurementError):
        phase_delay(SWEEP[::40], np.exp(-2j * math.pi * SWEEP[::40] * 3e-9), 5e6)
