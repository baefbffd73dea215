"""Tests of flow/reports.py on report text from OpenROAD, KLayout and Netgen."""

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "flow"))
import reports  # noqa: E402

SLACKS = """read_db build/flow/results/6_final.odb
worst slack max -1.2500
worst slack min 0.0815
"""

AREA = "Design area 34387 um^2 53% utilization.\n"

POWER = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           4.095898e-03 3.346574e-04 7.997210e-06 4.438553e-03  26.9%
Combinational        5.949611e-03 6.115943e-03 1.512032e-05 1.208067e-02  73.1%
Clock                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                1.004552e-02 6.450601e-03 2.311772e-05 1.651923e-02 100.0%
                            60.8%        39.0%         0.1%
"""

DRC = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories><category><name>m1.2</name></category></categories>
 <cells><cell><name>rx_core</name></cell></cells>
 <items>
  <item><category>'m1.2'</category><cell>rx_core</cell><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>
  <item><category>'m1.2'</category><cell>rx_core</cell><values><value>edge-pair: (5,0;6,0)/(5,1;6,1)</value></values></item>
  <item><category>'li.3'</category><cell>rx_core</cell><values><value>edge-pair: (9,0;9,1)/(8,0;8,1)</value></values></item>
 </items>
</report-database>
"""

DRC_CLEAN = """<?xml version="1.0" encoding="utf-8"?>
<report-database><categories/><cells/><items/></report-database>
"""


def test_slacks_each_kind():
    assert reports.worst_slack(SLACKS, "max") == pytest.approx(-1.25)
    assert reports.worst_slack(SLACKS, "min") == pytest.approx(0.0815)


def test_slack_missing_or_twice():
    with pytest.raises(reports.ReportError):
        reports.worst_slack("worst slack max -1.25\n", "min")
    with pytest.raises(reports.ReportError):
        reports.worst_slack("worst slack max -1.25\nworst slack max 0.3\n", "max")
    with pytest.raises(reports.ReportError):
        reports.worst_slack("worst slack max INF\n", "max")


def test_worst_of_corners_either_order():
    slow = "worst slack max -0.4000\nworst slack min 0.3000\n"
    fast = "worst slack max 1.2000\nworst slack min 0.0200\n"
    for texts in ([slow, fast], [fast, slow]):
        assert reports.worst_corner_slack(texts, "max") == pytest.approx(-0.4)
        assert reports.worst_corner_slack(texts, "min") == pytest.approx(0.02)
    with pytest.raises(reports.ReportError):
        reports.worst_corner_slack([slow, "worst slack max 1.2\n"], "min")
    with pytest.raises(reports.ReportError):
        reports.worst_corner_slack([], "max")


def test_area():
    assert reports.design_area(AREA) == pytest.approx(34387)
    with pytest.raises(reports.ReportError):
        reports.design_area("Design area um^2 53% utilization.\n")


def test_power_total_row():
    assert reports.total_power(POWER) == pytest.approx(1.651923e-02)


def test_power_garbled():
    with pytest.raises(reports.ReportError):
        reports.total_power(POWER.replace("Total                1.0", "Tota"))
    # a total that is not the sum of its columns (one column read as the total)
    with pytest.raises(reports.ReportError):
        reports.total_power(POWER.replace("2.311772e-05 1.651923e-02", "2.311772e-05 1.004552e-02"))


def test_drc_markers():
    assert reports.drc_count(DRC) == 3
    assert reports.drc_count(DRC_CLEAN) == 0


def test_drc_garbled():
    with pytest.raises(reports.ReportError):
        reports.drc_count(DRC[: len(DRC) // 2])
    with pytest.raises(reports.ReportError):
        reports.drc_count("<report><items/></report>")
    with pytest.raises(reports.ReportError):
        reports.drc_count("")


MAGIC_DRC = """Loading DRC CIF style.
Total DRC errors found: 242
rule 242 poly overlap of poly contact < 0.08um in one direction (licon.8a)
"""


def test_magic_drc():
    assert reports.magic_drc_count(MAGIC_DRC) == 242
    assert reports.magic_drc_count("Total DRC errors found: 0\n") == 0


def test_magic_drc_garbled():
    with pytest.raises(reports.ReportError):
        reports.magic_drc_count("Loading DRC CIF style.\n")
    with pytest.raises(reports.ReportError):
        reports.magic_drc_count("Total DRC errors found: \n")
    with pytest.raises(reports.ReportError):
        reports.magic_drc_count(MAGIC_DRC + MAGIC_DRC)


def lvs_json(top_source_nets=120, bad_pins=False, extra=None):
    top = {
        "name": ["rx_core", "rx_core"],
        "devices": [[["sky130_fd_sc_hd__buf_2", 12], ["sky130_fd_sc_hd__dfrtp_1", 4]],
                    [["sky130_fd_sc_hd__dfrtp_1", 4], ["sky130_fd_sc_hd__buf_2", 12]]],
        "nets": [120, top_source_nets],
        "badnets": [],
        "badelements": [],
        "pins": [["clk250", "rst_n", "VPWR"],
                 ["clk250", "(no matching pin)" if bad_pins else "rst_n", "vpwr"]],
    }
    circuits = [{"pins": [["1", "2"], ["1", "2"]]}, top]
    if extra:
        circuits.append(extra)
    return json.dumps(circuits)


MATCH = "Circuit 1 contains 16 devices, Circuit 2 contains 16 devices.\n\nFinal result: Circuits match uniquely.\n.\n"
NO_MATCH = "Final result: Netlists do not match.\n"


def test_lvs_match():
    assert reports.lvs_errors(lvs_json(), MATCH) == 0


def test_lvs_mismatches_counted():
    assert reports.lvs_errors(lvs_json(top_source_nets=118), NO_MATCH) == 2
    assert reports.lvs_errors(lvs_json(bad_pins=True), NO_MATCH) == 1
    swapped = {"name": ["inner", "inner"], "devices": [[["sky130_fd_sc_hd__inv_1", 3]], [["sky130_fd_sc_hd__inv_2", 3]]],
               "nets": [5, 5], "badnets": [["a", "b"]], "badelements": [], "pins": [[], []]}
    assert reports.lvs_errors(lvs_json(extra=swapped), NO_MATCH) == 7


def test_lvs_verdict_must_agree():
    with pytest.raises(reports.ReportError):
        reports.lvs_errors(lvs_json(), NO_MATCH)
    with pytest.raises(reports.ReportError):
        reports.lvs_errors(lvs_json(top_source_nets=118), MATCH)


def test_lvs_garbled():
    with pytest.raises(reports.ReportError):
        reports.lvs_errors(lvs_json()[:-20], MATCH)
    with pytest.raises(reports.ReportError):
        reports.lvs_errors(json.dumps([{"pins": [["1"], ["1"]]}]), MATCH)
    with pytest.raises(reports.ReportError):
        reports.lvs_errors(lvs_json(), "LVS Done.\n")
