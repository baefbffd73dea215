"""Tests of benches/pd_check.py: the IFFT comparison on a known answer, and its reading of ngspice output."""

import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import pd_check as pc  # noqa: E402

F_BINS = np.fft.rfftfreq(pc.N, pc.DT)
T = np.arange(pc.N) * pc.DT


def pole_pulse(t, fp):
    """Closed form: the trapezoid through h(t) = e^(-t/tau)/tau, as four shifted ramp responses."""
    tau = 1.0 / (2 * np.pi * fp)

    def ramp(x):
        x = np.maximum(x, 0.0)
        return x - tau * (1.0 - np.exp(-x / tau))

    t0, w, e = pc.T0, pc.UI, pc.EDGE
    return pc.AMP / e * (ramp(t - t0) - ramp(t - t0 - e) - ramp(t - t0 - w) + ramp(t - t0 - w - e))


def test_trapezoid_spectrum_is_the_pulse():
    # cut at 250 GHz, the bare pulse rings about 1 % at its corners
    y = pc.ifft_response(np.ones_like(F_BINS, dtype=complex), pc.trapezoid_spectrum(F_BINS))
    assert pc.error_pct(y, pc.trapezoid(T)) < 2.0


def test_pole_agrees_with_closed_form():
    y = pc.ifft_response(pc.pole(F_BINS), pc.trapezoid_spectrum(F_BINS))
    assert pc.error_pct(y, pole_pulse(T, pc.FP)) < 1.0


def test_pole_twice_as_high_is_caught():
    y = pc.ifft_response(pc.pole(F_BINS, 2 * pc.FP), pc.trapezoid_spectrum(F_BINS))
    assert pc.error_pct(y, pole_pulse(T, pc.FP)) > 5.0


def test_swapped_sign_is_caught():
    y = pc.ifft_response(pc.pole(F_BINS), pc.trapezoid_spectrum(F_BINS))
    assert pc.error_pct(-y, pole_pulse(T, pc.FP)) > 100.0
    anticausal = pc.ifft_response(np.conj(pc.pole(F_BINS)), pc.trapezoid_spectrum(F_BINS))
    assert pc.error_pct(anticausal, pole_pulse(T, pc.FP)) > 5.0


def test_network_is_unity_at_dc_and_lossy_at_1ghz():
    assert abs(pc.closed_form(0.0) - 1.0) < 1e-12
    assert abs(20 * np.log10(abs(pc.pole(1e9))) + 4.0) < 0.01


def test_ac_sweep_off_the_bins_raises():
    h = pc.pole(F_BINS[1:])
    assert pc.ac_on_bins(F_BINS[1:], h, 1.0).shape == F_BINS.shape
    with pytest.raises(pc.CheckError):
        pc.ac_on_bins(F_BINS[1:] * 1.001, h, 1.0)
    with pytest.raises(pc.CheckError):
        pc.ac_on_bins(F_BINS[1:-1], h[:-1], 1.0)


RAW = """Title: t
Date: today
Plotname: AC Analysis
Flags: complex
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tv(in)\tvoltage
Values:
 0\t1.0e+06,0.0e+00
\t{a}

 1\t2.0e+06,0.0e+00
\t4.0e+01,-2.0e+00
"""


def test_raw_reads(tmp_path):
    path = tmp_path / "ok.raw"
    path.write_text(RAW.format(a="5.0e+01,-1.0e+00"))
    v = pc.read_raw(str(path))
    assert v["v(in)"][0] == complex(50, -1)
    assert v["frequency"][1].real == 2e6


def test_missing_output_raises(tmp_path):
    with pytest.raises(pc.CheckError):
        pc.read_raw(str(tmp_path / "none.raw"))


@pytest.mark.parametrize("text", [
    "",
    "ngspice crashed\n",
    RAW.format(a="5.0e+01,-1.0e+00").replace("No. Points: 2", "No. Points: 3"),
    RAW.format(a="garbage"),
    RAW.format(a="nan,0.0e+00"),
    RAW.format(a="5.0e+01,-1.0e+00")[:-40],
])
def test_garbled_output_raises(tmp_path, text):
    path = tmp_path / "bad.raw"
    path.write_text(text)
    with pytest.raises(pc.CheckError):
        pc.read_raw(str(path))


def test_missing_vector_raises(tmp_path):
    path = tmp_path / "ok.raw"
    path.write_text(RAW.format(a="5.0e+01,-1.0e+00"))
    with pytest.raises(pc.CheckError):
        pc.vector(pc.read_raw(str(path)), "v(xpd.tt)", str(path))


def test_short_transient_raises():
    tran = {"time": T[:100], "v(in)": np.ones(100)}
    with pytest.raises(pc.CheckError):
        pc.figures(tran, {})


@pytest.mark.ngspice
@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not on PATH")
def test_real_deck(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert pc.main([]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["pulse_error_pct"]) < 1.0
    assert abs(float(out["pole_loss_db"]) + 4.0) < 0.05
    assert -4.5 < float(out["loss_db_1ghz"]) < -3.5
