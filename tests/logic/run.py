#!/usr/bin/env python3
"""The logic bench: every cocotb test of rx_core, run as a few Icarus simulations side by side on one build, then
failures = N and tests = M over every test but the dither budget's, which prints apart as dither_failures and
dither_code_pp. A failing test that signoff/pending lists under its own name is a listed miss: it runs and prints
as failed, and counts in listed_failures instead of failures. Once any other test has failed the bench's verdict is
known, and the tests after it fail at once unless --all is given."""

import argparse
import os
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
MODULES = ("core_tests", "loop_tests")
DITHER_TEST = "dither_in_lock"
PENDING = ROOT / "signoff" / "pending"


def listed_tests(names):
    """The tests among names that signoff/pending lists as a row of their own (the row's key is the test's name)."""
    keys = set()
    for line in PENDING.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return {name for name in names if name in keys}

# One simulation a group, each on one thread, the groups balanced by the CPU time of their tests
GROUPS = (
    ("frequency_offset_tt", "service_alternating_fills", "holdover_limit_drops_lock", "lock_from_reset",
     "dither_in_lock", "loop_latency", "forced_first_failure", "offset_beyond_trim", "offset_half_step",
     "level_above_full_scale", "level_ramping_swing"),
    ("frequency_offset_slow", "service_alternating_fills_faster", "service_random_traffic", "reset_with_clock_stopped",
     "registers", "prbs_checker_injected_errors", "word_assembly", "pi_walk_one_wire", "dcoc_waits"),
    ("frequency_offset_fast", "service_alternating_fills_slower", "loss_of_lock", "prbs_test_lock_falls_with_sync",
     "prbs_test_cleared_in_sync", "override_trims", "override_pi", "override_trim_release",
     "restart_after_stop_in_level", "level_override_at_end_in_service", "residual_after_training"),
    ("error_offset_fast_14mv", "error_offset_fast_30mv", "ber_at_lock_point", "relock_only_with_phase",
     "loss_of_signal"),
    ("restart_at_end_of_cal", "service_fill_after_frequency_step", "service_period_four_patterns",
     "loop_flags_in_service", "walk_128_codes"),
)


def count(results):
    """(tests, failures, names failed) from a cocotb results file; a missing or unreadable file raises."""
    tree = ElementTree.parse(results)
    cases = list(tree.iter("testcase"))
    failed = [case for case in cases if case.find("failure") is not None or case.find("error") is not None]
    return len(cases), len(failed), [case.get("name") for case in failed]


def declared(module):
    """(names, unchecked) of the cocotb tests that a test module declares: through logic_test, which fails a test
    on the RTL's simulation checks, and through a bare cocotb.test, which the bench counts as failed."""
    names, unchecked = [], []
    lines = Path(module).read_text().splitlines()
    for before, line in zip(lines, lines[1:]):
        if line.startswith("async def "):
            name = line[len("async def "):].split("(")[0]
            if before.strip() == "@logic_test":
                names.append(name)
            elif before.strip().startswith("@cocotb.test"):
                unchecked.append(name)
    return names, unchecked


def cpu_seconds(usage):
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(ROOT / "tests" / "cases" / "model_tt.json"))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic" / "bench")))
    parser.add_argument("--test", action="append", help="run only this test (repeatable)")
    parser.add_argument("--rtl", help="the folder to take the Makefile's RTL list from (default: rtl/)")
    parser.add_argument("--all", action="store_true",
                        help="run every test to its end after a failure (default: once a test that signoff/pending "
                             "does not list has failed, the tests after it fail at once)")
    options = parser.parse_args()

    work = Path(options.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    latency_file = work / "latency.txt"
    latency_file.unlink(missing_ok=True)
    dither_file = work / "dither.txt"
    dither_file.unlink(missing_ok=True)
    stop_file = work / "failed.txt"
    stop_file.unlink(missing_ok=True)

    names, unchecked = [], []
    for module in MODULES:
        found, bare = declared(HERE / f"{module}.py")
        names += found
        unchecked += bare
    expected = options.test or names + unchecked
    grouped = [[name for name in group if name in expected and name in names] for group in GROUPS]
    in_no_group = [name for name in expected if name in names and not any(name in group for group in grouped)]

    import sim  # cocotb only when a simulation runs

    build = work / "build"
    sim.build(build, options.rtl)
    environment = dict(os.environ, RX_PARAMS=str(Path(options.params).resolve()),
                       RX_LATENCY_FILE=str(latency_file), RX_DITHER_FILE=str(dither_file),
                       RX_LISTED=",".join(sorted(listed_tests(names) | {DITHER_TEST})))
    if not options.all:
        environment["RX_STOP_FILE"] = str(stop_file)
    runs = []
    for index, group in enumerate(grouped, start=1):
        if not group:
            continue
        folder = work / f"group{index}"
        folder.mkdir(exist_ok=True)
        (folder / "results.xml").unlink(missing_ok=True)
        command = [sys.executable, str(HERE / "sim.py"), str(build), str(folder), ",".join(MODULES),
                   "--tests", ",".join(group)]
        with open(folder / "run.out", "w") as out:
            process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT, env=environment)
        runs.append((index, group, folder, process, time.monotonic()))

    # wait4 gives each simulation's CPU time, its simulator's included
    ran, failed, missing = [], [], []
    for index, group, folder, process, started in runs:
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        print(f"logic bench: group {index}, {len(group)} tests: {cpu_seconds(usage):.0f} CPU s, "
              f"{time.monotonic() - started:.0f} s wall", file=sys.stderr)
        try:
            _, _, names_failed = count(folder / "results.xml")
            names_ran = [case.get("name") for case in ElementTree.parse(folder / "results.xml").iter("testcase")]
        except (OSError, ElementTree.ParseError) as error:
            print(f"logic bench: group {index} left no readable results ({error}); see {folder}", file=sys.stderr)
            names_failed, names_ran = [], []
        ran += names_ran
        failed += names_failed
        missing += [name for name in group if name not in names_ran]
    if not ran:
        print("logic bench: no test ran", file=sys.stderr)
        return 1

    for name in failed:
        print(f"failed: {name}")
    for name in missing:
        print(f"failed: {name} (no result)")
    for name in in_no_group:
        print(f"failed: {name} (in no group of the bench)")
    for name in [name for name in expected if name in unchecked]:
        print(f"failed: {name} (a bare cocotb test, which the RTL's simulation checks can't fail)")
    unknown = [name for name in expected if name not in names and name not in unchecked]
    for name in unknown:
        print(f"failed: {name} (no such test)")
    failures = set(failed) | set(missing) | set(in_no_group) | set(unknown) | \
        {name for name in expected if name in unchecked}
    if latency_file.exists():
        print(f"loop_latency_beats = {int(latency_file.read_text())}")
    counted = set(ran) | set(expected)
    # only a listed test that ran to its verdict is set apart; one with no result still fails the bench
    listed = listed_tests(counted) - {DITHER_TEST}
    for name in sorted(listed - failures):
        print(f"listed in signoff/pending but passes: {name}")
    set_apart = listed & set(failed)
    print(f"failures = {sum(1 for name in failures if name != DITHER_TEST and name not in set_apart)}")
    print(f"listed_failures = {len(set_apart)}")
    print(f"tests = {sum(1 for name in counted if name != DITHER_TEST)}")
    if DITHER_TEST in counted:
        print(f"dither_failures = {int(DITHER_TEST in failures)}")
        if dither_file.exists():
            print(f"dither_code_pp = {int(dither_file.read_text())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
