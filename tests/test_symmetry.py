# ---------------------------------------------------------------------------
# test_symmetry.py  symmetrised extraction of the core's wiring
# ---------------------------------------------------------------------------
import importlib.util
import re
import sys
from pathlib import Path

import pytest

from boltsense.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

spec = importlib.util.spec_from_file_location("symmetry", ROOT / "benches" / "symmetry.py")
symmetry = importlib.util.module_from_spec(spec)
spec.loader.exec_module(symmetry)

NETLIST = """* bs_core, extracted
.subckt bs_core VDD VSS AIN AREF CLK NB PBL QP QN
X0 xlat_xn xlat_xp xlat_p VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3
C0 xlat_xn VDD 2e-15
C1 VDD xlat_xp 1e-15
C2 xlat_p xlat_xp 3e-16
C3 xlat_q xlat_xn 1e-16
C4 xlat_xn xlat_xp 5e-16
C5 lp VSS 4e-15
C6 VDD xlat_xn 1e-15
.ends bs_core
.subckt other A B
C9 A B 7e-15
.ends other
"""


def capacitances(text):
    """Capacitance between net pairs inside bs_core, in fF."""
    inside, found = False, {}
    for line in text.splitlines():
        if line.startswith(".subckt"):
            inside = line.split()[1] == "bs_core"
        elif inside and line[:1] == "C":
            _, a, b, value = line.split()
            pair = tuple(sorted((a, b)))
            found[pair] = found.get(pair, 0) + float(value) * 1e15
    return found


def test_b_side_copied_from_a():
    caps = capacitances(symmetry.symmetrise(NETLIST, "A"))
    assert caps[("VDD", "xlat_xn")] == pytest.approx(3.0)
    assert caps[("VDD", "xlat_xp")] == pytest.approx(3.0)
    assert caps[("xlat_p", "xlat_xp")] == pytest.approx(0.3)
    assert caps[("xlat_q", "xlat_xn")] == pytest.approx(0.3)
    assert caps[("xlat_xn", "xlat_xp")] == pytest.approx(0.5)
    assert caps[("VSS", "lp")] == pytest.approx(4.0)
    assert caps[("VSS", "ln")] == pytest.approx(4.0)


def test_a_side_copied_from_b():
    caps = capacitances(symmetry.symmetrise(NETLIST, "B"))
    assert caps[("VDD", "xlat_xn")] == pytest.approx(1.0)
    assert caps[("VDD", "xlat_xp")] == pytest.approx(1.0)
    assert caps[("xlat_p", "xlat_xp")] == pytest.approx(0.1)
    assert caps[("xlat_q", "xlat_xn")] == pytest.approx(0.1)
    assert ("VSS", "lp") not in caps and ("VSS", "ln") not in caps


def test_devices_and_other_cells_kept():
    text = symmetry.symmetrise(NETLIST, "A")
    assert "X0 xlat_xn xlat_xp xlat_p VSS" in text
    assert "C9 A B 7e-15" in text
    assert len(re.findall(r"^\.ends", text, re.M)) == 2


@pytest.mark.parametrize("shifts", [{"b_from_a": 2e-9, "a_from_b": -3e-9}, {"b_from_a": -3e-9, "a_from_b": 2e-9}])
def test_largest_shift_in_both_orders(shifts):
    assert symmetry.largest(shifts) == pytest.approx(3e-9)


def test_bad_netlists_fail():
    with pytest.raises(MeasurementError, match="no subcircuit"):
        symmetry.symmetrise(NETLIST.replace("bs_core", "bs_heart"), "A")
    with pytest.raises(MeasurementError, match="unparsed"):
        symmetry.symmetrise(NETLIST.replace("2e-15", "2f-x"), "A")
    with pytest.raises(MeasurementError):
        symmetry.symmetrise(NETLIST.replace("2e-15", "-2e-15"), "A")
    with pytest.raises(MeasurementError, match="no wiring"):
        symmetry.symmetrise(re.sub(r"^C[0-6].*\n", "", NETLIST, flags=re.M), "A")
