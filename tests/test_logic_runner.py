# ---------------------------------------------------------------------------
# test_logic_runner.py  result readers of the logic bench and reset test
# ---------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "logic"))
import cases  # noqa: E402
from run_bench import BenchError, failures, read_checks  # noqa: E402
from run_reset import INSTANTS, ResetError, judge, read_figures  # noqa: E402


# ---------------------------------------------------------------------------
# Plan of the logic bench
# ---------------------------------------------------------------------------

def test_check_names_unique():
    names = cases.check_names()
    assert len(names) == len(set(names)) == 510


def test_vote_windows():
    assert list(cases.vote_edges(5)) == list(range(7, 15))
    assert list(cases.settle_edges(4)) == list(range(15, 25))
    assert list(cases.vote_edges(0)) == list(range(80, 88))
    assert cases.vote_edges(0)[-1] + cases.DONE_DELAY == cases.DONE_EDGE


def test_wrong_decision():
    # Half the votes wrong at zero margin: a clear fails on 4 or more of 8, a keep on 5 or more
    assert cases.wrong_decision(1e-30, 1.0) == pytest.approx(163 / 256)
    assert cases.wrong_decision(-1e-30, 1.0) == pytest.approx(93 / 256)
    assert cases.wrong_decision(3.0, 1.0) < cases.wrong_decision(2.0, 1.0)


def test_noise_tolerance():
    margin = cases.noise_margin()
    assert cases.wrong_decision(margin, cases.NOISE_RMS) == pytest.approx(cases.NOISE_RISK, rel=1e-6)
    assert cases.wrong_decision(-margin, cases.NOISE_RMS) < cases.NOISE_RISK
    assert cases.NOISE_TOLERANCE == pytest.approx(76.24e-9, abs=0.01e-9)


# ---------------------------------------------------------------------------
# Checks of the logic bench
# ---------------------------------------------------------------------------

EXPECTED = ["done edge", "park edge", "votes bit 3 4 of 8"]


def lines(*entries):
    return "\n".join(json.dumps(entry) for entry in entries) + "\n"


def test_checks_known_answer():
    text = lines({"name": "done edge", "passed": True, "detail": "DONE at edge 97"},
                 {"name": "votes bit 3 4 of 8", "passed": False, "detail": "bit 3 is 0"},
                 {"name": "park edge", "passed": True})
    found = read_checks(text, EXPECTED)
    assert failures(found) == 1
    assert found["votes bit 3 4 of 8"] == (False, "bit 3 is 0")
    assert len(found) == 3


@pytest.mark.parametrize("text", [
    "",
    lines({"name": "done edge", "passed": True}, {"name": "park edge", "passed": True}),
    lines(*({"name": name, "passed": True} for name in EXPECTED), {"name": "extra", "passed": True}),
    lines(*({"name": name, "passed": True} for name in EXPECTED), {"name": "park edge", "passed": False}),
    lines(*({"name": name, "passed": True} for name in EXPECTED[:2])) + '{"name": "votes bit 3 4 of 8", "pass',
    lines(*({"name": name, "passed": "yes"} for name in EXPECTED)),
    lines(*({"name": name} for name in EXPECTED)),
    lines(*({"name": name, "passed": True} for name in EXPECTED[:2])) + "[1, 2]\n",
], ids=["empty", "missing", "extra", "twice", "cut", "verdict", "no verdict", "not an object"])
def test_checks_bad(text):
    with pytest.raises(BenchError):
        read_checks(text, EXPECTED)


# ---------------------------------------------------------------------------
# Figures of the reset test
# ---------------------------------------------------------------------------

RESET_LOG = """unknowns = 3
unknowns_running = 1
unknowns_stopped = 2
instants = 1900
calibrations = 2
codes = 40 11
"""


def test_reset_known_answer():
    found = read_figures(RESET_LOG)
    assert found == {"unknowns": 3, "unknowns_running": 1, "unknowns_stopped": 2,
                     "instants": INSTANTS, "calibrations": 2}
    judge(found)


@pytest.mark.parametrize("text", [
    "",
    RESET_LOG.replace("unknowns = 3\n", ""),
    RESET_LOG.replace("unknowns = 3", "unknowns = x"),
    RESET_LOG.replace("unknowns = 3", "unknowns = -3"),
    RESET_LOG.replace("unknowns = 3", "unknowns = 4"),
    RESET_LOG + "calibrations = 2\n",
], ids=["empty", "missing", "garbled", "negative", "sum", "twice"])
def test_reset_bad(text):
    with pytest.raises(ResetError):
        read_figures(text)


def test_reset_short_run():
    clean = {"unknowns": 0, "unknowns_running": 0, "unknowns_stopped": 0, "instants": INSTANTS, "calibrations": 2}
    judge(clean)
    with pytest.raises(ResetError):
        judge(dict(clean, calibrations=1))
    with pytest.raises(ResetError):
        judge(dict(clean, instants=INSTANTS - 1))

    # Outputs stuck unknown may keep DONE low: a finding, not a short run
    judge(dict(clean, unknowns=950, unknowns_stopped=950, calibrations=1))
