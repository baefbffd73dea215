#!/usr/bin/env python3
"""Model and lane benches: the blocks measured at the corner, the logic trained on their model, then the lane.

The `model` stage measures the blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, builds the bit-by-bit model,
and runs rx_core against it in cocotb from eight start phases. The `lane` stage takes the same measurement (shared
with the model bench's run at the corner, see shared_measure), trains from start phase 0 alone, and goes on to the corner's whole
transistor deck at the static codes the logic found (PI code, trims, error level), compares the bits read out of
the three DES4 in the logic's reassembly order with the PRBS7, and sets the model's eye width beside the
transistors'. Figures go to stdout as "name = number", everything else to $SIGNOFF_DIR.
"""

import argparse
import fcntl
import hashlib
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.measure import MeasureError, run_ngspice  # noqa: E402
UI = 500e-12
PERIOD = 1e-9
T_START = 5e-9
EDGE = 20e-12
I_LOW, I_HIGH = 10e-6, 110e-6
I_MEAN = I_LOW + (I_HIGH - I_LOW) * 64 / 127
TCK0 = 0.2e-9
RESET_END = 2e-9
MAX_STEP = 10e-12
COMPARE_START = T_START + 12e-9
TAIL = 0.5e-9
CELLS = ["rx_bias", "rx_tia", "rx_s2d", "rx_la_stage", "rx_dcoc", "rx_slicer",
         "rx_clkbuf", "rx_pi", "rx_c2c", "rx_edly", "rx_div2", "rx_des4"]


class LaneError(Exception):
    """A run that can't give its figures."""


# PRBS7 and the PI decode

def prbs7(count, state=0x7F):
    """x^7 + x^6 + 1, Fibonacci form; the first bit out is the oldest register bit."""
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append((state >> 6) & 1)
        state = ((state << 1) | new) & 0x7F
    return np.array(bits, dtype=int)


def pi_controls(code):
    """The decoded PI controls of a 6-bit code: (th[0..15], pol_i, pol_q)."""
    if not 0 <= code < 64:
        raise ValueError(f"PI code {code} is outside 0 ... 63")
    quadrant, step = divmod(code, 16)
    on_q = step if quadrant % 2 == 0 else 16 - step
    return [int(j < on_q) for j in range(16)], int(quadrant in (1, 2)), int(quadrant in (2, 3))


def code_bits(code, width=7):
    return [(code >> bit) & 1 for bit in range(width - 1, -1, -1)]


# stimulus

def photocurrent_pwl(bits):
    """Zero-mean PWL (time, amps) of the PRBS about I_MEAN: zero up to T_START, then one level a bit."""
    points = [(0.0, 0.0)]
    level = 0.0
    for index, bit in enumerate(bits):
        new = (I_HIGH if bit else I_LOW) - I_MEAN
        edge = T_START + index * UI
        if new != level:
            points += [(edge - EDGE / 2, level), (edge + EDGE / 2, new)]
        level = new
    return points


def pwl_text(points):
    return " ".join(f"{time:.6e} {value:.6e}" for time, value in points)


def control_levels(code, trim_d0=64, trim_d1=64, level=96, cal=0, dcoc_fast=0):
    """Static control levels the logic would hold: {port: 0 or 1}."""
    thermometer, pol_i, pol_q = pi_controls(code)
    levels = {f"th{j}": thermometer[j] for j in range(16)} | {"pi_pol_i": pol_i, "pi_pol_q": pol_q, "cal": cal,
                                                               "dcoc_fast": dcoc_fast}
    for name, value in (("trim_d0_", trim_d0), ("trim_d1_", trim_d1), ("lev_e", level)):
        levels |= {f"{name}{6 - index}": bit for index, bit in enumerate(code_bits(value))}
    return levels


def control_sources(levels):
    """Static sources on the lane's control ports, at the levels the logic's registers hold."""
    return "\n".join(f"Vc_{name} {name} 0 {{{level}*vdd}}" for name, level in levels.items())


def top_instance():
    ports = open(ROOT / "lane/rx_top.spice").read().split(".subckt rx_top", 1)[1].split("\n*")[0]
    ports = ports.split("\nX", 1)[0].replace("\n+", " ").split()
    return "Xtop " + " ".join("0" if port == "vss" else port for port in ports) + " rx_top"


def deck(header, netlist, behavioural, bits, levels, stop, probes):
    """One transient of rx_top with the PRBS photocurrent and static control levels, written to lane.dat."""
    includes = [f'.include "{header}"']
    if behavioural:
        includes.append(f'.include "{ROOT}/benches/behavioural/bdff.spice"')
        includes += [f'.include "{ROOT}/benches/behavioural/{cell}.spice"' for cell in behavioural]
    if netlist:
        includes.append(f'.include "{netlist}"')
    includes += [f'.include "{ROOT}/lane/rx_lane.spice"', f'.include "{ROOT}/lane/rx_top.spice"',
                 f'.include "{ROOT}/benches/fixtures.spice"']
    return "\n".join([
        "* lane: PRBS7 photocurrent through the photodiode network and rx_top",
        *includes,
        "Vdd vdd 0 {vdd}",
        "Vrst rst 0 PWL(0 {vdd} %.4g {vdd} %.4g 0)" % (RESET_END, RESET_END + 50e-12),
        f"Iph_mean 0 iph DC {I_MEAN:.6e}",
        f"Iph_pwl 0 iph PWL({pwl_text(photocurrent_pwl(bits))})",
        "Xpd iph in 0 pd_model",
        f"Xclk ck0 ck90 ck180 ck270 0 clk_quad tck0={TCK0:.4g}",
        "Xref iref 0 iref_source",
        control_sources(levels),
        top_instance(),
        # KLU left every crossing of the slicer input and clk_i within 0.01 ps of the default solver at tt
        # (40 bits) and saved a quarter of the CPU time.
        ".options method=gear klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "save " + " ".join(probes),
        # Edges are 20 to 50 ps, so a 10 ps ceiling on the step keeps every crossing resolved.
        f"tran 1p {stop:.6g} 0 {MAX_STEP:.3g}",
        "wrdata lane.dat " + " ".join(probes),
        ".endc",
        ".end",
    ])


def read_waves(path, names):
    """wrdata with one scale: a header line of names, then columns. Every probe must be there."""
    path = Path(path)
    if not path.exists():
        raise LaneError(f"{path} was not written")
    with open(path) as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if header[:1] != ["time"] or data.shape[1] != len(header):
        raise LaneError(f"{path} is not a wrdata table with a time column")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing or not np.all(np.isfinite(data)):
        raise LaneError(f"{path} lacks {missing} or holds values that are not finite")
    return columns


# measurements

def crossings(time, signal, level=0.0, rising=None):
    """Times where signal crosses level, linearly interpolated; rising True/False picks one direction."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    s0, s1 = signal[index] - level, signal[index + 1] - level
    return time[index] - s0 * (time[index + 1] - time[index]) / (s1 - s0)


def eye_width(cross_times, unit=UI, origin=0.0):
    """One UI less the peak-to-peak spread of the crossings, folded onto one UI about their circular mean."""
    if len(cross_times) < 2:
        raise LaneError("fewer than two crossings: no eye to measure")
    phase = 2 * np.pi * ((np.asarray(cross_times) - origin) / unit)
    centre = np.angle(np.mean(np.exp(1j * phase)))
    offset = (phase - centre + np.pi) % (2 * np.pi) - np.pi
    spread = (offset.max() - offset.min()) / (2 * np.pi)
    mean_crossing = origin + unit * centre / (2 * np.pi)
    return 1.0 - spread, mean_crossing % unit


def sample_at(time, signal, instants):
    return np.interp(instants, time, signal)


def beats(time, clk250, words, vdd):
    """The bits read at each rising edge of clk250, in the logic's order d0[0], d1[0], d0[1] ... d1[3].

    words holds the DES4 outputs as {"d0": [q0, q1, q2, q3], "d1": [...]} waveforms, q0 the oldest bit."""
    edges = crossings(time, clk250, vdd / 2, rising=True)
    stream = []
    for edge in edges:
        bits0 = [int(np.interp(edge, time, wave) > vdd / 2) for wave in words["d0"]]
        bits1 = [int(np.interp(edge, time, wave) > vdd / 2) for wave in words["d1"]]
        stream.append([bit for pair in zip(bits0, bits1) for bit in pair])
    return edges, np.array(stream, dtype=int).reshape(-1, 8)


def compare(received, sent_period):
    """Errors against the periodic PRBS with one alignment for the whole stream: (errors, offset)."""
    received = np.asarray(received, dtype=int)
    if received.size == 0:
        raise LaneError("no bits were received")
    period = len(sent_period)
    index = np.arange(received.size)
    errors = [int(np.sum(received != sent_period[(index + offset) % period])) for offset in range(period)]
    best = int(np.argmin(errors))
    return errors[best], best


def mm_slope(samples, sent):
    """y(011) - y(110): the mean sample at the middle bit of each pattern, for the Mueller-Muller detector."""
    rising = [samples[k] for k in range(1, len(sent) - 1) if (sent[k - 1], sent[k], sent[k + 1]) == (0, 1, 1)]
    falling = [samples[k] for k in range(1, len(sent) - 1) if (sent[k - 1], sent[k], sent[k + 1]) == (1, 1, 0)]
    if not rising or not falling:
        raise LaneError("the pattern holds no 011 or no 110")
    return float(np.mean(rising) - np.mean(falling))


def bit_indices(samples, first_guess, sent, latency=range(-2, 6)):
    """The bit each sample belongs to: the guess from the eye centre, shifted by the whole UIs of latency that
    make the samples' signs agree best with the bits sent."""
    sent = np.asarray(sent)
    best, chosen = -1, None
    for shift in latency:
        index = np.asarray(first_guess) - shift
        inside = (index >= 0) & (index < len(sent))
        agree = int(np.sum((samples[inside] > 0) == (sent[index[inside]] == 1)))
        if agree > best:
            best, chosen = agree, index
    return chosen


def mm_slope_at(samples, indices, sent):
    """mm_slope for samples taken at the given bit indices only (one slicer sees every other bit)."""
    full = np.full(len(sent), np.nan)
    full[np.asarray(indices, dtype=int)] = samples
    rising = [full[k] for k in range(1, len(sent) - 1) if (sent[k - 1], sent[k], sent[k + 1]) == (0, 1, 1) and np.isfinite(full[k])]
    falling = [full[k] for k in range(1, len(sent) - 1) if (sent[k - 1], sent[k], sent[k + 1]) == (1, 1, 0) and np.isfinite(full[k])]
    if not rising or not falling:
        raise LaneError("the sampled bits hold no 011 or no 110")
    return float(np.mean(rising) - np.mean(falling))


# the runs

PROBES_LANE = ["v(in)", "v(xtop.xlane.vsp)", "v(xtop.xlane.vsn)", "v(xtop.xlane.tia_out)", "v(xtop.xlane.xs2d.copy)",
               "v(xtop.xlane.clk_i)", "v(clk250)", "v(ck0)", "i(vdd)"] + [f"v({name}_{j})" for name in ("d0", "d1", "e") for j in range(4)]
START_CODES = list(range(0, 64, 8))
LOCK_TERMS = ["lock_first_wait_us", "lock_search_us", "lock_second_wait_us", "lock_level_us", "lock_acquire_us",
              "lock_track_us", "lock_sync_us"]
# the eight start phases at once: under a planted fault none locks, and each runs its whole length
TRAIN_WORKERS = 8


def run(args, bits, levels, stop, probes, name):
    """One lane transient; its waves and the CPU seconds it took."""
    folder = Path(args.dir)
    _, cpu = run_ngspice(deck(args.header, args.netlist, args.behavioural, bits, levels, stop, probes), folder, name)
    (folder / "lane.dat").replace(folder / f"{name}.dat")
    return read_waves(folder / f"{name}.dat", probes), cpu


def eye_centre_after_ck0(waves, start, stop):
    """Eye width and eye centre (after ck0's rising edge, modulo one UI) from the slicer input's crossings."""
    time = waves["time"]
    window = (time >= start) & (time <= stop)
    diff = waves["v(xtop.xlane.vsp)"][window] - waves["v(xtop.xlane.vsn)"][window]
    found = crossings(time[window], diff)
    width, mean_crossing = eye_width(found, origin=T_START)
    ck0_edge = TCK0 + 31.25e-12
    return width, (T_START + mean_crossing + UI / 2 - ck0_edge) % UI


def sampling_delay(time, clk, ck0, start, stop, vdd):
    """Median delay of clk_i's rising edges after the ck0 rising edge before each, within [start, stop]."""
    clk_edges = crossings(time, clk, vdd / 2, rising=True)
    ck0_edges = crossings(time, ck0, vdd / 2, rising=True)
    clk_edges = clk_edges[(clk_edges > start) & (clk_edges < stop)]
    if not len(clk_edges) or not len(ck0_edges):
        raise LaneError(f"no clock edges between {start:.3g} and {stop:.3g} s")
    return float(np.median((clk_edges - ck0_edges[0]) % PERIOD))


def parse_figures(text, source):
    """The "name = value" lines of a step's output; a value that is not a number stays a string."""
    figures = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        name, value = (part.strip() for part in line.split("=", 1))
        if not name or " " in name:
            continue
        try:
            figures[name] = float(value)
        except ValueError:
            figures[name] = value
    if not figures:
        raise LaneError(f"{source} printed no figures")
    return figures


def run_step(command, folder, name):
    """One of the project's Python steps, from the project's root; its figures, or LaneError on a non-zero exit."""
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as errors:
        done = subprocess.run([sys.executable, *command], cwd=ROOT, stdout=subprocess.PIPE, stderr=errors, text=True)
    (Path(folder) / f"{name}.out").write_text(done.stdout)
    if done.returncode != 0:
        raise LaneError(f"{name} exited with {done.returncode}; see {log}")
    return parse_figures(done.stdout, name)


def need(figures, names, source):
    missing = [name for name in names if not isinstance(figures.get(name), float)]
    if missing:
        raise LaneError(f"{source} gave no {missing}")
    return [figures[name] for name in names]


def train(folder, params, first_only=False):
    """rx_core in cocotb against the model from eight start phases; the first one goes on to the jitter run.
    A start that never locks reports the run's length as its lock time. first_only (the lane bench, which needs
    only the codes) trains from start phase 0 alone, and from the other seven only when it does not lock; the
    model bench's rows read all eight."""
    def one(start):
        extra = ["--sj", "--trace", str(Path(folder) / "training.csv")] if start == 0 else []
        return start, run_step(["tests/logic/train.py", "--params", str(params), "--start", str(start), *extra],
                               folder, f"train_{start}")

    starts = START_CODES[:1] if first_only else START_CODES
    with ThreadPoolExecutor(TRAIN_WORKERS) as pool:
        results = dict(pool.map(one, starts))
        if first_only and not results[starts[0]].get("locked"):
            results.update(pool.map(one, START_CODES[1:]))
    for start, figures in results.items():
        locked, _ = need(figures, ["locked", "lock_time_us"], f"training from start phase {start}")
        if locked:
            need(figures, ["pi_code", "trim_d0", "trim_d1", "lev_e", "code_pp", "checker_errors", "bits_checked",
                           "residual_d0_mv", "residual_d1_mv", *LOCK_TERMS], f"training from start phase {start}")
    return results


def shifted_histogram(histogram, code, start):
    """A training run's "code:count ..." histogram with every code moved back by the start phase, as
    "code:count,..." for the model's report; a run that printed none counts its locked code once."""
    pairs = str(histogram).split() if histogram is not None else [f"{int(code)}:1"]
    moved = []
    for pair in pairs:
        found, _, count = pair.partition(":")
        try:
            moved.append(f"{(int(found) - start) % 64}:{int(count)}")
        except ValueError:
            raise LaneError(f"histogram entry {pair!r} is not code:count") from None
    return ",".join(moved)


# The model and lane benches measure the same blocks at the same corner, which is over a third of the CPU time of
# the whole sign-off. The measurement is kept under a key made from everything it reads (the header, the netlist
# less its comment lines, which name the bench, the corner's settings and the model's own code), so that the
# second bench at a corner takes the first one's result instead of simulating the same decks again. A lock on
# the key makes the second wait for the first; an entry is written only once its measurement has exited cleanly.
MEASURE_CACHE = ROOT / "build" / "model-cache"
MEASURE_SETTINGS = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_SEED"]


def measurement_key(args):
    digest = hashlib.sha256()
    for path in (args.header, args.netlist):
        lines = Path(path).read_text().splitlines()
        digest.update("\n".join(line for line in lines if not line.lstrip().startswith("*")).encode())
    for name in MEASURE_SETTINGS:
        digest.update(f"{name}={os.environ.get(name, '')}\n".encode())
    for source in sorted((ROOT / "model").glob("*.py")):
        digest.update(source.name.encode() + source.read_bytes())
    return digest.hexdigest()[:32]


def shared_measure(args, folder, params):
    """The blocks' measurement at this corner (model.measure): run here, or taken from the other bench's run of
    the same key. Either way params.json and measure.out land in this bench's folder, and measure.log says which."""
    MEASURE_CACHE.mkdir(parents=True, exist_ok=True)
    key = measurement_key(args)
    entry = MEASURE_CACHE / key
    note = Path(folder) / "measure.log"
    with open(MEASURE_CACHE / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (entry / "params.json").is_file() or not (entry / "measure.out").is_file():
            measured = run_step(["-m", "model.measure", "--out", str(params)], folder, "measure")
            staged = MEASURE_CACHE / f"{key}.part"
            shutil.rmtree(staged, ignore_errors=True)
            staged.mkdir()
            shutil.copy(params, staged / "params.json")
            shutil.copy(Path(folder) / "measure.out", staged / "measure.out")
            (staged / "source").write_text(f"{folder}\n")
            shutil.rmtree(entry, ignore_errors=True)
            staged.replace(entry)
            return measured
    shutil.copy(entry / "params.json", params)
    shutil.copy(entry / "measure.out", Path(folder) / "measure.out")
    note.write_text(f"measurement {key} taken from the run in {(entry / 'source').read_text().strip()}\n")
    return parse_figures((entry / "measure.out").read_text(), "measure")


def model_stage(args):
    """Measure the blocks, train the logic on their model, and report the model's figures at the codes found.
    The codes are those of start phase 0, or of the first start that locked; None where none did."""
    folder = Path(args.dir)
    params = folder / "params.json"
    measured = shared_measure(args, folder, params)
    results = train(folder, params, first_only=args.stage == "lane")
    locked = {start: figures for start, figures in sorted(results.items()) if figures["locked"]}
    worst_start = max(results, key=lambda start: results[start]["lock_time_us"])
    figures = {
        "lock_time_us": results[worst_start]["lock_time_us"],
        "lock_time_worst_start": worst_start,
        **{name: results[worst_start][name] for name in LOCK_TERMS if worst_start in locked},
        "lock_time_best_us": min(result["lock_time_us"] for result in results.values()),
        "unlocked_starts": len(results) - len(locked),
        **{f"measure_{name}": value for name, value in measured.items() if isinstance(value, float)},
    }
    if not locked:
        return figures, None

    first_start = 0 if 0 in locked else min(locked)
    first = locked[first_start]
    codes = {name: int(first[name]) for name in ("pi_code", "trim_d0", "trim_d1", "lev_e")}

    # The model's data carries no start delay, so each start's locked codes move back by its start phase. The
    # margin with the loop's stationary dither and the sensitivity belong to the corner, so only the first start's
    # report takes them; every start's report gives the margin with its own histogram of locked codes.
    def one(start):
        histogram = shifted_histogram(locked[start].get("histogram"), locked[start]["pi_code"], start)
        code = (int(locked[start]["pi_code"]) - start) % 64
        extra = [] if start == first_start else ["--no-sensitivity", "--no-stationary"]
        # the residual offsets that this start's calibration left at the data slicers
        residuals = f"{locked[start]['residual_d0_mv'] * 1e-3:.6g},{locked[start]['residual_d1_mv'] * 1e-3:.6g},0"
        report = run_step(["-m", "model.report", str(params), "--code", str(code), "--histogram", histogram,
                           f"--offsets={residuals}", *extra], folder, f"report_{start}")
        wanted = ["margin_histogram_ui", "eye_width_ui", "eye_centre_ps"]
        need(report, wanted + (["margin_ui", "sensitivity_uapp"] if start == first_start else []), "the model report")
        return start, report

    with ThreadPoolExecutor(TRAIN_WORKERS) as pool:
        reports = dict(pool.map(one, locked))
    report = reports[first_start]
    worst_histogram = min(reports, key=lambda start: reports[start]["margin_histogram_ui"])
    figures.update({
        "checker_errors": sum(result["checker_errors"] for result in locked.values()),
        "bits_checked": sum(result["bits_checked"] for result in locked.values()),
        "locked_code_spread": max(result["code_pp"] for result in locked.values()),
        "residual_offset_mv": max(abs(result[name]) for result in locked.values()
                                  for name in ("residual_d0_mv", "residual_d1_mv")),
        **codes,
        **{name: value for name, value in report.items() if isinstance(value, float)},
        "margin_histogram_ui": reports[worst_histogram]["margin_histogram_ui"],
        "margin_histogram_worst_start": worst_histogram,
    })
    for start, result in reports.items():
        figures[f"margin_histogram_start{start}_ui"] = result["margin_histogram_ui"]
    if isinstance(first.get("sj_errors"), float) and isinstance(first.get("sj_bits"), float):
        figures.update(sj_errors=first["sj_errors"], sj_bits=first["sj_bits"])
    for start, result in locked.items():
        figures[f"pi_code_start{start}"] = result["pi_code"]
    return figures, codes


def lane_stage(args, codes, vdd):
    """The whole transistor lane at the static codes found by the logic; its bits, eye, energy and CPU time."""
    sent = prbs7(args.bits)
    period = prbs7(127)
    code = codes["pi_code"]
    levels = control_levels(code, codes["trim_d0"], codes["trim_d1"], codes["lev_e"])
    # With 160 bits the window (COMPARE_START, stop] holds 17 or 18 beats of clk250 at any phase, and as the
    # DES4 words lag their bits by about 5 ns, every one of them reads bits that were sent.
    stop = T_START + len(sent) * UI + TAIL
    waves, cpu = run(args, sent, levels, stop, PROBES_LANE, "lane")
    time = waves["time"]
    start, end = T_START + 8 * UI, T_START + len(sent) * UI
    words = {stream: [waves[f"v({stream}_{j})"] for j in range(4)] for stream in ("d0", "d1")}
    edges, stream = beats(time, waves["v(clk250)"], words, vdd)
    received = stream[edges > COMPARE_START].reshape(-1)
    errors, offset = compare(received, period)

    width, seen_centre = eye_centre_after_ck0(waves, start, end)
    seen_sample = sampling_delay(time, waves["v(xtop.xlane.clk_i)"], waves["v(ck0)"], start, end, vdd)

    # Mueller-Muller detector slope: samples at d0's instants, grouped by the bit pattern sent
    ck0_edge = TCK0 + 31.25e-12
    instants = crossings(time, waves["v(xtop.xlane.clk_i)"], vdd / 2, rising=True)
    instants = instants[(instants > start) & (instants < end - UI)]
    diff = waves["v(xtop.xlane.vsp)"] - waves["v(xtop.xlane.vsn)"]
    delay = (seen_centre + ck0_edge - T_START - UI / 2) % UI
    samples = sample_at(time, diff, instants)
    index = bit_indices(samples, np.floor((instants - T_START - delay) / UI).astype(int), sent)
    keep = (index >= 1) & (index < len(sent) - 1)
    slope = mm_slope_at(samples[keep], index[keep], sent)

    window = (time >= start) & (time <= end)
    supply = -np.trapezoid(waves["i(vdd)"][window], time[window]) / (time[window][-1] - time[window][0])
    copy = waves["v(xtop.xlane.xs2d.copy)"]
    return {
        "errors": errors,
        "bits": received.size,
        "eye_width_ui": width,
        "eye_centre_seen_ps": seen_centre * 1e12,
        "sample_seen_ps": seen_sample * 1e12,
        "energy_pj_bit": supply * vdd / 2e9 * 1e12,
        "supply_ma": supply * 1e3,
        "alignment": offset,
        "swing_mvppd": (np.percentile(diff[window], 99.9) - np.percentile(diff[window], 0.1)) * 1e3,
        "mm_slope_mv": slope * 1e3,
        "s2d_ref_first_mv": float(np.mean(copy[time <= 20e-9])) * 1e3,
        "s2d_ref_last_mv": float(np.mean(copy[time >= time[-1] - 20e-9])) * 1e3,
        "cpu_s": cpu,
        "cpu_s_per_bit": cpu / len(sent),
    }


def agreement(model_width, lane_width):
    """|model - transistors| / transistors, in per cent."""
    if not lane_width > 0:
        raise LaneError("the transistor lane has no open eye to compare with")
    return abs(model_width - lane_width) / lane_width * 100


def plot_eye(data, picture, title):
    """The differential slicer input folded over two UI, from a lane run's lane.dat."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    waves = read_waves(data, PROBES_LANE)
    time = waves["time"]
    keep = time > T_START + 20 * UI
    grid = np.arange(time[keep][0], time[keep][-1], 1e-12)
    diff = np.interp(grid, time, waves["v(xtop.xlane.vsp)"] - waves["v(xtop.xlane.vsn)"]) * 1e3
    phase = (grid - T_START) % (2 * UI)
    breaks = np.nonzero(np.diff(phase) < 0)[0] + 1
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for part_time, part_diff in zip(np.split(phase, breaks), np.split(diff, breaks)):
        axes.plot(part_time * 1e12, part_diff, color="tab:blue", linewidth=0.6, alpha=0.5)
    axes.set_xlabel("time in two UI (ps)")
    axes.set_ylabel("slicer input, vsp - vsn (mV)")
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--stage", choices=("model", "lane"), default="lane", help="stop after the model, or go on to the lane")
    parser.add_argument("--behavioural", default="", help="cells replaced by benches/behavioural stand-ins (comma list, or all)")
    parser.add_argument("--bits", type=int, default=160, help="PRBS7 bits sent after the start")
    parser.add_argument("--plot-eye", nargs=3, metavar=("DATA", "PNG", "TITLE"), help="only draw the eye of a finished run")
    args = parser.parse_args(argv)
    if args.plot_eye:
        plot_eye(*args.plot_eye)
        return 0
    args.header = os.environ.get("SIGNOFF_HEADER")
    args.netlist = os.environ.get("SIGNOFF_NETLIST")
    args.dir = os.environ.get("SIGNOFF_DIR", ".")
    args.behavioural = CELLS if args.behavioural == "all" else [c for c in args.behavioural.split(",") if c]
    if not args.header or not Path(args.header).exists():
        raise LaneError("SIGNOFF_HEADER names no file")
    if not args.netlist or not Path(args.netlist).exists():
        raise LaneError("SIGNOFF_NETLIST names no file")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

    figures, codes = model_stage(args)
    if args.stage == "lane":
        if codes is None:
            raise LaneError("the logic locked from no start phase, so there are no codes to run the lane at")
        model_width = figures["eye_width_ui"]
        figures = {f"model_{name}": value for name, value in figures.items()}
        figures.update(lane_stage(args, codes, vdd))
        figures["eye_agreement_pct"] = agreement(model_width, figures["eye_width_ui"])
        figures.update(codes)
    for name, value in figures.items():
        if not np.isfinite(value):
            raise LaneError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, MeasureError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
