# ---------------------------------------------------------------------------
# test_model.py  known answers of the bolt-sense model
# ---------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from boltsense.model import (MAJORITY, SETTLE, START_CODE, VOTES, Comparator, ModelError, Trim, calibrate, delay,
                             error_pct, error_rate, fit_regeneration, largest_error_pct, majority, offset_spread,
                             residuals, signed_error_pct, vote_correlation)

NA = 1e-9
UNIT = 8.6 * NA
ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

# doc/ is no package; the records' script is loaded by its path
_spec = importlib.util.spec_from_file_location("plot_curves", ROOT / "doc" / "plot_curves.py")
records = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(records)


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

        def wait(self, cycles):
            pass

        def decide(self, difference, code, park):
            return next(self.votes, False)

    # only bit 5 sees the script; every later bit sees eight votes against
    assert calibrate(Scripted(4)) & 32
    assert not calibrate(Scripted(5)) & 32


def test_noiseless_residuals():
    offsets = np.linspace(-500 * NA, 500 * NA, 41)
    found = residuals(offsets, Trim(UNIT), 0.0, None)
    assert np.all(np.abs(found) <= UNIT * (1 + 1e-9))


@pytest.mark.parametrize("settle", [(2, 10, 8, 6, 5), (2, 10, 8, 6, 5, 4, 1)])
def test_calibration_settle_garbled(settle):
    with pytest.raises(ModelError):
        calibrate(Comparator(0.0, Trim(UNIT)), settle=settle)


# ---------------------------------------------------------------------------
# Correlated votes
# ---------------------------------------------------------------------------

NOISE = 25 * NA


def independent_search(offset, trim, rng):
    """The search with a fresh draw on every vote and none on idle cycles."""
    code = START_CODE
    for bit in range(5, -1, -1):
        code |= 1 << bit
        ones = sum(trim.current(code, True) - offset + rng.normal(0.0, NOISE) > 0 for _ in range(VOTES))
        if ones >= MAJORITY:
            code &= ~(1 << bit)
    return code


def test_vote_correlation_known():
    # exp(-2 pi 18.4 MHz 4 ns) = exp(-0.462442)
    assert vote_correlation(18.4e6) == pytest.approx(0.629744, abs=1e-6)
    assert vote_correlation(18.4e6, 2e-9) == pytest.approx(0.629744 ** 0.5, abs=1e-6)
    assert vote_correlation(36.8e6) == pytest.approx(0.629744 ** 2, abs=1e-6)


@pytest.mark.parametrize("arguments", [(0.0,), (-18e6,), (float("nan"),), ("18e6",), (18e6, 0.0), (18e6, None)])
def test_vote_correlation_garbled(arguments):
    with pytest.raises(ModelError):
        vote_correlation(*arguments)


@pytest.mark.parametrize("correlation", [-0.1, 1.5, float("nan"), None, "0.6"])
def test_correlation_garbled(correlation):
    with pytest.raises(ModelError):
        Comparator(0.0, Trim(UNIT), NOISE, np.random.default_rng(1), correlation)


@pytest.mark.parametrize("cycles", [-1, 2.0, True, None])
def test_wait_garbled(cycles):
    with pytest.raises(ModelError):
        Comparator(0.0, Trim(UNIT)).wait(cycles)


def test_zero_correlation_repeats_independent_votes():
    offsets = np.linspace(-300 * NA, 300 * NA, 61)
    trim = Trim(UNIT)
    reference_rng, model_rng = np.random.default_rng(11), np.random.default_rng(11)
    expected = [independent_search(offset, trim, reference_rng) for offset in offsets]
    found = [calibrate(Comparator(offset, trim, NOISE, model_rng, 0.0)) for offset in offsets]
    assert found == expected


def noise_track(correlation, decisions, idle=0, seed=3, tracks=4000):
    rng = np.random.default_rng(seed)
    samples = np.empty((tracks, decisions))
    for k in range(tracks):
        comparator = Comparator(0.0, Trim(UNIT), NOISE, rng, correlation)
        for n in range(decisions):
            samples[k, n] = comparator.noise()
            comparator.wait(idle)
    return samples


@pytest.mark.parametrize("correlation", [0.0, 0.3, 0.6, 0.9])
def test_noise_keeps_rms_and_correlates_as_set(correlation):
    samples = noise_track(correlation, 8)
    # 4000 tracks of eight: rms to 3 %, correlation to 0.05
    assert np.std(samples) == pytest.approx(NOISE, rel=0.03)
    for lag in (1, 3):
        measured = np.corrcoef(samples[:, 0], samples[:, lag])[0, 1]
        assert measured == pytest.approx(correlation ** lag, abs=0.05)


def test_idle_cycles_let_noise_decay():
    # two idle cycles between decisions make the lag three periods
    samples = noise_track(0.8, 2, idle=2)
    assert np.corrcoef(samples[:, 0], samples[:, 1])[0, 1] == pytest.approx(0.8 ** 3, abs=0.05)


def wrong_majorities(difference, correlation, draws=20000, seed=5):
    rng = np.random.default_rng(seed)
    wrong = 0
    for _ in range(draws):
        comparator = Comparator(0.0, Trim(UNIT), NOISE, rng, correlation)
        wrong += majority(comparator, difference, 32, True) != (difference > 0)
    return wrong / draws


def binomial_majority(p):
    return sum(math.comb(VOTES, k) * p ** k * (1 - p) ** (VOTES - k) for k in range(MAJORITY, VOTES + 1))


@pytest.mark.parametrize("difference", [-40 * NA, -10 * NA, 10 * NA, 40 * NA])
def test_full_correlation_majority_is_one_vote(difference):
    single = error_rate(difference, 0.0, NOISE)
    found = wrong_majorities(difference, 1.0)
    assert found == pytest.approx(single, abs=4 * math.sqrt(single * (1 - single) / 20000))


@pytest.mark.parametrize("difference", [-20 * NA, -5 * NA, 5 * NA, 20 * NA])
def test_zero_correlation_majority_is_binomial(difference):
    # AIN larger on five or more of eight independent votes
    larger = binomial_majority(0.5 * math.erfc(-difference / NOISE / math.sqrt(2)))
    expected = 1 - larger if difference > 0 else larger
    found = wrong_majorities(difference, 0.0)
    assert found == pytest.approx(expected, abs=4 * math.sqrt(expected * (1 - expected) / 20000))


def test_correlation_weakens_the_majority():
    # at -20 nA: 0.0134 wrong with independent votes, 0.212 with one vote
    rates = [wrong_majorities(-20 * NA, correlation) for correlation in (0.0, 0.6, 1.0)]
    assert rates == sorted(rates)
    assert rates[0] < 0.02 and rates[1] > 0.04 and rates[2] > 0.19


def test_full_correlation_sees_one_draw_a_search():
    rng = np.random.default_rng(9)
    comparator = Comparator(20 * NA, Trim(UNIT), NOISE, rng, 1.0)
    first = comparator.noise()
    comparator.wait(10)
    assert all(comparator.noise() == first for _ in range(20))


def test_correlated_residuals_spread_wider():
    offsets = np.random.default_rng(2).uniform(-400 * NA, 400 * NA, 1500)
    spread = {}
    for correlation in (0.0, 0.6, 1.0):
        found = residuals(offsets, Trim(UNIT), NOISE, np.random.default_rng(4), correlation)
        spread[correlation] = np.mean(np.abs(found) > 25 * NA)
    assert spread[0.0] < spread[0.6] < spread[1.0]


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
    with pytest.raises(ModelError):
        signed_error_pct(*arguments)


def test_signed_error_sign():
    assert signed_error_pct(1.1e-9, 1e-9) == pytest.approx(10.0)
    assert signed_error_pct(0.9e-9, 1e-9) == pytest.approx(-10.0)
    assert signed_error_pct(1e-9, 2e-9) == pytest.approx(-50.0)


def test_largest_error_both_orders():
    # -16 % fast at the first point, +6 % slow at the second
    models, transistors = [0.84e-9, 1.06e-9], [1e-9, 1e-9]
    assert largest_error_pct(models, transistors) == pytest.approx(16.0)
    assert largest_error_pct(models[::-1], transistors[::-1]) == pytest.approx(16.0)
    models = [1.16e-9, 0.94e-9]
    assert largest_error_pct(models, transistors) == pytest.approx(16.0)
    assert largest_error_pct(models[::-1], transistors[::-1]) == pytest.approx(16.0)


@pytest.mark.parametrize("models, transistors", [([], []), ([1e-9], [1e-9, 2e-9]), ([1e-9, 2e-9], [1e-9]),
                                                 (None, [1e-9]), ([1e-9], [0.0]), ([float("nan")], [1e-9])])
def test_largest_error_garbled(models, transistors):
    with pytest.raises(ModelError):
        largest_error_pct(models, transistors)



# ---------------------------------------------------------------------------
# Records: the offset bench's samples
# ---------------------------------------------------------------------------

def test_values_samples_in_order():
    offsets, statistic = records.read_values(CASES / "records_values.csv", "offset_sigma_tt", "tt")
    assert offsets == pytest.approx([120.25 * NA, -4.75 * NA, -30.5 * NA])
    assert statistic is None


def test_values_spread_row():
    offsets, statistic = records.read_values(CASES / "records_values.csv", "offset_sigma_ff_cold", "ff_cold")
    assert offsets == [] and statistic == (40, 211.5)


def test_values_other_corner_and_row_left_out():
    assert records.read_values(CASES / "records_values.csv", "offset_sigma_tt", "ss_hot") == ([], None)
    assert records.read_values(CASES / "records_values.csv", "offset_sigma_tt", "ff_cold")[0] == [999 * NA]


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\noffset_sigma_tt,tt sample 1,abc,nA,schematic\n",
    "row,where,value,unit,netlist\noffset_sigma_tt,tt sample 1,nan,nA,schematic\n",
    "row,where,value,unit,netlist\noffset_sigma_tt,tt sample one,1.0,nA,schematic\n",
    "row,where,value,unit,netlist\noffset_sigma_tt,\"tt, 3sigma of 40 samples\",1.0,nA,schematic\n",
    "row,where,value,unit,netlist\noffset_sigma_tt,tt sample 1,1.0,nA,x\noffset_sigma_tt,tt sample 1,2.0,nA,x\n",
    "name,place,figure\noffset_sigma_tt,tt sample 1,1.0\n",
])
def test_values_garbled(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(records.MeasurementError):
        records.read_values(path, "offset_sigma_tt", "tt")


def offset_run(folder, offsets, corner="tt", values=None):
    for k, offset in enumerate(offsets, 1):
        sample = folder / "spec" / "offset" / f"{corner}_sample_{k}"
        sample.mkdir(parents=True)
        (sample / "command.log").write_text(f"trip_code32_na = {offset - 8.6:.2f}\noffset_na = {offset:.2f}\n")
    if values is not None:
        (folder / "spec").mkdir(parents=True, exist_ok=True)
        (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    return folder


def spread_line(corner, offsets):
    sigma = float(np.std(offsets, ddof=1))
    return f'offset_sigma_{corner},"{corner}, sigma of {len(offsets)} samples",{sigma},nA,schematic\n'


def test_offsets_from_logs_checked_against_sigma(tmp_path):
    offsets = [round(o, 2) for o in np.linspace(-200.0, 300.0, 40)]
    run = offset_run(tmp_path, offsets, values=spread_line("tt", offsets))
    found, source = records.offset_samples(run, "tt")
    assert found == pytest.approx([o * NA for o in offsets])
    assert "offset bench logs" in source and "as in values.csv" in source


def test_offsets_from_logs_in_sample_order(tmp_path):
    # sample 10 sorts before sample 2 as text
    offsets = [float(k) for k in range(1, 41)]
    run = offset_run(tmp_path, offsets)
    found, source = records.offset_samples(run, "tt")
    assert found == pytest.approx([o * NA for o in offsets])
    assert "no sigma" in source


def test_offsets_sigma_disagrees(tmp_path):
    offsets = list(np.linspace(-200.0, 300.0, 40))
    run = offset_run(tmp_path, offsets, values=spread_line("tt", [2 * o for o in offsets]))
    with pytest.raises(records.MeasurementError):
        records.offset_samples(run, "tt")


@pytest.mark.parametrize("count", [0, 8, 39, 41])
def test_offsets_wrong_count_fails(tmp_path, count):
    run = offset_run(tmp_path, [float(k) for k in range(count)])
    with pytest.raises(records.MeasurementError):
        records.offset_samples(run, "tt")


def test_offsets_garbled_log_fails(tmp_path):
    run = offset_run(tmp_path, [float(k) for k in range(40)])
    (run / "spec" / "offset" / "tt_sample_7" / "command.log").write_text("offset_na = 12 nA ?\n")
    with pytest.raises(records.MeasurementError):
        records.offset_samples(run, "tt")


def test_offsets_from_values_samples(tmp_path):
    lines = "".join(f"offset_sigma_ff_cold,ff_cold sample {k},{k * 10.0},nA,schematic\n" for k in range(40, 0, -1))
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + lines)
    found, source = records.offset_samples(tmp_path, "ff_cold")
    assert found == pytest.approx([k * 10.0 * NA for k in range(1, 41)])
    assert source.startswith("values.csv")


def test_calib_case_runs_are_the_corners_own(tmp_path):
    for name in ("ss_hot_sample_1", "ss_hot_sample_2", "ss_hot_temp_85", "ss_cold_sample_1"):
        (tmp_path / "spec" / "calib" / name).mkdir(parents=True)
    found = [path.name for path in records.corner_runs(tmp_path / "spec", "calib", "ss_hot")]
    assert found == ["ss_hot_sample_1", "ss_hot_sample_2"]
    with pytest.raises(records.MeasurementError):
        records.corner_runs(tmp_path / "spec", "calib", "tt")


# ---------------------------------------------------------------------------
# Records: fractions and the target
# ---------------------------------------------------------------------------

def test_outside_range_both_sides():
    # Iu 10 nA: 630 nA each way
    offsets = np.array([700, -700, 0, 629, -629, 631, 10, 20]) * NA
    assert records.outside_range(offsets, 10 * NA) == pytest.approx(3 / 8)
    assert records.outside_range(offsets[::-1], 10 * NA) == pytest.approx(3 / 8)


def test_beyond_limit_both_signs():
    found = np.array([26, -26, 24, -24, 0, 25.5, -100, 3]) * NA
    assert records.beyond_limit(found) == pytest.approx(4 / 8)
    assert records.beyond_limit(-found) == pytest.approx(4 / 8)


def test_beyond_limit_inside_range():
    # Iu 10 nA: the parts at 700 and -650 nA lie outside the range
    found = np.array([26, -26, 24, -100, 400]) * NA
    offsets = np.array([100, -700, 0, 600, -650]) * NA
    assert records.beyond_limit(found, offsets, 10 * NA) == pytest.approx(2 / 5)
    assert records.beyond_limit(found[::-1], offsets[::-1], 10 * NA) == pytest.approx(2 / 5)


def test_target_note():
    assert records.target_note(0.0) == "met"
    assert records.target_note(0.01) == "met"
    assert records.target_note(0.0153) == "missed by 0.53 points"
    assert records.target_note(0.0530) == "missed by 4.30 points"
