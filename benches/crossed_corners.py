#!/usr/bin/env python3
"""Crossed corners: each block's shortest bench once at four crossings that the locked corners don't hold, with
every figure against its budget."""

import argparse
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/rx.toml"
WORK = "build/crossed"


@dataclass(frozen=True)
class Crossing:
    label: str
    slug: str
    corner: str
    at: tuple = ()
    base: str = ""
    rc: str = ""


@dataclass(frozen=True)
class Budget:
    bench: str
    figure: str
    about: str
    low: float = None
    high: float = None
    source: str = ""


@dataclass
class Run:
    bench: str
    crossing: Crossing
    state: str
    reason: str = ""
    figures: dict = field(default_factory=dict)
    netlist: str = ""
    seconds: float = 0.0


class Unreadable(Exception):
    """A run that could not be started, or whose output could not be read."""


# The first two cross temperature or supply against a locked corner in signoff/rx.toml. The last two move the
# resistors and capacitors against the transistors, which takes corners of their own in a configuration under build/.
CROSSINGS = (
    Crossing("ss cold", "ss_cold", "slow", ("temp=-40",)),
    Crossing("ff hot", "ff_hot", "fast", ("temp=85", "vdd=1.71")),
    Crossing("ss, R and C low", "ss_rc_low", "ss_rc_low", base="slow", rc="low"),
    Crossing("ff, R and C high", "ff_rc_high", "ff_rc_high", base="fast", rc="high"),
)

# longest first, so that two workers end close together
BENCHES = ("pi", "frontend", "des", "post", "slicerdac", "slicertime", "div2", "tia", "noise", "la")

# "limit" is a row of the specification, "plan" a budget of the plan or a row of the project's own
BUDGETS = (
    Budget("tia", "bw_ghz", "bandwidth at 60 µA (GHz)", 1.5, None, "limit"),
    Budget("tia", "bw_ghz_10", "bandwidth at 10 µA (GHz)", 1.5, None, "plan"),
    Budget("tia", "bw_ghz_110", "bandwidth at 110 µA (GHz)", 1.5, None, "plan"),
    Budget("tia", "zt_ohm", "Z_T at 60 µA (Ω)"),
    Budget("tia", "peaking_db", "peaking at 60 µA (dB)"),
    Budget("tia", "overshoot_pct", "step overshoot at 60 µA (%)"),
    Budget("tia", "vout_v_10", "output at 10 µA (V)"),
    Budget("frontend", "eye_width_ui", "eye width at the slicer input (UI)", 0.75, None, "plan"),
    Budget("frontend", "eye_open_mv", "vertical eye opening (mV)", 45, None, "plan"),
    Budget("frontend", "sample_swing_mv", "spread of the samples at the eye centre (mV)", 300, 400, "plan"),
    Budget("frontend", "zt_ohm", "transimpedance at 100 MHz (Ω)", 3000, None, "plan"),
    Budget("frontend", "zt_1g_ohm", "transimpedance at 1 GHz (Ω)"),
    Budget("frontend", "cal_swing_mv", "spread with cal = 1 (mV)", None, 4, "plan"),
    Budget("frontend", "sample_swing_15_mv", "spread of the samples at 15 µApp (mV)", 45, None, "plan"),
    Budget("frontend", "eye_open_15_mv", "vertical eye opening at 15 µApp (mV)"),
    Budget("frontend", "eye_width_15_ui", "eye width at 15 µApp (UI)"),
    Budget("la", "gain_db", "small-signal gain of one stage (dB)"),
    Budget("la", "swing_mvppd", "limited swing of one stage (mVppd)", None, 500, "plan"),
    Budget("post", "s2d_gain_db", "S2D gain (dB)"),
    Budget("post", "s2d_bw_ghz", "S2D bandwidth (GHz)", 3, None, "plan"),
    Budget("post", "la_bw_ghz", "bandwidth of the three LA stages (GHz)", 2, None, "plan"),
    Budget("post", "swing_mvppd", "slicer-input swing from a 250 mVpp TIA stand-in (mVppd)", 300, 400, "plan"),
    Budget("post", "compression_db", "compression of the chain, negative (dB)", -1, None, "plan"),
    Budget("post", "offset_res_mv", "DCOC residual for ±20 mV at the S2D input (mV)", None, 5, "plan"),
    Budget("slicertime", "tdec_ps", "decision time (ps)"),
    Budget("slicertime", "tdec_err_ps", "error slicer's decision time (ps)"),
    Budget("slicerdac", "la_cm_v", "LA output common mode (V)"),
    Budget("slicerdac", "data_span_low_mv", "data DAC below zero at code 0 (mV)", 64, None, "plan"),
    Budget("slicerdac", "data_span_high_mv", "data DAC at code 127 (mV)", 64, None, "plan"),
    Budget("slicerdac", "data_step_mv", "data DAC step of bit 5 (mV)", 0.9, 1.25, "plan"),
    Budget("slicerdac", "level_span_low_mv", "error DAC below zero at code 0 (mV)", 320, None, "plan"),
    Budget("slicerdac", "level_span_high_mv", "error DAC at code 127 (mV)", 320, None, "plan"),
    Budget("slicerdac", "level_step_mv", "error DAC step of bit 5 (mV)", 4.5, 6.25, "plan"),
    Budget("slicerdac", "unresolved", "decisions unresolved before the last bisection steps", None, 0, "bench"),
    Budget("slicertime", "meas_fails", "failed measures", None, 0, "bench"),
    Budget("div2", "fmax_ghz", "highest toggle rate (GHz)", 1, None, "clk_i"),
    Budget("div2", "tcq_ps", "clock to q (ps)"),
    Budget("des", "errors", "bits in error", None, 0, "plan"),
    Budget("des", "bits", "bits compared a stream", 52, None, "bench"),
    Budget("des", "setup_ps", "worst setup on a boundary flop (ps)", 130, None, "plan"),
    Budget("des", "hold_ps", "worst hold on a boundary flop (ps)", 130, None, "plan"),
    Budget("des", "ld_setup_ps", "setup of the load strobe (ps)", 130, None, "plan"),
    Budget("pi", "inl_deg", "INL (°)", None, 15, "limit"),
    Budget("pi", "inl_deg", "INL (°)", None, 8, "plan"),
    Budget("pi", "dnl_steps", "DNL (steps)", None, 1, "plan"),
    Budget("pi", "codes", "codes", 64, 64, "limit"),
    Budget("pi", "duty_min_pct", "clk_i duty, lowest (%)", 49, None, "plan"),
    Budget("pi", "duty_max_pct", "clk_i duty, highest (%)", None, 51, "plan"),
    Budget("pi", "skew_min_ps", "clk_ib after clk_i, least (ps)", 490, None, "plan"),
    Budget("pi", "skew_max_ps", "clk_ib after clk_i, most (ps)", None, 510, "plan"),
    Budget("pi", "swing_mvppd", "clock buffer swing (mVppd)", 300, None, "plan"),
    Budget("pi", "edge_ps", "PI input edge (ps)"),
    Budget("noise", "irn_ua", "input-referred noise, DC to 1.5 GHz (µA rms)", None, 1.2, "limit"),
    Budget("noise", "irn_ua", "input-referred noise, DC to 1.5 GHz (µA rms)", None, 0.8, "plan"),
)


# configuration of the crossings

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{toml_key(key)} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise TypeError(f"no TOML form for {value!r}")


def toml_key(key):
    return key if re.fullmatch(r"[A-Za-z0-9_-]+", key) else json.dumps(key)


def toml_table(header, table):
    return [header] + [f"{toml_key(key)} = {toml_value(value)}" for key, value in table.items()]


def crossed_config(config_path, crossings=CROSSINGS):
    """The text of a configuration with the library, cells and benches of config_path, the kind, kit and model
    settings of the files it includes, and one corner for each crossing that has a base corner; no rows."""
    config_path = Path(config_path)
    config = tomllib.loads(config_path.read_text())
    includes = config.get("include", [])
    included = {}
    for name in [includes] if isinstance(includes, str) else includes:
        included.update(tomllib.loads((ROOT / name).read_text()))
    corners = {corner["name"]: corner for corner in included.get("corner", []) + config.get("corner", [])}

    lines = [f"# Written by benches/crossed_corners.py from {config_path.name} at run time; not for signoff run",
             f"kind = {toml_value(included.get('kind', config.get('kind')))}",
             f"kit = {toml_value(included.get('kit', config.get('kit')))}", ""]
    models = {**included.get("models", {}), **config.get("models", {})}
    if models:
        lines += toml_table("[models]", models) + [""]
    for crossing in crossings:
        if not crossing.base:
            continue
        if crossing.base not in corners:
            raise Unreadable(f"{config_path} has no corner {crossing.base} to cross")
        corner = {**corners[crossing.base], "name": crossing.corner, "res": crossing.rc, "cap": crossing.rc}
        lines += toml_table("[[corner]]", corner) + [""]
    for key in ("vars", "spice", "library"):
        if key in config:
            lines += toml_table(f"[{key}]", config[key]) + [""]
    for key in ("cell", "bench"):
        for entry in config.get(key, []):
            lines += toml_table(f"[[{key}]]", entry) + [""]
    return "\n".join(lines)


# reading a run

NAME_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def log_figures(text, names):
    """Every value printed under each of names in a run log; a missing name or a value that is no finite number
    is an error."""
    values = {name: [] for name in names}
    for line in text.splitlines():
        match = NAME_VALUE.match(line)
        if not match or match.group(1) not in values:
            continue
        try:
            number = float(match.group(2))
        except ValueError:
            raise Unreadable(f"{match.group(1)} = {match.group(2)} is not a number") from None
        if number != number or number in (float("inf"), float("-inf")):
            raise Unreadable(f"{match.group(1)} = {match.group(2)} is not a finite number")
        values[match.group(1)].append(number)
    missing = [name for name, found in values.items() if not found]
    if missing:
        raise Unreadable("the run printed no " + ", ".join(missing))
    return values


def summary_line(bench, stdout):
    """The body of the line that signoff sim prints for one run of bench, or None."""
    for line in stdout.splitlines():
        if line.startswith(bench + " ") and ": " in line:
            return line.split(": ", 1)[1]
    return None


def summary_figures(body):
    """name -> (least, greatest) of a summary body such as 'a=1.5, b=2..3 and 7 more'; None when the body is no
    list of figures."""
    body = re.sub(r" and \d+ more$", "", body.strip())
    found = {}
    for item in body.split(", "):
        match = re.fullmatch(r"([A-Za-z_]\w*)=(\S+?)(?:\.\.(\S+))?", item)
        if not match:
            return None
        try:
            least = float(match.group(2))
            greatest = float(match.group(3) or match.group(2))
        except ValueError:
            return None
        found[match.group(1)] = (least, greatest)
    return found


def close(a, b):
    return abs(a - b) <= 2e-4 * max(abs(a), abs(b)) + 1e-9


def netlist_label(folder):
    """schematic, or which cells were extracted, from the netlists that signoff wrote for the run."""
    files = sorted(Path(folder, "netlists").glob("*.spice"))
    if not files:
        raise Unreadable(f"no netlists in {folder}")
    extracted = [path.name[:-len(".spice")] for path in files if not path.name.endswith(".schematic.spice")]
    if not extracted:
        return "schematic"
    return ", ".join(f"{cell} extracted" for cell in extracted) + ", rest schematic"


def read_run(bench, crossing, returncode, stdout, folder):
    """A run of bench from signoff sim's exit code, its output and its --out folder."""
    body = summary_line(bench, stdout)
    if body is None:
        raise Unreadable(f"signoff sim printed no line for {bench} (exit {returncode})")
    printed = summary_figures(body)
    if printed is None:
        if returncode != 1:
            raise Unreadable(f"signoff sim exit {returncode}: {body}")
        reason = re.sub(r"; see \S+$", "", body)
        return Run(bench, crossing, "stopped", reason=reason)

    logs = sorted(Path(folder, "spec", bench).glob("*/run.log"))
    if len(logs) != 1:
        raise Unreadable(f"{len(logs)} run logs for {bench} in {folder}, not one")
    names = sorted({budget.figure for budget in BUDGETS if budget.bench == bench})
    values = log_figures(logs[0].read_text(errors="replace"), names)
    for name, (least, greatest) in printed.items():
        if name in values and not (close(min(values[name]), least) and close(max(values[name]), greatest)):
            raise Unreadable(f"{name}: the log has {values[name]} where signoff sim printed {least}..{greatest}")
    return Run(bench, crossing, "ran", figures=values, netlist=netlist_label(folder))


# running

def sim_command(signoff, bench, crossing, crossed, out):
    config = crossed if crossing.base else CONFIG
    command = [signoff, "sim", str(config), bench, "--corner", crossing.corner, "-j", "1", "--out", str(out)]
    for setting in crossing.at:
        command += ["--at", setting]
    return command


def run_bench(signoff, bench, crossed, work):
    runs = []
    for crossing in CROSSINGS:
        out = Path(work, "runs", bench, crossing.slug)
        out.parent.mkdir(parents=True, exist_ok=True)
        command = sim_command(signoff, bench, crossing, crossed, out)
        start = time.monotonic()
        try:
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        except OSError as error:
            runs.append(Run(bench, crossing, "unread", reason=f"could not start signoff: {error}"))
            continue
        seconds = time.monotonic() - start
        Path(work, "runs", bench, crossing.slug + ".out").write_text(
            " ".join(command) + "\n" + done.stdout + done.stderr)
        try:
            run = read_run(bench, crossing, done.returncode, done.stdout, out)
        except Unreadable as error:
            run = Run(bench, crossing, "unread", reason=str(error))
        run.seconds = seconds
        print(f"{bench} at {crossing.label}: {run.state} after {seconds:.0f} s", file=sys.stderr, flush=True)
        runs.append(run)
    return runs


# the table

def number(value):
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def budget_text(budget):
    if budget.low is None and budget.high is None:
        return "—"
    if budget.low == budget.high:
        text = f"= {number(budget.low)}"
    elif budget.high is None:
        text = f"≥ {number(budget.low)}"
    elif budget.low is None:
        text = f"≤ {number(budget.high)}"
    else:
        text = f"{number(budget.low)} to {number(budget.high)}"
    return f"{text} ({budget.source})"


def missed(values, budget):
    low = budget.low if budget.low is not None else float("-inf")
    high = budget.high if budget.high is not None else float("inf")
    return any(value < low or value > high for value in values)


def cell(run, budget):
    if run.state != "ran":
        return run.state
    values = run.figures[budget.figure]
    least, greatest = min(values), max(values)
    text = number(least) if close(least, greatest) else f"{number(least)}..{number(greatest)}"
    return f"**{text}**" if missed(values, budget) else text


def table(runs, crossings=CROSSINGS):
    """Markdown of every budgeted figure at each crossing, misses in bold, then the misses and the runs that
    stopped or could not be read."""
    by_key = {(run.bench, run.crossing.slug): run for run in runs}
    benches = [bench for bench in BENCHES if any(run.bench == bench for run in runs)]
    lines = ["| bench | netlist | figure | budget | " + " | ".join(c.label for c in crossings) + " |",
             "|---|---|---|---|" + "---|" * len(crossings)]
    misses = []
    for bench in benches:
        netlists = sorted({run.netlist for run in runs if run.bench == bench and run.netlist})
        for budget in (b for b in BUDGETS if b.bench == bench):
            cells = []
            for crossing in crossings:
                run = by_key.get((bench, crossing.slug))
                cells.append(cell(run, budget) if run else "not run")
                if run and run.state == "ran" and missed(run.figures[budget.figure], budget):
                    misses.append(f"{bench} {budget.figure} at {crossing.label}: {cells[-1].strip('*')} "
                                  f"against {budget_text(budget)}")
            lines.append(f"| `{bench}` | {' / '.join(netlists) or '—'} | `{budget.figure}` {budget.about} | "
                         f"{budget_text(budget)} | " + " | ".join(cells) + " |")

    lines += ["", f"Misses: {len(misses)}"] + [f"- {miss}" for miss in misses]
    failed = [run for run in runs if run.state != "ran"]
    if failed:
        lines += ["", "Runs that gave no figures:"]
        lines += [f"- {run.bench} at {run.crossing.label} {run.state}: {run.reason}" for run in failed]

    lines += ["", "Wall time of each run, in the order of the columns (s):"]
    for bench in benches:
        seconds = [by_key[bench, c.slug].seconds if (bench, c.slug) in by_key else None for c in crossings]
        lines.append(f"- {bench}: " + ", ".join("—" if s is None else f"{s:.0f}" for s in seconds))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="benches run at once, one core each")
    parser.add_argument("--work", default=WORK, help="configuration, run folders and table")
    parser.add_argument("--signoff", default=os.environ.get("SIGNOFF", "signoff"))
    parser.add_argument("--benches", nargs="+", default=list(BENCHES), choices=BENCHES)
    args = parser.parse_args()
    work = ROOT / args.work

    # layouts that the benches simulate
    for entry in tomllib.loads((ROOT / CONFIG).read_text()).get("cell", []):
        if "layout" in entry and not (ROOT / entry["layout"]).is_file():
            sys.exit(f"crossed_corners: {entry['layout']} is missing; draw it first (make layout)")

    work.mkdir(parents=True, exist_ok=True)
    crossed = work / "crossed.toml"
    crossed.write_text(crossed_config(ROOT / CONFIG))
    try:
        check = subprocess.run([args.signoff, "validate", str(crossed)], cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        sys.exit(f"crossed_corners: could not start signoff: {error}")
    if check.returncode != 0:
        sys.exit(f"crossed_corners: signoff validate refused {crossed}:\n{check.stdout}{check.stderr}")

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        chains = list(pool.map(lambda bench: run_bench(args.signoff, bench, crossed, work), args.benches))
    runs = [run for chain in chains for run in chain]
    minutes = (time.monotonic() - start) / 60

    text = table(runs) + f"\n\nWall time {minutes:.1f} min with {args.jobs} benches at once.\n"
    (work / "table.md").write_text(text)
    print(text)
    if any(run.state == "unread" for run in runs):
        sys.exit(1)


if __name__ == "__main__":
    main()
