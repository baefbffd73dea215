"""Build rx_core for Icarus and run cocotb test modules on it."""

import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
SOURCES = ["rx_reset_sync", "rx_word", "rx_prbs7", "rx_offset_cal", "rx_level", "rx_cdr", "rx_seq", "rx_regs",
           "rx_core"]


def build(build_dir):
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / f"{name}.sv" for name in SOURCES], hdl_toplevel="rx_core",
                 build_dir=build_dir, build_args=["-g2012"], timescale=("1ns", "1ps"), always=True,
                 log_file=Path(build_dir) / "build.log")
    return runner


def run(runner, build_dir, module, testcase=None, environment=None):
    """Run one cocotb module; returns the results file (JUnit XML)."""
    build_dir = Path(build_dir)
    results = build_dir / f"{module}.results.xml"
    if results.exists():
        results.unlink()
    # the runner hands its own sys.path to the simulator's Python
    for path in (str(ROOT), str(HERE)):
        if path not in sys.path:
            sys.path.insert(0, path)
    extra = {"PYTHONHASHSEED": "0"}
    extra.update(environment or {})
    runner.test(test_module=module, hdl_toplevel="rx_core", build_dir=build_dir, test_dir=build_dir,
                results_xml=str(results), testcase=testcase, extra_env=extra, seed=1,
                log_file=build_dir / f"{module}.log")
    return results
