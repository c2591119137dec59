"""Builds and runs the cocotb bench of pp_sequencer in Icarus and prints its failure count."""

import argparse
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parents[1]
TESTS = ("reset_outputs", "hold_200", "hold_1", "hold_65535", "start_while_busy", "start_held",
         "zero_hold", "reset_mid_sequence")


def count_failures(checks_path, results_path):
    """Failed checks, plus each test that failed without one (a crash or a time-out) or never ran."""
    if not results_path.exists():
        raise RuntimeError(f"no results file {results_path}")
    checks = checks_path.read_text().splitlines() if checks_path.exists() else []
    failed_checks = [line for line in checks if line.startswith("FAIL ")]
    failures = len(failed_checks)

    ran = {}
    for case in ElementTree.parse(results_path).getroot().iter("testcase"):
        name = case.get("name")
        ran[name] = case.find("failure") is None and case.find("error") is None
    for name in TESTS:
        if name not in ran:
            print(f"sequencer bench: {name} did not run")
            failures += 1
        elif not ran[name] and not any(line.startswith(f"FAIL {name}:") for line in failed_checks):
            print(f"sequencer bench: {name} stopped without a check")
            failures += 1
    for line in failed_checks:
        print(line)
    return failures, len(checks)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=ROOT / "rtl" / "pp_sequencer.sv", type=Path)
    parser.add_argument("--model", default=ROOT / "rtl" / "pp_filter_model.sv", type=Path)
    parser.add_argument("--out", default=ROOT / "build" / "sequencer" / "cocotb", type=Path)
    arguments = parser.parse_args()

    for source in (arguments.rtl, arguments.model):
        if not source.exists():
            print(f"sequencer bench: no {source}", file=sys.stderr)
            return 1

    from cocotb_tools.runner import get_runner

    out = arguments.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    checks_path = out / "checks.txt"
    checks_path.unlink(missing_ok=True)
    results_path = out / "results.xml"
    results_path.unlink(missing_ok=True)

    sys.path.insert(0, str(BENCH))
    runner = get_runner("icarus")
    runner.build(
        sources=[arguments.rtl.resolve(), arguments.model.resolve(), BENCH / "harness.sv"],
        hdl_toplevel="sequencer_harness",
        build_dir=out / "build",
        timescale=("1ns", "1ps"),
        always=True,
    )
    runner.test(
        hdl_toplevel="sequencer_harness",
        test_module="test_sequencer",
        build_dir=out / "build",
        test_dir=out,
        results_xml=results_path,
        extra_env={"SEQUENCER_CHECKS": str(checks_path)},
    )

    try:
        failures, checked = count_failures(checks_path, results_path)
    except (RuntimeError, ElementTree.ParseError) as problem:
        print(f"sequencer bench: {problem}", file=sys.stderr)
        return 1
    if checked == 0:
        print("sequencer bench: no check ran", file=sys.stderr)
        return 1
    print(f"sequencer bench: {checked} checks in {len(TESTS)} tests")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
