#!/usr/bin/env python3
"""Frequency range: rx_core trained on the model of one corner with the data a fixed number of ppm off the bench
clock, from two start phases, then 2048 beats of PRBS7 and 5000 beats of random traffic in service. A point passes
when both starts lock within 20 us, the checker counts no error after lock, locked holds throughout and every word
of traffic is right. The range of each sign is the largest offset below the first point that fails."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OFFSETS_PPM = (100, 200, 300, 400, 500, 600, 800)
STARTS = (8, 40)
TRAFFIC_BEATS = 5000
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
    return (f"{float(found['lock_time_us']):.2f} us, {found['checker_errors']} / {found['bits_checked']}, "
            f"{found['traffic_errors']} / {found['traffic_bits']}, {int(found['lock_lost']) + int(found['traffic_lock_lost'])}")


def run(params, ppm, start, work):
    command = [sys.executable, str(ROOT / "tests/logic/train.py"), "--params", str(params), "--start", str(start),
               "--ppm", repr(float(ppm)), "--traffic", str(TRAFFIC_BEATS),
               "--work", str(Path(work) / f"ppm{ppm:+d}-start{start}")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"train.py failed at {ppm:+d} ppm from start {start}: {done.stderr.strip()[-300:]}")
    return ppm, start, figures(done.stdout)


def reach(results, sign):
    """The largest offset of one sign before the first that fails, 0 when the smallest already fails."""
    best = 0
    for size in OFFSETS_PPM:
        if not all(passed(results[(sign * size, start)]) for start in STARTS):
            break
        best = size
    return best


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="the corner's model parameters (JSON)")
    parser.add_argument("--work", default=str(ROOT / "build" / "frequency_range"), help="run folders")
    parser.add_argument("--workers", type=int, default=3)
    options = parser.parse_args()

    grid = [(sign * size, start) for sign in (1, -1) for size in OFFSETS_PPM for start in STARTS]
    with ThreadPoolExecutor(options.workers) as pool:
        runs = list(pool.map(lambda point: run(options.params, *point, options.work), grid))
    results = {(ppm, start): found for ppm, start, found in runs}

    print("| offset (ppm) | " + " | ".join(f"start {start}" for start in STARTS) + " | passes |")
    print("|---|" + "---|" * len(STARTS) + "---|")
    for ppm in sorted({ppm for ppm, _ in results}, key=lambda value: (value < 0, abs(value))):
        row = [results[(ppm, start)] for start in STARTS]
        verdict = "yes" if all(passed(found) for found in row) else "no"
        print(f"| {ppm:+d} | " + " | ".join(cell(found) for found in row) + f" | {verdict} |")
    for sign, name in ((1, "data faster"), (-1, "data slower")):
        best = reach(results, sign)
        shown = f"at least {best}" if best == OFFSETS_PPM[-1] else f"{best}"
        print(f"range_{'plus' if sign > 0 else 'minus'}_ppm = {shown} ({name})")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as error:
        print(f"frequency_range: {error}", file=sys.stderr)
        sys.exit(1)
