"""The PI walk of a modelparams run again in longer slots, and each table's largest difference (the run's less
the longer slots')."""

import argparse
import json
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.measure import (PI_PARTS, PI_SLOT, MeasureError, clock_delays, deck_pi, pi_table,  # noqa: E402
                           read_table, run_ngspice)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run", help="a modelparams run folder: header.spice, cells.spice and params.json")
    parser.add_argument("--factor", type=float, default=2.0, help="slot length over the bench's own")
    parser.add_argument("--out", help="folder for the decks (default: build/pi_slots/CORNER)")
    parser.add_argument("--jobs", type=int, default=len(PI_PARTS))
    args = parser.parse_args(argv)
    run = Path(args.run).resolve()
    for name in ("header.spice", "cells.spice", "params.json"):
        if not (run / name).is_file():
            raise MeasureError(f"{run} holds no {name}")
    params = json.loads((run / "params.json").read_text())
    folder = Path(args.out or ROOT / "build" / "pi_slots" / params["corner"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    slot_time = PI_SLOT * args.factor

    # decks
    began = clock.time()
    jobs = {f"pi{index}": deck_pi(run / "header.spice", run / "cells.spice", codes, f"pi{index}", slot_time)
            for index, codes in enumerate(PI_PARTS)}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {name: pool.submit(run_ngspice, text, folder, name) for name, text in jobs.items()}
        cpu = {name: future.result()[1] for name, future in futures.items()}

    # tables against the run's
    parts = []
    for index, codes in enumerate(PI_PARTS):
        clocks = read_table(folder / f"pi{index}.dat", ["v(clk_i)", "v(clk_ib)", "v(clk_e)"])
        *edges, _ = clock_delays(clocks["time"], clocks["v(clk_i)"], clocks["v(clk_ib)"], clocks["v(clk_e)"],
                                 params["vdd_v"], codes, slot_time)
        parts.append((codes, *edges))
    tables = pi_table(parts)[:3]
    print(f"corner = {params['corner']}")
    print(f"slot_ns = {slot_time * 1e9:.6g}")
    for name, table in zip(("clk_i", "clk_ib", "clk_e"), tables):
        difference = np.array(params["pi"][f"{name}_s"]) - table
        worst = int(np.argmax(np.abs(difference)))
        print(f"{name}_max_diff_ps = {difference[worst] * 1e12:.4g}")
        print(f"{name}_max_diff_code = {worst}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.4g}")
    print(f"wall_s = {clock.time() - began:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"pi_slots: {error}", file=sys.stderr)
        sys.exit(1)
