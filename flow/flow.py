# ---------------------------------------------------------------------------
# flow.py  bs_cal through the stock OpenROAD flow
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraint.sdc"
TIMING_TCL = FLOW / "timing.tcl"
ANTENNAS_TCL = FLOW / "antennas.tcl"

DESIGN = "bs_cal"
PLATFORM = "sky130hd"
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


class FlowError(Exception):
    pass


def _number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise FlowError(f"{what}: {text!r} is not a number") from error
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text!r} is not a finite number")
    return value


def _count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{what}: {text!r} is not a count")
    return int(text)


def _single(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: found {len(found)} times, expected once")
    return found[0]


# ---------------------------------------------------------------------------
# Routing and antennas
# ---------------------------------------------------------------------------

def route_violations(report):
    kinds = re.findall(r"^violation type:", report, re.MULTILINE)
    boxes = re.findall(r"^\s*bbox = .* on Layer \S+\s*$", report, re.MULTILINE)
    if len(kinds) != len(boxes):
        raise FlowError(f"DRC report: {len(kinds)} violations but {len(boxes)} boxes")
    if not kinds and report.strip():
        raise FlowError("DRC report: text but no violation in it")
    return len(kinds)


def route_log_violations(log):
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("route log: no count of violations")
    return int(counts[-1])


def antenna_violations(log):
    nets = _single(r"\[INFO ANT-0002\] Found (\S+) net violations\.", log, "antenna nets")
    return _count(nets, "antenna nets")


# ---------------------------------------------------------------------------
# Final report of the flow
# ---------------------------------------------------------------------------

ELECTRICAL = ("slew", "cap", "fanout")


def electrical_violations(report):
    return {kind: _count(_single(rf"^max {kind} violation count (\S+)\s*$", report,
                                 f"max {kind} count"), f"max {kind} count")
            for kind in ELECTRICAL}


def power(report):
    section = report.partition("report_power")[2]
    totals = {}
    corner = None
    for line in section.splitlines():
        heading = re.fullmatch(r"Corner: (\S+)\s*", line)
        if heading:
            corner = heading.group(1)
        elif line.startswith("Total") and corner:
            fields = line.split()
            if len(fields) != 6 or corner in totals:
                raise FlowError(f"power: unreadable total {line!r} at {corner}")
            totals[corner] = _number(fields[4], f"power at {corner}")
            corner = None
    if not totals:
        raise FlowError("power: no corner reported")
    return totals


def cell_usage(log):
    lines = iter(log.splitlines())
    for line in lines:
        if line.startswith("Cell type report:"):
            break
    else:
        raise FlowError("cell usage: no cell type report")
    usage = {}
    for line in lines:
        match = re.fullmatch(r"\s+(\S.*?)\s+(\S+)\s+(\S+)\s*", line)
        if not match:
            raise FlowError(f"cell usage: unreadable line {line!r}")
        name, count, area = match.groups()
        if name == "Total":
            if sum(value[0] for value in usage.values()) != _count(count, name):
                raise FlowError("cell usage: counts do not add up to the total")
            return usage
        usage[name] = (_count(count, name), _number(area, name))
    raise FlowError("cell usage: no total")


def logic_cells(usage):
    kept = [value for name, value in usage.items() if name not in ("Fill cell", "Tap cell")]
    return sum(count for count, _ in kept), sum(area for _, area in kept)


# ---------------------------------------------------------------------------
# Timing read-back
# ---------------------------------------------------------------------------

def worst_slacks(log):
    return {check: _number(_single(rf"^worst slack {kind} (\S+)\s*$", log,
                                   f"worst {check} slack"), f"worst {check} slack")
            for check, kind in (("setup", "max"), ("hold", "min"))}


def worst(slacks):
    if not slacks:
        raise FlowError("no slack to compare")
    name = min(slacks, key=slacks.get)
    return name, slacks[name]


# ---------------------------------------------------------------------------
# Tools
# ---------------------------------------------------------------------------

def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def _run(command, log, cwd, env):
    with open(log, "w") as output:
        status = subprocess.run(command, cwd=cwd, env=env, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    if status != 0:
        tail = "".join(read_report(log).splitlines(keepends=True)[-15:])
        raise FlowError(f"{command[0]} exited with {status}, see {log}\n{tail}")
    return read_report(log)


def run_flow(work, flow_home):
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "finish"]
    _run(command, work / "make.log", work, env)


def openroad(script, log, work, variables):
    env = dict(os.environ, **variables)
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)]
    return _run(command, log, work, env)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="bs_cal through the stock OpenROAD flow")
    parser.add_argument("work", nargs="?", help="work folder when SIGNOFF_DIR is not set")
    arguments = parser.parse_args()

    work = Path(os.environ.get("SIGNOFF_DIR") or arguments.work or ROOT / "build" / "flow")
    work = work.resolve() / "orfs"
    if "FLOW_HOME" not in os.environ or "PDK_ROOT" not in os.environ:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    flow_home = Path(os.environ["FLOW_HOME"])
    liberty_dir = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"

    # Flow
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    run_flow(work, flow_home)
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for built in (odb, spef):
        if not built.is_file():
            raise FlowError(f"missing {built}")

    # Routing, antennas and the final report
    drc = route_violations(read_report(reports / "5_route_drc.rpt"))
    if drc != route_log_violations(read_report(logs / "5_2_route.log")):
        raise FlowError("DRC report and route log disagree")
    antennas = antenna_violations(openroad(ANTENNAS_TCL, work / "antennas.log", work,
                                           {"DESIGN_ODB": str(odb)}))
    final_report = read_report(reports / "6_finish.rpt")
    electrical = electrical_violations(final_report)
    cells, area = logic_cells(cell_usage(read_report(logs / "6_report.log")))
    totals = power(final_report)
    missing = [corner for corner in LIBERTY if corner not in totals]
    if missing:
        raise FlowError(f"power: no report at {', '.join(missing)}")

    # One corner a session, as sign-off times it
    slacks = {}
    for corner, liberty in LIBERTY.items():
        log = openroad(TIMING_TCL, work / f"timing_{corner}.log", work, {
            "LIBERTY_FILE": str(liberty_dir / liberty),
            "DESIGN_ODB": str(odb),
            "DESIGN_SPEF": str(spef),
            "SDC_FILE": str(SDC),
            "PATHS_REPORT": str(work / f"paths_{corner}.rpt"),
        })
        slacks[corner] = worst_slacks(log)

    # Routing DRC, antenna nets, and max slew, cap and fanout of the final report
    figures = {
        "violations": drc + antennas + sum(electrical.values()),
        "slack_slow_ns": f"{worst(slacks['slow'])[1]:.4f}",
        "slack_fast_ns": f"{worst(slacks['fast'])[1]:.4f}",
    }
    for corner in LIBERTY:
        for check in ("setup", "hold"):
            figures[f"{check}_{corner}_ns"] = f"{slacks[corner][check]:.4f}"
    figures["drc_violations"] = drc
    figures["antenna_violations"] = antennas
    for kind in ELECTRICAL:
        figures[f"max_{kind}_violations"] = electrical[kind]
    figures["cells"] = cells
    figures["area_um2"] = f"{area:.1f}"
    for corner in LIBERTY:
        figures[f"power_{corner}_uw"] = f"{totals[corner] * 1e6:.1f}"
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_min"] = f"{(usage.ru_utime + usage.ru_stime) / 60:.2f}"

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        sys.exit(f"flow: {error}")
