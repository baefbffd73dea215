#!/usr/bin/env python3
"""Jitter tolerance: rx_core trained on the model of one corner, then sinusoidal jitter of rising amplitude at each
frequency, three periods a run. A run passes with no checker error and no beat out of sync (the checker's count
restarts when it loses sync, so a lost beat counts as a failure); the tolerance is the largest amplitude below the
first run that fails."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FREQUENCIES_HZ = (0.1e6, 0.3e6, 1e6, 3e6, 10e6)
AMPLITUDES_UIPP = (0.3, 0.5, 1.0, 2.0, 4.0, 8.0)


def figures(text):
    """The name = value lines that train.py printed; a run without sj_errors and sj_bits fails."""
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            found[name.strip()] = value.strip()
    if "sj_errors" not in found or "sj_bits" not in found:
        raise ValueError("the training run printed no jitter figures")
    return int(float(found["sj_errors"])), int(float(found["sj_bits"]))


def beats(frequency):
    """Beats of one jittered run, as training.py counts them: three periods, at least 800."""
    return max(800, round(3 / frequency / 4e-9))


def tolerance(runs, bits):
    """Largest amplitude before the first failing run, from {amplitude: (errors, bits compared)}, where a run
    passes with no error and all bits compared; None when the smallest already fails."""
    passed = None
    for amplitude in sorted(runs):
        errors, compared = runs[amplitude]
        if errors or compared < bits:
            break
        passed = amplitude
    return passed


def run(params, frequency, amplitude, work):
    command = [sys.executable, str(ROOT / "tests/logic/train.py"), "--params", str(params), "--start", "0", "--sj",
               "--sj-uipp", repr(amplitude), "--sj-hz", repr(frequency),
               "--work", str(Path(work) / f"sj-{frequency:g}-{amplitude:g}")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"train.py failed at {amplitude} UIpp, {frequency:g} Hz: {done.stderr.strip()[-300:]}")
    return frequency, amplitude, figures(done.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="the corner's model parameters (JSON)")
    parser.add_argument("--work", default=str(ROOT / "build" / "jtol"), help="run folders")
    parser.add_argument("--workers", type=int, default=4)
    options = parser.parse_args()

    grid = [(f, a) for f in FREQUENCIES_HZ for a in AMPLITUDES_UIPP]
    with ThreadPoolExecutor(options.workers) as pool:
        results = list(pool.map(lambda point: run(options.params, *point, options.work), grid))
    print("| frequency | errors / bits at " + " | ".join(f"{a:g}" for a in AMPLITUDES_UIPP)
          + " UIpp | tolerance (UIpp) |")
    print("|---|" + "---|" * len(AMPLITUDES_UIPP) + "---|")
    for frequency in FREQUENCIES_HZ:
        row = {a: figures_ for f, a, figures_ in results if f == frequency}
        passed = tolerance(row, 8 * beats(frequency))
        cells = " | ".join(f"{row[a][0]} / {row[a][1]}" for a in AMPLITUDES_UIPP)
        shown = f"{passed:g}" if passed is not None else f"below {AMPLITUDES_UIPP[0]:g}"
        if passed == AMPLITUDES_UIPP[-1]:
            shown = f"at least {passed:g}"
        print(f"| {frequency / 1e6:g} MHz | {cells} | {shown} |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as error:
        print(f"jtol: {error}", file=sys.stderr)
        sys.exit(1)
