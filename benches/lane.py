#!/usr/bin/env python3
"""Lane bench: PRBS7 photocurrent through the photodiode network and the whole transistor lane.

We first measure what the PI code needs: the eye centre at the slicer input after ck0 (a short run of the lane
with the PRBS) and the sampling instant after ck0 for each PI code (short runs with the lane's own clock load).
The code that puts the sampling instant nearest the eye centre then runs the whole lane, and the bits read out of
the three DES4 at the rising edges of clk250 are compared with the PRBS7 in the logic's reassembly order.

Run by signoff as a command bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR); figures go to stdout as
"name = number", everything else to the run folder.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
UI = 500e-12
PERIOD = 1e-9
T_START = 5e-9
EDGE = 20e-12
I_LOW, I_HIGH = 10e-6, 110e-6
I_MEAN = I_LOW + (I_HIGH - I_LOW) * 64 / 127
TCK0 = 0.2e-9
RESET_END = 2e-9
MAX_STEP = 10e-12
CELLS = ["rx_bias", "rx_tia", "rx_s2d", "rx_la_stage", "rx_dcoc", "rx_slicer",
         "rx_clkbuf", "rx_pi", "rx_c2c", "rx_div2", "rx_des4"]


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


def control_levels(code, trim_d0=64, trim_d1=64, level=96, cal=0):
    """Static control levels the logic would hold: {port: 0 or 1}."""
    thermometer, pol_i, pol_q = pi_controls(code)
    levels = {f"th{j}": thermometer[j] for j in range(16)} | {"pi_pol_i": pol_i, "pi_pol_q": pol_q, "cal": cal}
    for name, value in (("trim_d0_", trim_d0), ("trim_d1_", trim_d1), ("lev_e", level)):
        levels |= {f"{name}{6 - index}": bit for index, bit in enumerate(code_bits(value))}
    return levels


def control_sources(schedule, edge=50e-12):
    """Sources on the lane's control ports: static levels, or a PWL where a schedule [(time, code), ...] steps
    the PI code. The codes change on 50 ps edges, as the logic's registers would drive them."""
    lines = []
    for name, first in control_levels(schedule[0][1]).items():
        points, level = [(0.0, first)], first
        for time, code in schedule[1:]:
            new = control_levels(code)[name]
            if new != level:
                points += [(time, level), (time + edge, new)]
            level = new
        if len(points) == 1:
            lines.append(f"Vc_{name} {name} 0 {{{first}*vdd}}")
        else:
            lines.append(f"Vc_{name} {name} 0 PWL(" + " ".join(f"{t:.6g} {{{v}*vdd}}" for t, v in points) + ")")
    return "\n".join(lines)


def top_instance():
    ports = open(ROOT / "lane/rx_top.spice").read().split(".subckt rx_top", 1)[1].split("\n*")[0]
    ports = ports.split("\nX", 1)[0].replace("\n+", " ").split()
    return "Xtop " + " ".join("0" if port == "vss" else port for port in ports) + " rx_top"


def deck(header, netlist, behavioural, bits, schedule, stop, probes):
    """One transient of rx_top with the PRBS photocurrent and the PI code schedule, written to lane.dat."""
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
        control_sources(schedule),
        top_instance(),
        ".options method=gear",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        # Edges are 20 to 50 ps, so a 10 ps ceiling on the step keeps every crossing resolved.
        f"tran 1p {stop:.6g} 0 {MAX_STEP:.3g}",
        "wrdata lane.dat " + " ".join(probes),
        ".endc",
        ".end",
    ])


def run_ngspice(text, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    report = log.read_text(errors="replace")
    bad = [line for line in report.splitlines()
           if line.lstrip().lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line or "Timestep too small" in line]
    if done.returncode != 0 or bad:
        raise LaneError(f"ngspice failed in {name} (exit {done.returncode}): {bad[:2]}; see {log}")
    return report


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


def choose_code(delays, eye_centre):
    """The PI code whose sampling instant (after ck0) lies nearest the eye centre, on either half-cycle."""
    delays = np.asarray(delays, dtype=float)
    distance = np.abs((delays - eye_centre + UI / 2) % UI - UI / 2)
    return int(np.argmin(distance)), float(distance.min())


# the runs

PROBES_LANE = ["v(in)", "v(xtop.xlane.vsp)", "v(xtop.xlane.vsn)", "v(xtop.xlane.tia_out)", "v(xtop.xlane.xs2d.copy)",
               "v(xtop.xlane.clk_i)", "v(clk250)", "v(ck0)", "i(vdd)"] + [f"v({name}_{j})" for name in ("d0", "d1", "e") for j in range(4)]
PROBES_PROBE = ["v(xtop.xlane.vsp)", "v(xtop.xlane.vsn)", "v(xtop.xlane.clk_i)", "v(ck0)"]
COARSE_CODES = list(range(0, 64, 4))
HOLD = 3e-9
SETTLE = 1.8e-9
FIRST_STEP = 3e-9


def run(args, bits, schedule, stop, probes, name):
    folder = Path(args.dir)
    run_ngspice(deck(args.header, args.netlist, args.behavioural, bits, schedule, stop, probes), folder, name)
    (folder / "lane.dat").replace(folder / f"{name}.dat")
    return read_waves(folder / f"{name}.dat", probes)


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


def interpolate_delays(coarse):
    """Delay of every code from the coarse codes, linear between them, across the 63 to 0 wrap."""
    codes = sorted(coarse)
    unwrapped = np.unwrap([coarse[c] * 2 * np.pi / PERIOD for c in codes]) * PERIOD / (2 * np.pi)
    codes_ext = np.array(codes + [codes[0] + 64])
    delays_ext = np.append(unwrapped, unwrapped[0] + PERIOD)
    return np.interp(np.arange(64), codes_ext, delays_ext) % PERIOD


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
    parser.add_argument("--behavioural", default="", help="cells replaced by benches/behavioural stand-ins (comma list, or all)")
    parser.add_argument("--bits", type=int, default=160, help="PRBS7 bits sent after the start")
    parser.add_argument("--code", type=int, default=None, help="skip the code search and use this PI code")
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
    if args.netlist and not Path(args.netlist).exists():
        raise LaneError("SIGNOFF_NETLIST names no file")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    sent = prbs7(args.bits)
    period = prbs7(127)

    # probe run: the eye centre after ck0, and the sampling instant of the coarse codes
    if args.code is None:
        schedule = [(0.0, COARSE_CODES[0])] + [(FIRST_STEP + HOLD * (index + 1), code) for index, code in enumerate(COARSE_CODES[1:])]
        stop = FIRST_STEP + HOLD * len(COARSE_CODES)
        bits = sent[:int((stop - T_START) / UI) + 1]
        waves = run(args, bits, schedule, stop, PROBES_PROBE, "probe")
        _, centre = eye_centre_after_ck0(waves, T_START + 4 * UI, stop)
        coarse = {}
        for index, code in enumerate(COARSE_CODES):
            begin = FIRST_STEP + HOLD * index
            coarse[code] = sampling_delay(waves["time"], waves["v(xtop.xlane.clk_i)"], waves["v(ck0)"], begin + SETTLE, begin + HOLD, vdd)
        delays = interpolate_delays(coarse)
        code, _ = choose_code(delays, centre)
        predicted_sample = delays[code]
    else:
        code, centre, predicted_sample = args.code, float("nan"), float("nan")

    # whole lane at that code
    stop = T_START + len(sent) * UI + 2e-9
    waves = run(args, sent, [(0.0, code)], stop, PROBES_LANE, "lane")
    time = waves["time"]
    start, end = T_START + 8 * UI, T_START + len(sent) * UI
    words = {stream: [waves[f"v({stream}_{j})"] for j in range(4)] for stream in ("d0", "d1")}
    edges, stream = beats(time, waves["v(clk250)"], words, vdd)
    received = stream[edges > T_START + 12e-9].reshape(-1)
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

    figures = {
        "errors": errors,
        "bits": received.size,
        "eye_width_ui": width,
        "energy_pj_bit": supply * vdd / 2e9 * 1e12,
        "supply_ma": supply * 1e3,
        "pi_code": code,
        "alignment": offset,
        "swing_mvppd": (np.percentile(diff[window], 99.9) - np.percentile(diff[window], 0.1)) * 1e3,
        "mm_slope_mv": slope * 1e3,
        "eye_centre_pred_ps": centre * 1e12,
        "eye_centre_seen_ps": seen_centre * 1e12,
        "sample_pred_ps": predicted_sample * 1e12,
        "sample_seen_ps": seen_sample * 1e12,
        "s2d_ref_first_mv": float(np.mean(copy[time <= 20e-9])) * 1e3,
        "s2d_ref_last_mv": float(np.mean(copy[time >= time[-1] - 20e-9])) * 1e3,
    }
    for name, value in figures.items():
        if name in ("eye_centre_pred_ps", "sample_pred_ps") and args.code is not None:
            continue
        if not np.isfinite(value):
            raise LaneError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LaneError as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
