# ---------------------------------------------------------------------------
# test_clock_1ghz.py  decisions and delay of the 1 GHz bench
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from boltsense.measure import MeasurementError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("clock_1ghz_post", ROOT / "benches" / "clock_1ghz_post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

VDD = 1.8
NS = 1e-9
STEP = 5e-12

# Rising CLK crossings as the deck places them: every period on the clocked
# part, then one edge after each held stretch and three more after the first
REVERSAL = post.LEVELS * post.LEVEL_EDGES * post.PERIOD
FIRST = REVERSAL + post.SETTLE + 0.5 * post.PERIOD
SECOND = FIRST + 4 * post.PERIOD + post.SETTLE
EDGES = np.concatenate([np.arange(0.5 * NS, REVERSAL, post.PERIOD),
                        FIRST + np.arange(4) * post.PERIOD, [SECOND]])
TIME = np.arange(0, SECOND + 2 * NS, STEP)


def input_difference(time):
    level = np.floor(time / (post.LEVEL_EDGES * post.PERIOD))
    late = np.where(time < SECOND - 0.5 * post.PERIOD - post.SETTLE, -1.0, 1.0)
    sign = np.where(time < REVERSAL, np.where(level % 2 > 0, 1.0, -1.0), late)
    return 0.1e-6 * sign


def clock(time):
    high = np.zeros_like(time, dtype=bool)
    for edge in EDGES:
        high |= (time >= edge) & (time < edge + 0.5 * post.PERIOD)
    high |= (time > REVERSAL - 0.5 * NS) & (time < FIRST - 0.5 * NS)
    high |= (time > FIRST + 3 * NS) & (time < SECOND - 0.5 * NS)
    return np.where(high, VDD, 0.0)


def wave(rise=0.61 * NS, fall=0.69 * NS, flipped=(), undecided=(), swapped=False):
    """Waves of a comparator that decides each edge's input after its delay."""
    difference = input_difference(TIME)
    outp = np.zeros_like(TIME)
    for k, edge in enumerate(EDGES):
        decision = (np.interp(edge, TIME, difference) > 0) != (k in flipped)
        decision ^= swapped
        after = TIME >= edge + (rise if decision else fall)
        outp[after] = VDD if decision else 0.0
        if k in undecided:
            outp[after] = VDD / 2
    return {"x": TIME, "clk": clock(TIME), "outp": outp,
            "iin": np.zeros_like(TIME), "iref": np.zeros_like(TIME),
            "isource_in": 6e-6 + difference, "isource_ref": np.full_like(TIME, 6e-6)}


def judged_index(level, from_end):
    return level * post.LEVEL_EDGES + post.LEVEL_EDGES - from_end


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_right_decisions_and_delay():
    result = post.figures(wave(), VDD)
    assert result["wrong"] == 0
    assert result["judged"] == post.LEVELS * post.JUDGED
    assert result["delay_1ghz_rise_ns"] == pytest.approx(0.61, abs=0.006)
    assert result["delay_1ghz_fall_ns"] == pytest.approx(0.69, abs=0.006)
    assert result["delay_1ghz_ns"] == pytest.approx(0.69, abs=0.006)
    assert result["overdrive_1ghz_na"] == pytest.approx(100, abs=0.01)


def test_only_judged_edges_count():
    early = judged_index(2, post.JUDGED + 3)
    late = [judged_index(3, 1), judged_index(5, post.JUDGED)]
    result = post.figures(wave(flipped=[early, *late]), VDD)
    assert result["wrong"] == 2
    assert result["wrong_at"] == pytest.approx([EDGES[k] for k in late], abs=STEP)


def test_undecided_output_is_wrong():
    result = post.figures(wave(undecided=[judged_index(4, 2)]), VDD)
    assert result["wrong"] == 1


@pytest.mark.parametrize("rise, fall", [(0.7, 0.5), (0.5, 0.7)])
def test_slower_edge_in_both_orders(rise, fall):
    result = post.figures(wave(rise=rise * NS, fall=fall * NS), VDD)
    assert result["delay_1ghz_ns"] == pytest.approx(0.7, abs=0.006)


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

def test_swapped_output_fails():
    with pytest.raises(MeasurementError, match="already moved"):
        post.figures(wave(swapped=True), VDD)


def test_output_that_does_not_follow_fails():
    stuck = wave()
    stuck["outp"][TIME > FIRST - 0.5 * NS] = VDD
    with pytest.raises(MeasurementError):
        post.figures(stuck, VDD)


def test_short_levels_fail():
    edges = np.arange(0.5 * NS, 40 * NS, NS)
    time = np.arange(0, 42 * NS, STEP)
    square = np.where((time % NS) >= 0.5 * NS, VDD, 0.0)
    difference = np.where(np.floor(time / (15 * NS)) % 2 > 0, 1e-7, -1e-7)
    with pytest.raises(MeasurementError, match="no input level"):
        post.judge(time, square, np.zeros_like(time), difference, VDD / 2, edges[-1],
                   NS, post.LEVEL_EDGES, post.JUDGED)


def test_truncated_waveform_fails():
    cut = {name: values[TIME < FIRST] for name, values in wave().items()}
    with pytest.raises(MeasurementError):
        post.figures(cut, VDD)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "clock_1ghz.txt"
    path.write_text(" 0 0 0 1.8\n 1e-12 0 1e-12 nan-ish\n")
    with pytest.raises(MeasurementError):
        post.figures(read_wrdata(path, post.NAMES), VDD)
