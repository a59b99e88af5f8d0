# ---------------------------------------------------------------------------
# test_model.py  known answers of the bolt-sense model
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from boltsense.model import (Comparator, ModelError, Trim, calibrate, delay, error_pct, error_rate,
                             fit_regeneration, offset_spread, residuals)

NA = 1e-9
UNIT = 8.6 * NA


# ---------------------------------------------------------------------------
# Offset before trim
# ---------------------------------------------------------------------------

def test_offset_spread_known():
    mean, sigma = offset_spread([100 * NA, 200 * NA, 300 * NA])
    assert mean == pytest.approx(200 * NA)
    assert sigma == pytest.approx(100 * NA)


def test_offset_spread_about_centre():
    mean, sigma = offset_spread([100 * NA, -300 * NA], centre=-100 * NA)
    assert mean == pytest.approx(-100 * NA)
    assert sigma == pytest.approx(200 * NA)
    assert offset_spread([-300 * NA, 100 * NA], centre=-100 * NA) == pytest.approx((mean, sigma))
    with pytest.raises(ModelError):
        offset_spread([100 * NA, -300 * NA], centre=float("nan"))


@pytest.mark.parametrize("offsets", [[], [1e-9], [1e-9, float("nan")], ["a", "b"], [[1e-9, 2e-9]]])
def test_offset_spread_garbled(offsets):
    with pytest.raises(ModelError):
        offset_spread(offsets)


# ---------------------------------------------------------------------------
# Trim DAC
# ---------------------------------------------------------------------------

def test_trim_ends_and_middle():
    trim = Trim(10 * NA)
    assert trim.current(0, False) == pytest.approx(-630 * NA)
    assert trim.current(63, False) == pytest.approx(630 * NA)
    assert trim.current(32, False) == pytest.approx(10 * NA)
    assert trim.current(31, False) == pytest.approx(-10 * NA)


def test_half_step_goes_to_aref_in_park():
    trim = Trim(10 * NA)
    assert trim.current(32, True) == pytest.approx(0.0, abs=1e-18)
    assert trim.current(40, True) - trim.current(40, False) == pytest.approx(-10 * NA)


def test_bit_error_moves_only_its_bit():
    trim = Trim(10 * NA, errors=(0, 0, 0, 0, 0, 0.1))
    assert trim.current(63, False) == pytest.approx(662 * NA)
    assert trim.current(0, False) == pytest.approx(-662 * NA)
    assert trim.current(31, False) == pytest.approx(-42 * NA)
    up, down = trim.range()
    assert up == pytest.approx(662 * NA) and down == pytest.approx(662 * NA)


@pytest.mark.parametrize("code", [-1, 64, 3.0, True, "5"])
def test_trim_bad_code(code):
    with pytest.raises(ModelError):
        Trim(UNIT).current(code, False)


@pytest.mark.parametrize("unit, errors", [(0.0, (0,) * 6), (-UNIT, (0,) * 6), (float("nan"), (0,) * 6),
                                          (UNIT, (0,) * 5), (UNIT, (0, 0, 0, 0, 0, "x"))])
def test_trim_garbled(unit, errors):
    with pytest.raises(ModelError):
        Trim(unit, errors)


# ---------------------------------------------------------------------------
# Comparator and search
# ---------------------------------------------------------------------------

def test_decision_sign():
    comparator = Comparator(50 * NA, Trim(10 * NA))
    # margin = difference + 10 nA - 50 nA at code 32
    assert not comparator.decide(39 * NA, 32, False)
    assert comparator.decide(41 * NA, 32, False)
    assert comparator.residual(32) == pytest.approx(40 * NA)


def test_probability_with_noise():
    comparator = Comparator(0.0, Trim(10 * NA), 20 * NA, np.random.default_rng(1))
    assert comparator.probability(10 * NA, 32, False) == pytest.approx(0.5 * math.erfc(-1 / math.sqrt(2)))
    assert comparator.probability(-30 * NA, 32, False) == pytest.approx(0.5 * math.erfc(1 / math.sqrt(2)))


def test_noisy_comparator_needs_generator():
    with pytest.raises(ModelError):
        Comparator(0.0, Trim(UNIT), 20 * NA)
    with pytest.raises(ModelError):
        Comparator(0.0, Trim(UNIT), -1 * NA, np.random.default_rng(1))


# The largest code with (2 code - 64) Iu <= offset, for Iu = 8.6 nA
@pytest.mark.parametrize("offset, code", [(1 * NA, 32), (9 * NA, 32), (17 * NA, 32), (18 * NA, 33),
                                          (-17 * NA, 31), (-18 * NA, 30), (100 * NA, 37)])
def test_calibration_known_codes(offset, code):
    comparator = Comparator(offset, Trim(UNIT))
    assert calibrate(comparator) == code


@pytest.mark.parametrize("steps", range(-31, 32, 5))
@pytest.mark.parametrize("extra", [1 * NA, 9 * NA, 17 * NA, -1 * NA, -9 * NA, -17 * NA])
def test_residual_within_one_unit(steps, extra):
    comparator = Comparator(steps * 2 * UNIT + extra, Trim(UNIT))
    assert abs(comparator.residual(calibrate(comparator))) <= UNIT * (1 + 1e-9)


@pytest.mark.parametrize("offset, code", [(700 * NA, 63), (-700 * NA, 0)])
def test_calibration_stops_at_ends(offset, code):
    assert calibrate(Comparator(offset, Trim(UNIT))) == code


def test_majority_of_five():
    class Scripted:
        def __init__(self, ones):
            self.votes = iter([True] * ones + [False] * (8 - ones))

        def decide(self, difference, code, park):
            return next(self.votes, False)

    # only bit 5 sees the script; every later bit sees eight votes against
    assert calibrate(Scripted(4)) & 32
    assert not calibrate(Scripted(5)) & 32


def test_noiseless_residuals():
    offsets = np.linspace(-500 * NA, 500 * NA, 41)
    found = residuals(offsets, Trim(UNIT), 0.0, None)
    assert np.all(np.abs(found) <= UNIT * (1 + 1e-9))


# ---------------------------------------------------------------------------
# Decisions after calibration
# ---------------------------------------------------------------------------

def test_error_rate_known():
    assert error_rate(100 * NA, 0.0, 25 * NA) == pytest.approx(0.5 * math.erfc(4 / math.sqrt(2)))


def test_error_rate_residual_both_signs():
    # a trip point of +50 nA hurts positive differences and helps negative ones
    assert error_rate(100 * NA, 50 * NA, 25 * NA) == pytest.approx(0.5 * math.erfc(2 / math.sqrt(2)))
    assert error_rate(-100 * NA, 50 * NA, 25 * NA) == pytest.approx(0.5 * math.erfc(6 / math.sqrt(2)))
    assert error_rate(-100 * NA, -50 * NA, 25 * NA) == pytest.approx(0.5 * math.erfc(2 / math.sqrt(2)))


@pytest.mark.parametrize("arguments", [(0.0, 0.0, 25 * NA), (100 * NA, 0.0, 0.0), (100 * NA, None, 25 * NA)])
def test_error_rate_garbled(arguments):
    with pytest.raises(ModelError):
        error_rate(*arguments)


# ---------------------------------------------------------------------------
# Regeneration
# ---------------------------------------------------------------------------

def test_delay_known():
    # ln(0.9 / (200 kOhm x 0.1 uA)) = ln(45)
    assert delay(0.1e-6, 500e-12, 40e-12, 200e3, 0.9) == pytest.approx(500e-12 + 40e-12 * math.log(45))


def test_delay_gain_halved_adds_tau_ln2():
    full = delay(0.1e-6, 500e-12, 40e-12, 200e3, 0.9)
    half = delay(0.1e-6, 500e-12, 40e-12, 100e3, 0.9)
    assert half - full == pytest.approx(40e-12 * math.log(2))


def test_fit_recovers_parameters_in_both_orders():
    overdrives = [0.3e-6, 1e-6, 3e-6]
    delays = [delay(d, 520e-12, 38e-12, 200e3, 0.9) for d in overdrives]
    for order in (slice(None), slice(None, None, -1)):
        t0, tau = fit_regeneration(overdrives[order], delays[order], 200e3, 0.9)
        assert t0 == pytest.approx(520e-12)
        assert tau == pytest.approx(38e-12)


def test_fit_predicts_small_overdrive():
    overdrives = [0.3e-6, 1e-6, 3e-6]
    delays = [delay(d, 520e-12, 38e-12, 200e3, 0.9) for d in overdrives]
    t0, tau = fit_regeneration(overdrives, delays, 200e3, 0.9)
    assert delay(0.1e-6, t0, tau, 200e3, 0.9) == pytest.approx(520e-12 + 38e-12 * math.log(45))


@pytest.mark.parametrize("overdrives, delays", [
    ([1e-6], [0.6e-9]),
    ([1e-6, 2e-6], [0.6e-9]),
    ([1e-6, 1e-6], [0.6e-9, 0.6e-9]),
    ([0.3e-6, 1e-6], [0.5e-9, 0.6e-9]),
    ([0.3e-6, -1e-6], [0.6e-9, 0.5e-9]),
    ([0.3e-6, 1e-6], [0.6e-9, float("nan")]),
    ([0.3e-6, "1u"], [0.6e-9, 0.5e-9]),
])
def test_fit_garbled(overdrives, delays):
    with pytest.raises(ModelError):
        fit_regeneration(overdrives, delays, 200e3, 0.9)


def test_error_pct_both_signs():
    assert error_pct(1.1e-9, 1e-9) == pytest.approx(10.0)
    assert error_pct(0.9e-9, 1e-9) == pytest.approx(10.0)
    assert error_pct(1e-9, 0.5e-9) == pytest.approx(100.0)


@pytest.mark.parametrize("arguments", [(1e-9, 0.0), (1e-9, -1e-9), (float("inf"), 1e-9), (None, 1e-9)])
def test_error_pct_garbled(arguments):
    with pytest.raises(ModelError):
        error_pct(*arguments)
