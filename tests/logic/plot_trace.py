#!/usr/bin/env python3
"""Training-trace plot from the CSV that train.py --trace writes."""

import argparse
import csv
import json
import sys
import textwrap

STATES = ["start", "cal", "level", "acquire", "track", "sync", "locked", "stopped"]


def read(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no samples")
    columns = {name: [] for name in ("time_us", "pi_code", "trim_d0", "trim_d1", "lev_e", "state")}
    for row in rows:
        columns["time_us"].append(float(row["time_us"]))
        for name in ("pi_code", "trim_d0", "trim_d1", "lev_e"):
            columns[name].append(int(row[name]))
        columns["state"].append(STATES.index(row["state"]))
    return columns


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace")
    parser.add_argument("png")
    parser.add_argument("title")
    parser.add_argument("--case", help="model case whose 'generated' line goes under the title")
    options = parser.parse_args()
    columns = read(options.trace)
    title = options.title
    if options.case:
        with open(options.case) as handle:
            generated = json.load(handle)["generated"]
        title += "\n" + "\n".join(textwrap.wrap("model case: " + generated, 100))

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(7, 5.5), dpi=100)
    time = columns["time_us"]
    top.step(time, columns["pi_code"], where="post", color="tab:blue")
    top.set_ylabel("PI code")
    top.set_ylim(-2, 65)
    middle.step(time, columns["trim_d0"], where="post", label="trim_d0")
    middle.step(time, columns["trim_d1"], where="post", label="trim_d1")
    middle.step(time, columns["lev_e"], where="post", label="lev_e")
    middle.set_ylabel("code")
    middle.legend(loc="lower right", fontsize=8)
    bottom.step(time, columns["state"], where="post", color="tab:gray")
    bottom.set_yticks(range(len(STATES)))
    bottom.set_yticklabels(STATES, fontsize=8)
    bottom.set_xlabel("time from reset release (us)")
    top.set_title(title, fontsize=8)
    for axis in (top, middle, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(options.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
