#!/usr/bin/env python3
"""Frequency range: rx_core trained on the model of a corner with the data a fixed number of ppm off the bench
clock, from eight start phases, then 2048 beats of PRBS7 and 5000 beats of random traffic in service. A point passes
when every start locks within 20 us, the checker counts no error from the cycle locked rises, locked holds
throughout and every word of traffic is right. The range of each sign is the largest offset below the first point
that fails.

With --count-spread it measures instead the integral path's count and the locked code over 20 000 beats after lock
at 0 ppm, from the same eight starts."""

import argparse
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
OFFSETS_PPM = (100, 200, 300, 400, 500, 600, 800)
STARTS = (0, 8, 16, 24, 32, 40, 48, 56)
TRAFFIC_BEATS = 5000
SPREAD_BEATS = 20_000
LOCK_LIMIT_US = 20.0


def figures(text):
    """The name = value lines that train.py printed; a run without its lock figures fails."""
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            found[name.strip()] = value.strip()
    if "locked" not in found or "lock_time_us" not in found:
        raise ValueError("the training run printed no lock figures")
    return found


def passed(found):
    """Whether one run locked in time and then ran clean, on the PRBS7 and on the traffic."""
    if found["locked"] != "1":
        return False
    needed = ["checker_errors", "lock_lost", "traffic_errors", "traffic_bits", "traffic_lock_lost"]
    missing = [name for name in needed if name not in found]
    if missing:
        raise ValueError(f"the training run printed no {', '.join(missing)}")
    return (float(found["lock_time_us"]) <= LOCK_LIMIT_US and int(found["checker_errors"]) == 0
            and int(found["lock_lost"]) == 0 and int(found["traffic_errors"]) == 0
            and int(found["traffic_lock_lost"]) == 0 and int(found["traffic_bits"]) >= 16 * (TRAFFIC_BEATS // 2 - 16))


def cell(found):
    if found["locked"] != "1":
        return f"no lock in {float(found['lock_time_us']):.1f} us"
    lost = int(found["lock_lost"]) + int(found["traffic_lock_lost"])
    return (f"{float(found['lock_time_us']):.2f} us, {found['checker_errors']} / {found['bits_checked']}, "
            f"{found['traffic_errors']} / {found['traffic_bits']}, {lost}")


def train(params, start, folder, extra, rtl=None):
    """One train.py run: (figures, whether it exited cleanly, the end of its error output)."""
    command = [sys.executable, str(ROOT / "tests/logic/train.py"), "--params", str(params), "--start", str(start),
               "--work", str(folder), *extra]
    if rtl:
        command += ["--rtl", str(rtl)]
    done = subprocess.run(command, capture_output=True, text=True)
    try:
        found = figures(done.stdout)
    except ValueError:
        raise RuntimeError(f"train.py from start {start} printed no figures: {done.stderr.strip()[-300:]}") from None
    return found, done.returncode == 0, done.stderr.strip()[-300:]


def reach(results, sign):
    """The largest offset of one sign before the first that fails, 0 when the smallest already fails."""
    best = 0
    for size in OFFSETS_PPM:
        if not all(passed(results[(sign * size, start)]) for start in STARTS):
            break
        best = size
    return best


def frequency_range(name, params, options):
    def one(point):
        ppm, start = point
        found, clean, errors = train(params, start, Path(options.work) / name / f"ppm{ppm:+d}-start{start}",
                                     ["--ppm", repr(float(ppm)), "--traffic", str(TRAFFIC_BEATS)], options.rtl)
        if not clean:
            raise RuntimeError(f"train.py failed at {ppm:+d} ppm from start {start}: {errors}")
        return point, found

    grid = [(sign * size, start) for sign in (1, -1) for size in OFFSETS_PPM for start in STARTS]
    with ThreadPoolExecutor(options.workers) as pool:
        results = dict(pool.map(one, grid))

    print(f"{name}: {params}")
    print("| offset (ppm) | " + " | ".join(f"start {start}" for start in STARTS) + " | passes |")
    print("|---|" + "---|" * len(STARTS) + "---|")
    for ppm in sorted({ppm for ppm, _ in results}, key=lambda value: (value < 0, abs(value))):
        row = [results[(ppm, start)] for start in STARTS]
        verdict = "yes" if all(passed(found) for found in row) else "no"
        print(f"| {ppm:+d} | " + " | ".join(cell(found) for found in row) + f" | {verdict} |")
    for sign, direction in ((1, "data faster"), (-1, "data slower")):
        best = reach(results, sign)
        shown = f"at least {best}" if best == OFFSETS_PPM[-1] else f"{best}"
        print(f"range_{'plus' if sign > 0 else 'minus'}_ppm = {shown} ({direction})")
    return True


def count_spread(name, params, options):
    """The count's mean, rms and peak-to-peak and the code's spread from each start at 0 ppm, then over all
    starts. Returns whether every run was clean, its simulation checks read and none failed."""
    def one(start):
        return start, train(params, start, Path(options.work) / name / f"spread-start{start}",
                            ["--track", str(SPREAD_BEATS), "--count", options.count], options.rtl)

    with ThreadPoolExecutor(options.workers) as pool:
        results = dict(pool.map(one, STARTS))

    print(f"{name}: {params}, {SPREAD_BEATS} beats of PRBS7 after lock at 0 ppm, count {options.count}")
    print("| start | lock (us) | count mean | count rms | count pp | code pp | code rms | checker errors | "
          "simulation checks failed |")
    print("|---|---|---|---|---|---|---|---|---|")
    locked, clean = [], True
    for start, (found, exited, errors) in sorted(results.items()):
        checks = found.get("sim_errors", "not counted")
        clean = clean and exited and checks == "0"
        if found["locked"] != "1" or "count_rms" not in found:
            print(f"| {start} | no lock in {float(found['lock_time_us']):.1f} | | | | | | | {checks} |")
            clean = False
            continue
        locked.append(found)
        print(f"| {start} | {float(found['lock_time_us']):.2f} | {float(found['count_mean']):+.2f} | "
              f"{float(found['count_rms']):.2f} | {found['count_pp']} | {found['code_pp']} | "
              f"{float(found['code_rms']):.2f} | {found['checker_errors']} | {checks} |")
        if not exited:
            print(f"{name}: the run from start {start} failed: {errors}", file=sys.stderr)
    if locked:
        pooled = math.sqrt(sum(float(found["count_rms"]) ** 2 for found in locked) / len(locked))
        code_rms = math.sqrt(sum(float(found["code_rms"]) ** 2 for found in locked) / len(locked))
        print(f"count_rms = {pooled:.2f} (over {len(locked)} starts)")
        print(f"count_pp = {max(int(found['count_pp']) for found in locked)} (largest)")
        print(f"code_rms = {code_rms:.2f} (over {len(locked)} starts)")
        print(f"code_pp = {max(int(found['code_pp']) for found in locked)} (largest)")
    return clean and len(locked) == len(STARTS)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    cases = parser.add_mutually_exclusive_group()
    cases.add_argument("--corner", action="append", choices=CORNERS,
                       help="a corner's committed case, tests/cases/model_CORNER.json (repeatable; default: all three)")
    cases.add_argument("--params", help="model parameters (JSON) of another run")
    parser.add_argument("--count-spread", action="store_true",
                        help="measure the integral path's count and the locked code at 0 ppm instead")
    parser.add_argument("--count", default="u_cdr.u_filter.count",
                        help="the count's signal below the top (u_cdr.count in the RTL before the CDR's split)")
    parser.add_argument("--rtl", help="the folder to take the Makefile's RTL list from (default: rtl/)")
    parser.add_argument("--work", default=str(ROOT / "build" / "frequency_range"), help="run folders")
    parser.add_argument("--workers", type=int, default=3)
    options = parser.parse_args()

    if options.params:
        runs = [(Path(options.params).stem, Path(options.params).resolve())]
    else:
        runs = [(corner, ROOT / "tests" / "cases" / f"model_{corner}.json") for corner in options.corner or CORNERS]
    measure = count_spread if options.count_spread else frequency_range
    clean = True
    for name, params in runs:
        if not params.is_file():
            raise RuntimeError(f"no model case {params}")
        clean = measure(name, params, options) and clean
    if not clean:
        print("frequency_range: a run failed, did not lock, or its simulation checks failed or were not counted "
              "by the RTL; the figures above are printed all the same", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as error:
        print(f"frequency_range: {error}", file=sys.stderr)
        sys.exit(1)
