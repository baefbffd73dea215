#!/usr/bin/env python3
"""One training run of rx_core against the lane model from one start phase, as name = value lines."""

import argparse
import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LOCK_TERMS = ["lock_first_wait_us", "lock_search_us", "lock_second_wait_us", "lock_level_us", "lock_acquire_us",
              "lock_track_us", "lock_sync_us"]
ORDER = ["lock_time_us", *LOCK_TERMS, "residual_d0_mv", "residual_d1_mv", "retries", "pi_code", "trim_d0", "trim_d1",
         "lev_e", "code_min", "code_max", "code_pp", "code_rms", "count_mean", "count_rms", "count_pp", "lock_lost",
         "checker_errors", "bits_checked", "sj_errors", "sj_bits", "sj_code_pp", "traffic_errors", "traffic_bits",
         "traffic_lock_lost", "sim_errors"]
SEEN = ["state", "failed_state", "retries", "last_code", "last_trim_d0", "last_trim_d1", "last_lev_e"]


def passed(results):
    """True when the results file holds one test case and it passed; an unreadable file raises."""
    cases = list(ElementTree.parse(results).iter("testcase"))
    return len(cases) == 1 and cases[0].find("failure") is None and cases[0].find("error") is None


def lines(result):
    """The name = value lines of one run, in a fixed order."""
    out = [f"start = {result['start']}", f"locked = {result['locked']}"]
    for name in ORDER:
        if name in result:
            value = result[name]
            out.append(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    if "histogram" in result:
        out.append("histogram = " + " ".join(f"{code}:{count}" for code, count in result["histogram"].items()))
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="the corner's model parameters (JSON)")
    parser.add_argument("--start", type=int, required=True, help="start phase: data delay in PI codes")
    parser.add_argument("--sj", action="store_true", help="then track sinusoidal jitter for three periods")
    parser.add_argument("--sj-uipp", type=float, default=0.3, help="its amplitude, UI peak to peak")
    parser.add_argument("--sj-hz", type=float, default=1e6, help="its frequency")
    parser.add_argument("--ppm", type=float, default=0.0, help="the data's frequency offset (positive: faster)")
    parser.add_argument("--traffic", type=int, default=0, metavar="BEATS",
                        help="then this many beats of random traffic in service")
    parser.add_argument("--track", type=int, default=2048, metavar="BEATS",
                        help="beats of PRBS7 after lock whose code spread and checker errors are reported")
    parser.add_argument("--count", metavar="SIGNAL", help="also report the spread of this signal over the tracking "
                        "beats, a signed count below the top (u_cdr.u_filter.count; u_cdr.count before the CDR's "
                        "split)")
    parser.add_argument("--rtl", help="the folder to take the Makefile's RTL list from (default: rtl/)")
    parser.add_argument("--trace", help="CSV of state and codes against time")
    parser.add_argument("--work", help="build and run folder (default: one of its own under build/logic)")
    options = parser.parse_args()

    base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work = Path(options.work or base / f"train-{options.start}-{os.getpid()}").resolve()
    work.mkdir(parents=True, exist_ok=True)
    result_file = work / "train.json"
    result_file.unlink(missing_ok=True)
    environment = {"RX_PARAMS": str(Path(options.params).resolve()), "RX_START": str(options.start),
                   "RX_SJ": "1" if options.sj else "0", "RX_SJ_UIPP": repr(options.sj_uipp),
                   "RX_SJ_HZ": repr(options.sj_hz), "RX_PPM": repr(options.ppm),
                   "RX_TRAFFIC_BEATS": str(options.traffic), "RX_RESULT": str(result_file),
                   "RX_TRACK_BEATS": str(options.track)}
    if options.count:
        environment["RX_COUNT"] = options.count
    if options.trace:
        environment["RX_TRACE"] = str(Path(options.trace).resolve())

    import sim  # cocotb only when a simulation runs

    sim.build(work, options.rtl)
    results = sim.run(work, work, ["training"], environment=environment)
    try:
        ok = passed(results)
        result = json.loads(result_file.read_text())
    except (OSError, ValueError, ElementTree.ParseError) as error:
        print(f"train: the simulation left no readable result ({error}); log in {work}", file=sys.stderr)
        return 1
    # A run that never locks is a result, not a crash: it reports the run's length as its lock time.
    if not result.get("locked"):
        print(f"train: no lock from start {options.start}; it saw " +
              ", ".join(f"{name} {result.get(name)}" for name in SEEN), file=sys.stderr)
        print(f"start = {options.start}\nlocked = 0\nlock_time_us = {result['run_us']:.3f}")
        return 0
    print("\n".join(lines(result)))
    if not ok:
        print(f"train: the run failed after lock ({result.get('wire_faults')} PI wire faults, simulation checks "
              f"failed: {result.get('sim_errors', 'not counted by the RTL')}); log in {work}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
