"""Block measurements of one corner for the model, run by signoff as a command bench."""

import argparse
import os
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .eye import EyeError, crossing_delay, crossings, eye_width
from .mismatch import MismatchError, s2d_offsets, slicer_offsets
from .params import CODES, PERIOD, T_START, UI, I_MEAN, Params, ParamsError, save_params
from .prbs import amplitudes, prbs7
from .waveform import chain

ROOT = Path(__file__).resolve().parent.parent
DT = 2e-12
PRE_TAPS, POST_TAPS = 1, 11
CHAIN_BITS = 100
# The chain sits at its operating point until the first bit, so its deck starts the bits 1 ns in rather than at
# T_START and the record is moved back before the fit. The 4 ns saved changed no figure at tt.
CHAIN_LEAD = 1e-9
# A 10 ps step ceiling takes half the steps of a 5 ps one. At tt it moved the delay by 0.4 ps and no pulse tap by
# more than 0.14 mV (fit residual 5.8 mV), and a 2.5 ps ceiling reads 0.1 ps less delay than 5 ps.
CHAIN_STEP = 10e-12
# A code change kicks the C2C input coupling, and clk_i settles from it over about 5 ns at ss, 1.71 V, -40 C
# (4.5 ps off the settled delay 1.8 ns after the change, 1 ps at 3.8 ns). The clk_ib lag behind clk_i settles
# with a time constant of about 1.7 ns at tt, 0.3 ps off 4.2 ns after the change. Each code is read in the period
# that ends UI and 0.2 ns before the next change, so that the clk_ib edge about 505 ps after the clk_i edge read
# has left the C2C before the next change starts; the change reaches clk_ib about 250 ps after it at fast. Slots
# of a whole number of periods put every change at the same phase of the clock, which sets the sign of the kick.
# The start from the operating point also moves the PI bias line, which leaves the lead-in code 0.4 ps off at 20 ns.
PI_START, PI_SLOT = 22e-9, 6e-9
PI_LEAD = PERIOD + UI + 0.2e-9
# Each deck walks its codes after a lead-in at the code before its first, so that every step of the walk,
# 63 to 0 included, is measured within one deck. Six decks of 10 or 11 codes run side by side: each costs about
# 60 % of a deck of 21 codes, since its 22 ns start is the same, so the walk's wall time falls by about 40 % for 20 %
# more CPU time (three decks of 21 or 22 codes before, doc/ci.md).
PI_FIRSTS = [0, 11, 22, 32, 43, 53]
PI_PARTS = [[(first - 1) % 64] + list(range(first, last)) for first, last in zip(PI_FIRSTS, PI_FIRSTS[1:] + [64])]
PI_TCK0 = -0.4e-9
# the slicers' DAC deck, the chain's transient and the six PI decks, the longest runs, start together, one thread
# each; the chain's small decks follow the transient
WORKERS = 8
REPEAT_LIMIT = 3e-12
TANH_KNEE = 2.5


class MeasureError(Exception):
    """A run that failed or a figure that could not be measured."""


# decks

def includes(header, netlist):
    return "\n".join([f'.include "{header}"', f'.include "{netlist}"',
                      f'.include "{ROOT}/benches/fixtures.spice"'])


def photocurrent_pwl(bits, first=T_START, edge=20e-12):
    """Zero-mean PWL about I_MEAN: zero up to first, then one level a bit, as the lane bench drives it."""
    points, level = [(0.0, 0.0)], 0.0
    for index, bit in enumerate(bits):
        new = (110e-6 if bit else 10e-6) - I_MEAN
        start = first + index * UI
        if new != level:
            points += [(start - edge / 2, level), (start + edge / 2, new)]
        level = new
    return " ".join(f"{t:.6e} {v:.6e}" for t, v in points)


# the three slicers and their wires on the LA output, clocks held low
SLICER_LOAD = """\
Cw_vsp vsp 0 20f $ wire load, LA to three slicers, as in rx_lane
Cw_vsn vsn 0 20f $ wire load, LA to three slicers, as in rx_lane
Vclk clk 0 0
Vhi hi 0 {{vdd}}
Xslc_d0 vdd 0 vsp vsn clk hi 0 0 0 0 0 0 q0 qb0 rx_slicer lsb=1m
Xslc_d1 vdd 0 vsp vsn clk hi 0 0 0 0 0 0 q1 qb1 rx_slicer lsb=1m
Xslc_e vdd 0 vsp vsn clk hi 0 0 0 0 0 0 qe qbe rx_slicer lsb=5m
"""


CHAIN = """\
Vdd vdd 0 {{vdd}}
Xbias vdd 0 iref nb_tia nb_s2d nb_la nb_dcoc nb_clk nb_pi rx_bias
Xref iref 0 iref_source
Iph_mean 0 iph DC {mean:.6e} AC 1
{stimulus}
Xpd iph in 0 pd_model
Xtia vdd 0 in tia_out nb_tia rx_tia
Xs2d vdd 0 tia_out 0 s2d_p s2d_n nb_s2d rx_s2d
Xla1 vdd 0 s2d_p s2d_n la1_p la1_n nb_la rx_la_stage
Xla2 vdd 0 la1_p la1_n la2_p la2_n nb_la rx_la_stage
Xla3 vdd 0 la2_p la2_n vsp vsn nb_la rx_la_stage
Xdcoc vdd 0 vsp vsn la1_p la1_n nb_dcoc 0 rx_dcoc
""" + SLICER_LOAD


def deck_chain_tran(header, netlist, bits):
    stop = CHAIN_LEAD + (len(bits) + 2) * UI
    return "\n".join([
        "* model: PRBS7 through the photodiode network and the chain to the slicer input",
        includes(header, netlist),
        CHAIN.format(mean=I_MEAN, stimulus=f"Iph_pwl 0 iph PWL({photocurrent_pwl(bits, CHAIN_LEAD)})"),
        # KLU: the record within 0.3 uV of the default solver's at tt, 3 % less CPU
        ".options method=gear klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        # only what the fit reads: a third less memory
        "save v(s2d_p) v(s2d_n) v(vsp) v(vsn)",
        f"tran 2p {stop:.6g} 0 {CHAIN_STEP:.3g}",
        "wrdata chain.dat v(s2d_p) v(s2d_n) v(vsp) v(vsn)",
        ".endc",
        ".end",
    ])


def deck_chain_ac(header, netlist):
    # Each figure starts at -1 because a failed meas keeps the old value; the check below prints none then.
    return "\n".join([
        "* model: gains, poles and noise of the chain at the 60.39 uA mean",
        includes(header, netlist),
        CHAIN.format(mean=I_MEAN, stimulus=""),
        ".control",
        "op",
        "ac dec 40 1e6 4e10",
        "let g1 = mag((v(la1_p) - v(la1_n)) / (v(s2d_p) - v(s2d_n)))",
        "let g2 = mag((v(la2_p) - v(la2_n)) / (v(la1_p) - v(la1_n)))",
        "let g3 = mag((v(vsp) - v(vsn)) / (v(la2_p) - v(la2_n)))",
        "let zt = mag(v(vsp) - v(vsn))",
        "let zfe = mag(v(s2d_p) - v(s2d_n))",
        "let fails = 0",
        *[line for stage in (1, 2, 3) for line in (
            f"let gain{stage} = -1",
            f"let pole{stage} = -1",
            f"meas ac gain{stage} find g{stage} at=1e8",
            f"let half{stage} = gain{stage} / sqrt(2)",
            f"meas ac pole{stage} when g{stage}=half{stage} fall=1 from=1e8",
            f"if gain{stage} <= 0 | pole{stage} <= 0",
            "  let fails = fails + 1",
            "end",
        )],
        "let zt100 = -1",
        "let zfe100 = -1",
        "meas ac zt100 find zt at=1e8",
        "meas ac zfe100 find zfe at=1e8",
        "if zt100 <= 0 | zfe100 <= 0",
        "  let fails = fails + 1",
        "end",
        "if fails > 0",
        "  echo ERROR: a measure of the chain failed",
        "  quit 1",
        "end",
        *[f"echo la_gain{stage} = $&gain{stage}" for stage in (1, 2, 3)],
        *[f"echo la_pole{stage}_hz = $&pole{stage}" for stage in (1, 2, 3)],
        "echo zt_ohm = $&zt100",
        "echo zfe_ohm = $&zfe100",
        *[line for name, stop in (("band", "1.5e9"), ("total", "4e10")) for line in (
            f"noise v(vsp, vsn) Iph_mean dec 20 10 {stop}",
            f"let {name} = onoise_total",
            f"if {name} <= 0",
            "  echo ERROR: the noise integration gave no total",
            "  quit 1",
            "end",
            f"echo noise_{name}_v = $&{name}",
        )],
        ".endc",
        ".end",
    ])


DCOC_STEP = 15.9e-3
DCOC_EDGE = 0.2e-6
# The normal edge's fit ends 5.5 us after its edge at ss, 1.71 V, 85 C, the slowest case; a fast edge settles
# within 1 us. These holds keep the deck under 30 CPU seconds at every corner.
DCOC_NORMAL_HOLD = 6.2e-6
DCOC_FAST_HOLD = 1.5e-6

DCOC_FRONT = """\
Vdd vdd 0 {{vdd}}
Xbias vdd 0 iref nb_tia nb_s2d nb_la nb_dcoc nb_clk nb_pi rx_bias
Xref iref 0 iref_source
Iph 0 iph DC {mean:.6e}
Xpd iph in 0 pd_model
Vcal cal 0 PWL({cal})
Vpair s2d_q s2d_p PWL({pair})
Vfast fast 0 PWL({fast})
Xtia vdd 0 in tia_out nb_tia rx_tia
Xs2d vdd 0 tia_out cal s2d_p s2d_n nb_s2d rx_s2d
Xla1 vdd 0 s2d_q s2d_n la1_p la1_n nb_la rx_la_stage
Xla2 vdd 0 la1_p la1_n la2_p la2_n nb_la rx_la_stage
Xla3 vdd 0 la2_p la2_n vsp vsn nb_la rx_la_stage
Xdcoc vdd 0 vsp vsn la1_p la1_n nb_dcoc fast rx_dcoc
""" + SLICER_LOAD


def dcoc_pwl(levels, edge=50e-12):
    """PWL text of a level (a number, or {vdd} times a number) that changes at the given instants."""
    points = [(0.0, levels[0][1])]
    for (_, before), (instant, after) in zip(levels, levels[1:]):
        points += [(instant, before), (instant + edge, after)]
    return " ".join(f"{t:.6g} {v}" for t, v in points)


def deck_dcoc(header, netlist):
    """The DCOC after a change of cal, light at its mean: a rise of cal in normal mode, then fast held from the
    fall of cal through the rise after it, each swap with the S2D pair step at the S2D output. Prints the time
    constants of both rises, the jump per volt of step and the settled residual per volt of step."""
    rise = DCOC_EDGE
    fall = rise + DCOC_NORMAL_HOLD
    again = fall + DCOC_FAST_HOLD
    stop = again + DCOC_FAST_HOLD
    # calon and pair set the first level of cal and of the step, so that an op finds the settled cal = 1 state
    cal = dcoc_pwl([(0, "{vdd*calon}"), (rise, "{vdd}"), (fall, "0"), (again, "{vdd}")])
    pair = dcoc_pwl([(0, "{pair}"), (rise, f"{DCOC_STEP:.6g}"), (fall, "0"), (again, f"{DCOC_STEP:.6g}")])
    fast = dcoc_pwl([(0, "0"), (fall, "{vdd}")])
    lines = [
        "* model: the DCOC after a change of cal, normal and fast",
        includes(header, netlist),
        ".param calon=0 pair=0",
        DCOC_FRONT.format(mean=I_MEAN, cal=cal, pair=pair, fast=fast),
        ".options method=gear klu",
        ".control",
        "op",
        "let low = v(vsp) - v(vsn)",
        'set settled_low = "$&low"',
        "alterparam calon = 1",
        f"alterparam pair = {DCOC_STEP:.6g}",
        "reset",
        "op",
        "let high = v(vsp) - v(vsn)",
        'set settled_high = "$&high"',
        f"let residual = (high - $settled_low) / {DCOC_STEP:.6g}",
        "echo dcoc_residual = $&residual",
        "alterparam calon = 0",
        "alterparam pair = 0",
        "reset",
        f"tran 2n {stop:.6g} 0 5n",
        "let vd = v(vsp) - v(vsn)",
        "let err = abs(vd - $settled_high)",
        "let fails = 0",
    ]
    for name, edge, hold in (("normal", rise, DCOC_NORMAL_HOLD), ("fast", again, DCOC_FAST_HOLD)):
        lines += [
            f"let jump_{name} = -1",
            f"meas tran jump_{name} find vd at={edge + 50e-9:.6g}",
            f"let e0_{name} = abs(jump_{name} - $settled_high)",
            f"let one_{name} = e0_{name} / exp(1)",
            f"let three_{name} = e0_{name} / exp(3)",
            f'set one_{name} = "$&one_{name}"',
            f'set three_{name} = "$&three_{name}"',
            f"let ta_{name} = -1",
            f"let tb_{name} = -1",
            f"meas tran ta_{name} when err=$one_{name} cross=last from={edge:.6g} to={edge + hold - 10e-9:.6g}",
            f"meas tran tb_{name} when err=$three_{name} cross=last from={edge:.6g} to={edge + hold - 10e-9:.6g}",
            f"if (jump_{name} = -1) | (ta_{name} < 0) | (tb_{name} < 0)",
            "  let fails = fails + 1",
            "end",
            f"let tau_{name} = (tb_{name} - ta_{name}) / 2",
        ]
    lines += [
        "if fails > 0",
        "  echo ERROR: a measure of the DCOC deck failed",
        "  quit 1",
        "end",
        f"let gain = (jump_normal - $settled_low) / {DCOC_STEP:.6g}",
        "echo dcoc_tau_s = $&tau_normal",
        "echo dcoc_tau_fast_s = $&tau_fast",
        "echo dcoc_gain = $&gain",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def dcoc_figures(report):
    """The DCOC deck's figures for the model: {"tau_s", "tau_fast_s", "gain", "residual"}."""
    found = echoed(report, ["dcoc_tau_s", "dcoc_tau_fast_s", "dcoc_gain", "dcoc_residual"], "dcoc")
    figures = {"tau_s": found["dcoc_tau_s"], "tau_fast_s": found["dcoc_tau_fast_s"], "gain": found["dcoc_gain"],
               "residual": found["dcoc_residual"]}
    bad = [name for name, value in figures.items() if value <= 0]
    if bad:
        raise MeasureError(f"dcoc: {bad} not positive")
    return figures


def deck_la(header, netlist):
    return "\n".join([
        "* model: DC transfer of one LA stage into another",
        includes(header, netlist),
        "Vdd vdd 0 {vdd}",
        "Xbias vdd 0 iref nb_tia nb_s2d nb_la nb_dcoc nb_clk nb_pi rx_bias",
        "Xref iref 0 iref_source",
        "* common mode: a stage with its inputs on its own outputs",
        "Xcm vdd 0 cm cm cm cm nb_la rx_la_stage",
        "Vd vd 0 DC 0",
        "Bp inp 0 V=v(cm)+v(vd)/2",
        "Bn inn 0 V=v(cm)-v(vd)/2",
        "Xdut vdd 0 inp inn outp outn nb_la rx_la_stage",
        "Xload vdd 0 outp outn lp ln nb_la rx_la_stage",
        ".control",
        "dc Vd -0.8 0.8 0.005",
        "let out = v(outp) - v(outn)",
        "let top = vecmax(out)",
        "let bottom = vecmin(out)",
        "let limit = (top - bottom) / 2",
        "if limit <= 0",
        "  echo ERROR: the LA stage does not limit",
        "  quit 1",
        "end",
        "echo la_limit_v = $&limit",
        "echo la_top_v = $&top",
        "echo la_bottom_v = $&bottom",
        ".endc",
        ".end",
    ])


SLICER_DAC_CODES = "foreach code 0 127 64 96"


def deck_slicer_dac(header, netlist):
    """The slicerdac bench's own deck at the corner's temperature: the trim DACs' thresholds with the inputs at the
    LA's output common mode, from which the model takes each slicer's step. The model needs only the ends, so the
    deck's list of codes is cut to 0 and 127 (half its CPU time)."""
    title, _, body = (ROOT / "benches" / "slicer_dac.sp").read_text().partition("\n")
    if body.count(SLICER_DAC_CODES) != 1:
        raise MeasureError(f"the slicerdac deck has no single line '{SLICER_DAC_CODES}' to cut to the ends")
    body = body.replace(SLICER_DAC_CODES, "foreach code 0 127")
    return "\n".join([title, includes(header, netlist), body.replace(".include benches/fixtures.spice", "")])


def slicer_steps(report):
    """The steps (V a code) of the data and error slicers, from code 0 to code 127 of the slicerdac deck."""
    found = echoed(report, ["data_lsb_mv", "level_lsb_mv"], "slicerdac")
    if found["data_lsb_mv"] <= 0 or found["level_lsb_mv"] <= 0:
        raise MeasureError(f"slicerdac: a threshold at the window's edge or a decision unresolved ({found})")
    return found["data_lsb_mv"] * 1e-3, found["level_lsb_mv"] * 1e-3


def pi_controls(code):
    """th[0..15], pol_i, pol_q of a code, decoded as the logic does."""
    quadrant, step = divmod(code, 16)
    on_q = step if quadrant % 2 == 0 else 16 - step
    return [int(j < on_q) for j in range(16)], int(quadrant in (1, 2)), int(quadrant in (2, 3))


def pi_sources(codes, slot_time=PI_SLOT, edge=50e-12):
    levels = {}
    for slot, code in enumerate(codes):
        thermometer, pol_i, pol_q = pi_controls(code)
        for name, value in [(f"th{j}", thermometer[j]) for j in range(16)] + [("pi_pol_i", pol_i), ("pi_pol_q", pol_q)]:
            levels.setdefault(name, []).append(value)
    lines = []
    for name, values in levels.items():
        points = [(0.0, values[0])]
        for slot in range(1, len(values)):
            if values[slot] != values[slot - 1]:
                start = PI_START + slot * slot_time
                points += [(start, values[slot - 1]), (start + edge, values[slot])]
        lines.append(f"V{name} {name} 0 PWL(" + " ".join(f"{t:.6g} {{{v}*vdd}}" for t, v in points) + ")")
    return "\n".join(lines)


def deck_pi(header, netlist, codes, name, slot_time=PI_SLOT):
    th = " ".join(f"th{j}" for j in range(15, -1, -1))
    stop = PI_START + len(codes) * slot_time
    return "\n".join([
        f"* model: the sampling clocks at PI codes {codes[0]} to {codes[-1]} with the lane's clock load",
        includes(header, netlist),
        "Vdd vdd 0 {vdd}",
        "Xbias vdd 0 iref nb_tia nb_s2d nb_la nb_dcoc nb_clk nb_pi rx_bias",
        "Xref iref 0 iref_source",
        f"Xclk ck0 ck90 ck180 ck270 0 clk_quad tck0={PI_TCK0:.4g}",
        pi_sources(codes, slot_time),
        "* clock path as in rx_top and rx_lane",
        "Xclkbuf vdd 0 ck0 ck90 ck180 ck270 cki_p cki_n ckq_p ckq_n nb_clk rx_clkbuf",
        "Cw_cki_p cki_p 0 40f $ wire load, clock buffer to lane, as in rx_top",
        "Cw_cki_n cki_n 0 40f $ wire load, clock buffer to lane, as in rx_top",
        "Cw_ckq_p ckq_p 0 40f $ wire load, clock buffer to lane, as in rx_top",
        "Cw_ckq_n ckq_n 0 40f $ wire load, clock buffer to lane, as in rx_top",
        f"Xpi vdd 0 cki_p cki_n ckq_p ckq_n {th} pi_pol_i pi_pol_q pi_p pi_n nb_pi rx_pi",
        "Xc2c_i vdd 0 pi_p pi_n clk_i rx_c2c",
        "Xc2c_ib vdd 0 pi_n pi_p clk_ib rx_c2c",
        "Xedly vdd 0 clk_ib clk_e rx_edly",
        "* the lane's clock loads, each slicer, DES4 and DIV4 as its measured clock-input charge",
        # The loads are their charge per edge from the clockloads bench, as in the pi bench. With the three slicers
        # as cells (at the LA output level, 20 mV apart), which regenerate every cycle, the first deck at tt took
        # about 240 CPU s instead of 40 s. Against them, with the charges every clk_i edge read 0.79 to 0.96 ps
        # later, no step between codes moved by more than 0.14 ps nor clk_ib after clk_i by more than 0.11 ps, and
        # clk_e after clk_i read 2.1 to 2.6 ps later. With the DES4 and DIV4 cells no clk_i edge had moved by more
        # than 0.05 ps (clk_e 0.36 ps).
        "Cslc_d0 clk_i 0 34.5f $ measured: rx_slicer clk",
        "Cslc_d1 clk_ib 0 34.5f $ measured: rx_slicer clk",
        "Cslc_e clk_e 0 34.5f $ measured: rx_slicer clk",
        "Cdes_d1 clk_i 0 6.6f $ measured: rx_des4 clk1g",
        "Cdiv clk_i 0 3.2f $ measured: first rx_div2 clk",
        "Cdes_d0 clk_ib 0 6.6f $ measured: rx_des4 clk1g",
        "Cdes_e clk_ib 0 6.6f $ measured: rx_des4 clk1g",
        # KLU: every clock edge within 0.001 ps of the default solver's at tt, 8 % less CPU
        ".options method=gear klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        # only the clocks read: 5 % less CPU
        "save v(clk_i) v(clk_ib) v(clk_e)",
        # Edges are 30 to 60 ps, so a 10 ps ceiling on the step keeps every crossing resolved.
        f"tran 5p {stop:.6g} 0 10p",
        f"wrdata {name}.dat v(clk_i) v(clk_ib) v(clk_e)",
        ".endc",
        ".end",
    ])


# runs

def run_ngspice(text, folder, name):
    """Run one deck in folder; returns (log text, CPU seconds). A failed run raises MeasureError."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    report = log.read_text(errors="replace")
    bad = [line for line in report.splitlines()
           if line.lstrip().lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line
           or "Timestep too small" in line]
    if process.returncode != 0 or bad:
        raise MeasureError(f"ngspice failed in {name} (exit {process.returncode}): {bad[:2]}; see {log}")
    return report, usage.ru_utime + usage.ru_stime


def echoed(report, names, source):
    """The "name = value" lines a deck echoed; each name must be there once, as a finite number."""
    found = {}
    for line in report.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            try:
                found[parts[0].strip()] = float(parts[1])
            except ValueError:
                raise MeasureError(f"{source}: {line.strip()!r} is not a number") from None
    missing = [name for name in names if name not in found or not np.isfinite(found[name])]
    if missing:
        raise MeasureError(f"{source}: no value for {missing}")
    return found


def read_table(path, names):
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path.name} was not written")
    with open(path) as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in ["time"] + names if name not in columns]
    if missing or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name} lacks {missing} or holds values that are not finite")
    return columns


# measurements

def fit_pulse(time, signal, bits):
    """Pulse response p (per half-swing of photocurrent) and offset c with y(t) = sum_k a_k p(t - t_k) + c.

    Solved by least squares at each phase within the UI over the units from PRE_TAPS before the first bit to the
    last bit; bits before T_START are at the mean (a = 0). The record must hold the last bit's unit. Returns
    (start, pulse, offset, rms residual)."""
    per_ui = int(round(UI / DT))
    taps = PRE_TAPS + POST_TAPS
    units = len(bits)
    if time[0] > T_START - PRE_TAPS * UI or time[-1] < T_START + units * UI - DT:
        raise MeasureError(f"the record does not hold the {units} bits' units and the {PRE_TAPS} before them")
    grid = T_START + np.arange(-PRE_TAPS * per_ui, units * per_ui) * DT
    values = np.interp(grid, time, signal)
    amplitude = amplitudes(bits)
    pulse = np.zeros(taps * per_ui)
    offset, residual = [], []
    for phase in range(per_ui):
        rows, targets = [], []
        for unit in range(-PRE_TAPS, units):
            row = []
            for tap in range(-PRE_TAPS, POST_TAPS):
                k = unit - tap
                row.append(amplitude[k] if 0 <= k < len(amplitude) else 0.0)
            rows.append(row + [1.0])
            targets.append(values[(unit + PRE_TAPS) * per_ui + phase])
        matrix, targets = np.array(rows), np.array(targets)
        solution, *_ = np.linalg.lstsq(matrix, targets, rcond=None)
        pulse[np.arange(taps) * per_ui + phase] = solution[:taps]
        offset.append(solution[taps])
        residual.append(targets - matrix @ solution)
    return -PRE_TAPS * UI, pulse, float(np.mean(offset)), float(np.sqrt(np.mean(np.square(residual))))


def clock_delays(time, clk_i, clk_ib, clk_e, vdd, codes, slot_time=PI_SLOT):
    """For each slot's code: the clk_i edge's delay after its ck0 edge, folded into one period, the clk_ib and
    clk_e edges' delays after that clk_i edge, and how far the clk_i delay moved over the period before.

    The clk_i edge read is the first from PI_LEAD before the slot's end; its clk_ib and clk_e edges must come
    before the slot ends, where the next change starts."""
    def rising(clock):
        edges = crossings(time, clock, vdd / 2)
        return edges[np.interp(edges + 1e-12, time, clock) > vdd / 2]

    def folded(edge):
        return float((edge - ck0_edge) % PERIOD)

    rise_i, rise_ib, rise_e = rising(clk_i), rising(clk_ib), rising(clk_e)
    ck0_edge = PI_TCK0 + 31.25e-12
    delays, skews, e_skews, moves = [], [], [], []
    for slot, code in enumerate(codes):
        end = PI_START + (slot + 1) * slot_time
        start = end - PI_LEAD
        edge_i = rise_i[(rise_i > start) & (rise_i < start + PERIOD)]
        if not len(edge_i):
            raise MeasureError(f"no clk_i edge for code {code} in slot {slot}")
        before = rise_i[(rise_i > edge_i[0] - 1.5 * PERIOD) & (rise_i < edge_i[0] - PERIOD / 2)]
        if len(before) != 1:
            raise MeasureError(f"no single clk_i edge a period before the one read for code {code} in slot {slot}")
        edge_ib = rise_ib[(rise_ib > edge_i[0]) & (rise_ib < edge_i[0] + PERIOD)]
        if not len(edge_ib):
            raise MeasureError(f"no clk_ib edge after clk_i for code {code} in slot {slot}")
        edge_e = rise_e[(rise_e > edge_i[0]) & (rise_e < edge_i[0] + PERIOD / 2)]
        if not len(edge_e):
            raise MeasureError(f"no clk_e edge within half a period after clk_i for code {code} in slot {slot}")
        if max(edge_ib[0], edge_e[0]) >= end:
            raise MeasureError(f"the clk_ib or clk_e edge read for code {code} comes after its slot {slot} ends")
        delays.append(folded(edge_i[0]))
        skews.append(float(edge_ib[0] - edge_i[0]))
        e_skews.append(float(edge_e[0] - edge_i[0]))
        moves.append((folded(edge_i[0]) - folded(before[0]) + PERIOD / 2) % PERIOD - PERIOD / 2)
    return delays, skews, e_skews, moves


def pi_table(parts):
    """Tables of clk_i, clk_ib and clk_e delays after ck0 for codes 0..63 from the decks' walks.

    parts holds one (codes, delays, skews, e_skews) a deck; each deck's first code is a lead-in, and every later
    code must follow the one before it. Each step from code k - 1 to k is taken within one deck, folded into half
    a period either way, and the steps are summed from code 0 round to code 0 again.

    Returns (clk_i table, clk_ib table, clk_e table, turn, repeat): turn is the whole periods that the 64 steps
    moved (one for a working PI, minus one for one that runs backwards), repeat what is left over."""
    step, delay, skew, e_skew = {}, {}, {}, {}
    for codes, delays, skews, e_skews in parts:
        if not len(codes) == len(delays) == len(skews) == len(e_skews) or len(codes) < 2:
            raise MeasureError("a PI deck's codes and edges differ in number")
        for slot in range(1, len(codes)):
            code = codes[slot]
            if code in step or codes[slot - 1] != (code - 1) % CODES:
                raise MeasureError(f"the PI walk reaches code {code} twice or not from the code before it")
            step[code] = (delays[slot] - delays[slot - 1] + PERIOD / 2) % PERIOD - PERIOD / 2
            delay[code], skew[code], e_skew[code] = delays[slot], skews[slot], e_skews[slot]
    if sorted(step) != list(range(CODES)):
        raise MeasureError("the PI walk must reach every code once")
    table_i = delay[0] + np.concatenate([[0.0], np.cumsum([step[code] for code in range(1, CODES)])])
    closing = table_i[-1] + step[0] - table_i[0]
    turn = round(float(closing) / PERIOD) * PERIOD
    repeat = float(closing - turn)
    if abs(repeat) > REPEAT_LIMIT:
        raise MeasureError(f"the 64 steps of the PI walk add up to {repeat * 1e12:.2f} ps off a whole turn")
    table_ib = table_i + np.array([skew[code] for code in range(CODES)])
    table_e = table_i + np.array([e_skew[code] for code in range(CODES)])
    return table_i, table_ib, table_e, turn, repeat


def fit_check(params, time, slicer, bits):
    """Slicer input of the fitted chain against the transistor chain's: rms difference over the record."""
    per_ui = int(round(UI / DT))
    lead = 4
    amplitude = np.concatenate([np.zeros(lead), amplitudes(bits)])
    count = (lead + len(bits)) * per_ui
    model = chain(params, amplitude, count, params["frontend.offset_v"])
    grid = T_START - lead * UI + np.arange(count) * DT
    keep = (grid > T_START + 8 * UI) & (grid < time[-1])
    return model, grid, float(np.sqrt(np.mean((model[keep] - np.interp(grid[keep], time, slicer)) ** 2)))


def fit_knee(params, time, slicer, bits, low=1.5, high=16.0, steps=20):
    """The stages' knee that best matches the chain's transient slicer input (golden section on the rms).

    Gain, limit and pole come from the block runs; the knee says how sharply a stage turns from its gain to its
    limit, and the chain's transient at 100 uApp shows it best."""
    def error(knee):
        params["limiter"]["knee"] = knee
        return fit_check(params, time, slicer, bits)[2]

    ratio = (np.sqrt(5) - 1) / 2
    a, b = low, high
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    error_c, error_d = error(c), error(d)
    for _ in range(steps):
        if error_c < error_d:
            b, d, error_d = d, c, error_c
            c = b - ratio * (b - a)
            error_c = error(c)
        else:
            a, c, error_c = c, d, error_d
            d = a + ratio * (b - a)
            error_d = error(d)
    knee = (a + b) / 2
    return knee, error(knee)


def measure(header, netlist, folder, corner, vdd, temp):
    offsets, path = slicer_offsets(corner), s2d_offsets(corner)
    bits = prbs7(CHAIN_BITS)
    jobs = {"slicerdac": deck_slicer_dac(header, netlist), "chain_tran": deck_chain_tran(header, netlist, bits)}
    jobs |= {f"pi{index}": deck_pi(header, netlist, codes, f"pi{index}") for index, codes in enumerate(PI_PARTS)}
    jobs |= {
        "chain_ac": deck_chain_ac(header, netlist),
        "la": deck_la(header, netlist),
        "dcoc": deck_dcoc(header, netlist),
    }
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(run_ngspice, text, folder, name) for name, text in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}
    figures = {f"cpu_{name}_s": cpu for name, (_, cpu) in results.items()}

    small = echoed(results["chain_ac"][0], ["la_gain1", "la_gain2", "la_gain3", "la_pole1_hz", "la_pole2_hz",
                                            "la_pole3_hz", "zt_ohm", "zfe_ohm", "noise_band_v", "noise_total_v"],
                   "chain_ac")
    large = echoed(results["la"][0], ["la_limit_v"], "la")
    dcoc = dcoc_figures(results["dcoc"][0])
    lsb_data, lsb_error = slicer_steps(results["slicerdac"][0])

    waves = read_table(Path(folder) / "chain.dat", ["v(s2d_p)", "v(s2d_n)", "v(vsp)", "v(vsn)"])
    time = waves["time"] + (T_START - CHAIN_LEAD)
    s2d = waves["v(s2d_p)"] - waves["v(s2d_n)"]
    slicer = waves["v(vsp)"] - waves["v(vsn)"]
    start, pulse, offset, residual = fit_pulse(time, s2d, bits)
    window = time > T_START + 8 * UI
    delay = crossing_delay(time[window], slicer[window], bits, T_START)
    chain_width, _ = eye_width(crossings(time[window], slicer[window]), origin=T_START)

    parts, moves = [], []
    for index, codes in enumerate(PI_PARTS):
        clocks = read_table(Path(folder) / f"pi{index}.dat", ["v(clk_i)", "v(clk_ib)", "v(clk_e)"])
        *edges, moved = clock_delays(clocks["time"], clocks["v(clk_i)"], clocks["v(clk_ib)"], clocks["v(clk_e)"],
                                     vdd, codes)
        parts.append((codes, *edges))
        moves += moved
    table_i, table_ib, table_e, turn, repeat = pi_table(parts)

    params = {
        "corner": corner, "vdd_v": vdd, "temp_c": temp,
        "frontend": {"dt_s": DT, "start_s": start, "pulse_v": [round(float(v), 9) for v in pulse],
                     "offset_v": offset},
        "limiter": {"gain": [small[f"la_gain{k}"] for k in (1, 2, 3)],
                    "limit_v": [large["la_limit_v"]] * 3,
                    "pole_hz": [small[f"la_pole{k}_hz"] for k in (1, 2, 3)], "knee": TANH_KNEE},
        "delay_s": delay,
        "pi": {"clk_i_s": [float(v) for v in table_i], "clk_ib_s": [float(v) for v in table_ib],
               "clk_e_s": [float(v) for v in table_e], "turn_s": turn},
        "noise": {"slicer_rms_v": small["noise_total_v"], "input_rms_a": small["noise_band_v"] / small["zt_ohm"],
                  "zt_ohm": small["zt_ohm"]},
        "offsets_v": offsets,
        "path": path,
        "dcoc": dcoc,
        "lsb_v": [lsb_data, lsb_data, lsb_error],
        "des_latency_beats": 2,
    }
    tanh_rms = fit_check(Params(params), time, slicer, bits)[2]
    knee, rms = fit_knee(Params(params), time, slicer, bits)
    params["limiter"]["knee"] = knee
    generated = (f"generated by python3 -m model.measure from the {corner} corner's ngspice runs "
                 f"(netlist as signoff gave it)")
    params = save_params(params, Path(folder) / "params.json", generated)

    skew = np.array(table_ib) - np.array(table_i) - UI
    figures |= {
        "delay_ps": delay * 1e12,
        "chain_eye_width_ui": chain_width,
        "chain_swing_mvppd": (np.percentile(slicer[window], 99.9) - np.percentile(slicer[window], 0.1)) * 1e3,
        "pulse_peak_mv": float(np.max(np.abs(pulse))) * 1e3,
        "pulse_fit_residual_mv": residual * 1e3,
        "model_chain_rms_mv": rms * 1e3,
        "model_chain_rms_tanh_mv": tanh_rms * 1e3,
        "la_knee": knee,
        "la_gain1": small["la_gain1"], "la_gain2": small["la_gain2"], "la_gain3": small["la_gain3"],
        "la_pole1_ghz": small["la_pole1_hz"] / 1e9, "la_pole2_ghz": small["la_pole2_hz"] / 1e9,
        "la_pole3_ghz": small["la_pole3_hz"] / 1e9,
        "la_limit_mvppd": 2 * large["la_limit_v"] * 1e3,
        "noise_slicer_mv": small["noise_total_v"] * 1e3,
        "irn_ua": small["noise_band_v"] / small["zt_ohm"] * 1e6,
        "zt_ohm": small["zt_ohm"],
        "dcoc_tau_us": dcoc["tau_s"] * 1e6,
        "dcoc_tau_fast_us": dcoc["tau_fast_s"] * 1e6,
        "dcoc_gain": dcoc["gain"],
        "dcoc_residual": dcoc["residual"],
        "lsb_data_mv": lsb_data * 1e3,
        "lsb_error_mv": lsb_error * 1e3,
        "pair_step_mv": (path["offset_cal_v"] - path["offset_signal_v"]) * 1e3,
        "pi_turn_ps": turn * 1e12,
        "pi_repeat_ps": repeat * 1e12,
        "pi_settle_max_ps": float(np.max(np.abs(moves))) * 1e12,
        "pi_code0_ps": table_i[0] * 1e12,
        "pi_step_min_ps": float(np.min(np.diff(table_i))) * 1e12,
        "pi_step_max_ps": float(np.max(np.diff(table_i))) * 1e12,
        "d1_skew_min_ps": float(skew.min()) * 1e12,
        "d1_skew_max_ps": float(skew.max()) * 1e12,
        "e_skew_min_ps": float(np.min(table_e - table_i)) * 1e12,
        "e_skew_max_ps": float(np.max(table_e - table_i)) * 1e12,
    }
    return params, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", help="also copy params.json here")
    args = parser.parse_args(argv)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if not header or not Path(header).exists():
        raise MeasureError("SIGNOFF_HEADER names no file")
    if not netlist or not Path(netlist).exists():
        raise MeasureError("SIGNOFF_NETLIST names no file")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not corner or not np.isfinite(vdd) or not np.isfinite(temp):
        raise MeasureError("SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP must be set")

    began = clock.time()
    params, figures = measure(header, netlist, folder, corner, vdd, temp)
    figures["wall_s"] = clock.time() - began
    if args.out:
        save_params(params, args.out, params["generated"])
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, ParamsError, EyeError, MismatchError) as error:
        print(f"model.measure: {error}", file=sys.stderr)
        sys.exit(1)
