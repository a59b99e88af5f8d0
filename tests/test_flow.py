# ---------------------------------------------------------------------------
# test_flow.py  report readers of the flow script
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

# flow/ is no package, and its name would shadow the script
spec = importlib.util.spec_from_file_location("flow_script", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)
FlowError = flow.FlowError


def case(name):
    return (CASES / f"flow_{name}.txt").read_text()


# ---------------------------------------------------------------------------
# Routing and antennas
# ---------------------------------------------------------------------------

def test_route_violations():
    assert flow.route_violations(case("drc")) == 3
    assert flow.route_violations("") == 0
    assert flow.route_violations("\n") == 0


def test_route_log_takes_the_last_iteration():
    assert flow.route_log_violations(case("route_log")) == 3


def test_antennas_count_nets_not_pins():
    assert flow.antenna_violations(case("antennas")) == 2


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("\tbbox", "\tbox", 1),
    lambda text: text.replace("violation type:", "violation:"),
    lambda text: "Error: report truncated\n",
])
def test_garbled_drc_report_fails(garble):
    with pytest.raises(FlowError):
        flow.route_violations(garble(case("drc")))


@pytest.mark.parametrize("reader, name, garble", [
    ("route_log_violations", "route_log", lambda text: text.replace("Number of", "Count of")),
    ("antenna_violations", "antennas", lambda text: text.replace("Found 2", "Found two")),
    ("antenna_violations", "antennas", lambda text: text.replace("ANT-0002", "ANT-0003")),
    ("antenna_violations", "antennas", lambda text: text + text),
])
def test_garbled_logs_fail(reader, name, garble):
    with pytest.raises(FlowError):
        getattr(flow, reader)(garble(case(name)))


# ---------------------------------------------------------------------------
# Final report
# ---------------------------------------------------------------------------

def test_electrical_violations():
    assert flow.electrical_violations(case("finish")) == {"slew": 2, "cap": 1, "fanout": 0}


def test_power_takes_the_total_column_by_corner():
    totals = flow.power(case("finish"))
    assert totals == {"slow": pytest.approx(4.11e-4), "fast": pytest.approx(6.08e-4)}


def test_logic_cells_leave_out_fill_and_taps():
    cells, area = flow.logic_cells(flow.cell_usage(case("cells")))
    assert cells == 161
    assert area == pytest.approx(1724.16)


@pytest.mark.parametrize("reader, garble", [
    ("electrical_violations", lambda text: text.replace("max cap violation count 1", "")),
    ("electrical_violations", lambda text: text.replace("count 2", "count -2")),
    ("electrical_violations", lambda text: text.replace("count 0", "count")),
    ("power", lambda text: text.replace("Corner: ", "Scene: ")),
    ("power", lambda text: text.replace("4.11e-04", "nan")),
    ("power", lambda text: text.replace("4.11e-04 100.0%", "100.0%")),
    ("power", lambda text: text.replace("report_power", "report_energy")),
])
def test_garbled_final_report_fails(reader, garble):
    with pytest.raises(FlowError):
        getattr(flow, reader)(garble(case("finish")))


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("599", "600"),
    lambda text: text.replace("  Total", "  Sum"),
    lambda text: text.replace("Cell type report:", "Cell report:"),
    lambda text: text.replace("2270.93", "-"),
])
def test_garbled_cell_usage_fails(garble):
    with pytest.raises(FlowError):
        flow.cell_usage(garble(case("cells")))


# ---------------------------------------------------------------------------
# Timing read-back
# ---------------------------------------------------------------------------

def test_worst_slacks_keep_sign_and_check():
    assert flow.worst_slacks(case("timing")) == {"setup": -0.0421, "hold": 0.1873}


@pytest.mark.parametrize("slacks, expected", [
    ({"setup": -0.0421, "hold": 0.1873}, ("setup", -0.0421)),
    ({"hold": 0.1873, "setup": -0.0421}, ("setup", -0.0421)),
    ({"setup": 0.31, "hold": 0.09}, ("hold", 0.09)),
    ({"hold": 0.09, "setup": 0.31}, ("hold", 0.09)),
])
def test_worst_is_the_smaller_in_either_order(slacks, expected):
    assert flow.worst(slacks) == expected


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("worst slack min 0.1873\n", ""),
    lambda text: text.replace("-0.0421", "INF"),
    lambda text: text.replace("0.1873", "0.18.73"),
    lambda text: text + "worst slack max 0.5\n",
    lambda text: "",
])
def test_garbled_timing_log_fails(garble):
    with pytest.raises(FlowError):
        flow.worst_slacks(garble(case("timing")))


def test_no_slack_fails():
    with pytest.raises(FlowError):
        flow.worst({})


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        flow.read_report(tmp_path / "6_finish.rpt")
