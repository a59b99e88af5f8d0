# ---------------------------------------------------------------------------
# test_contributions.py  group netlists and seeds of the contribution script
# ---------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("contributions", ROOT / "benches" / "contributions.py")
contributions = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(contributions)

from boltsense.measure import MeasurementError  # noqa: E402

CELLS = """.subckt bs_wilson VDD VSS IN OUT PBL NB
XMF   VDD   OUT   G     VSS   sky130_fd_pr__nfet_01v8     w=8 l=2
XMFS  G     NB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=4 l=4
.ends bs_wilson
.subckt bs_preamp VDD VSS INP INN OUTP OUTN NB
XMLP1 OUTP  PBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1 l=2
XMPD1 PBP   PBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1 l=2
XMIPA OUTN  INP   S     VSS   sky130_fd_pr__nfet_01v8_lvt w=4 l=1
.ends bs_preamp
"""


def kept(text):
    return [line.split()[0] for line in text.splitlines() if " keep_" in line and line.startswith("X")]


def test_only_the_group_keeps_its_mismatch():
    text = contributions.variant(CELLS, "follower")
    assert kept(text) == ["XMF"]
    assert text.count(".param MC_MM_SWITCH=0") == 2
    assert ".subckt keep_nfet_01v8 " in text


def test_groups_do_not_overlap():
    assert kept(contributions.variant(CELLS, "follower_sink")) == ["XMFS"]
    assert kept(contributions.variant(CELLS, "preamp_load")) == ["XMLP1", "XMPD1"]
    assert kept(contributions.variant(CELLS, "preamp_input")) == ["XMIPA"]
    assert kept(contributions.variant(CELLS, "latch")) == []


def test_reseeded_header():
    header = "* tt sample 1\n.param MC_MM_SWITCH=1\n.option seed=1 reltol=1e-4\n.temp 27\n"
    assert ".option seed=20007 reltol=1e-4" in contributions.reseeded(header, 20007)
    with pytest.raises(MeasurementError):
        contributions.reseeded(header.replace(".option seed=1 ", ".option "), 20007)
