#!/usr/bin/env python3
"""The logic bench: every cocotb test of rx_core, then failures = N and tests = M over every test but the dither
budget's, which prints apart as dither_failures and dither_code_pp."""

import argparse
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DITHER_TEST = "dither_in_lock"


def count(results):
    """(tests, failures) from a cocotb results file; a missing or unreadable file raises."""
    tree = ElementTree.parse(results)
    cases = list(tree.iter("testcase"))
    failed = [case for case in cases if case.find("failure") is not None or case.find("error") is not None]
    return len(cases), len(failed), [case.get("name") for case in failed]


def declared(module):
    """Names of the cocotb tests that a test module declares."""
    names = []
    lines = Path(module).read_text().splitlines()
    for before, line in zip(lines, lines[1:]):
        if before.strip().startswith("@cocotb.test") and line.startswith("async def "):
            names.append(line[len("async def "):].split("(")[0])
    return names


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(ROOT / "tests" / "cases" / "model_tt.json"))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic" / "bench")))
    parser.add_argument("--test", action="append", help="run only this test (repeatable)")
    options = parser.parse_args()

    work = Path(options.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    latency_file = work / "latency.txt"
    latency_file.unlink(missing_ok=True)
    dither_file = work / "dither.txt"
    dither_file.unlink(missing_ok=True)
    import sim  # cocotb only when a simulation runs

    runner = sim.build(work)
    results = sim.run(runner, work, "core_tests", testcase=options.test,
                      environment={"RX_PARAMS": str(Path(options.params).resolve()),
                                   "RX_LATENCY_FILE": str(latency_file), "RX_DITHER_FILE": str(dither_file)})
    try:
        _, _, names = count(results)
        ran = [case.get("name") for case in ElementTree.parse(results).iter("testcase")]
    except (OSError, ElementTree.ParseError) as error:
        print(f"logic bench: no readable results ({error})", file=sys.stderr)
        return 1
    if not ran:
        print("logic bench: no test ran", file=sys.stderr)
        return 1

    # a test that never reported (the simulator stopped early) counts as failed
    expected = options.test or declared(Path(__file__).parent / "core_tests.py")
    missing = [name for name in expected if name not in ran]
    failed = names + missing
    for name in names:
        print(f"failed: {name}")
    for name in missing:
        print(f"failed: {name} (no result)")
    if latency_file.exists():
        print(f"loop_latency_beats = {int(latency_file.read_text())}")
    others = [name for name in set(ran) | set(missing) if name != DITHER_TEST]
    print(f"failures = {sum(1 for name in failed if name != DITHER_TEST)}")
    print(f"tests = {len(others)}")
    if DITHER_TEST in ran or DITHER_TEST in missing:
        print(f"dither_failures = {int(DITHER_TEST in failed)}")
        if dither_file.exists():
            print(f"dither_code_pp = {int(dither_file.read_text())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
