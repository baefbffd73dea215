import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossed_corners as cc  # noqa: E402

SS_COLD = cc.CROSSINGS[0]
RC_HIGH = cc.CROSSINGS[3]

LA_STDOUT = """\
la slow temp=-40.0: vout_cm=1.5982, idd_ma=0.51979, gain_db=1.9864..1.9864, bw_ghz=12.276, swing_mvppd=451.99
Not a sign-off. Schematic of rx_la_stage; runs in build/crossed/runs/la/ss_cold/spec
"""

LA_LOG = """\
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
gain_db             =  1.986400e+00 at=  1.000000e+08
gain_db = 1.9864
bw_ghz = 12.276
vhi                 =  2.259900e-01 from=  2.500000e-09 to=  2.901000e-09
swing_mvppd = 451.99
"""


def la_run(tmp_path, log=LA_LOG, stdout=LA_STDOUT, returncode=0, netlists=("rx_la_stage.schematic.spice",)):
    folder = tmp_path / "la"
    (folder / "spec" / "la" / "slow_temp_-40.0").mkdir(parents=True)
    (folder / "spec" / "la" / "slow_temp_-40.0" / "run.log").write_text(log)
    (folder / "netlists").mkdir()
    for name in netlists:
        (folder / "netlists" / name).write_text("* netlist\n")
    return cc.read_run("la", SS_COLD, returncode, stdout, folder)


def test_known_output_is_read(tmp_path):
    run = la_run(tmp_path)
    assert run.state == "ran"
    assert run.figures == {"gain_db": [1.9864, 1.9864], "swing_mvppd": [451.99]}
    assert run.netlist == "schematic"


def test_extracted_cell_is_named(tmp_path):
    run = la_run(tmp_path, netlists=("rx_bias.schematic.spice", "rx_tia.spice"))
    assert run.netlist == "rx_tia extracted, rest schematic"


def test_a_missing_figure_fails(tmp_path):
    with pytest.raises(cc.Unreadable, match="swing_mvppd"):
        la_run(tmp_path, log=LA_LOG.replace("swing_mvppd = 451.99\n", ""))


@pytest.mark.parametrize("garbled", ["swing_mvppd = 45l.99", "swing_mvppd = nan", "swing_mvppd = $&swing"])
def test_a_garbled_figure_fails(tmp_path, garbled):
    with pytest.raises(cc.Unreadable, match="swing_mvppd"):
        la_run(tmp_path, log=LA_LOG.replace("swing_mvppd = 451.99", garbled))


def test_a_log_that_disagrees_with_the_printed_figures_fails(tmp_path):
    with pytest.raises(cc.Unreadable, match="swing_mvppd"):
        la_run(tmp_path, stdout=LA_STDOUT.replace("swing_mvppd=451.99", "swing_mvppd=460.1"))


def test_no_line_for_the_bench_fails(tmp_path):
    with pytest.raises(cc.Unreadable):
        la_run(tmp_path, stdout="SIGNOFF ERROR: signoff/rx.toml: unknown key\n", returncode=2)


def test_a_run_without_netlists_fails(tmp_path):
    with pytest.raises(cc.Unreadable, match="netlists"):
        la_run(tmp_path, netlists=())


def test_a_bench_that_stops_is_recorded_with_its_reason(tmp_path):
    stdout = ("la ss_rc_low: ngspice: ERROR: 9 crossings in the judged bits; "
              "see build/crossed/runs/la/ss_rc_low/spec/la/ss_rc_low/run.log\n")
    run = cc.read_run("la", cc.CROSSINGS[2], 1, stdout, tmp_path)
    assert run.state == "stopped"
    assert run.reason == "ngspice: ERROR: 9 crossings in the judged bits"


def test_a_stop_line_with_another_exit_code_fails(tmp_path):
    with pytest.raises(cc.Unreadable):
        cc.read_run("la", SS_COLD, 2, "la slow temp=-40.0: could not start\n", tmp_path)


def test_summary_figures():
    assert cc.summary_figures("a=1.5, b_2=-2..3e-09 and 7 more") == {"a": (1.5, 1.5), "b_2": (-2.0, 3e-09)}
    assert cc.summary_figures("ngspice: ERROR: no crossing") is None


def test_misses_are_marked_and_listed():
    runs = [cc.Run("la", crossing, "ran", figures={"gain_db": [1.0], "swing_mvppd": [value]}, netlist="schematic")
            for crossing, value in zip(cc.CROSSINGS, (452.0, 453.0, 406.2, 551.5))]
    text = cc.table(runs)
    row = next(line for line in text.splitlines() if "`swing_mvppd`" in line)
    assert row.endswith("| 452 | 453 | 406.2 | **551.5** |")
    assert "≤ 500 (plan)" in row
    assert "Misses: 1" in text
    assert "la swing_mvppd at ff, R and C high: 551.5 against ≤ 500 (plan)" in text


def test_every_printed_value_is_judged():
    budget = cc.Budget("x", "y", "", 130, None, "plan")
    assert cc.missed([150.0, 110.0], budget)
    assert not cc.missed([150.0, 130.0], budget)
    assert not cc.missed([-1e9], cc.Budget("x", "y", ""))


def test_stopped_runs_are_listed_under_the_table():
    runs = [cc.Run("la", SS_COLD, "stopped", reason="ngspice: ERROR: no crossing")]
    text = cc.table(runs)
    assert "| stopped | not run | not run | not run |" in text
    assert "- la at ss cold stopped: ngspice: ERROR: no crossing" in text


def test_every_budget_names_a_bench_of_the_list():
    assert {budget.bench for budget in cc.BUDGETS} == set(cc.BENCHES)
    for budget in cc.BUDGETS:
        assert budget.source or (budget.low is None and budget.high is None)


def test_the_crossed_configuration_keeps_the_benches_and_crosses_r_and_c(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "models"\nkit = "sky130"\n[models]\nno_liberty = "analog"\n'
                      '[[corner]]\nname = "slow"\nprocess = "ss"\nvdd = 1.71\ntemp = 85\nres = "high"\ncap = "high"\n'
                      '[[corner]]\nname = "fast"\nprocess = "ff"\nvdd = 1.89\ntemp = -40\nres = "low"\ncap = "low"\n'
                      '[[spec]]\nname = "row"\nfigure = "la.gain_db"\nmin = 1\n')
    config = tmp_path / "rx.toml"
    config.write_text(f'include = "{limits}"\n[library]\ncells = ["rx_la_stage"]\nschematic = "cells/{{cell}}.spice"\n'
                      '[[cell]]\nname = "rx_tia"\nlayout = "build/layout/rx_tia.gds"\nparasitics = "c"\n'
                      '[[bench]]\nname = "la"\ndeck = "benches/la_stage.sp"\n'
                      '[[spec]]\nname = "own"\nfigure = "la.gain_db"\nmin = 0\nat = {temp = [-40, 85]}\n'
                      '[[fault]]\nname = "f"\npatch = "tests/faults/f.patch"\nfails = "spec:own"\n')
    written = tomllib.loads(cc.crossed_config(config))
    assert written["kind"] == "models" and written["kit"] == "sky130"
    assert written["library"]["cells"] == ["rx_la_stage"]
    assert written["cell"] == [{"name": "rx_tia", "layout": "build/layout/rx_tia.gds", "parasitics": "c"}]
    assert written["bench"] == [{"name": "la", "deck": "benches/la_stage.sp"}]
    assert {"spec", "fault", "include"}.isdisjoint(written)
    assert written["corner"] == [
        {"name": "ss_rc_low", "process": "ss", "vdd": 1.71, "temp": 85, "res": "low", "cap": "low"},
        {"name": "ff_rc_high", "process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"}]


def test_the_crossings_of_the_locked_configuration_take_no_corner_of_their_own():
    command = cc.sim_command("signoff", "la", cc.CROSSINGS[1], "build/crossed/crossed.toml", "out")
    assert command[2] == cc.CONFIG
    assert command[command.index("--corner") + 1] == "fast"
    assert [command[i + 1] for i, word in enumerate(command) if word == "--at"] == ["temp=85", "vdd=1.71"]
    command = cc.sim_command("signoff", "la", RC_HIGH, "build/crossed/crossed.toml", "out")
    assert command[2] == "build/crossed/crossed.toml" and "--at" not in command
