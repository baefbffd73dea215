"""Photodiode fixture check: pulse response against the inverse FFT of its transfer function.

pd_model drives a fixed 50 ohm load at `in`. One ngspice run gives a transient of a one-UI photocurrent pulse
on the PRBS7 mean, and .ac sweeps. The load current's pulse (less its operating point) must equal

    y(t) = IFFT[ H(f) P(f) ]

with P(f) the pulse's spectrum and H(f) either the .ac result or the closed form

    H(f) = 1/(1 + j f/fp) * Zcj/(Zcj + Rs + jwL + Zpad||RL) * Zpad/(Zpad + RL),   fp = 0.8133 GHz.

Prints, as "name = number":
    pulse_error_pct   max |transient - IFFT| / peak, the worse of the .ac and closed-form comparisons
    ac_error_pct      the same against the .ac transfer function
    closed_error_pct  the same against the closed form
    loss_db_1ghz      |H(1 GHz)| / |H(0)| from .ac, in dB
    pole_loss_db      the transit pole alone at 1 GHz, from .ac, in dB
    peak_ua           peak of the load-current pulse, in uA

Usage: python3 benches/pd_check.py [--plot doc/plots/channel_loss.png]
"""

import math
import os
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIXTURES = os.path.join(ROOT, "benches", "fixtures.spice")

# Fixture values (benches/fixtures.spice, architecture section 3)
FP = 0.8133e9          # transit-time pole, Hz
CJ = 0.25e-12          # junction capacitance
RS = 10.0              # series resistance
LBOND = 1e-9           # bondwire
CPAD = 0.15e-12        # pad and ESD
RLOAD = 50.0           # the fixed load of this check

# Stimulus: PRBS7 mean plus one UI at 2 GBd
I_MEAN = 60.39e-6      # operating point at the average
AMP = 100e-6           # pulse height
UI = 500e-12           # width at half height
EDGE = 20e-12          # linear ramps
T0 = 5e-9              # the pulse part is zero for the first 5 ns

# Record: 8000 samples of 2 ps; FFT bins are 62.5 MHz apart up to 250 GHz
DT = 2e-12
N = 8000
DF = 1.0 / (N * DT)


class CheckError(Exception):
    """ngspice failed, or its output is missing, garbled or not finite."""


# --- transfer functions -------------------------------------------------------------------------------------------

def pole(f, fp=FP):
    """Transit-time pole alone."""
    return 1.0 / (1.0 + 1j * np.asarray(f, dtype=float) / fp)


def network(f, rload=RLOAD):
    """Share of the junction current that reaches the load: Cj against Rs + L + (Cpad || RL), then Cpad against RL."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    s = 1j * w
    zpad_rl = rload / (1.0 + s * CPAD * rload)
    zbranch = RS + s * LBOND + zpad_rl
    to_branch = 1.0 / (1.0 + s * CJ * zbranch)
    to_load = 1.0 / (1.0 + s * CPAD * rload)
    return to_branch * to_load


def closed_form(f):
    return pole(f) * network(f)


# --- the comparison -----------------------------------------------------------------------------------------------

def trapezoid(t, amp=AMP, t0=T0, width=UI, edge=EDGE):
    """The pulse: ramps of `edge` from t0, `width` long at half height."""
    t = np.asarray(t, dtype=float)
    return amp * np.clip(np.minimum(t - t0, t0 + width + edge - t) / edge, 0.0, 1.0)


def trapezoid_spectrum(f, amp=AMP, t0=T0, width=UI, edge=EDGE):
    """Fourier transform of trapezoid(): a rect of `width` convolved with a unit-area rect of `edge`."""
    f = np.asarray(f, dtype=float)
    return (amp * width * np.sinc(f * width) * np.sinc(f * edge)
            * np.exp(-1j * np.pi * f * (2 * t0 + width + edge)))


def ifft_response(h, p, n=N, dt=DT):
    """Time response sampled at k*dt from H and P on the bins of np.fft.rfftfreq(n, dt) (P a continuous transform)."""
    h = np.asarray(h)
    p = np.asarray(p)
    if h.shape != (n // 2 + 1,) or p.shape != h.shape:
        raise CheckError("transfer function and spectrum need %d bins" % (n // 2 + 1))
    return np.fft.irfft(h * p, n) / dt


def error_pct(y, y_ref):
    """Max |y - y_ref| over the peak of y_ref, in %."""
    y = np.asarray(y, dtype=float)
    y_ref = np.asarray(y_ref, dtype=float)
    if y.shape != y_ref.shape or y.size == 0:
        raise CheckError("responses differ in length")
    peak = np.max(np.abs(y_ref))
    if not (np.isfinite(peak) and peak > 0):
        raise CheckError("reference response has no peak")
    return 100.0 * np.max(np.abs(y - y_ref)) / peak


def ac_on_bins(freq, h_ac, h_dc, n=N, dt=DT):
    """H on the FFT bins: the .ac sweep must sit on bins 1 .. n/2; bin 0 is the operating-point gain."""
    f_bins = np.fft.rfftfreq(n, dt)
    freq = np.asarray(freq, dtype=float)
    if freq.shape != f_bins[1:].shape or np.max(np.abs(freq - f_bins[1:])) > 1e-6 * f_bins[1]:
        raise CheckError(".ac sweep is not on the FFT bins")
    return np.concatenate(([h_dc], np.asarray(h_ac)))


# --- ngspice ------------------------------------------------------------------------------------------------------

def read_raw(path):
    """ngspice ASCII raw file: {vector name: array}, complex where the plot is."""
    if not os.path.isfile(path):
        raise CheckError("no ngspice output %s" % path)
    with open(path) as fh:
        lines = fh.read().splitlines()
    try:
        head = {}
        i = 0
        while not lines[i].startswith("Variables:"):
            key, _, value = lines[i].partition(":")
            head[key.strip()] = value.strip()
            i += 1
        nvar = int(head["No. Variables"])
        npts = int(head["No. Points"])
        is_complex = "complex" in head["Flags"]
        names = [lines[i + 1 + k].split()[1] for k in range(nvar)]
        i += 1 + nvar
        if lines[i].strip() != "Values:":
            raise CheckError("no Values in %s" % path)
        fields = " ".join(lines[i + 1:]).split()
    except (IndexError, KeyError, ValueError) as exc:
        raise CheckError("garbled ngspice output %s: %s" % (path, exc)) from exc
    if npts < 1 or len(fields) != npts * (nvar + 1):
        raise CheckError("garbled ngspice output %s: %d fields for %d points" % (path, len(fields), npts))
    try:
        table = [fields[k * (nvar + 1) + 1:(k + 1) * (nvar + 1)] for k in range(npts)]
        if is_complex:
            data = np.array([[complex(*map(float, v.split(","))) for v in row] for row in table])
        else:
            data = np.array([[float(v) for v in row] for row in table])
    except (TypeError, ValueError) as exc:
        raise CheckError("garbled ngspice output %s: %s" % (path, exc)) from exc
    if not np.all(np.isfinite(data)):
        raise CheckError("non-finite value in %s" % path)
    return {name: data[:, k] for k, name in enumerate(names)}


def vector(vectors, name, path):
    if name not in vectors:
        raise CheckError("vector %s missing from %s" % (name, path))
    return vectors[name]


def deck_text(header):
    ramp = ["0 0", "%.6gn 0" % (T0 * 1e9), "%.6gn %.6gu" % ((T0 + EDGE) * 1e9, AMP * 1e6),
            "%.6gn %.6gu" % ((T0 + UI) * 1e9, AMP * 1e6), "%.6gn 0" % ((T0 + UI + EDGE) * 1e9)]
    lines = ["pd_check: photodiode fixture, one-UI pulse and transfer function into 50 ohm"]
    if header:
        lines.append('.include "%s"' % header)
    lines += [
        '.include "%s"' % FIXTURES,
        "* Photocurrent: PRBS7 mean plus a one-UI pulse",
        "Imean 0 iph DC %gu" % (I_MEAN * 1e6),
        "Ipulse 0 iph DC 0 AC 1 PWL(%s)" % " ".join(ramp),
        "Xpd iph in 0 pd_model",
        "* Fixed load, not the TIA",
        "Rload in 0 %g" % RLOAD,
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "tran %gp %gn 0 1p" % (DT * 1e12, N * DT * 1e9),
        "linearize v(in)",
        "write pd_tran.raw v(in)",
        "ac lin %d %gmeg %gg" % (N // 2, DF / 1e6, N // 2 * DF / 1e9),
        "write pd_ac_bins.raw v(in) v(xpd.tt) v(iph)",
        "ac dec 50 10meg 10g",
        "write pd_ac_dec.raw v(in) v(xpd.tt) v(iph)",
        ".endc",
        ".end",
        ""]
    return "\n".join(lines)


RAWS = ("pd_tran.raw", "pd_ac_bins.raw", "pd_ac_dec.raw")


def run_ngspice(workdir, header):
    deck = os.path.join(workdir, "pd_check.sp")
    with open(deck, "w") as fh:
        fh.write(deck_text(header))
    for name in RAWS:
        if os.path.exists(os.path.join(workdir, name)):
            os.remove(os.path.join(workdir, name))
    with open(os.path.join(workdir, "pd_check.log"), "w") as log:
        rc = subprocess.call(["ngspice", "-b", deck], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)
    if rc != 0:
        raise CheckError("ngspice returned %d (see %s)" % (rc, os.path.join(workdir, "pd_check.log")))
    return [read_raw(os.path.join(workdir, name)) for name in RAWS]


# --- figures ------------------------------------------------------------------------------------------------------

def figures(tran, ac_bins):
    """The printed figures from the transient and the bin-aligned .ac sweep."""
    t = vector(tran, "time", "pd_tran.raw")
    i_load = vector(tran, "v(in)", "pd_tran.raw") / RLOAD
    if t.size < N or abs(t[N - 1] - (N - 1) * DT) > 1e-3 * DT:
        raise CheckError("transient does not reach %g ns on a %g ps grid" % (N * DT * 1e9, DT * 1e12))
    t = t[:N]
    i_load = i_load[:N]
    h_dc = i_load[0] / I_MEAN                       # operating-point gain
    y_sim = i_load - i_load[0]                      # the pulse part of the load current

    f_ac = np.real(vector(ac_bins, "frequency", "pd_ac_bins.raw"))
    i_ph = vector(ac_bins, "v(iph)", "pd_ac_bins.raw") / 1.0          # 1 ohm sense
    h_ac = vector(ac_bins, "v(in)", "pd_ac_bins.raw") / RLOAD / i_ph
    h_pole = vector(ac_bins, "v(xpd.tt)", "pd_ac_bins.raw") / i_ph

    f_bins = np.fft.rfftfreq(N, DT)
    p = trapezoid_spectrum(f_bins)
    y_ac = ifft_response(ac_on_bins(f_ac, h_ac, h_dc), p)
    y_closed = ifft_response(closed_form(f_bins), p)

    k1 = int(round(1e9 / DF)) - 1                   # 1 GHz in the sweep (bins start at DF)
    if abs(f_ac[k1] - 1e9) > 1e-6 * 1e9:
        raise CheckError("1 GHz is not a point of the sweep")
    ac_err = error_pct(y_sim, y_ac)
    closed_err = error_pct(y_sim, y_closed)
    out = {
        "pulse_error_pct": max(ac_err, closed_err),
        "ac_error_pct": ac_err,
        "closed_error_pct": closed_err,
        "loss_db_1ghz": 20 * math.log10(abs(h_ac[k1]) / abs(h_dc)),
        "pole_loss_db": 20 * math.log10(abs(h_pole[k1])),
        "peak_ua": float(np.max(np.abs(y_sim))) * 1e6,
    }
    for name, value in out.items():
        if not math.isfinite(value):
            raise CheckError("%s is not finite" % name)
    return out


def plot(ac_dec, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.real(vector(ac_dec, "frequency", "pd_ac_dec.raw"))
    i_ph = vector(ac_dec, "v(iph)", "pd_ac_dec.raw")
    pole_db = 20 * np.log10(np.abs(vector(ac_dec, "v(xpd.tt)", "pd_ac_dec.raw") / i_ph))
    net_db = 20 * np.log10(np.abs(vector(ac_dec, "v(in)", "pd_ac_dec.raw") / RLOAD / i_ph))

    at_1g_pole = np.interp(9.0, np.log10(f), pole_db)
    at_1g_net = np.interp(9.0, np.log10(f), net_db)
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    ax.semilogx(f, pole_db, label="transit pole alone (fp = 0.813 GHz)")
    ax.semilogx(f, net_db, "--", label="pole + Cj, Rs, 1 nH, Cpad into 50 ohm")
    ax.plot([1e9, 1e9], [at_1g_pole, at_1g_net], "o", color="k", ms=4)
    ax.annotate("1 GHz: %.2f dB (pole), %.2f dB (network)" % (at_1g_pole, at_1g_net),
                xy=(1e9, at_1g_net), xytext=(1.2e7, -17), arrowprops=dict(arrowstyle="->", lw=0.8), fontsize=9)
    ax.set_xlim(1e7, 1e10)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|H(f)| relative to photocurrent (dB)")
    ax.set_title("Photodiode fixture: channel loss (ngspice .ac)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(loc="lower left", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv):
    plot_path = None
    if argv[:1] == ["--plot"] and len(argv) == 2:
        plot_path = argv[1]
    elif argv:
        sys.stderr.write("usage: pd_check.py [--plot FILE.png]\n")
        return 2
    header = os.environ.get("SIGNOFF_HEADER")
    workdir = os.environ.get("SIGNOFF_DIR")
    tmp = None
    if not workdir:
        tmp = tempfile.TemporaryDirectory(prefix="pd_check.")
        workdir = tmp.name
    try:
        tran, ac_bins, ac_dec = run_ngspice(workdir, header)
        out = figures(tran, ac_bins)
        if plot_path:
            plot(ac_dec, plot_path)
    except (CheckError, OSError) as exc:
        sys.stderr.write("pd_check failed: %s\n" % exc)
        return 1
    finally:
        if tmp is not None:
            tmp.cleanup()
    for name, value in out.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
