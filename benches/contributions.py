# ---------------------------------------------------------------------------
# contributions.py  offset before trim by device group, schematic
# ---------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from tripbench import CIRCUIT, HELD, IREF, ROOT, UNIT, TripBench, top_cell
from boltsense.measure import MeasurementError
from boltsense.session import Session

# Groups of devices with their mismatch left on, as (subcircuit, instance
# pattern). The front-end groups are read at the preamplifier's output with
# the latch reset; the latch is found by trip points.
GROUPS = {
    "mirror":       [("bs_wilson", r"XM[12][AB]")],
    "cascode":      [("bs_wilson", r"XM3")],
    "load":         [("bs_wilson", r"XML[AB]")],
    "follower":     [("bs_wilson", r"XMF")],
    "follower_sink": [("bs_wilson", r"XMFS")],
    "bleed":        [("bs_wilson", r"XMB[AB]")],
    "clamp":        [("bs_wilson", r"XMLR|XMFR|XMFRS|XMRS|XMC1|XMC2|XMCT|XCDR")],
    "preamp_input": [("bs_preamp", r"XMI[PN][AB]")],
    "preamp_load":  [("bs_preamp", r"XML[PN][AB0-9]|XMPD\d|XMPS")],
    "trim_bias":    [("bs_trim", r".*"), ("bs_trim_dac", r".*"), ("bs_trim_copy", r".*"), ("bs_bias", r".*")],
    "latch":        [("bs_latch", r".*")],
}
TRIP_GROUPS = {"latch"}

# Input differences where the preamplifier's output is read; the offset is
# where it crosses zero
POINTS = np.array([-0.6e-6, -0.3e-6, 0.0, 0.3e-6, 0.6e-6])

# TRIM held at 100000, as the bench's HELD sources give it
CODE = 32

# Devices under a wrapper keep their mismatch inside a subcircuit that has it off
WRAPPERS = "\n".join(f""".subckt keep_{model} d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
.param MC_MM_SWITCH=1
X0 d g s b sky130_fd_pr__{model} w={{w}} l={{l}} ad={{ad}} as={{as}} pd={{pd}} ps={{ps}}
.ends""" for model in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8"))


def variant(cells, group):
    """The cells' netlist with mismatch off everywhere but in the group."""
    out, current = [], None
    for line in cells.splitlines():
        opening = re.match(r"(?i)^\.subckt\s+(\S+)", line)
        if opening:
            current = opening.group(1).lower()
            out += [line, ".param MC_MM_SWITCH=0"]
            continue
        if re.match(r"(?i)^\.ends", line):
            current = None
        instance = re.match(r"(?i)^(x\S+)\s", line)
        if instance and any(current == cell and re.fullmatch(pattern, instance.group(1), re.I)
                            for cell, pattern in GROUPS[group]):
            line = re.sub(r"sky130_fd_pr__(nfet_01v8_lvt|nfet_01v8|pfet_01v8)\b", r"keep_\1", line)
        out.append(line)
    return "\n".join(out) + "\n" + WRAPPERS + "\n"


def reseeded(header, seed):
    text, count = re.subn(r"(?m)^(\.option seed=)\d+", rf"\g<1>{seed}", header)
    if count != 1:
        raise MeasurementError("the corner's header has no '.option seed=' line")
    return text


def front_end_offset(folder, vdd):
    """IIN - IREF where the preamplifier's outputs cross, latch reset."""
    deck = "\n".join([
        "* bolt-sense front-end offset",
        f'.include "{folder}/header.spice"',
        f'.include "{folder}/cells.spice"',
        top_cell(),
        f".param vdd={vdd} period=4e-9 iref={IREF} idiff=0",
        CIRCUIT, HELD, ".options klu", ".end"])
    outputs = []
    with Session(Path(folder) / "front_end.log") as session:
        session.load(deck)
        for point in POINTS:
            session.command(f"alter iin dc = {IREF + point:.12e}")
            session.command("op")
            outputs.append(float(session.vector("xdut.xcore.lp")[0] - session.vector("xdut.xcore.ln")[0]))
            session.command("destroy all")
    outputs = np.array(outputs)
    if not np.all(np.diff(outputs) > 0):
        raise MeasurementError(f"LP - LN does not rise with IIN: {outputs}")
    if not outputs[0] < 0 < outputs[-1]:
        raise MeasurementError(f"LP - LN does not cross zero within {POINTS[0]:.1e}..{POINTS[-1]:.1e} A")
    return float(np.interp(0.0, outputs, POINTS)) + (2 * CODE - 63) * UNIT


def trip_offset(folder, vdd):
    env = {"header": f"{folder}/header.spice", "netlist": f"{folder}/cells.spice", "dir": folder, "vdd": str(vdd)}
    bench = TripBench(env, "trip.log")
    try:
        return bench.trip(CODE, 0.0, 512e-9) + (2 * CODE - 63) * UNIT
    finally:
        bench.close()


def one_sample(job):
    header, cells, vdd, group, seed, scratch = job
    folder = tempfile.mkdtemp(prefix=f"{group}_{seed}_", dir=scratch)
    Path(folder, "header.spice").write_text(reseeded(header, seed))
    Path(folder, "cells.spice").write_text(variant(cells, group))
    measure = trip_offset if group in TRIP_GROUPS else front_end_offset
    return measure(folder, vdd)


def corner_files(corner, out):
    """The corner's header and schematic cells, as signoff hands them to the offset bench."""
    run = out / f"signoff_{corner}"
    subprocess.run(["signoff", "sim", "signoff/boltsense.toml", "offset", "--corner", corner,
                    "--schematic", "--samples", "2", "-j", "1", "--out", str(run)],
                   cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    sample = next((run / "spec" / "offset").glob(f"{corner}_sample_*"), None)
    if sample is None:
        raise MeasurementError(f"signoff left no offset run for {corner} in {run}")
    header = (sample / "header.spice").read_text()
    vdd = re.search(r"(?m)^\.param vdd=(\S+)", header)
    if vdd is None:
        raise MeasurementError("the corner's header has no vdd parameter")
    return header, (sample / "cells.spice").read_text(), float(vdd.group(1))


def main():
    parser = argparse.ArgumentParser(description="offset before trim by device group")
    parser.add_argument("--corners", default="tt,ff_cold")
    parser.add_argument("--samples", type=int, default=24)
    parser.add_argument("--first-seed", type=int, default=20001)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/contributions")
    parser.add_argument("--groups", default=",".join(GROUPS))
    arguments = parser.parse_args()
    out = (ROOT / arguments.out).resolve()
    groups = arguments.groups.split(",")
    unknown = set(groups) - set(GROUPS)
    if unknown:
        raise MeasurementError(f"no such group: {', '.join(sorted(unknown))}")
    out.mkdir(parents=True, exist_ok=True)

    table = {}
    for corner in arguments.corners.split(","):
        header, cells, vdd = corner_files(corner, out)
        scratch = tempfile.mkdtemp(prefix=f"{corner}_", dir=out)
        jobs = [(header, cells, vdd, group, arguments.first_seed + k, scratch)
                for group in groups for k in range(arguments.samples)]
        # libngspice is loaded once a process, so every sample gets its own
        with ProcessPoolExecutor(arguments.jobs, max_tasks_per_child=1) as pool:
            offsets = list(pool.map(one_sample, jobs))
        for group in groups:
            values = np.array([o for (_, _, _, g, _, _), o in zip(jobs, offsets) if g == group])
            table[corner, group] = values

    # Sigma by group and the root sum of squares, nA
    corners = arguments.corners.split(",")
    print(f"{'group':16s}" + "".join(f"{c:>10s}" for c in corners))
    for group in groups:
        print(f"{group:16s}" + "".join(f"{np.std(table[c, group], ddof=1) * 1e9:10.1f}" for c in corners))
    print(f"{'rss':16s}" + "".join(
        f"{np.sqrt(sum(np.var(table[c, g], ddof=1) for g in groups)) * 1e9:10.1f}" for c in corners))
    with open(out / "contributions.csv", "w") as csv:
        csv.write("corner,group,seed,offset_na\n")
        for (corner, group), values in table.items():
            for k, value in enumerate(values):
                csv.write(f"{corner},{group},{arguments.first_seed + k},{value * 1e9:.2f}\n")


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    try:
        main()
    except (MeasurementError, subprocess.CalledProcessError) as error:
        sys.exit(f"contributions: {error}")
