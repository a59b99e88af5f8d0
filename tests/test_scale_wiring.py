# ---------------------------------------------------------------------------
# test_scale_wiring.py  scaling of the extracted wiring capacitance
# ---------------------------------------------------------------------------
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "scale_wiring.py"
CASE = ROOT / "tests" / "cases" / "wiring_core.spice"
SPEC = importlib.util.spec_from_file_location("scale_wiring", SCRIPT)
scale_wiring = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(scale_wiring)


def capacitors(text):
    return {fields[0]: float(fields[3]) for fields in map(str.split, text.splitlines())
            if fields and fields[0].startswith("C")}


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_every_capacitor_is_scaled():
    scaled, count, before, after = scale_wiring.scale_netlist(CASE.read_text(), 1.347)
    assert count == 3
    assert before == pytest.approx(0.79215e-15 + 11.4476e-15 + 2.5e-15, rel=1e-9)
    assert after == pytest.approx(1.347 * before, rel=1e-9)
    assert capacitors(scaled) == pytest.approx(
        {"Cw0": 1.347 * 0.79215e-15, "Cw1": 1.347 * 11.4476e-15, "Cw2": 1.347 * 2.5e-15}, rel=1e-6)


def test_devices_and_ports_are_kept():
    scaled = scale_wiring.scale_netlist(CASE.read_text(), 1.347)[0]
    kept = [line for line in CASE.read_text().splitlines() if not line.startswith("C")]
    assert [line for line in scaled.splitlines() if not line.startswith("C")] == kept


def test_suffixes():
    assert scale_wiring.spice_value("2.5f") == pytest.approx(2.5e-15)
    assert scale_wiring.spice_value("0.3pF") == pytest.approx(0.3e-12)
    assert scale_wiring.spice_value("1e-15") == pytest.approx(1e-15)


def test_script_writes_the_scaled_netlist(tmp_path):
    target = tmp_path / "scaled.spice"
    run = subprocess.run([sys.executable, str(SCRIPT), str(CASE), "1.5", str(target)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "14.7 fF scaled to 22.1 fF" in run.stdout
    assert capacitors(target.read_text())["Cw2"] == pytest.approx(3.75e-15, rel=1e-6)


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("factor", [0.0, -1.347, float("nan")])
def test_bad_factor_fails(factor):
    with pytest.raises(scale_wiring.WiringError):
        scale_wiring.scale_netlist(CASE.read_text(), factor)


def test_garbled_netlists_fail():
    text = CASE.read_text()
    with pytest.raises(scale_wiring.WiringError):
        scale_wiring.scale_netlist(text.replace("2.5f", "two"), 1.347)
    with pytest.raises(scale_wiring.WiringError):
        scale_wiring.scale_netlist(text.replace("Cw1 AIN VSS", "Cw1 AIN"), 1.347)
    with pytest.raises(scale_wiring.WiringError):
        scale_wiring.scale_netlist("\n".join(l for l in text.splitlines() if not l.startswith("C")), 1.347)
    with pytest.raises(scale_wiring.WiringError):
        scale_wiring.scale_netlist(text.replace(".ends", ""), 1.347)


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), "1.347",
                          str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert run.returncode != 0
    assert not (tmp_path / "out.spice").exists()
