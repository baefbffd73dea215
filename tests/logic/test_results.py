import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_trace import read  # noqa: E402
from run import GROUPS, MODULES, count, declared  # noqa: E402
from train import lines, passed  # noqa: E402

RESULTS = """<testsuites><testsuite name="all">
<testcase name="registers" classname="core_tests"/>
<testcase name="lock_from_reset" classname="core_tests"><failure message="no lock"/></testcase>
<testcase name="walk_128_codes" classname="core_tests"><error message="crash"/></testcase>
<testcase name="word_assembly" classname="core_tests"/>
</testsuite></testsuites>"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_count_sees_failures_and_errors(tmp_path):
    assert count(write(tmp_path, "r.xml", RESULTS)) == (4, 2, ["lock_from_reset", "walk_128_codes"])


def test_count_of_a_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        count(tmp_path / "none.xml")


def test_count_of_a_garbled_file_fails(tmp_path):
    with pytest.raises(ElementTree.ParseError):
        count(write(tmp_path, "r.xml", RESULTS[:120]))


def test_passed_needs_one_passing_case(tmp_path):
    one = '<testsuites><testsuite><testcase name="train"/></testsuite></testsuites>'
    failed = '<testsuites><testsuite><testcase name="train"><failure/></testcase></testsuite></testsuites>'
    assert passed(write(tmp_path, "a.xml", one))
    assert not passed(write(tmp_path, "b.xml", failed))
    assert not passed(write(tmp_path, "c.xml", RESULTS))
    with pytest.raises(ElementTree.ParseError):
        passed(write(tmp_path, "d.xml", "<testsuites>"))


def test_lines_keep_their_order_and_format():
    result = {"start": 8, "locked": 1, "bits_checked": 16384, "pi_code": 2, "lock_time_us": 3.5604, "code_pp": 2,
              "retries": 0, "histogram": {"1": 120, "2": 1576}}
    assert lines(result) == ["start = 8", "locked = 1", "lock_time_us = 3.560", "retries = 0", "pi_code = 2", "code_pp = 2",
                             "bits_checked = 16384", "histogram = 1:120 2:1576"]


TRACE = "time_us,state,pi_code,trim_d0,trim_d1,lev_e,locked\n0.000,cal,0,64,64,64,0\n0.004,locked,21,60,70,90,1\n"


def test_trace_reads_codes_and_states(tmp_path):
    columns = read(write(tmp_path, "t.csv", TRACE))
    assert columns["time_us"] == [0.0, 0.004]
    assert columns["pi_code"] == [0, 21]
    assert columns["trim_d1"] == [64, 70]
    assert columns["state"] == [1, 6]


def test_empty_or_garbled_trace_fails(tmp_path):
    with pytest.raises(ValueError):
        read(write(tmp_path, "e.csv", "time_us,state,pi_code,trim_d0,trim_d1,lev_e,locked\n"))
    with pytest.raises(ValueError):
        read(write(tmp_path, "g.csv", TRACE.replace("locked,21", "lost,21")))
    with pytest.raises((KeyError, ValueError)):
        read(write(tmp_path, "h.csv", TRACE.replace("pi_code", "code")))


def test_declared_finds_each_cocotb_test(tmp_path):
    module = write(tmp_path, "m.py", "from harness import logic_test\n\n@logic_test\nasync def first(dut):\n"
                                      "    pass\n\nasync def helper(dut):\n    pass\n\n@logic_test\n"
                                      "async def second(dut):\n    pass\n\n@cocotb.test()\nasync def bare(dut):\n"
                                      "    pass\n")
    assert declared(module) == (["first", "second"], ["bare"])


def test_every_test_runs_in_one_group():
    names = []
    for module in MODULES:
        found, bare = declared(Path(__file__).resolve().parent / f"{module}.py")
        assert not bare, f"{module} declares bare cocotb tests {bare}"
        names += found
    grouped = [name for group in GROUPS for name in group]
    assert sorted(grouped) == sorted(names)
