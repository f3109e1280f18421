#!/usr/bin/env python3
"""Logic bench: the cocotb cases around the cycle plant, then the reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in (
    "integ_path.sv", "band_search.sv", "lock_detect.sv", "ref_watchdog.sv", "code_store.sv",
    "pull_in.sv", "tdc_calibrate.sv", "startup_seq.sv", "poiseclk_ctrl.sv")]
RESET_TEST = ROOT / "tb" / "reset_test.sv"
CASES = "logic_cases"


class BenchError(RuntimeError):
    pass


def run_cases(work: Path) -> int:
    """Failed cases of the cocotb bench; every case that did not pass counts."""
    from cocotb_tools.runner import get_results, get_runner

    # the runner hands its own sys.path to the simulator's Python
    sys.path[:0] = [str(ROOT), str(ROOT / "tb")]

    runner = get_runner("icarus")
    build = work / "cases_build"
    runner.build(sources=RTL, hdl_toplevel="poiseclk_ctrl", build_dir=build, always=True,
                 timescale=("1ns", "1ps"), log_file=work / "build.log")
    results = runner.test(test_module=CASES, hdl_toplevel="poiseclk_ctrl", build_dir=build,
                          test_dir=work, results_xml=str(work / "results.xml"),
                          log_file=work / "cases.log")
    total, failed = get_results(results)
    expected = count_cases()
    if total != expected:
        raise BenchError(f"{total} cases ran, {expected} are defined")
    return failed


def count_cases() -> int:
    import logic_cases
    return sum(1 for value in vars(logic_cases).values()
               if type(value).__name__ in ("Test", "TestGenerator"))


def run_reset_test(work: Path) -> int:
    image = work / "reset_test.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, RTL), str(RESET_TEST)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"reset test did not build:\n{build.stderr}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (work / "reset_test.log").write_text(result.stdout + result.stderr)
    found = re.findall(r"^unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or len(found) != 1:
        raise BenchError(f"reset test gave no result:\n{result.stdout[-2000:]}")
    return int(found[0])


def main() -> int:
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    status = 0
    try:
        print(f"failures = {run_cases(work)}", flush=True)
    except Exception as error:
        print(f"logic cases could not run: {error}", file=sys.stderr)
        status = 1
    try:
        print(f"unknown_outputs = {run_reset_test(work)}", flush=True)
    except Exception as error:
        print(f"reset test could not run: {error}", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
