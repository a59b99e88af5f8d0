# ---------------------------------------------------------------------------
# test_session.py  libngspice session on small decks without the kit
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from boltsense.measure import crossings
from boltsense.session import Session, SimulationError

RC = """rc step
.param rval=1k
V1 in 0 pulse(0 1 0 1p 1p 1 2)
R1 in out {rval}
C1 out 0 1n
.end
"""


@pytest.fixture
def session(tmp_path):
    with Session(tmp_path / "ngspice.log") as opened:
        yield opened


def t63(session):
    time = session.vector("time")
    return crossings(time, session.vector("out"), 1 - math.exp(-1), "rise")[0]


def test_startup_settings(session):
    assert session.command("echo $num_threads $ngbehavior") == ["1 hsa"]


@pytest.mark.parametrize("model", ["adc_bridge", "dac_bridge", "d_cosim"])
def test_code_models_loaded(session, model):
    assert session.command(f"devhelp {model}")[0].startswith(model)


def test_rc_step_and_alterparam(session, tmp_path):
    session.load(RC)
    session.command("tran 10n 5u")
    assert t63(session) == pytest.approx(1e-6, rel=0.01)
    assert session.value("out", 1e-6) == pytest.approx(1 - math.exp(-1), rel=0.01)

    session.command("alterparam rval=2k")
    session.command("reset")
    session.command("tran 10n 5u")
    assert t63(session) == pytest.approx(2e-6, rel=0.01)
    assert "Circuit: rc step" in (tmp_path / "ngspice.log").read_text()


def test_complex_vector(session):
    session.load(RC.replace("pulse(0 1 0 1p 1p 1 2)", "dc 0 ac 1"))
    session.command(f"ac lin 1 {1 / (2 * math.pi * 1e-6)} {1 / (2 * math.pi * 1e-6)}")
    out = session.vector("out")
    assert np.iscomplexobj(out)
    assert out[0] == pytest.approx(0.5 - 0.5j, abs=1e-6)


@pytest.mark.parametrize("deck", [
    RC.replace("C1 out 0 1n", "X1 out 0 nokit_cap"),
    RC.replace("{rval}", "{undefined_value}"),
    RC.replace(".end\n", ""),
])
def test_bad_deck_raises(session, deck):
    session.load(RC)
    with pytest.raises(SimulationError):
        session.load(deck)
    with pytest.raises(SimulationError):
        session.command("tran 10n 5u")


@pytest.mark.parametrize("text", [
    "alterparam nosuch=2k",
    "tran_typo 10n 5u",
    "meas tran never when v(out)=5 rise=1",
    "devhelp nokit_device",
])
def test_bad_command_raises(session, text):
    session.load(RC)
    session.command("tran 10n 5u")
    with pytest.raises(SimulationError):
        session.command(text)
    with pytest.raises(SimulationError):
        session.vector("nosuch")


def test_one_session_per_process(session, tmp_path):
    with pytest.raises(SimulationError):
        Session(tmp_path / "second.log")
