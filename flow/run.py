#!/usr/bin/env python3
"""Lay out rx_core with the stock OpenROAD flow, then time, check and compare the routed block."""
import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
sys.path.insert(0, str(FLOW))
import reports  # noqa: E402

WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "rx_core" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "rx_core" / "base"
LVS = WORK / "lvs"
PDK = Path(os.environ["PDK_ROOT"])
FLOW_HOME = Path(os.environ["FLOW_HOME"])
MAGICRC = PDK / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
LIBS = PDK / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CORNER_LIBS = {
    "slow": LIBS / "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": LIBS / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typical": LIBS / "sky130_fd_sc_hd__tt_025C_1v80.lib",
}


class StepError(Exception):
    """A step of the flow that exited with an error."""


def run(name, command, cwd=ROOT, **environment):
    log = WORK / f"{name}.log"
    print(f"{name}: {' '.join(str(part) for part in command)}", file=sys.stderr, flush=True)
    with open(log, "w") as stream:
        result = subprocess.run([str(part) for part in command], cwd=cwd, stdout=stream,
                                stderr=subprocess.STDOUT, env={**os.environ, **environment})
    if result.returncode != 0:
        raise StepError(f"{name} failed (exit {result.returncode}), see {log.relative_to(ROOT)}")
    return log.read_text()


def extract_and_compare(powered_netlist):
    """Extract the routed GDS, then compare it with the powered netlist once the typical timing run wrote it."""
    # Magic writes its .ext files where it runs
    run("extract", ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, FLOW / "extract.tcl"], cwd=LVS,
        LVS_GDS=str(RESULTS / "6_final.gds"), LVS_DIR=str(LVS))
    powered_netlist.result()
    return run("lvs", ["netgen", "-batch", "source", FLOW / "lvs.tcl"], LVS_DIR=str(LVS))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--keep", action="store_true", help="reuse the last run's steps that are up to date")
    arguments = parser.parse_args()

    if not arguments.keep and WORK.exists():
        shutil.rmtree(WORK)
    LVS.mkdir(parents=True, exist_ok=True)

    make = ["make", "-f", FLOW_HOME / "Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}",
            f"NUM_CORES={os.environ.get('FLOW_CORES', '4')}"]
    try:
        # The router's waiting OpenMP threads sleep rather than spin, so that they leave their cores to CI's other
        # benches (beside them, detailed routing read 2232 CPU s in 14.7 minutes on four threads). The routing is
        # the same; only the waiting changes.
        run("flow", make, OMP_WAIT_POLICY="PASSIVE")
        # The checks below only read the routed block, each with a log of its own, so they run side by side: the
        # flow's KLayout DRC (its target finds the layout up to date) and Magic's, one timing session a library
        # corner with the routed parasitics (the typical one also writes the powered netlist), and extraction,
        # then LVS against that netlist
        with ThreadPoolExecutor(max_workers=6) as pool:
            klayout_job = pool.submit(run, "drc", make + ["drc"])
            magic_job = pool.submit(run, "magic_drc", ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC,
                                                       FLOW / "drc.tcl"], cwd=WORK,
                                    DRC_GDS=str(RESULTS / "6_final.gds"))
            timing_jobs = {}
            for corner, library in CORNER_LIBS.items():
                extra = {"POWERED_NETLIST": str(LVS / "rx_core_powered.v")} if corner == "typical" else {}
                timing_jobs[corner] = pool.submit(run, f"sta_{corner}", ["openroad", "-no_init", "-no_splash",
                                                                         "-exit", FLOW / "final.tcl"],
                                                  STA_LIB=str(library), RESULTS_DIR=str(RESULTS), **extra)
            lvs_job = pool.submit(extract_and_compare, timing_jobs["typical"])
            magic_drc = magic_job.result()
            figures = {corner: job.result() for corner, job in timing_jobs.items()}
            lvs_job.result()
            klayout_job.result()
    except StepError as error:
        sys.exit(f"flow: {error}")

    try:
        timed = [figures["slow"], figures["fast"]]
        setup = reports.worst_corner_slack(timed, "max")
        hold = reports.worst_corner_slack(timed, "min")
        area = reports.design_area(figures["typical"])
        power = reports.total_power(figures["typical"])
        drc = reports.drc_count((REPORTS / "6_drc.lyrdb").read_text()) + reports.magic_drc_count(magic_drc)
        lvs = reports.lvs_errors((LVS / "lvs.json").read_text(), (LVS / "lvs.rpt").read_text())
    except (reports.ReportError, OSError) as error:
        sys.exit(f"flow: {error}")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_errors = {drc}")
    print(f"lvs_errors = {lvs}")
    print(f"area_um2 = {area:.1f}")
    print(f"power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    main()
