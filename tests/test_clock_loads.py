"""Tests of the charge measure in benches/clock_loads.sp, on loads with a known answer instead of the cells."""

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "clock_loads.sp")
NODES = {"slicer": "cks", "des4": "ckd", "div2": "ckv", "edly": "ckeb"}

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def stub_deck(loads, drop_source=None):
    """The deck's sources, reference and measure, with each cell swapped for the given load lines."""
    text = open(DECK).read()
    head, control = text.split(".control", 1)
    keep = [line for line in head.splitlines()
            if line.startswith(("Vs_", ".param", "Vdd", "Cref")) or line == head.splitlines()[0]]
    if drop_source:
        keep = [line for line in keep if not line.startswith(f"Vs_{drop_source} ")]
    body = "\n".join(keep + [".param vdd=1.8"] + [loads[name] for name in NODES])
    return body + "\n.control" + control


def cap(name, farads):
    return f"C{name} {NODES[name]} 0 {farads}"


def skewed(name, rising, falling):
    """A load that draws more charge on one edge than it returns on the other."""
    node = NODES[name]
    return f"B{name} {node} 0 I = ddt(v({node})) * (ddt(v({node})) > 0 ? {rising} : {falling})"


def run(deck, tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120)
    figures = dict((m.group(1), float(m.group(2)))
                   for m in re.finditer(r"^(c_\w+_ff) = (\S+)$", result.stdout, re.M))
    return result.returncode, figures


def test_capacitors_read_back(tmp_path):
    loads = {"slicer": cap("slicer", "34f"), "des4": cap("des4", "12f"),
             "div2": cap("div2", "9f"), "edly": cap("edly", "6f")}
    code, figures = run(stub_deck(loads), tmp_path)
    assert code == 0
    for name, expected in (("slicer", 34), ("des4", 12), ("div2", 9), ("edly", 6), ("ref", 30)):
        assert figures[f"c_{name}_ff"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("rising, falling", [("20f", "10f"), ("10f", "20f")])
def test_larger_edge_is_kept(tmp_path, rising, falling):
    loads = {name: cap(name, "5f") for name in NODES}
    loads["des4"] = skewed("des4", rising, falling)
    code, figures = run(stub_deck(loads), tmp_path)
    assert code == 0
    assert figures["c_des4_ff"] == pytest.approx(20, rel=0.02)
    assert figures["c_slicer_ff"] == pytest.approx(5, rel=0.02)


def test_missing_source_fails(tmp_path):
    loads = {name: cap(name, "5f") for name in NODES}
    code, figures = run(stub_deck(loads, drop_source="div2"), tmp_path)
    assert code != 0
    assert not figures
