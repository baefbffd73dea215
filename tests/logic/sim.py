#!/usr/bin/env python3
"""Build rx_core for Icarus and run cocotb test modules on it."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent


def sources(rtl=None):
    """The RTL files of the Makefile's RTL list, in its order, taken from the folder rtl (default: rtl/).

    The Makefile's list is the one that rtl-check and the flow read, so a module added there is simulated too."""
    text = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    found = re.search(r"^RTL\s*=\s*\$\(addprefix rtl/,([^)]*)\)", text, re.MULTILINE)
    if found is None:
        raise RuntimeError("the Makefile has no RTL = $(addprefix rtl/,...) list")
    names = found.group(1).split()
    if not names or not all(name.endswith(".sv") for name in names):
        raise RuntimeError(f"the Makefile's RTL list is not a list of .sv files: {found.group(1).strip()}")
    folder = Path(rtl).resolve() if rtl else ROOT / "rtl"
    missing = [name for name in names if not (folder / name).is_file()]
    if missing:
        raise RuntimeError(f"no {', '.join(missing)} in {folder}")
    return [folder / name for name in names]


def build(build_dir, rtl=None):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=sources(rtl), hdl_toplevel="rx_core", build_dir=build_dir, build_args=["-g2012"],
                 timescale=("1ns", "1ps"), always=True, log_file=Path(build_dir) / "build.log")
    return runner


def run(build_dir, test_dir, modules, tests=None, environment=None, name="results"):
    """Run cocotb test modules (only the named tests, when given) on the build in build_dir, in test_dir; returns
    the results file (JUnit XML)."""
    from cocotb_tools.runner import get_runner

    test_dir = Path(test_dir)
    test_dir.mkdir(parents=True, exist_ok=True)
    results = test_dir / f"{name}.xml"
    results.unlink(missing_ok=True)
    # the runner hands its own sys.path to the simulator's Python
    for path in (str(ROOT), str(HERE)):
        if path not in sys.path:
            sys.path.insert(0, path)
    extra = {"PYTHONHASHSEED": "0", "OPENBLAS_NUM_THREADS": "1"}
    extra.update(environment or {})
    test_filter = None
    if tests:
        test_filter = (r"^(" + "|".join(re.escape(module) for module in modules) + r")\.("
                       + "|".join(re.escape(test) for test in tests) + r")$")
    runner = get_runner("icarus")
    runner.test(test_module=list(modules), hdl_toplevel="rx_core", hdl_toplevel_lang="verilog",
                build_dir=build_dir, test_dir=test_dir, results_xml=str(results.resolve()), test_filter=test_filter,
                extra_env=extra, seed=1, log_file=test_dir / f"{name}.log")
    return results


def main():
    parser = argparse.ArgumentParser(description="Run cocotb tests on an rx_core already built in a folder.")
    parser.add_argument("build", help="the folder that build() filled")
    parser.add_argument("folder", help="the folder to run in, which takes the results and the log")
    parser.add_argument("modules", help="test modules, comma separated")
    parser.add_argument("--tests", help="only these tests, comma separated")
    options = parser.parse_args()
    tests = options.tests.split(",") if options.tests else None
    run(options.build, options.folder, options.modules.split(","), tests)
    return 0


if __name__ == "__main__":
    sys.exit(main())
