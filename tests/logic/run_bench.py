# ---------------------------------------------------------------------------
# run_bench.py  bs_cal against the model, cocotb on Icarus
# ---------------------------------------------------------------------------
import json
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))
import cases  # noqa: E402

TESTS = ("residuals", "resets", "timing", "votes")
SEED = 1


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------

def read_checks(text, expected):
    """{name: (passed, detail)} with every expected check exactly once and no other."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            entry = json.loads(line)
            name, passed, detail = entry["name"], entry["passed"], entry.get("detail", "")
        except (ValueError, KeyError, TypeError, AttributeError) as error:
            raise BenchError(f"line {number} of the results is not a check ({error!r})") from error
        if not isinstance(name, str) or not isinstance(passed, bool):
            raise BenchError(f"line {number} of the results has no name or verdict")
        if name in found:
            raise BenchError(f"check {name!r} is reported twice")
        found[name] = (passed, str(detail))

    missing = [name for name in expected if name not in found]
    if missing:
        raise BenchError(f"{len(missing)} of {len(expected)} checks did not run, first {missing[0]!r}")
    unknown = [name for name in found if name not in expected]
    if unknown:
        raise BenchError(f"{len(unknown)} checks are not in the plan, first {unknown[0]!r}")
    return found


def failures(found):
    return sum(not passed for passed, _ in found.values())


# ---------------------------------------------------------------------------
# Build and run
# ---------------------------------------------------------------------------

def simulate(work):
    """Build bs_cal, run the cocotb tests and return the text of the checks."""
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    results = work / "checks.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=[ROOT / "rtl" / "bs_cal.sv"], hdl_toplevel="bs_cal", build_dir=work / "sim_build",
                     always=True, log_file=work / "build.log")
    except RuntimeError as error:
        raise BenchError(f"Icarus could not build bs_cal ({error}); see {work / 'build.log'}") from error

    # The runner leaves through sys.exit when the simulator fails
    try:
        xml = runner.test(test_module="bs_cal_bench", hdl_toplevel="bs_cal", test_dir=work, seed=SEED,
                          extra_env={"LOGIC_RESULTS": str(results)}, log_file=work / "sim.log",
                          results_xml=str(work / "results.xml"))
    except SystemExit as error:
        raise BenchError(f"the simulation stopped with code {error.code}; see {work / 'sim.log'}") from None

    try:
        tests, crashed = get_results(Path(xml))
    except RuntimeError as error:
        raise BenchError(f"cocotb left no results ({error})") from error
    if tests != len(TESTS) or crashed:
        raise BenchError(f"{crashed} of {tests} cocotb tests crashed, {len(TESTS)} expected; see {work / 'sim.log'}")
    if not results.exists():
        raise BenchError(f"the bench wrote no checks to {results}")
    return results.read_text()


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    found = read_checks(simulate(work), cases.check_names())

    with open(work / "checks.txt", "w") as listing:
        for name, (passed, detail) in found.items():
            listing.write(f"{'pass' if passed else 'MISS'}  {name}: {detail}\n")
    for name, (passed, detail) in found.items():
        if not passed:
            print(f"miss: {name}: {detail}")
    print(f"failures = {failures(found)}")
    print(f"checks = {len(found)}")
    print(f"noise_tolerance_na = {cases.NOISE_TOLERANCE * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"logic: {error}")
