# ---------------------------------------------------------------------------
# test_measure.py  delay, trip, noise and ngspice output readers
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from boltsense.measure import (MeasurementError, TripOutOfRange, bandwidth, clock_to_output,
                               crossings, group_delay, input_referred_rms,
                               integrated_rms, noise_shares, read_prints, read_wrdata, search_trip,
                               worst)

CASES = Path(__file__).parent / "cases"


# ---------------------------------------------------------------------------
# Crossings and delay
# ---------------------------------------------------------------------------

# 7 ps grid against 100 ps ramps: every crossing falls between samples
TIME = np.arange(0, 10e-9, 7e-12)


def ramps(corners):
    times, values = zip(*corners)
    return np.interp(TIME, times, values)


# clock crosses at 0.55 (before the window), 1.05 (falling) and 2.05 ns; the output
# glitches at 0.85 ns and then answers at 2.75 ns
CLOCK = ramps([(0, 0), (0.5e-9, 0), (0.6e-9, 1.8), (1.0e-9, 1.8), (1.1e-9, 0),
               (2.0e-9, 0), (2.1e-9, 1.8), (10e-9, 1.8)])


def output(rising):
    low, high = (0.0, 1.8) if rising else (1.8, 0.0)
    return ramps([(0, high), (0.8e-9, high), (0.9e-9, low), (2.7e-9, low), (2.8e-9, high),
                  (10e-9, high)])


def test_crossings_by_edge():
    assert crossings(TIME, CLOCK, 0.9, "rise") == pytest.approx([0.55e-9, 2.05e-9], abs=1e-15)
    assert crossings(TIME, CLOCK, 0.9, "fall") == pytest.approx([1.05e-9], abs=1e-15)
    assert len(crossings(TIME, CLOCK, 0.9, "either")) == 3


@pytest.mark.parametrize("rising", [True, False])
def test_clock_to_output(rising):
    delay = clock_to_output(TIME, CLOCK, output(rising), 0.9, after=0.7e-9)
    assert delay == pytest.approx(0.7e-9, abs=1e-15)


def test_missing_edges_fail():
    with pytest.raises(MeasurementError):
        clock_to_output(TIME, CLOCK, output(True), 0.9, after=3e-9)
    with pytest.raises(MeasurementError):
        clock_to_output(TIME, CLOCK, np.zeros_like(TIME), 0.9, after=1.5e-9)


def test_garbled_waveforms_fail():
    with pytest.raises(MeasurementError):
        crossings(TIME[::-1], CLOCK, 0.9, "rise")
    with pytest.raises(MeasurementError):
        crossings(TIME, np.where(TIME > 5e-9, np.nan, CLOCK), 0.9, "rise")
    with pytest.raises(MeasurementError):
        crossings(TIME, CLOCK[:-1], 0.9, "rise")
    with pytest.raises(MeasurementError):
        crossings(TIME, CLOCK, 0.9, "up")


def test_worst_in_both_orders():
    assert worst({"a": 1.2, "b": 0.9}) == ("a", 1.2)
    assert worst({"a": 0.9, "b": 1.2}) == ("b", 1.2)
    with pytest.raises(MeasurementError):
        worst({})
    with pytest.raises(MeasurementError):
        worst({"a": 1.2, "b": math.nan})


# ---------------------------------------------------------------------------
# Trip point
# ---------------------------------------------------------------------------

def step_at(trip, calls):
    def decide(x):
        calls.append(x)
        return x > trip
    return decide


@pytest.mark.parametrize("trip", [13.7e-9, -21.2e-9])
def test_search_inside_bracket(trip):
    calls = []
    found, steps = search_trip(step_at(trip, calls), -32e-9, 32e-9, 1e-9, 12, 3)
    assert found == pytest.approx(trip, abs=0.5e-9)
    assert len(calls) == 6
    assert [x for x, _ in steps] == calls


def test_search_of_a_power_of_two_bracket_off_zero():
    calls = []
    found, _ = search_trip(step_at(402.3e-9, calls), 414.1e-9 - 64e-9, 414.1e-9 + 64e-9, 1e-9, 12, 3)
    assert found == pytest.approx(402.3e-9, abs=0.5e-9)
    assert len(calls) == 7


@pytest.mark.parametrize("trip, calls_made", [(-50.3e-9, 6 + 7), (70.6e-9, 6 + 7), (31.9e-9, 6 + 7),
                                              (-200.4e-9, 6 + 7 + 8)])
def test_search_widens_past_a_missed_end(trip, calls_made):
    calls = []
    found, _ = search_trip(step_at(trip, calls), -32e-9, 32e-9, 1e-9, 12, 3)
    assert found == pytest.approx(trip, abs=0.5e-9)
    assert len(calls) == calls_made


@pytest.mark.parametrize("trip", [900e-9, -900e-9])
def test_search_gives_up_after_its_widenings(trip):
    calls = []
    with pytest.raises(TripOutOfRange):
        search_trip(step_at(trip, calls), -32e-9, 32e-9, 1e-9, 12, 2)
    assert len(calls) == 6 + 7 + 8


def test_search_limits():
    with pytest.raises(MeasurementError):
        search_trip(step_at(0, []), 32e-9, -32e-9, 1e-9, 12, 3)
    with pytest.raises(MeasurementError):
        search_trip(step_at(0, []), -0.4e-9, 0.4e-9, 1e-9, 12, 3)
    with pytest.raises(MeasurementError):
        search_trip(step_at(0, []), -32e-9, 32e-9, 1e-9, 5, 3)
    with pytest.raises(MeasurementError):
        search_trip(step_at(0, []), -32e-9, 32e-9, 1e-9, 12, -1)
    with pytest.raises(MeasurementError):
        search_trip(lambda x: 1, -32e-9, 32e-9, 1e-9, 12, 3)

    def crashing(x):
        raise RuntimeError("simulation failed")
    with pytest.raises(RuntimeError):
        search_trip(crashing, -32e-9, 32e-9, 1e-9, 12, 3)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

FREQ = np.logspace(2, 10, 8 * 50 + 1)


def test_white_noise():
    rms = integrated_rms(FREQ, np.full_like(FREQ, 1e-6), 1e3, 1e9)
    assert rms == pytest.approx(1e-6 * math.sqrt(1e9 - 1e3), rel=1e-9)


def test_flicker_noise_between_grid_points():
    k = 1e-12
    rms = integrated_rms(FREQ, np.sqrt(k / FREQ), 3e3, 3e8)
    assert rms ** 2 == pytest.approx(k * math.log(1e5), rel=1e-3)


def test_band_edge_interpolated_in_log_log():
    k = 1e-12
    freq = np.array([1e2, 1e4])
    rms = integrated_rms(freq, np.sqrt(k / freq), 1e3, 1e4)
    assert rms ** 2 == pytest.approx(k * (1e-3 + 1e-4) / 2 * 9e3, rel=1e-9)


def test_gain_refers_to_input():
    density = np.full_like(FREQ, 1e-6)
    unity = input_referred_rms(FREQ, density, 1.0)
    assert input_referred_rms(FREQ, density, 2.0) == pytest.approx(unity / 2)
    assert input_referred_rms(FREQ, density, -2.0) == pytest.approx(unity / 2)
    with pytest.raises(MeasurementError):
        input_referred_rms(FREQ, density, 0.0)


def test_bad_spectra_fail():
    density = np.full_like(FREQ, 1e-6)
    with pytest.raises(MeasurementError):
        integrated_rms(FREQ[::-1], density, 1e3, 1e9)
    with pytest.raises(MeasurementError):
        integrated_rms(FREQ, -density, 1e3, 1e9)
    with pytest.raises(MeasurementError):
        integrated_rms(FREQ, np.where(FREQ > 1e6, np.nan, density), 1e3, 1e9)
    with pytest.raises(MeasurementError):
        integrated_rms(FREQ, density, 1e3, 1e11)


# ---------------------------------------------------------------------------
# Frequency response
# ---------------------------------------------------------------------------

SWEEP = np.logspace(3, 10, 7 * 40 + 1)


def poles(*frequencies, gain=-160e3):
    response = np.full(len(SWEEP), gain, dtype=complex)
    for pole in frequencies:
        response /= 1 + 1j * SWEEP / pole
    return response


def test_bandwidth_of_one_and_two_poles():
    assert bandwidth(SWEEP, poles(22e6)) == pytest.approx(22e6, rel=1e-3)
    assert bandwidth(SWEEP, poles(22e6, 22e6)) == pytest.approx(22e6 * math.sqrt(math.sqrt(2) - 1), rel=1e-3)
    assert bandwidth(SWEEP, poles(22e6, 300e6)) < bandwidth(SWEEP, poles(300e6, 300e6))


def test_group_delay_of_poles_and_a_pure_delay():
    assert group_delay(SWEEP, poles(22e6))[0] == pytest.approx(1 / (2 * math.pi * 22e6), rel=1e-3)
    assert group_delay(SWEEP, poles(22e6, 88e6))[0] == pytest.approx(
        1 / (2 * math.pi * 22e6) + 1 / (2 * math.pi * 88e6), rel=1e-3)
    linear = np.linspace(1e6, 1e9, 2001)
    delay = group_delay(linear, np.exp(-2j * math.pi * linear * 3e-9))
    assert delay == pytest.approx(np.full(len(linear), 3e-9), rel=1e-9)


def test_bad_responses_fail():
    with pytest.raises(MeasurementError):
        bandwidth(SWEEP, poles(22e12))
    with pytest.raises(MeasurementError):
        bandwidth(SWEEP[::-1], poles(22e6))
    with pytest.raises(MeasurementError):
        bandwidth(SWEEP, np.where(SWEEP > 1e6, np.nan, poles(22e6)))
    with pytest.raises(MeasurementError):
        bandwidth(SWEEP, poles(22e6)[:-1])
    with pytest.raises(MeasurementError):
        group_delay(SWEEP, np.where(SWEEP > 1e6, 0, poles(22e6)))
    with pytest.raises(MeasurementError):
        group_delay(SWEEP[::40], np.exp(-2j * math.pi * SWEEP[::40] * 3e-9))


# ---------------------------------------------------------------------------
# ngspice output
# ---------------------------------------------------------------------------

def test_wrdata_columns():
    vectors = read_wrdata(CASES / "rc_wrdata.txt", ["v(in)", "v(out)"])
    assert vectors["x"][4] == pytest.approx(1e-6)
    assert vectors["v(out)"][4] == pytest.approx(1 - math.exp(-1), rel=1e-4)
    assert vectors["v(in)"][4] == 1.0


@pytest.mark.parametrize("text, names", [
    ("0 0 0 0\n1 1 1 0.5\n", ["a", "b", "c"]),
    ("0 0 0\n1 1 1\n", ["a", "b"]),
    ("0 0 0 0\n1 1 1 abc\n", ["a", "b"]),
    ("time a time b\n0 0 0 0\n1 1 1 0.5\n", ["a", "b"]),
    ("0 0 0 0\n", ["a", "b"]),
    ("0 0 0 0\n1 1 2 0.5\n", ["a", "b"]),
])
def test_garbled_wrdata_fails(tmp_path, text, names):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_wrdata(path, names)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.txt", ["a"])


PRINTED = """\
t63                 =  9.997167e-07
tdel                =  6.932421e-07 targ=  6.932426e-07 trig=  5.000000e-13
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
t63 = 9.997167e-07
"""


def test_prints():
    figures = read_prints(PRINTED)
    assert figures["t63"] == 9.997167e-07
    assert figures["tdel"] == 6.932421e-07
    with pytest.raises(MeasurementError):
        figures["tbad"]


@pytest.mark.parametrize("text", [PRINTED + "t63 = 1.0e-06\n", "t63 = abc\n", "t63 = nan\n"])
def test_bad_prints_fail(text):
    with pytest.raises(MeasurementError):
        read_prints(text)


# ---------------------------------------------------------------------------
# Noise by block
# ---------------------------------------------------------------------------

NOISE_BLOCKS = {"wilson_a": "xdut.xcore.xwa", "core": "xdut.xcore", "trim": "xdut.xtrim"}


def noise_summary(*devices, total=None):
    """A noise2 print with the given (name, rms) pairs and their total."""
    if total is None:
        total = math.sqrt(sum(value ** 2 for _, value in devices))
    lines = [f"onoise_total = {total:.9e}"]
    for name, value in devices:
        lines.append(f"onoise_total.{name} = {value:.9e}")
        lines.append(f"onoise_total.{name}.id = {value * 0.9:.9e}")
        lines.append(f"onoise_total.{name}.1overf = {value * 0.1:.9e}")
    return "\n".join(lines)


def test_noise_shares_known_answer():
    text = noise_summary(("m.xdut.xcore.xwa.xm1a.msky130_fd_pr__nfet_01v8_lvt", 3e-3),
                         ("m.xdut.xcore.xpre.xmipa.msky130_fd_pr__nfet_01v8_lvt", 4e-3),
                         ("rin", 0.0))
    shares = noise_shares(text, NOISE_BLOCKS)
    assert shares["wilson_a"] == pytest.approx(9 / 25)
    assert shares["core"] == pytest.approx(16 / 25)
    assert shares["trim"] == 0 and shares["other"] == 0


def test_noise_shares_either_order():
    first = ("m.xdut.xtrim.xpa.xm2.msky130_fd_pr__pfet_01v8", 1e-3)
    second = ("m.xdut.xcore.x12.msky130_fd_pr__nfet_01v8", 2e-3)
    for devices in ((first, second), (second, first)):
        shares = noise_shares(noise_summary(*devices), NOISE_BLOCKS)
        assert shares["trim"] == pytest.approx(0.2)
        assert shares["core"] == pytest.approx(0.8)


def test_noise_shares_garbled():
    good = noise_summary(("m.xdut.xtrim.x1.msky130_fd_pr__pfet_01v8", 1e-3))
    with pytest.raises(MeasurementError):
        noise_shares(good.replace("= 1.0", "= one"), NOISE_BLOCKS)
    with pytest.raises(MeasurementError):
        noise_shares("\n".join(good.splitlines()[1:]), NOISE_BLOCKS)
    with pytest.raises(MeasurementError):
        noise_shares(noise_summary(("m.xdut.xtrim.x1.msky130_fd_pr__pfet_01v8", 1e-3), total=2e-3),
                     NOISE_BLOCKS)
