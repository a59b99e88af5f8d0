# ---------------------------------------------------------------------------
# run_reset.py  power-up reset test of bs_cal in Icarus
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
SOURCES = [ROOT / "tests" / "logic" / "reset_tb.sv", ROOT / "rtl" / "bs_cal.sv"]
FIGURES = ("unknowns", "unknowns_running", "unknowns_stopped", "instants", "calibrations")

# Two lanes checked each nanosecond from 50.5 ns to 999.5 ns
LANES = 2
INSTANTS = LANES * 950


class ResetError(Exception):
    pass


def read_figures(text):
    """{name: count} of the test's lines 'name = N'; each figure exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match[1] not in FIGURES:
            continue
        if match[1] in found:
            raise ResetError(f"{match[1]} is printed twice")
        if not re.fullmatch(r"\d+", match[2]):
            raise ResetError(f"{match[1]} is {match[2]!r}, not a count")
        found[match[1]] = int(match[2])
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ResetError(f"the test printed no {', '.join(missing)}")
    if found["unknowns"] != found["unknowns_running"] + found["unknowns_stopped"]:
        raise ResetError("the unknowns of the lanes do not add up")
    return found


def judge(found):
    """Raise where the test did not cover what it checks."""
    if found["instants"] != INSTANTS:
        raise ResetError(f"{found['instants']} instants checked, {INSTANTS} expected")

    # Outputs stuck unknown can keep DONE low; that is a finding, not a short run
    if found["unknowns"] == 0 and found["calibrations"] != LANES:
        raise ResetError(f"DONE rose in {found['calibrations']} of {LANES} lanes")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset").resolve()
    work.mkdir(parents=True, exist_ok=True)
    program = work / "reset_tb.vvp"
    program.unlink(missing_ok=True)

    build = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(program), *map(str, SOURCES)],
                           capture_output=True, text=True)
    (work / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not program.exists():
        raise ResetError(f"Icarus could not build the test; see {work / 'build.log'}")

    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=work)
    (work / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ResetError(f"vvp stopped with code {run.returncode}; see {work / 'reset.log'}")

    found = read_figures(run.stdout)
    judge(found)
    for name in FIGURES:
        print(f"{name} = {found[name]}")


if __name__ == "__main__":
    try:
        main()
    except ResetError as error:
        sys.exit(f"reset: {error}")
