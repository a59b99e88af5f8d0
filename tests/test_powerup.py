# ---------------------------------------------------------------------------
# test_powerup.py  figures of the power-up bench
# ---------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import pytest

from boltsense.measure import MeasurementError

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
SPEC = importlib.util.spec_from_file_location("powerup", BENCHES / "powerup.py")
powerup = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(powerup)

NA = 1e-9
UNIT = 9.6 * NA


def trip(code, offset):
    return offset - (2 * code - 63) * UNIT


# ---------------------------------------------------------------------------
# Nearest code
# ---------------------------------------------------------------------------

def test_nearest_code_of_a_known_offset():
    unit, code = powerup.nearest_code(32, trip(32, 100 * NA), 33, trip(33, 100 * NA))
    assert unit == pytest.approx(UNIT, rel=1e-9)
    assert code == 37
    assert abs(trip(37, 100 * NA)) < abs(trip(36, 100 * NA))


def test_nearest_code_in_both_orders():
    first = powerup.nearest_code(40, trip(40, -80 * NA), 39, trip(39, -80 * NA))
    second = powerup.nearest_code(39, trip(39, -80 * NA), 40, trip(40, -80 * NA))
    assert first[1] == second[1] == 27
    assert first[0] == pytest.approx(second[0], rel=1e-9)


def test_nearest_code_is_the_code_itself_near_zero():
    assert powerup.nearest_code(32, -6.5 * NA, 31, 12.7 * NA)[1] == 32


def test_nearest_code_stays_in_range():
    assert powerup.nearest_code(62, trip(62, 700 * NA), 63, trip(63, 700 * NA))[1] == 63
    assert powerup.nearest_code(1, trip(1, -700 * NA), 0, trip(0, -700 * NA))[1] == 0


def test_nearest_code_rejects_a_swapped_sign():
    with pytest.raises(MeasurementError):
        powerup.nearest_code(32, -trip(32, 0), 33, -trip(33, 0))


def test_nearest_code_rejects_one_code():
    with pytest.raises(MeasurementError):
        powerup.nearest_code(32, 1 * NA, 32, 2 * NA)


# ---------------------------------------------------------------------------
# Bias errors
# ---------------------------------------------------------------------------

def test_bias_errors_of_known_currents():
    errors = powerup.bias_errors({"unit": 9.5e-9, "copy": -6.06e-6}, {"unit": 1e-8, "copy": -6e-6})
    assert errors["unit"] == pytest.approx(5.0, rel=1e-9)
    assert errors["copy"] == pytest.approx(1.0, rel=1e-9)


def test_bias_errors_fail_on_a_missing_or_dead_device():
    with pytest.raises(MeasurementError):
        powerup.bias_errors({"unit": 1e-8}, {"unit": 1e-8, "copy": 6e-6})
    with pytest.raises(MeasurementError):
        powerup.bias_errors({"unit": 1e-8}, {"unit": 0.0})
    with pytest.raises(MeasurementError):
        powerup.bias_errors({"unit": 1e-8}, {"unit": float("nan")})


# ---------------------------------------------------------------------------
# Supply ramp
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text, seconds", [("10n", 1e-8), ("100u", 1e-4), ("1e-6", 1e-6), ("2.5us", 2.5e-6)])
def test_ramp_from_the_environment(monkeypatch, text, seconds):
    monkeypatch.setenv("SIGNOFF_RAMP", text)
    assert powerup.ramp_time() == pytest.approx(seconds, rel=1e-12)


def test_ramp_default(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RAMP", raising=False)
    assert powerup.ramp_time() == powerup.RAMP


@pytest.mark.parametrize("text", ["fast", "0", "-1u", "1 u"])
def test_ramp_garbled(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_RAMP", text)
    with pytest.raises(MeasurementError):
        powerup.ramp_time()
